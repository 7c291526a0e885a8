# =============================================================================
# test_wave.py    raw-file reader and crossing measures
# =============================================================================

import numpy as np
import pytest

from kls import wave


# -----------------------------------------------------------------------------
# Known ramps
# -----------------------------------------------------------------------------

def test_binary_ramp_crossings(ramp_raw):
    waves = wave.read_raw(ramp_raw[0])
    time = waves["time"]
    assert wave.crossing(time, waves["v(up)"], 0.9, "rise", 0, 6e-9) == pytest.approx(1.5e-9, abs=2e-12)
    assert wave.crossing(time, waves["v(down)"], 0.9, "fall", 0, 6e-9) == pytest.approx(4.0e-9, abs=2e-12)
    assert wave.value_at(time, waves["v(down)"], 4.5e-9) == pytest.approx(0.45, abs=1e-3)


def test_ascii_matches_binary(ramp_raw):
    binary = wave.read_raw(ramp_raw[0])
    ascii_ = wave.read_raw(ramp_raw[1])
    assert np.allclose(binary["v(up)"], ascii_["v(up)"], atol=1e-9)


def test_swapped_edge_is_refused(ramp_raw):
    waves = wave.read_raw(ramp_raw[0])
    with pytest.raises(wave.WaveError):
        wave.crossing(waves["time"], waves["v(up)"], 0.9, "fall", 0, 6e-9)
    with pytest.raises(wave.WaveError):
        wave.crossing(waves["time"], waves["v(down)"], 0.9, "rise", 0, 6e-9)


def test_crossing_outside_window_is_refused(ramp_raw):
    waves = wave.read_raw(ramp_raw[0])
    with pytest.raises(wave.WaveError):
        wave.crossing(waves["time"], waves["v(up)"], 0.9, "rise", 2e-9, 6e-9)
    with pytest.raises(wave.WaveError):
        wave.crossing(waves["time"], waves["v(up)"], 0.9, "rise", 0, 7e-9)

def test_lowest_on_known_ramp(ramp_raw):
    waves = wave.read_raw(ramp_raw[0])
    time = waves["time"]
    assert wave.lowest(time, waves["v(down)"], 0, 6e-9) == pytest.approx(0.0, abs=1e-3)
    assert wave.lowest(time, waves["v(down)"], 0, 4e-9) == pytest.approx(0.9, abs=1e-3)
    assert wave.lowest(time, waves["v(up)"], 1.5e-9, 6e-9) == pytest.approx(0.9, abs=1e-3)
    assert wave.lowest(time, waves["v(down)"], 3.5e-9, 4.5e-9) == pytest.approx(0.45, abs=1e-3)


def test_lowest_outside_window_is_refused(ramp_raw):
    waves = wave.read_raw(ramp_raw[0])
    with pytest.raises(wave.WaveError):
        wave.lowest(waves["time"], waves["v(down)"], 0, 7e-9)
    with pytest.raises(wave.WaveError):
        wave.lowest(waves["time"], waves["v(down)"], 4e-9, 3e-9)


# -----------------------------------------------------------------------------
# Broken files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("which", [0, 1])
def test_truncated_raw_fails(ramp_raw, tmp_path, which):
    data = ramp_raw[which].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(wave.WaveError):
        wave.read_raw(cut)


def test_garbled_header_fails(ramp_raw, tmp_path):
    data = ramp_raw[0].read_bytes().replace(b"No. Points:", b"No. Pints:")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data)
    with pytest.raises(wave.WaveError):
        wave.read_raw(bad)


def test_missing_file_and_signal_fail(ramp_raw, tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read_raw(tmp_path / "none.raw")
    with pytest.raises(wave.WaveError):
        wave.signal(wave.read_raw(ramp_raw[0]), "v(absent)")
