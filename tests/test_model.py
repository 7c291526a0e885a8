# =============================================================================
# test_model.py    read-margin model and the measures of its bench
# =============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from kls import model, storage, wave

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def constant(current_a, low=-1.0, high=2.0):
    return model.Curve([low, high], [current_a, current_a], "constant")


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------

def test_curve_on_a_known_line():
    x = np.array([0.0, 0.5, 1.0, 1.5])
    curve = model.Curve(x[::-1], 2 * x[::-1] + 1, "line")
    assert curve(0.25) == pytest.approx(1.5)
    assert curve(1.2) == pytest.approx(3.4)
    assert curve.slope(0.7) == pytest.approx(2.0)


def test_curve_outside_its_points_fails_unless_clamped():
    with pytest.raises(model.ModelError):
        model.Curve([0, 1], [0, 1], "line")(1.2)
    assert model.Curve([0, 1], [0, 3], "line", clamp=True)(1.2) == pytest.approx(3.0)
    assert model.Curve([0, 1], [0, 3], "line", clamp=True)(-5) == pytest.approx(0.0)


def test_curve_merges_close_points():
    curve = model.Curve([0.0, 1.0, 1.00005], [0.0, 1.0, 3.0], "pair")
    assert list(curve.x) == pytest.approx([0.0, 1.000025])
    assert curve(1.000025) == pytest.approx(2.0)


@pytest.mark.parametrize("x, y", [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([0.0, np.nan], [1.0, 2.0]),
                                  ([0.0, 1.0], [1.0, np.inf])])
def test_garbled_curve_fails(x, y):
    with pytest.raises(model.ModelError):
        model.Curve(x, y, "garbled")


# -----------------------------------------------------------------------------
# Droop
# -----------------------------------------------------------------------------

def test_droop_of_a_constant_current():
    node = model.Node(1.2, constant(-1e-12), 10e-15)
    assert model.single_droop(node, 10e-6) == pytest.approx(1.2 - 1e-3, abs=1e-7)
    rising = model.Node(-0.5, constant(2e-12), 20e-15)
    assert model.single_droop(rising, 10e-6) == pytest.approx(-0.5 + 1e-3, abs=1e-7)


def test_droop_of_an_exponential_decay():
    conductance, capacitance, hold = 1e-12, 10e-15, 20e-3
    node = model.Node(1.0, model.Curve(np.linspace(0, 1.1, 221), -conductance * np.linspace(0, 1.1, 221),
                                       "resistor"), capacitance)
    expected = math.exp(-conductance * hold / capacitance)
    assert model.single_droop(node, hold) == pytest.approx(expected, rel=1e-4)
    path = model.DroopPath(node, 3 * hold)
    assert path.level(hold, 2.5) == pytest.approx(math.exp(-2.5 * conductance * hold / capacitance), rel=1e-4)
    with pytest.raises(model.ModelError):
        path.level(hold, 3.5)


def test_coupled_nodes_share_the_moving_node():
    capacitance, coupling, current, hold = 10e-15, 1e-15, 1e-12, 10e-6
    moving = model.Node(0.0, constant(current), capacitance)
    still = model.Node(1.0, constant(0.0), capacitance)
    levels = model.droop([moving, still], [[0, coupling], [coupling, 0]], hold)
    first = current * hold / (capacitance - coupling ** 2 / capacitance)
    assert levels[0] == pytest.approx(first, rel=1e-6)
    assert levels[1] - 1.0 == pytest.approx(first * coupling / capacitance, rel=1e-6)


@pytest.mark.parametrize("coupling", [[[0, 2e-15], [1e-15, 0]], [[0, -1e-15], [-1e-15, 0]],
                                      [[0, 20e-15], [20e-15, 0]]])
def test_bad_coupling_fails(coupling):
    nodes = [model.Node(0.0, constant(0.0), 10e-15), model.Node(1.0, constant(0.0), 10e-15)]
    with pytest.raises(model.ModelError):
        model.droop(nodes, coupling, 1e-6)


# -----------------------------------------------------------------------------
# Margin
# -----------------------------------------------------------------------------

def base(held, rate=-1e9):
    return model.Baseline(written_v=held + 0.3, wwl_step_v=-0.25, wbl_step_v=-0.05,
                          sae_v=held - 0.2, bitline_v=1.0, bitline_rate=rate)


def test_margin_follows_the_bitline_slope_and_the_value():
    levels = np.linspace(-1, 2, 31)
    step = model.Curve(levels, np.full(levels.shape, -0.2), "step")
    bitline = model.Curve(levels, 2.0 - 0.5 * levels, "line")
    one = model.predict(1, base(1.2), 1.1, step, bitline, reference_v=1.5, vdd=1.8)
    assert one.droop == pytest.approx(-0.1)
    assert one.swing == pytest.approx(1.8 - 1.05)
    assert one.margin == pytest.approx(0.45)
    zero = model.predict(0, base(-0.4), -0.3, step, bitline, reference_v=1.5, vdd=1.8)
    assert zero.margin == pytest.approx(-0.55)
    aged = model.predict(1, base(1.2), 1.1, step, bitline, reference_v=1.5, vdd=1.8,
                         offset_v=0.002, aging_v=0.001)
    assert aged.margin == pytest.approx(0.447)
    with pytest.raises(model.ModelError):
        model.predict(2, base(1.2), 1.1, step, bitline, 1.5, 1.8)


def test_replica_droop_moves_the_reference_and_sae():
    levels = np.linspace(-1, 2, 31)
    step = model.Curve(levels, np.full(levels.shape, -0.2), "step")
    bitline = model.Curve(levels, 1.8 - levels, "line")
    sense = model.Sense(start_v=1.8, reference_v=1.5, reference_rate=-0.3e9, discharge_s=1e-9,
                        replica_held_v=1.2, replica_sae_v=1.0)
    reference, shift = model.sense_shift(sense, 1.1, step, bitline, vdd=1.8)
    assert shift == pytest.approx(1e-9 / 0.9 - 1e-9)
    assert reference == pytest.approx(1.8 - 0.9 * 0.3 - 0.3e9 * shift)
    unchanged = model.sense_shift(sense, 1.2, step, bitline, vdd=1.8)
    assert unchanged == pytest.approx((1.5, 0.0))
    one = model.predict(1, base(1.2, rate=-1e9), 1.2, step, bitline, reference, 1.8, shift)
    assert one.timing == pytest.approx(-1e9 * shift)
    assert one.margin == pytest.approx(reference - (1.0 - 1e9 * shift))
    weaker = model.predict(1, base(1.2, rate=-1e9), 1.0, step, bitline, reference, 1.8, shift)
    assert weaker.timing == pytest.approx(-1e9 * shift * (1.8 - 1.2) / (1.8 - 1.0))


def test_current_ratio_keeps_a_still_line():
    assert model.current_ratio(0.4, 0.8) == pytest.approx(0.5)
    assert model.current_ratio(-0.1, 0.8) == 0.0
    assert model.current_ratio(0.3, 0.01) == 1.0


def test_offset_sigma_known():
    assert model.offset_sigma({"a": 1.0, "b": -0.5}, {"a": 3.0, "b": 4.0}) == pytest.approx(math.sqrt(13))
    with pytest.raises(model.ModelError):
        model.offset_sigma({"a": 1.0}, {"b": 1.0})


def test_ktc_known():
    assert model.ktc_sigma(26.85, 1e-12) == pytest.approx(64.37e-6, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.ktc_sigma(27, 0)


# -----------------------------------------------------------------------------
# Bit error
# -----------------------------------------------------------------------------

def test_bit_error_of_a_known_gaussian():
    margin, sigma = 0.03, 0.01
    log_p = model.log_bit_error(lambda k: margin, lambda k: sigma, 0.0)
    assert math.exp(log_p) == pytest.approx(special.ndtr(-3.0), rel=1e-3)


def test_bit_error_adds_the_log_normal_term():
    # A margin linear in z with slope b adds b in quadrature to the Gaussian.
    margin, sigma, slope, sigma_ln = 0.05, 0.01, 0.01, 0.2

    def margin_at(factor):
        return margin - slope * math.log(factor) / sigma_ln

    log_p = model.log_bit_error(margin_at, lambda k: sigma, sigma_ln)
    assert log_p == pytest.approx(special.log_ndtr(-margin / math.hypot(sigma, slope)), rel=1e-3)


def test_bit_error_of_a_failing_bit_is_one():
    # A margin far below zero fails every bit, and the grid sum may pass 1.
    log_p = model.log_bit_error(lambda k: -0.3, lambda k: 0.01, 0.5)
    assert log_p <= 0.0
    assert math.exp(log_p) == pytest.approx(1.0, abs=1e-9)
    assert model.log_array_error(log_p, 256) == pytest.approx(0.0, abs=1e-9)


def test_array_error_known():
    assert math.exp(model.log_array_error(math.log(1e-3), 256)) == pytest.approx(1 - 0.999 ** 256)
    assert model.log_array_error(math.log(1e-200), 256) == pytest.approx(math.log(256e-200))
    assert model.log_array_error(-1000.0, 256) == pytest.approx(-1000.0 + math.log(256))
    assert math.exp(model.log_array_error(-29.0, 256)) == pytest.approx(256 * math.exp(-29.0), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.log_array_error(0.1, 256)


# -----------------------------------------------------------------------------
# Kit mismatch
# -----------------------------------------------------------------------------

KIT = """* models in the kit's form
.subckt  demo_nfet  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_demo_nfet+sw_mm_vth0_demo_nfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_demo_nfet_mc}
Mdemo_nfet  d g s b nmodel l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.ends
.subckt  demo_thick  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_vth0_demo_thick}
Mdemo_thick  d g s b tmodel l = {l} w = {w}
+ delvto = {swx_vth*(0.10*8/l+0.90)+sw_mm_vth0_demo_thick*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends
"""
GLOBALS = """.param
+ sw_mm_vth0_demo_nfet = 3.0e-03 ;  thin
+ sw_mm_vth0_demo_thick = 8.0e-03 ;  thick
"""


def test_mismatch_of_a_scaled_and_an_added_term():
    assert model.mismatch_sigma(KIT, GLOBALS, "demo_nfet", 2.0, 0.5) == pytest.approx(3e-3 * 1.12)
    assert model.mismatch_sigma(KIT, GLOBALS, "demo_thick", 0.5, 4.0) == pytest.approx(8e-3 / math.sqrt(2))


@pytest.mark.parametrize("kit, globals_text, name", [
    (KIT, GLOBALS, "demo_pfet"),
    (KIT, GLOBALS.replace("demo_thick", "other"), "demo_thick"),
    (KIT.replace("(0.008*8/l+0.992)", "(0.008*8/l+"), GLOBALS, "demo_nfet"),
    (KIT.replace("delvto", "delta"), GLOBALS, "demo_nfet"),
    (KIT.replace("sqrt(l*w*mult)", "__import__(l)"), GLOBALS, "demo_nfet"),
])
def test_missing_or_garbled_kit_fails(kit, globals_text, name):
    with pytest.raises(model.ModelError):
        model.mismatch_sigma(kit, globals_text, name, 1.0, 1.0)


# -----------------------------------------------------------------------------
# Storage-node elements
# -----------------------------------------------------------------------------

CORE = """.subckt kls_core wwl0 wbl0 rbl0 vss
X1 xarray_xc0_0_sn wwl0 wbl0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 w=0.5 l=4
X2 rbl0 xarray_xc0_0_sn rwl_b0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
X3 vss xarray_xc0_0_sn sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 rbl0 xarray_xc1_0_sn rwl_b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
Cw1 rbl0 xarray_xc0_0_sn 5e-16
Cw2 xarray_xc0_0_sn xarray_xc1_0_sn 2e-16
Cw3 rbl0 vss 1e-15
.ends kls_core
"""


def test_elements_around_a_storage_node():
    assert storage.extracted(CORE)
    found = storage.around(CORE, {"xarray_xc0_0_sn"})
    assert sorted(e.name for e in found) == ["Cw1", "Cw2", "X1", "X2", "X3"]
    write = next(e for e in found if e.name == "X1")
    assert write.nodes == ("xarray_xc0_0_sn", "wwl0", "wbl0", "vss")
    assert write.rest.startswith("sky130_fd_pr__nfet_g5v0d10v5")
    text = storage.copy([write], lambda n: "sn" if n.endswith("_sn") else f"n_{n}", "c")
    assert text.split()[:6] == ["xc1", "sn", "n_wwl0", "n_wbl0", "n_vss", "sky130_fd_pr__nfet_g5v0d10v5"]


def test_missing_storage_node_fails():
    with pytest.raises(storage.StorageError):
        storage.around(CORE, {"xarray_xc5_5_sn"})
    with pytest.raises(storage.StorageError):
        storage.around(CORE.replace("sky130_fd_pr__cap_mim_m3_1", "mim"), {"xarray_xc0_0_sn"})


def test_schematic_bitcell_ports():
    cell = (ROOT / "cells" / "kls_bitcell.sp").read_text()
    ports = {"wwl": "wwl0", "wbl": "wbl3", "rwl_b": "rwl_b0", "rbl": "rbl3", "vss": "vss"}
    elements = storage.bitcell("", cell, ports)
    write = next(e for e in elements if "g5v0d10v5" in e.rest)
    assert write.nodes == ("wbl3", "wwl0", "sn", "vss")
    with pytest.raises(storage.StorageError):
        storage.bitcell("", cell, {"wwl": "wwl0"})


# -----------------------------------------------------------------------------
# Bench measures
# -----------------------------------------------------------------------------

def read_waves(enable_rise, vdd=1.8, ref=1.5, one=0.9, zero=1.82, edge=12e-9, hold=0.0):
    start = edge + hold
    time = np.concatenate(([0.0], np.linspace(start - 1e-9, start + 6e-9, 7001)))
    sae = np.where(time > start + enable_rise, vdd, 0.0)
    row = np.where(time > start + 0.5e-9, 0.0, vdd)
    dout = np.where(time > start + enable_rise + 0.5e-9, vdd, 0.0)
    return {"time": time, "v(sae)": sae, "v(rwl_b0)": row, "v(ref)": np.full(time.shape, ref),
            "v(rbl0)": np.full(time.shape, one), "v(rbl1)": np.full(time.shape, zero),
            "v(dout0)": dout, "v(dout1)": np.zeros(time.shape)}


def test_transistor_read_of_known_lines():
    module = bench()
    one, zero, bits, read = module.transistor_read(read_waves(1.4e-9, hold=10e-6), 1.8, 10e-6)
    assert one == pytest.approx(0.6)
    assert zero == pytest.approx(0.32)
    assert bits == 2
    assert read.enable == pytest.approx(10e-6 + 12e-9 + 1.4e-9, abs=2e-12)


def test_transistor_read_without_sense_enable_fails():
    module = bench()
    waves = read_waves(1.4e-9, hold=10e-6)
    waves["v(sae)"] = 1.8 - waves["v(sae)"]
    with pytest.raises(wave.WaveError):
        module.transistor_read(waves, 1.8, 10e-6)


def test_nodesets_skip_device_internals():
    module = bench()
    waves = {"time": np.array([0.0, 1e-12])}
    for index in range(120):
        waves[f"v(n{index})"] = np.array([index * 0.01, 0.0])
    waves["xm1.msky#dbody"] = np.array([5.0, 5.0])
    waves["i(vsupply)"] = np.array([1.0, 1.0])
    text = module.nodesets(waves)
    assert "v(n7)=0.07" in text and "#" not in text and "vsupply" not in text
    with pytest.raises(module.BenchError):
        module.nodesets({"time": np.array([0.0, 1e-12]), "v(a)": np.array([1.0, 1.0])})


@pytest.mark.parametrize("log10_value, text", [(-151.19, "6.457e-152"), (-3.0, "1.000e-003"),
                                               (-600.00001, "1.000e-600"), (-600.0002, "9.995e-601"), (-2.0000000001, "1.000e-002")])
def test_probability_written_below_the_double_range(log10_value, text):
    assert bench().scientific(log10_value) == text
