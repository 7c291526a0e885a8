# =============================================================================
# aging.py    stress, sensitivity and guard drift of kls_sense
# =============================================================================

import re
from dataclasses import dataclass

import numpy as np

# Guard threshold shift at ten years under full stress, and the |Vgs| of full
# stress (1.98 V at 85 C).
GUARD_SHIFT_MV = 10.0
GUARD_VGS_V    = 1.98


class AgingError(Exception):
    """Simulator output or a netlist that cannot give a trustworthy figure."""


@dataclass
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def subckt_text(netlist, cell):
    """The .subckt ... .ends block of one cell, continuation lines joined."""
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            start = index
        elif start is not None and fields and fields[0].lower() == ".ends":
            return "\n".join(lines[start:index + 1]) + "\n"
    raise AgingError(f"cell {cell} is not in the netlist, or has no .ends")


def devices(block):
    """The kit MOSFETs placed directly in a .subckt block, in netlist order."""
    found = []
    for line in block.splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        model = next((f for f in fields[1:] if "=" not in f and f.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        if "nfet" in model:
            kind = "n"
        elif "pfet" in model:
            kind = "p"
        else:
            continue
        nodes = fields[1:fields.index(model)]
        if len(nodes) != 4:
            raise AgingError(f"device {fields[0]} has {len(nodes)} nodes, not 4")
        found.append(Device(fields[0], kind, *nodes, model))
    if not found:
        raise AgingError("no kit MOSFET in the cell")
    return found


def shifted_cell(block, cell, device, shift_v, name):
    """A copy of the cell, renamed, with one device's |Vth| raised by shift_v.

    A source in series with the gate lowers an nFET's gate (raises a pFET's)
    by shift_v, which is a threshold shift as the channel sees it.
    """
    lines = block.splitlines()
    header = lines[0].split()
    if header[1] != cell:
        raise AgingError(f"block is not cell {cell}")
    header[1] = name
    out = [" ".join(header)]
    hits = 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0] == device.name:
            if fields[2] != device.gate:
                raise AgingError(f"device {device.name} gate is not {device.gate}")
            fields[2] = "shiftgate"
            out.append(" ".join(fields))
            value = -shift_v if device.kind == "n" else shift_v
            out.append(f"vshift shiftgate {device.gate} dc {value:.6g}")
            hits += 1
        elif fields and fields[0].lower() == ".ends":
            out.append(f".ends {name}")
        else:
            out.append(line)
    if hits != 1:
        raise AgingError(f"device {device.name} found {hits} times in {cell}")
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Line waveforms of one read cycle
# -----------------------------------------------------------------------------

def cycle_samples(time, values, start, period, step):
    """One cycle of a waveform on a uniform grid, times relative to start."""
    time, values = (np.asarray(a, dtype=float) for a in (time, values))
    if values.shape != time.shape or time.size < 2:
        raise AgingError("waveforms of unequal or too short length")
    if not np.all(np.isfinite(values)):
        raise AgingError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise AgingError("time does not increase")
    if step <= 0 or period <= step:
        raise AgingError(f"step {step:g} s does not divide a period of {period:g} s")
    if not (time[0] <= start and start + period <= time[-1] * (1 + 1e-12)):
        raise AgingError(f"cycle {start:g} to {start + period:g} s lies outside the run")
    grid = np.arange(round(period / step) + 1) * step
    return grid, np.interp(start + grid, time, values)


def repeated_pwl(grid, values, cycles, period):
    """PWL text that repeats one cycle, each cycle starting at k * period."""
    if len(grid) != len(values) or len(grid) < 2 or cycles < 1:
        raise AgingError("nothing to repeat")
    pairs = []
    for cycle in range(cycles):
        # the last point of a cycle is the first of the next
        for moment, value in zip(grid[:-1], values[:-1]):
            pairs.append(f"{(cycle * period + moment) * 1e9:.4f}n {value:.5f}")
    pairs.append(f"{(cycles * period) * 1e9:.4f}n {values[-1]:.5f}")
    return "pwl(" + " ".join(pairs) + ")"


# -----------------------------------------------------------------------------
# Stress from a transient
# -----------------------------------------------------------------------------

def stress(time, gate, drain, source, vth, kind, start, stop):
    """Stressed duty and mean |Vgs| while stressed, over [start, stop].

    A device is stressed while its channel is inverted, that is while the
    gate lies more than |Vth| beyond the lower (nFET) or higher (pFET) of
    its two channel terminals. Time is weighted by the simulator's steps.
    """
    arrays = [np.asarray(a, dtype=float) for a in (time, gate, drain, source, vth)]
    time, gate, drain, source, vth = arrays
    if any(a.shape != time.shape for a in arrays) or time.size < 2:
        raise AgingError("waveforms of unequal or too short length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise AgingError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise AgingError("time does not increase")
    if not (time[0] <= start < stop <= time[-1]):
        raise AgingError(f"window {start:g} to {stop:g} s lies outside the run")
    if kind == "n":
        vgs = gate - np.minimum(drain, source)
    elif kind == "p":
        vgs = np.maximum(drain, source) - gate
    else:
        raise AgingError(f"unknown device kind {kind}")

    grid = np.unique(np.concatenate([[start, stop], time[(time > start) & (time < stop)]]))
    vgs = np.interp(grid, time, vgs)
    vth = np.abs(np.interp(grid, time, vth))
    step = np.diff(grid)
    middle = 0.5 * (vgs[1:] + vgs[:-1])
    on = middle > 0.5 * (vth[1:] + vth[:-1])
    stressed = float(np.sum(step[on]))
    duty = stressed / (stop - start)
    mean_vgs = float(np.sum(middle[on] * step[on]) / stressed) if stressed > 0 else 0.0
    return duty, mean_vgs


def gm_over_id(time, gm, current, instant, floor=1e-9):
    """gm/ID in 1/V at one instant, or None while |ID| is below floor."""
    time, gm, current = (np.asarray(a, dtype=float) for a in (time, gm, current))
    if gm.shape != time.shape or current.shape != time.shape:
        raise AgingError("waveforms of unequal length")
    if not (time[0] <= instant <= time[-1]):
        raise AgingError(f"time {instant:g} s lies outside the run")
    value_gm = float(np.interp(instant, time, gm))
    value_id = float(np.interp(instant, time, current))
    if not (np.isfinite(value_gm) and np.isfinite(value_id)):
        raise AgingError("gm or ID is not finite")
    if abs(value_id) < floor:
        return None
    return abs(value_gm / value_id)


def guard_shift_mv(duty, mean_vgs):
    """Guard |Vth| shift at ten years for a duty and a mean stressed |Vgs|."""
    if not (0.0 <= duty <= 1.0) or mean_vgs < 0.0:
        raise AgingError(f"duty {duty} or |Vgs| {mean_vgs} out of range")
    return GUARD_SHIFT_MV * duty * mean_vgs / GUARD_VGS_V


def sensitivity(nominal_mv, moved_mv, shift_v):
    """Offset change per mV of |Vth| rise, from a nominal and a shifted bisection."""
    values = (nominal_mv, moved_mv, shift_v)
    if not all(np.isfinite(v) for v in values):
        raise AgingError(f"offsets {nominal_mv}, {moved_mv} or step {shift_v} not finite")
    if shift_v <= 0 or shift_v > 0.1:
        raise AgingError(f"threshold step {shift_v} V is not a small rise in volts")
    return (moved_mv - nominal_mv) / (shift_v * 1e3)


def offset_shift_mv(sensitivities, shifts_mv):
    """Sum of sensitivity times shift over the devices, in mV."""
    if set(sensitivities) != set(shifts_mv):
        raise AgingError("sensitivities and shifts name different devices")
    return float(sum(sensitivities[name] * shifts_mv[name] for name in sensitivities))


def worst_magnitude(*values):
    """Largest magnitude, so that a negative drift never passes by its sign."""
    if not values:
        raise AgingError("no value to compare")
    return float(max(abs(v) for v in values))


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figure(text, name):
    """The number printed once as 'name = number' in an ngspice log."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError as error:
                raise AgingError(f"{name} is not a number: {match.group(2)}") from error
    if len(values) != 1:
        raise AgingError(f"{name} printed {len(values)} times, not once")
    if not np.isfinite(values[0]):
        raise AgingError(f"{name} is not finite")
    return values[0]

