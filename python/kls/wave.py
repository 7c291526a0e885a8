# =============================================================================
# wave.py    ngspice raw-file reader and waveform measures
# =============================================================================

import numpy as np


class WaveError(Exception):
    """A raw file or a measure that cannot give a trustworthy answer."""


# -----------------------------------------------------------------------------
# Raw file
# -----------------------------------------------------------------------------

def read_raw(path):
    """Return {name: array} for the first plot of an ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise WaveError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise WaveError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line.split(":")[0]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    try:
        variables = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise WaveError(f"{path}: header lacks its sizes") from error
    if variables < 2 or points < 2 or len(names) != variables:
        raise WaveError(f"{path}: {variables} variables, {points} points, {len(names)} names")
    if "complex" in header.get("flags", ""):
        raise WaveError(f"{path}: complex data is not a transient")

    if kind == "Binary":
        needed = 8 * variables * points
        block = data[position:position + needed]
        if len(block) != needed:
            raise WaveError(f"{path}: {len(block)} of {needed} data bytes (truncated)")
        values = np.frombuffer(block, dtype="<f8").reshape(points, variables)
    else:
        tokens = data[position:].decode("latin-1").split()
        values = np.empty((points, variables))
        index = 0
        try:
            for point in range(points):
                if int(tokens[index]) != point:
                    raise WaveError(f"{path}: point {point} out of order")
                index += 1
                for variable in range(variables):
                    values[point, variable] = float(tokens[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise WaveError(f"{path}: ASCII data is truncated or garbled") from error

    if not np.all(np.isfinite(values)):
        raise WaveError(f"{path}: data holds NaN or infinity")
    time = values[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name: values[:, column].copy() for column, name in enumerate(names)}


def signal(waves, name):
    key = name.lower()
    if key not in waves:
        raise WaveError(f"signal {name} is not in the raw file")
    return waves[key]


# -----------------------------------------------------------------------------
# Measures
# -----------------------------------------------------------------------------

def crossings(time, values, level, edge):
    """All times where values pass level on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"unknown edge {edge}")
    above = values > level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[hits], values[hits + 1]
    share = (level - first) / (second - first)
    return time[hits] + share * (time[hits + 1] - time[hits])


def crossing(time, values, level, edge, start, stop):
    """The first crossing inside [start, stop); an error if there is none."""
    if start < time[0] or stop > time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the run")
    times = crossings(time, values, level, edge)
    inside = times[(times >= start) & (times < stop)]
    if inside.size == 0:
        raise WaveError(f"no {edge} through {level:g} between {start:g} and {stop:g} s")
    return float(inside[0])


def value_at(time, values, moment):
    if moment < time[0] or moment > time[-1]:
        raise WaveError(f"time {moment:g} s lies outside the run")
    return float(np.interp(moment, time, values))
