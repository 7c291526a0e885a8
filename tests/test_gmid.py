# =============================================================================
# test_gmid.py    gm/ID sweep reader and lookup
# =============================================================================

import subprocess

import numpy as np
import pytest

from kls import gmid


def write(path, vgs, current):
    path.write_text("".join(f" {v:.8e}  {i:.8e} \n" for v, i in zip(vgs, current)))
    return path


def test_exponential_has_known_gm_id(tmp_path):
    vgs = np.linspace(0.1, 0.5, 81)
    current = 1e-12 * np.exp(vgs / 0.04)
    v, i = gmid.read_sweep(write(tmp_path / "sweep.txt", vgs, current), 0.1, 0.5)
    gm_id, id_w = gmid.table(v, i, 2.0)
    assert np.allclose(gm_id[1:-1], 25.0, rtol=5e-3)
    assert id_w[40] == pytest.approx(current[40] / 2.0)


def test_square_law_lookup(tmp_path):
    vgs = np.linspace(0.6, 1.8, 241)
    current = 1e-4 * (vgs - 0.5) ** 2
    v, i = gmid.read_sweep(write(tmp_path / "sweep.txt", vgs, current), 0.6, 1.8)
    gm_id, id_w = gmid.table(v, i, 1.0)
    at_vgs, at_id_w = gmid.lookup(v, gm_id, id_w, 5.0)
    assert at_vgs == pytest.approx(0.9, abs=2e-3)
    assert at_id_w == pytest.approx(1e-4 * 0.16, rel=2e-2)
    assert gmid.width_for(32e-6, at_id_w) == pytest.approx(2.0, rel=2e-2)


def test_pfet_signs_are_magnitudes(tmp_path):
    vgs = -np.linspace(0.6, 1.8, 241)
    current = -1e-4 * (np.abs(vgs) - 0.5) ** 2
    v, i = gmid.read_sweep(write(tmp_path / "sweep.txt", vgs, current), 0.6, 1.8)
    gm_id, _ = gmid.table(v, i, 1.0)
    assert gm_id[120] == pytest.approx(2.0 / (v[120] - 0.5), rel=1e-2)


def test_leakage_floor_is_not_the_inversion_side(tmp_path):
    vgs = np.linspace(0.0, 1.8, 361)
    current = 1e-10 + 1e-12 * np.exp(vgs / 0.05) / (1 + np.exp((vgs - 0.7) / 0.05)) + 1e-4 * np.maximum(vgs - 0.6, 0) ** 2
    v, i = gmid.read_sweep(write(tmp_path / "sweep.txt", vgs, current), 0.0, 1.8)
    gm_id, id_w = gmid.table(v, i, 1.0)
    at_vgs, _ = gmid.lookup(v, gm_id, id_w, 4.0)
    assert at_vgs > 0.9


def test_outside_range_fails(tmp_path):
    vgs = np.linspace(0.6, 1.8, 241)
    v, i = gmid.read_sweep(write(tmp_path / "sweep.txt", vgs, 1e-4 * (vgs - 0.5) ** 2), 0.6, 1.8)
    gm_id, id_w = gmid.table(v, i, 1.0)
    with pytest.raises(gmid.SweepError):
        gmid.lookup(v, gm_id, id_w, 40.0)


@pytest.mark.parametrize("fault", ["missing", "empty", "truncated", "garbled", "reversed", "short", "zero"])
def test_bad_sweeps_fail(tmp_path, fault):
    vgs = np.linspace(0.6, 1.8, 241)
    current = 1e-4 * (vgs - 0.5) ** 2
    path = tmp_path / "sweep.txt"
    if fault == "missing":
        path = tmp_path / "none.txt"
    elif fault == "empty":
        path.write_text("")
    elif fault == "truncated":
        text = write(path, vgs, current).read_text()
        path.write_text(text[:len(text) // 2 + 7])
    elif fault == "garbled":
        text = write(path, vgs, current).read_text().replace("e-05", "x-05", 1)
        path.write_text(text)
    elif fault == "reversed":
        write(path, vgs[::-1], current[::-1])
    elif fault == "short":
        write(path, vgs[:10], current[:10])
    else:
        current[5] = 0.0
        write(path, vgs, current)
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(path, 0.6, 1.8)


def test_kit_sweep(tmp_path):
    assert gmid.KIT.is_file(), f"kit models not found at {gmid.KIT}"
    output = tmp_path / "sweep.txt"
    (tmp_path / "sweep.sp").write_text(gmid.sweep_deck("n", 0.5, 5.0, "tt", output))
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, check=True, capture_output=True)
    vgs, current = gmid.read_sweep(output, 0.0, 1.8)
    gm_id, _ = gmid.table(vgs, current, 5.0)
    assert 20 < gm_id.max() < 40
    assert gm_id[-1] < 5
