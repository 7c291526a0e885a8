# =============================================================================
# wave.py    ngspice raw files and waveform measures
# =============================================================================

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException


class WaveError(Exception):
    """A raw file or a measure that cannot give a trustworthy answer."""


# -----------------------------------------------------------------------------
# Raw file
# -----------------------------------------------------------------------------

def read_raw(path):
    """Return {name: array} for the first plot of an ngspice raw file."""
    # Every trace is read in one pass. Asked for one at a time, spicelib reads
    # the whole data section again for each and keeps every copy alive.
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    except FileNotFoundError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    except (SpiceReadException, KeyError, ValueError, IndexError, OSError) as error:
        raise WaveError(f"{path}: truncated or garbled raw file ({error})") from error

    flags = str(raw.get_raw_property("Flags")).lower()
    if "complex" in flags:
        raise WaveError(f"{path}: complex data is not a transient")
    names = raw.get_trace_names()
    try:
        points = int(raw.get_raw_property("No. Points"))
    except (KeyError, ValueError) as error:
        raise WaveError(f"{path}: header lacks its point count") from error
    if len(names) < 2 or points < 2:
        raise WaveError(f"{path}: {len(names)} variables, {points} points")

    waves = {}
    for name in names:
        try:
            values = np.asarray(raw.get_trace(name).get_wave(0), dtype=float)
        except (SpiceReadException, ValueError, IndexError, OSError) as error:
            raise WaveError(f"{path}: truncated or garbled data ({error})") from error
        if values.size != points:
            raise WaveError(f"{path}: {name} holds {values.size} of {points} points")
        waves[name.lower()] = values.copy()

    if not all(np.all(np.isfinite(values)) for values in waves.values()):
        raise WaveError(f"{path}: data holds NaN or infinity")
    if np.any(np.diff(waves[names[0].lower()]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return waves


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


def lowest(time, values, start, stop):
    """The lowest value inside [start, stop], with the end points interpolated."""
    if start < time[0] or stop > time[-1] or not start < stop:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = values[(time > start) & (time < stop)]
    ends = [value_at(time, values, start), value_at(time, values, stop)]
    return float(min(np.min(inside, initial=np.inf), *ends))
