# =============================================================================
# test_energy.py    supply energy per cycle and per cycle kind
# =============================================================================

import numpy as np
import pytest

from kls import energy
from kls.wave import WaveError

PERIOD = 10e-9


def pulses(charge_per_cycle, step=10e-12):
    """Branch current of a source that delivers each cycle's charge in a 1 ns pulse."""
    cycles = len(charge_per_cycle)
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    current = np.zeros_like(time)
    for index, charge in enumerate(charge_per_cycle):
        inside = (time >= index * PERIOD + 2e-9) & (time < index * PERIOD + 3e-9)
        current[inside] = -charge / 1e-9
    return time, current


def test_known_pulses():
    time, current = pulses([1e-12, 3e-12, 1e-12, 3e-12])
    charges = energy.cycle_charges(time, current, np.arange(5) * PERIOD)
    assert charges == pytest.approx([1e-12, 3e-12, 1e-12, 3e-12], rel=0.02)


def test_constant_current_between_grid_points():
    time = np.array([0.0, 7e-9, 40e-9])
    current = np.full(3, -2e-6)
    charges = energy.cycle_charges(time, current, [1e-9, 11e-9, 21e-9])
    assert charges == pytest.approx([2e-14, 2e-14], rel=1e-9)


@pytest.mark.parametrize("order", [("write", "read"), ("read", "write")])
def test_energy_by_kind_in_both_orders(order):
    kinds = list(order) * 2
    charges = [1e-12 if kind == "write" else 3e-12 for kind in kinds]
    result = energy.energy_by_kind(charges, kinds, 1.8)
    assert result["write"] == pytest.approx(1.8e-12)
    assert result["read"] == pytest.approx(5.4e-12)


def test_sign_of_the_branch_current():
    time, current = pulses([1e-12, 1e-12])
    charges = energy.cycle_charges(time, -current, [0, PERIOD, 2 * PERIOD])
    assert np.all(charges < 0)


def test_edges_outside_the_run_fail():
    time, current = pulses([1e-12, 1e-12])
    with pytest.raises(WaveError):
        energy.cycle_charges(time, current, [0, PERIOD, 3 * PERIOD])
    with pytest.raises(WaveError):
        energy.cycle_charges(time, current, [PERIOD, 0])


def test_kinds_of_another_length_fail():
    with pytest.raises(WaveError):
        energy.energy_by_kind([1e-12, 2e-12], ["read"], 1.8)
