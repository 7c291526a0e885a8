# =============================================================================
# test_aging.py    stress, sensitivity and drift of the aging bench
# =============================================================================

import importlib.util
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kls import aging

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def netlist():
    return (CASES / "aging_cell.sp").read_text()


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def test_devices_of_one_cell():
    parts = aging.devices(aging.subckt_text(netlist(), "pair"))
    assert [p.name for p in parts] == ["xmn1", "xmn2", "xmp1"]
    assert [p.kind for p in parts] == ["n", "n", "p"]
    assert (parts[0].drain, parts[0].gate, parts[0].source, parts[0].bulk) == ("out", "inp", "tail", "vss")
    assert parts[2].model == "sky130_fd_pr__pfet_01v8"


def test_missing_cell_fails():
    with pytest.raises(aging.AgingError):
        aging.subckt_text(netlist(), "kls_sense")


def test_truncated_cell_fails():
    text = netlist()
    with pytest.raises(aging.AgingError):
        aging.subckt_text(text[:text.index(".ends pair")], "pair")


def test_garbled_device_fails():
    block = ".subckt bad a b\nxm1 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends bad\n"
    with pytest.raises(aging.AgingError):
        aging.devices(block)


def test_shift_sign_and_rename():
    block = aging.subckt_text(netlist(), "pair")
    parts = {p.name: p for p in aging.devices(block)}
    nfet = aging.shifted_cell(block, "pair", parts["xmn2"], 0.005, "pair_n")
    assert nfet.startswith(".subckt pair_n ") and nfet.rstrip().endswith(".ends pair_n")
    assert "xmn2 outb shiftgate tail vss" in nfet
    assert "vshift shiftgate inn dc -0.005" in nfet
    pfet = aging.shifted_cell(block, "pair", parts["xmp1"], 0.005, "pair_p")
    assert "xmp1 out shiftgate vdd vdd" in pfet
    assert "vshift shiftgate out dc 0.005" in pfet


def test_shift_of_unknown_device_fails():
    block = aging.subckt_text(netlist(), "pair")
    ghost = aging.Device("xmn7", "n", "a", "b", "c", "vss", "sky130_fd_pr__nfet_01v8")
    with pytest.raises(aging.AgingError):
        aging.shifted_cell(block, "pair", ghost, 0.005, "pair_x")


def kit_current(tmp_path, kind, gate, shifted):
    """Drain current of one kit device, as placed or through shifted_cell."""
    if kind == "n":
        cell = ".subckt dut d g s b\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5\n.ends dut\n"
        bias = f"vg g 0 {gate}\nvd d 0 0.9\nvs s 0 0\nvb b 0 0\n"
    else:
        cell = ".subckt dut d g s b\nxm1 d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.5\n.ends dut\n"
        bias = f"vg g 0 {gate}\nvd d 0 0.9\nvs s 0 1.8\nvb b 0 1.8\n"
    name = "dut"
    if shifted:
        part = aging.devices(cell)[0]
        cell += aging.shifted_cell(cell, "dut", part, 0.005, "dut_shift")
        name = "dut_shift"
    deck = (f"shift check\n.lib {KIT} tt\n{cell}{bias}x1 d g s b {name}\n"
            ".control\nop\nprint -i(vd)\n.endc\n.end\n")
    (tmp_path / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path,
                            capture_output=True, text=True, check=True)
    line = [x for x in result.stdout.splitlines() if "-i(vd) =" in x]
    assert len(line) == 1, result.stdout[-2000:]
    return float(line[0].split("=")[1])


@pytest.mark.parametrize("kind, gate, slower", [("n", 0.8, 0.795), ("p", 0.9, 0.905)])
def test_shifted_kit_device_sees_a_higher_threshold(tmp_path, kind, gate, slower):
    assert KIT.is_file(), f"kit models not found at {KIT}"
    moved = kit_current(tmp_path, kind, gate, shifted=True)
    plain = kit_current(tmp_path, kind, gate, shifted=False)
    expected = kit_current(tmp_path, kind, slower, shifted=False)
    assert abs(moved) < abs(plain) * 0.99
    assert moved == pytest.approx(expected, rel=1e-3)


# -----------------------------------------------------------------------------
# Stress
# -----------------------------------------------------------------------------

def square(high, low, duty, periods=4, points=400):
    """Gate pulse of known duty, sampled densely while high and sparsely low."""
    time, gate = [], []
    for k in range(periods):
        on = np.linspace(k, k + duty, points, endpoint=False)
        off = list(np.linspace(k + duty, k + 1, 7, endpoint=False)) + [k + 1 - 1e-6]
        time += list(on) + off
        gate += [high] * points + [low] * 8
    time.append(periods)
    gate.append(high)
    return np.array(time) * 1e-9, np.array(gate)


def test_nfet_known_duty_and_vgs():
    time, gate = square(1.5, 0.0, 0.25)
    zero, rail = np.zeros_like(time), np.full_like(time, 1.8)
    duty, vgs = aging.stress(time, gate, rail, zero, np.full_like(time, 0.5), "n", 0, 4e-9)
    assert duty == pytest.approx(0.25, abs=0.01)
    assert vgs == pytest.approx(1.5, abs=0.01)


def test_pfet_known_duty_and_negative_vth():
    time, gate = square(0.0, 1.8, 0.25)
    rail = np.full_like(time, 1.8)
    duty, vgs = aging.stress(time, gate, rail, rail, np.full_like(time, -0.9), "p", 0, 4e-9)
    assert duty == pytest.approx(0.25, abs=0.01)
    assert vgs == pytest.approx(1.8, abs=0.01)


def test_swapped_sign_is_not_stress():
    time, gate = square(1.5, 0.0, 0.25)
    zero = np.zeros_like(time)
    duty, vgs = aging.stress(time, gate, zero, zero, np.full_like(time, 0.5), "p", 0, 4e-9)
    assert duty == pytest.approx(0.0)
    assert vgs == 0.0


def test_drain_and_source_may_swap():
    time, gate = square(1.5, 0.0, 0.25)
    low, high = np.full_like(time, 0.2), np.full_like(time, 1.8)
    vth = np.full_like(time, 0.5)
    one = aging.stress(time, gate, high, low, vth, "n", 0, 4e-9)
    two = aging.stress(time, gate, low, high, vth, "n", 0, 4e-9)
    assert one == pytest.approx(two)
    assert one[1] == pytest.approx(1.3, abs=0.01)


def test_below_threshold_is_not_stress():
    time, gate = square(0.4, 0.0, 0.5)
    zero = np.zeros_like(time)
    duty, _ = aging.stress(time, gate, zero, zero, np.full_like(time, 0.5), "n", 0, 4e-9)
    assert duty == 0.0


def test_window_is_used():
    time, gate = square(1.5, 0.0, 0.25)
    zero = np.zeros_like(time)
    duty, _ = aging.stress(time, gate, zero, zero, np.full_like(time, 0.5), "n", 1e-9, 1.25e-9)
    assert duty == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("fault", ["short", "nan", "backwards", "window", "kind"])
def test_bad_waveforms_fail(fault):
    time, gate = square(1.5, 0.0, 0.25)
    zero, vth = np.zeros_like(time), np.full_like(time, 0.5)
    kind, stop = "n", 4e-9
    if fault == "short":
        gate = gate[:-5]
    elif fault == "nan":
        gate = gate.copy()
        gate[10] = np.nan
    elif fault == "backwards":
        time = time.copy()
        time[20] = time[19]
    elif fault == "window":
        stop = 5e-9
    else:
        kind = "x"
    with pytest.raises(aging.AgingError):
        aging.stress(time, gate, zero, zero, vth, kind, 0, stop)


def test_gm_over_id_known():
    time = np.array([0.0, 1e-9, 2e-9])
    gm = np.array([1e-4, 2e-4, 3e-4])
    current = np.array([-1e-5, -1e-5, -2e-5])
    assert aging.gm_over_id(time, gm, current, 1e-9) == pytest.approx(20.0)
    assert aging.gm_over_id(time, gm, current, 1.5e-9) == pytest.approx(2.5e-4 / 1.5e-5)
    assert aging.gm_over_id(time, gm, current * 1e-6, 1e-9) is None
    with pytest.raises(aging.AgingError):
        aging.gm_over_id(time, gm, current, 3e-9)
    with pytest.raises(aging.AgingError):
        aging.gm_over_id(time, gm[:2], current, 1e-9)


# -----------------------------------------------------------------------------
# Drift
# -----------------------------------------------------------------------------

def test_guard_shift_known_values():
    assert aging.guard_shift_mv(1.0, 1.98) == pytest.approx(10.0)
    assert aging.guard_shift_mv(0.5, 1.98) == pytest.approx(5.0)
    assert aging.guard_shift_mv(0.1, 0.99) == pytest.approx(0.5)
    with pytest.raises(aging.AgingError):
        aging.guard_shift_mv(1.5, 1.0)


def test_sensitivity_known_values():
    assert aging.sensitivity(1.0, 1.5, 0.005) == pytest.approx(0.1)
    assert aging.sensitivity(-2.0, -2.0, 0.005) == 0.0
    assert aging.sensitivity(0.4, -0.6, 0.002) == pytest.approx(-0.5)
    assert aging.sensitivity(0.0, 4.75, 0.005) == pytest.approx(0.95)


@pytest.mark.parametrize("nominal, moved, step", [(0.0, 1.0, 0.0), (0.0, 1.0, -0.005), (0.0, 1.0, 5.0),
                                                  (float("nan"), 1.0, 0.005), (0.0, float("inf"), 0.005)])
def test_sensitivity_of_bad_input_fails(nominal, moved, step):
    with pytest.raises(aging.AgingError):
        aging.sensitivity(nominal, moved, step)


def test_offset_shift_sum():
    assert aging.offset_shift_mv({"a": 1.0, "b": -0.5}, {"a": 2.0, "b": 4.0}) == pytest.approx(0.0)
    assert aging.offset_shift_mv({"a": 1.0, "b": 0.25}, {"a": 2.0, "b": 4.0}) == pytest.approx(3.0)
    with pytest.raises(aging.AgingError):
        aging.offset_shift_mv({"a": 1.0}, {"b": 1.0})


@pytest.mark.parametrize("one, zero", [(-2.0, 1.0), (1.0, -2.0), (2.0, -1.0), (-1.0, 2.0), (-2.0, -1.0)])
def test_worst_is_largest_magnitude(one, zero):
    assert aging.worst_magnitude(one, zero) == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(aging.AgingError):
        aging.worst_magnitude()


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

def test_figure_known():
    log = "Circuit: x\ndlo                 =  1.799\noffset_mv = -3.25\nNote: done\n"
    assert aging.figure(log, "offset_mv") == -3.25


@pytest.mark.parametrize("log", [
    "no decision change in the bracket\n",
    "offset_mv = 1.0\noffset_mv = 2.0\n",
    "offset_mv = abc\n",
    "offset_mv = nan\n",
    "offset_mv = \n",
])
def test_figure_missing_or_garbled_fails(log):
    with pytest.raises(aging.AgingError):
        aging.figure(log, "offset_mv")


def bench():
    spec = importlib.util.spec_from_file_location("aging_bench", ROOT / "benches" / "aging.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_stops_on_ngspice_error(tmp_path):
    with pytest.raises(aging.AgingError):
        bench().ngspice("broken deck\nx1 a b nosuchcell\n.tran 1n 2n\n.end\n", "broken", tmp_path)


def test_bench_needs_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert bench().main() == 1


def test_plain_bisection_has_no_step_check():
    deck = bench().offset_deck("t", "h.sp", "n.sp", "", "cell", 0.001, 0.02, 14)
    assert "same_step" not in deck and "step_lo" not in deck
    assert deck.count("tran 5p 7n") == 3


def test_step_check_comes_before_the_bisection():
    deck = bench().offset_deck("t", "h.sp", "n.sp", "", "cell", 0.001, 0.02, 14,
                               first_step=("3.41859E-05", "3.66273E-05"))
    control = deck[deck.index(".control"):]
    assert control.index("alterparam vin = 3.41859E-05") < control.index("alterparam vin = 3.66273E-05")
    assert control.index('echo "same_step = 1"') < control.index("alterparam vin = $&lo")
    assert control.count("tran 5p 7n") == 5


def test_nominal_reports_its_last_step():
    deck = bench().offset_deck("t", "h.sp", "n.sp", "", "cell", 0.001, 0.02, 14, report_step=True)
    assert 'echo "step_lo = $&lo"' in deck and 'echo "step_hi = $&hi"' in deck


def test_step_text_is_kept_as_printed():
    log = "offset_mv = 0.0354066\nstep_lo = 3.41859E-05\nstep_hi = 3.66273E-05\n"
    assert bench().step_text(log, "step_lo") == "3.41859E-05"
    with pytest.raises(aging.AgingError):
        bench().step_text(log + "step_lo = 1e-05\n", "step_lo")
    with pytest.raises(aging.AgingError):
        bench().step_text("offset_mv = 1.0\n", "step_hi")


@pytest.mark.parametrize("log, same", [("same_step = 1\n", True), ("offset_mv = 4.80591\n", False)])
def test_same_step_or_bisection(log, same):
    assert bench().same_step(log) is same


@pytest.mark.parametrize("log", ["", "no decision change in the bracket\n",
                                 "same_step = 1\noffset_mv = 4.8\n"])
def test_neither_or_both_fail(log):
    with pytest.raises(aging.AgingError):
        bench().same_step(log)


# -----------------------------------------------------------------------------
# Line waveforms of one read cycle
# -----------------------------------------------------------------------------

def test_cycle_samples_of_a_known_ramp():
    time = np.linspace(0.0, 30e-9, 301)
    ramp = 0.1e9 * time
    grid, values = aging.cycle_samples(time, ramp, 12e-9, 10e-9, 0.5e-9)
    assert grid[0] == 0.0 and grid[-1] == pytest.approx(10e-9)
    assert len(grid) == 21
    assert values[0] == pytest.approx(1.2)
    assert values[-1] == pytest.approx(2.2)
    assert values[4] == pytest.approx(1.4)


def test_cycle_samples_outside_the_run_fail():
    time = np.linspace(0.0, 20e-9, 201)
    with pytest.raises(aging.AgingError):
        aging.cycle_samples(time, time, 12e-9, 10e-9, 0.5e-9)


def test_cycle_samples_of_garbled_waves_fail():
    time = np.linspace(0.0, 30e-9, 301)
    values = np.ones_like(time)
    values[40] = np.nan
    with pytest.raises(aging.AgingError):
        aging.cycle_samples(time, values, 2e-9, 10e-9, 0.5e-9)
    with pytest.raises(aging.AgingError):
        aging.cycle_samples(time, values[:-5], 2e-9, 10e-9, 0.5e-9)


def test_repeated_pwl_puts_each_cycle_at_its_period():
    grid = np.array([0.0, 1e-9, 2e-9])
    text = aging.repeated_pwl(grid, np.array([1.8, 1.0, 1.8]), 2, 2e-9)
    assert text == "pwl(0.0000n 1.80000 1.0000n 1.00000 2.0000n 1.80000 3.0000n 1.00000 4.0000n 1.80000)"
    with pytest.raises(aging.AgingError):
        aging.repeated_pwl(grid, np.array([1.8, 1.0]), 2, 2e-9)
