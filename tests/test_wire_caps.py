# =============================================================================
# test_wire_caps.py    routed wire capacitance of kls_ctrl
# =============================================================================

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "logic" / "wire_caps.py"


def run(tmp_path, spef_text=None, netlist_text=None):
    spef = tmp_path / "routed.spef"
    netlist = tmp_path / "ordered.sp"
    spef.write_text((CASES / "wc_known.spef").read_text() if spef_text is None else spef_text)
    netlist.write_text((CASES / "wc_ordered.sp").read_text()
                       if netlist_text is None else netlist_text)
    output = tmp_path / "kls_ctrl.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(spef), str(output)],
                            capture_output=True, text=True, check=False)
    return result, output


def caps(text):
    return {line.split()[1]: line.split()[3] for line in text.splitlines()
            if line.startswith("cw_")}


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    result, output = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert caps(text) == {"clk": "9.59f", "din0": "3.02f", "din_q0": "0.80f",
                          "count_0_": "1.11f"}
    assert all(line.split()[2] == "vss" for line in text.splitlines() if line.startswith("cw_"))
    assert text.rstrip().splitlines()[-1] == ".ENDS kls_ctrl"
    assert text.index("cw_") > text.index("X1 ")


def test_femtofarad_unit(tmp_path):
    spef = (CASES / "wc_known.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    result, output = run(tmp_path, spef)
    assert result.returncode == 0, result.stderr
    assert caps(output.read_text())["clk"] == "0.01f"


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF", "", "no *C_UNIT line"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 KF", "cannot read '*C_UNIT 1 KF'"),
    ("*D_NET *1 0.0095921", "*D_NET *1 0.00959x", "capacitance '0.00959x' of clk"),
    ("*D_NET *1 0.0095921", "*D_NET *1", "cannot read '*D_NET *1'"),
    ("*D_NET *1 0.0095921", "*D_NET *9 0.0095921", "*9 is not in the name map"),
    ("*D_NET *1 0.0095921", "*D_NET *1 -0.0095921", "clk has -9.592 fF"),
    ("*D_NET *4 0.00111453", "*D_NET *1 0.00111453", "clk is given twice"),
    ("*4 count\\[0\\]", "*4 spare\\[0\\]", "the routed net spare\\[0\\] (spare_0_) is not in"),
])
def test_bad_spef_fails(tmp_path, old, new, message):
    text = (CASES / "wc_known.spef").read_text()
    assert text.count(old) == 1
    result, output = run(tmp_path, text.replace(old, new))
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_truncated_spef_fails(tmp_path):
    text = (CASES / "wc_known.spef").read_text()
    result, output = run(tmp_path, text[:text.index("*D_NET")])
    assert result.returncode != 0
    assert "no *D_NET" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("old, new, message", [
    (".ENDS kls_ctrl", ".ENDS", "0 .ENDS kls_ctrl lines, not one"),
    (".SUBCKT kls_ctrl", "* .SUBCKT kls_ctrl", "no .SUBCKT line"),
    (".ENDS kls_ctrl", "cw_clk clk vss 1f\n.ENDS kls_ctrl", "already has wire capacitors"),
])
def test_bad_netlist_fails(tmp_path, old, new, message):
    text = (CASES / "wc_ordered.sp").read_text()
    assert text.count(old) == 1
    result, output = run(tmp_path, netlist_text=text.replace(old, new))
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_spef_fails(tmp_path):
    netlist = tmp_path / "ordered.sp"
    netlist.write_text((CASES / "wc_ordered.sp").read_text())
    output = tmp_path / "kls_ctrl.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist),
                             str(tmp_path / "absent.spef"), str(output)],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not output.exists()


# -----------------------------------------------------------------------------
# Committed netlist and its cell views
# -----------------------------------------------------------------------------

def test_committed_netlist_has_wire():
    text = (ROOT / "cells" / "kls_ctrl.sp").read_text()
    wired = caps(text)
    assert len(wired) > 50
    assert "clk" in wired and "write_clk" in wired


def test_kit_cells_of_kls_ctrl_are_extracted():
    """Every kit cell of kls_ctrl is simulated from its extracted layout."""
    config = tomllib.loads((ROOT / "signoff" / "kaplinestore.toml").read_text())
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$",
                          (ROOT / "cells" / "kls_ctrl.sp").read_text(), re.M))
    extracted = {cell["name"] for cell in config["cell"]
                 if cell.get("parasitics") == "c" and cell.get("schematic") == ""}
    assert used and used == extracted
    assert "kls_ctrl" not in config["library"]["cells"]
