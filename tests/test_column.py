# =============================================================================
# test_column.py    margins and kick on synthetic bitlines
# =============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from kls import column, wave

VDD = 1.8
ROOT = Path(__file__).resolve().parent.parent


def bitlines(kick_on_ref=0.0, margins=(0.3, 0.15), slope=0.5e9):
    """One read from 0 to 10 ns; sae rises at 5 ns; rbl0 holds a 1, rbl1 a 0.

    Both lines fall steadily from 4 ns, the reference at a third of rbl0's rate,
    and a kick lands on the reference 20 to 60 ps after sae.
    """
    time = np.linspace(0, 10e-9, 10001)
    sae = np.where(time >= 5e-9, VDD, 0.0)
    running = np.clip(time - 4e-9, 0, None)
    kick = kick_on_ref * np.clip((time - 5.02e-9) / 40e-12, 0, 1)
    ref = VDD - slope * running / 3 - kick
    natural = 2 * slope * 1e-9 / 3
    one = VDD - slope * running + (natural - margins[0])
    zero = np.full_like(time, VDD - slope * 1e-9 / 3 + margins[1])
    return {"time": time, "v(sae)": sae, "v(ref)": ref, "v(rbl0)": one, "v(rbl1)": zero}


def test_known_margins_and_no_kick():
    waves = bitlines()
    result = column.measure(waves, [column.Read(0, 9e-9, 0b01, (0, 1))], VDD)
    assert result.margin_one_v == pytest.approx(0.3, abs=2e-3)
    assert result.margin_zero_v == pytest.approx(0.15, abs=2e-3)
    assert result.margin_v == pytest.approx(0.15, abs=2e-3)
    assert abs(result.line_kick_v) < 2e-3


def test_kick_on_reference_is_seen_with_its_size():
    waves = bitlines(kick_on_ref=0.04)
    result = column.measure(waves, [column.Read(0, 9e-9, 0b01, (0, 1))], VDD)
    assert abs(result.line_kick_v) == pytest.approx(0.04, abs=3e-3)


@pytest.mark.parametrize("first, second", [(0.2, 0.09), (0.09, 0.2)])
def test_smaller_margin_in_both_orders(first, second):
    waves = bitlines(margins=(first, second))
    result = column.measure(waves, [column.Read(0, 9e-9, 0b01, (0, 1))], VDD)
    assert result.margin_v == pytest.approx(0.09, abs=2e-3)


def test_swapped_data_gives_negative_margins():
    waves = bitlines()
    result = column.measure(waves, [column.Read(0, 9e-9, 0b10, (0, 1))], VDD)
    assert result.margin_one_v < -0.1
    assert result.margin_zero_v < -0.2


def test_missing_enable_edge_fails():
    waves = bitlines()
    waves["v(sae)"] = np.zeros_like(waves["time"])
    with pytest.raises(wave.WaveError):
        column.measure(waves, [column.Read(0, 9e-9, 0b01, (0, 1))], VDD)


def test_one_stored_value_only_fails():
    waves = bitlines()
    with pytest.raises(wave.WaveError):
        column.measure(waves, [column.Read(0, 9e-9, 0b11, (0, 1))], VDD)


def test_sampled_margin_on_private_nodes():
    waves = bitlines()
    time = waves["time"]
    waves["v(xsense0.rbls)"] = np.full_like(time, 1.2)
    waves["v(xsense0.refs)"] = np.full_like(time, 1.5)
    waves["v(xsense1.rbls)"] = np.full_like(time, 1.6)
    waves["v(xsense1.refs)"] = np.full_like(time, 1.52)
    read = column.Read(0, 9e-9, 0b01, (0, 1))
    result = column.measure(waves, [read], VDD)
    worst = column.sampled_margin(waves, [read], result.enable_times,
                                  "v(xsense{bit}.rbls)", "v(xsense{bit}.refs)")
    assert worst == pytest.approx(0.08, abs=1e-6)
    del waves["v(xsense1.refs)"]
    with pytest.raises(wave.WaveError):
        column.sampled_margin(waves, [read], result.enable_times,
                              "v(xsense{bit}.rbls)", "v(xsense{bit}.refs)")


def test_private_kick_known_step_and_both_orders():
    waves = bitlines()
    time = waves["time"]
    step = np.clip((time - 5.02e-9) / 40e-12, 0, 1)
    waves["v(xsense0.rbls)"] = np.full_like(time, 1.2) + 0.012 * step
    waves["v(xsense0.refs)"] = np.full_like(time, 1.5)
    waves["v(xsense1.rbls)"] = np.full_like(time, 1.6)
    waves["v(xsense1.refs)"] = np.full_like(time, 1.52) - 0.005 * step
    read = column.Read(0, 9e-9, 0b01, (0, 1))
    result = column.measure(waves, [read], VDD)
    names = ("v(xsense{bit}.rbls)", "v(xsense{bit}.refs)")
    assert column.private_kick(waves, [read], result.enable_times, *names, VDD) == pytest.approx(-0.012, abs=1e-4)
    waves["v(xsense1.refs)"] = np.full_like(time, 1.52) - 0.03 * step
    assert column.private_kick(waves, [read], result.enable_times, *names, VDD) == pytest.approx(-0.03, abs=1e-4)


def test_private_kick_stops_at_the_decision():
    waves = bitlines()
    time = waves["time"]
    # the inputs move 40 mV from 5.06 ns, after the outputs split at 5.04 ns
    late = np.clip((time - 5.06e-9) / 20e-12, 0, 1)
    for bit in (0, 1):
        waves[f"v(xsense{bit}.rbls)"] = np.full_like(time, 1.2) + 0.04 * late
        waves[f"v(xsense{bit}.refs)"] = np.full_like(time, 1.5)
        waves[f"v(xsense{bit}.orbl)"] = np.full_like(time, VDD)
        waves[f"v(xsense{bit}.oref)"] = VDD - VDD * np.clip((time - 5.03e-9) / 20e-12, 0, 1)
    read = column.Read(0, 9e-9, 0b01, (0, 1))
    result = column.measure(waves, [read], VDD)
    names = ("v(xsense{bit}.rbls)", "v(xsense{bit}.refs)")
    outputs = ("v(xsense{bit}.orbl)", "v(xsense{bit}.oref)")
    assert abs(column.private_kick(waves, [read], result.enable_times, *names, VDD, outputs)) < 1e-4
    assert column.private_kick(waves, [read], result.enable_times, *names, VDD) == pytest.approx(-0.04, abs=1e-4)
    waves["v(xsense1.oref)"] = np.full_like(time, VDD)
    with pytest.raises(wave.WaveError):
        column.private_kick(waves, [read], result.enable_times, *names, VDD, outputs)


def test_background_holds_every_unselected_cell_once():
    deck = (ROOT / "benches" / "column.sp").read_text()
    start = deck.index("\n.ic")
    block = deck[start:deck.index("\n\n", start)]
    cells = re.findall(r"v\(xcore\.xarray\.xc(\d+)_(\d+)\.sn\)=\{vone\}", block)
    expected = {(str(row), str(column)) for row in range(2, 16) for column in range(16)}
    assert len(cells) == len(expected)
    assert set(cells) == expected


def test_post_reads_the_extracted_names():
    post = (ROOT / "benches" / "column_post.py").read_text()
    for name in re.findall(r'"v\((xcore[^)]*)\)"', post):
        assert name.count(".") == 1, name
