# =============================================================================
# test_bench.py    run context of the post scripts
# =============================================================================

import pytest

from kls import bench


def test_context_reads_folder_and_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    folder, vdd = bench.context("probe")
    assert folder == tmp_path
    assert vdd == pytest.approx(1.62)


@pytest.mark.parametrize("vdd", [None, "one point eight"])
def test_context_refuses_a_missing_or_garbled_supply(monkeypatch, tmp_path, vdd):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(SystemExit):
        bench.context("probe")
