# =============================================================================
# test_stress.py    thin-oxide stress from a netlist and its waveforms
# =============================================================================

import numpy as np
import pytest

from kls import stress, wave

NETLIST = """
* two levels, one thick device that must be left out
.subckt cell in out hi vdd vss
xp1  out  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1  out  in   mid  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2  mid  vdd  hi   vss  sky130_fd_pr__nfet_g5v0d10v5  w=1 l=0.5
.ends cell

.subckt block a y hi vdd vss
xc0  a   m   hi  vdd  vss  cell
xc1  m   y   hi  vdd  vss  cell
.ends block
"""

DECK = """title line
.subckt local p q
r1 p q 1
.ends local
xblk  in  out  vwl  vdd  0  block
"""


def flat_devices():
    subcircuits = stress.parse_subcircuits(NETLIST)
    nets, master = stress.top_instance(DECK, "xblk")
    return stress.thin_devices(subcircuits, master, "xblk", nets)


def waves_with(**nodes):
    time = np.linspace(0.0, 4e-9, 5)
    waves = {"time": time}
    for name, values in nodes.items():
        waves[f"v({name})"] = np.asarray(values, dtype=float)
    return waves


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def test_thin_devices_are_flattened_and_thick_ones_left_out():
    devices = flat_devices()
    assert [device.path for device in devices] == [
        "xblk.xc0.xp1", "xblk.xc0.xn1", "xblk.xc1.xp1", "xblk.xc1.xn1"]
    assert devices[1].nets == ("xblk.m", "in", "xblk.xc0.mid", "0")
    assert devices[2].nets == ("out", "xblk.m", "vdd", "vdd")


def test_top_instance_skips_subcircuit_bodies():
    assert stress.top_instance(DECK, "xblk") == (["in", "out", "vwl", "vdd", "0"], "block")
    with pytest.raises(wave.WaveError):
        stress.top_instance(DECK, "r1")


@pytest.mark.parametrize("text", [
    ".subckt cell a b\nxn1 a b a sky130_fd_pr__nfet_01v8 w=1\n.ends\n.subckt block a\nxc a b cell\n.ends",
    ".subckt block a\nxc a cell",
    "+ a b\n.subckt block a\n.ends",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(wave.WaveError):
        subcircuits = stress.parse_subcircuits(text)
        stress.thin_devices(subcircuits, "block", "x", ["a"])


def test_unknown_master_fails():
    subcircuits = stress.parse_subcircuits(NETLIST)
    with pytest.raises(wave.WaveError):
        stress.thin_devices(subcircuits, "absent", "x", [])


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def test_known_answer_with_a_negative_difference():
    # m rises to 2.1 V at 3 ns, above vdd, and out dips to 0.2 V; m against
    # the grounded input is the largest difference.
    waves = waves_with(**{
        "in": [0, 0, 0, 0, 0], "out": [1.8, 1.8, 1.8, 0.2, 1.8],
        "vdd": [1.8] * 5, "vwl": [3.3] * 5,
        "xblk.m": [1.8, 1.8, 1.8, 2.1, 0], "xblk.xc0.mid": [0, 0, 0, 0, 0],
        "xblk.xc1.mid": [0, 0, 0, 0, 0]})
    worst = stress.largest(waves, flat_devices())
    assert worst.volts == pytest.approx(2.1)
    assert worst.time == pytest.approx(3e-9)
    assert (worst.device, worst.pair) == ("xblk.xc0.xp1", "dg")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_is_found_in_either_order(order):
    devices = flat_devices()[::order]
    waves = waves_with(**{
        "in": [0.0] * 5, "out": [0.0] * 5, "vdd": [1.8] * 5, "vwl": [3.3] * 5,
        "xblk.m": [0.0] * 5, "xblk.xc0.mid": [0, 0, 1.95, 0, 0],
        "xblk.xc1.mid": [0, 2.3, 0, 0, 0]})
    worst = stress.largest(waves, devices)
    assert worst.device == "xblk.xc1.xn1"
    assert worst.volts == pytest.approx(2.3)


def test_missing_node_fails():
    waves = waves_with(**{"in": [0.0] * 5, "vdd": [1.8] * 5})
    with pytest.raises(wave.WaveError):
        stress.largest(waves, flat_devices())


def test_no_device_fails():
    with pytest.raises(wave.WaveError):
        stress.largest(waves_with(vdd=[1.8] * 5), [])


def test_raw_file_ramps(ramp_raw):
    # up and down are 1.8 V apart before 1 ns and equal from 2 ns to 3 ns
    device = stress.Device("x1", stress.THIN_MODELS[0], ("up", "down", "up", "up"))
    worst = stress.largest(wave.read_raw(ramp_raw[0]), [device])
    assert worst.volts == pytest.approx(1.8, abs=1e-6)
    assert worst.time < 1e-9
