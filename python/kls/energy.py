# =============================================================================
# energy.py    supply energy per cycle and per cycle kind
# =============================================================================

import numpy as np

from kls.wave import WaveError


def cycle_charges(time, current, edges):
    """Charge drawn between each pair of consecutive edges, in coulombs.

    current is the supply's branch current as ngspice gives it, negative while
    the source delivers, so the charge drawn is its negated integral.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise WaveError("cycle edges must rise, at least two of them")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise WaveError(f"cycles {edges[0]:g} to {edges[-1]:g} s lie outside the run")
    grid = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    values = np.interp(grid, time, current)
    running = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))
    at_edges = np.interp(edges, grid, running)
    return -np.diff(at_edges)


def energy_by_kind(charges, kinds, volts):
    """Mean energy per cycle of each kind, in joules, from per-cycle charges."""
    if len(charges) != len(kinds):
        raise WaveError(f"{len(charges)} cycles of charge against {len(kinds)} kinds")
    result = {}
    for kind in sorted(set(kinds)):
        picked = [charge for charge, name in zip(charges, kinds) if name == kind]
        result[kind] = volts * float(np.mean(picked))
    return result
