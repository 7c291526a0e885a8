# =============================================================================
# test_reads.py    per-cycle read measures on synthetic waveforms
# =============================================================================

import numpy as np
import pytest

from kls import reads, sequence, wave

VDD = 1.8
NAMES = {"sae": "sae", "ref": "ref", "dout": "dout{bit}", "rbl": "rbl{bit}", "rwl_b": "rwl_b{row}"}


def ramp(time, start, width, low, high):
    return np.clip(low + (high - low) * (time - start) / width, min(low, high), max(low, high))


def build(cycles, access=None, margins=None, broken=None):
    """Waveforms of reads with a chosen access per (cycle, bit) and margins."""
    access = access or {}
    margins = margins or {}
    time = np.linspace(0, sequence.edge(len(cycles)), 20001)
    waves = {"time": time, "sae": np.zeros_like(time), "ref": np.full_like(time, VDD)}
    for row in range(16):
        waves[f"rwl_b{row}"] = np.full_like(time, VDD)
    douts = {bit: np.zeros_like(time) for bit in range(16)}
    rbls = {bit: np.full_like(time, VDD) for bit in range(16)}
    level = {bit: 0 for bit in range(16)}
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        edge = sequence.edge(index)
        inside = (time >= edge + 0.5e-9) & (time < edge + 5e-9)
        waves[f"rwl_b{cycle.address}"] = np.where(inside, 0.0, waves[f"rwl_b{cycle.address}"])
        waves["sae"] = np.where((time >= edge + 1.5e-9) & (time < edge + 2e-9), VDD, waves["sae"])
        waves["ref"] = np.where(inside, VDD - 0.15, waves["ref"])
        for bit in range(16):
            value = (cycle.data >> bit) & 1
            delay = access.get((index, bit), 1.0e-9)
            if broken == (index, bit):
                value = 1 - value
            if value != level[bit]:
                moment = edge + 0.5e-9 + delay
                after = time >= moment
                douts[bit] = np.where(after, VDD * value, douts[bit])
                level[bit] = value
            margin = margins.get((index, bit), 0.2)
            target = VDD - 0.15 - margin if (cycle.data >> bit) & 1 else VDD - 0.15 + margin
            rbls[bit] = np.where(inside, target, rbls[bit])
    for bit in range(16):
        waves[f"dout{bit}"] = douts[bit]
        waves[f"rbl{bit}"] = rbls[bit]
    return waves


def short_sequence():
    return [sequence.Cycle("idle"),
            sequence.Cycle("read", 7, 0xAAAA),
            sequence.Cycle("read", 3, 0x5555, True),
            sequence.Cycle("read", 4, 0xAAAA, True),
            sequence.Cycle("idle")]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_known_access_and_margins():
    cycles = short_sequence()
    waves = build(cycles)
    result = reads.measure(waves, cycles, VDD, NAMES)
    assert result.problems == []
    assert result.bits_correct == 32
    assert result.access_s == pytest.approx(1.0e-9, abs=2e-12)
    assert result.margin_one_v == pytest.approx(0.2, abs=1e-6)
    assert result.margin_zero_v == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.3e-9, 2.1e-9), (2.1e-9, 1.3e-9)])
def test_worst_access_in_both_orders(first, second):
    cycles = short_sequence()
    waves = build(cycles, access={(2, 3): first, (3, 5): second})
    result = reads.measure(waves, cycles, VDD, NAMES)
    assert result.access_s == pytest.approx(2.1e-9, abs=2e-12)


@pytest.mark.parametrize("first, second", [(0.05, 0.12), (0.12, 0.05)])
def test_worst_margin_in_both_orders(first, second):
    cycles = short_sequence()
    # cycle 2 reads 1 from even bits, cycle 3 from odd bits
    waves = build(cycles, margins={(2, 2): first, (3, 1): second, (2, 1): first, (3, 2): second})
    result = reads.measure(waves, cycles, VDD, NAMES)
    assert result.margin_one_v == pytest.approx(0.05, abs=1e-6)
    assert result.margin_zero_v == pytest.approx(0.05, abs=1e-6)


def test_negative_margin_keeps_its_sign():
    cycles = short_sequence()
    waves = build(cycles, margins={(2, 2): -0.03})
    result = reads.measure(waves, cycles, VDD, NAMES)
    assert result.margin_one_v == pytest.approx(-0.03, abs=1e-6)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_wrong_bit_has_no_edge_and_is_counted():
    cycles = short_sequence()
    waves = build(cycles, broken=(3, 6))
    result = reads.measure(waves, cycles, VDD, NAMES)
    assert result.bits_correct == 31
    assert any("dout6" in problem for problem in result.problems)


def test_missing_signal_fails():
    cycles = short_sequence()
    waves = build(cycles)
    del waves["dout9"]
    with pytest.raises(wave.WaveError):
        reads.measure(waves, cycles, VDD, NAMES)


def test_run_cut_short_fails():
    cycles = short_sequence()
    waves = build(cycles)
    keep = waves["time"] < sequence.edge(3)
    cut = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(wave.WaveError):
        reads.measure(cut, cycles, VDD, NAMES)
