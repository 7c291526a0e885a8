# =============================================================================
# test_loads.py    charge energy of the block loads
# =============================================================================

import numpy as np
import pytest

from kls import loads, sequence
from kls.wave import WaveError


def pulse_waves(net, kind, height=1.8, step=50e-12):
    """A net that rises by height and falls back once in every cycle of kind."""
    stop = sequence.edge(len(sequence.power_cycles()))
    time = np.arange(0.0, stop + step / 2, step)
    values = np.zeros_like(time)
    for index, cycle in enumerate(sequence.power_cycles()):
        if cycle.kind != kind:
            continue
        start = sequence.edge(index)
        high = (time >= start + 3e-9) & (time < start + 6e-9)
        values[high] = height
    return {"time": time, f"v({net})": values}


# -----------------------------------------------------------------------------
# Arithmetic
# -----------------------------------------------------------------------------

def test_charge_energy_of_a_known_net():
    assert loads.charge_energy(10e-15, 1.8, 1.8) == pytest.approx(32.4e-15)
    assert loads.charge_energy(40e-15, 3.3, 3.3) == pytest.approx(435.6e-15)


def test_rises_are_summed():
    assert loads.total_rise([0, 1.8, 0]) == pytest.approx(1.8)
    assert loads.total_rise([0, 1.8, 0, 1.8, 0]) == pytest.approx(3.6)
    assert loads.total_rise([1.8, 1.2, 1.8]) == pytest.approx(0.6)
    assert loads.total_rise([1.8, 1.0, 0.0]) == 0.0


def test_wiggles_under_the_hysteresis_are_left_out():
    assert loads.total_rise([0, 0.03, 0, 0.03, 0]) == 0.0
    assert loads.total_rise([0, 0.9, 0.88, 1.8]) == pytest.approx(1.8)


def test_cell_junction_matches_the_drain_fit():
    assert loads.drain("n18", 1, 0.29, 2.58) == pytest.approx(loads.READ_JUNCTION, rel=0.01)
    assert loads.drain("n5", 0.5, 0.145, 1.58) == pytest.approx(loads.WRITE_JUNCTION, rel=0.02)


def test_gate_outside_its_measured_length_fails():
    assert loads.gate("phvt", 1.0) == pytest.approx(1.005)
    with pytest.raises(WaveError):
        loads.gate("phvt", 1.0, 0.5)


# -----------------------------------------------------------------------------
# Energy per cycle kind
# -----------------------------------------------------------------------------

def test_read_pulse_lands_in_reads_only():
    waves = pulse_waves("line", "read")
    load = loads.Load("line", 10.0, 1.8)
    energy = loads.energy_by_kind(waves, [load], loads.cycle_windows())
    assert energy["read"] == pytest.approx(32.4e-15, rel=1e-6)
    assert energy["write"] == 0.0


def test_missing_net_fails():
    waves = pulse_waves("line", "read")
    with pytest.raises(WaveError):
        loads.energy_by_kind(waves, [loads.Load("other", 10.0, 1.8)], loads.cycle_windows())


def test_window_outside_the_run_fails():
    waves = pulse_waves("line", "read")
    short = {name: values[:100] for name, values in waves.items()}
    with pytest.raises(WaveError):
        loads.energy_by_kind(short, [loads.Load("line", 10.0, 1.8)], loads.cycle_windows())
