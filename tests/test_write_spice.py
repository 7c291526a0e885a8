# =============================================================================
# test_write_spice.py    gate-level netlist to kit-cell SPICE
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "logic" / "spice.tcl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def run(tmp_path, case, top, kit=KIT_SPICE):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    output = tmp_path / f"{top}.sp"
    result = subprocess.run(
        ["yosys", "-q", "-c", str(SCRIPT), "--", str(CASES / case), top, str(kit),
         str(LIBERTY), f"tests/cases/{case}", str(output)],
        capture_output=True, text=True, check=False, cwd=tmp_path)
    return result, output


def instances(text, cell):
    return [line.split()[1:-1] for line in text.splitlines()
            if line.startswith("X") and line.split()[-1] == cell]


# -----------------------------------------------------------------------------
# Good netlists
# -----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    result, output = run(tmp_path, "v2s_known.v", "pair")
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "v2s_known.sp").read_text()


def test_pins_follow_kit_order(tmp_path):
    result, output = run(tmp_path, "v2s_pin_order.v", "shuffled")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert instances(text, "sky130_fd_sc_hd__mux2_1") == [
        ["a", "b", "sel", "vss", "vss", "vdd", "vdd", "next"]]
    assert instances(text, "sky130_fd_sc_hd__dfrtp_1") == [
        ["clk", "next", "rst_n", "vss", "vss", "vdd", "vdd", "q"]]


def test_spare_tie_output_stays_open(tmp_path):
    result, output = run(tmp_path, "v2s_tie_cell.v", "tied")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert instances(text, "sky130_fd_sc_hd__conb_1") == [
        ["vss", "vss", "vdd", "vdd", "one", "open_0"]]
    assert instances(text, "sky130_fd_sc_hd__nand2_1") == [
        ["a", "one", "vss", "vss", "vdd", "vdd", "y"]]


MACRO_ORDER = (["clk", "rst_n", "csb", "web"] + [f"addr{i}" for i in range(4)]
               + [f"din{i}" for i in range(16)] + ["rd", "wr", "rep", "ready"]
               + [f"addr_q{i}" for i in range(4)] + [f"din_q{i}" for i in range(16)]
               + ["vdd", "vss"])


def test_committed_netlist_ports():
    text = (ROOT / "cells" / "kls_ctrl.sp").read_text()
    assert text.splitlines()[3].startswith("* Generated from rtl/kls_ctrl.sv by make build/logic")
    header = text[text.lower().index(".subckt"):].split("\n")[0]
    assert header.split() == [".SUBCKT", "kls_ctrl"] + MACRO_ORDER


def test_macro_connects_in_port_order():
    text = (ROOT / "cells" / "kls_macro.sp").read_text().replace("\n+", " ")
    lines = [line.split() for line in text.splitlines() if line.startswith("xctrl ")]
    assert len(lines) == 1
    assert lines[0][-1] == "kls_ctrl"
    assert lines[0][1:-1] == MACRO_ORDER


# -----------------------------------------------------------------------------
# Netlists that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, top, message", [
    ("v2s_missing_pin.v", "missing", "input pin B of a sky130_fd_sc_hd__nand2_1 is open"),
    ("v2s_extra_pin.v", "extra", "does not have a port named 'B'"),
    ("v2s_unknown_cell.v", "unknown", "sky130_fd_sc_hd__nand7_1' referenced in module"),
    ("v2s_truncated.v", "pair", "syntax error"),
    ("v2s_undriven.v", "undriven", "floating is used but has no driver"),
    ("v2s_constant.v", "constants", "pin B of a sky130_fd_sc_hd__nand2_1 is tied to a constant"),
    ("v2s_undefined.v", "undefined", "u is driven by a constant or an undefined value"),
    ("v2s_known.v", "other", "Module `other' not found"),
    ("v2s_absent.v", "pair", "no such file"),
])
def test_bad_netlist_fails(tmp_path, case, top, message):
    result, output = run(tmp_path, case, top)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not output.exists()
    assert list(tmp_path.iterdir()) == []


def test_missing_kit_fails(tmp_path):
    result, output = run(tmp_path, "v2s_known.v", "pair", kit=tmp_path / "nokit.spice")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "nokit.spice" in result.stderr
    assert not output.exists()


# -----------------------------------------------------------------------------
# Port order of the routed netlist
# -----------------------------------------------------------------------------

ORDER_SCRIPT = ROOT / "logic" / "port_order.py"


def order(tmp_path, text=None, case="v2s_routed.sp"):
    source = tmp_path / "routed.sp"
    source.write_text((CASES / case).read_text() if text is None else text)
    output = tmp_path / "kls_ctrl.sp"
    result = subprocess.run([sys.executable, str(ORDER_SCRIPT), str(source), str(output)],
                            capture_output=True, text=True, check=False)
    return result, output


def test_ports_in_macro_order(tmp_path):
    result, output = order(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1] == "* kls_ctrl.sp    kls_ctrl as routed by the stock flow, in sky130_fd_sc_hd cells"
    assert lines[lines.index("") + 1].split() == [".SUBCKT", "kls_ctrl"] + MACRO_ORDER
    routed = (CASES / "v2s_routed.sp").read_text().splitlines()
    assert lines[-3:] == routed[-3:]


@pytest.mark.parametrize("old, new, message", [
    (" din_q15 ", " ", "missing din_q15"),
    (" ready ", " ready scan_in ", "extra scan_in"),
    (" rd ", " rd rd ", "doubled rd"),
    (".SUBCKT kls_ctrl ", ".SUBCKT kls_control ", "the subcircuit is not kls_ctrl"),
    (".ENDS kls_ctrl", ".ENDS", "no .ENDS kls_ctrl"),
    ("X0 clk", ".SUBCKT spare a b\n.ENDS spare\nX0 clk", "2 .SUBCKT lines, not one"),
    ("\n\n.SUBCKT", "\n.include kit.sp\n.SUBCKT", "lines other than comments ahead"),
])
def test_bad_ports_fail(tmp_path, old, new, message):
    text = (CASES / "v2s_routed.sp").read_text()
    assert text.count(old) == 1
    result, output = order(tmp_path, text.replace(old, new))
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_missing_routed_netlist_fails(tmp_path):
    output = tmp_path / "kls_ctrl.sp"
    result = subprocess.run([sys.executable, str(ORDER_SCRIPT), str(tmp_path / "absent.sp"),
                             str(output)], capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not output.exists()
