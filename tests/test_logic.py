# =============================================================================
# test_logic.py    log reading and failures of the logic bench
# =============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "logic.py"


@pytest.fixture(scope="module")
def logic():
    spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Final lines
# -----------------------------------------------------------------------------

def test_figure_after_its_count(logic):
    text = "FAIL 15.000 ns: rd is 1\ncycles = 40\nchecks = 812\nfailures = 3\n\n"
    assert logic.final_figure(text, "failures", "checks") == 3


def test_zero_is_read_as_zero(logic):
    text = "checked_bits = 152\nunknown_outputs = 0\n"
    assert logic.final_figure(text, "unknown_outputs", "checked_bits") == 0


@pytest.mark.parametrize("text", [
    "",
    "checks = 812\n",
    "checks = 812\nfailures = \n",
    "checks = 812\nfailures = three\n",
    "checks = 812\nfailures = 3\nvvp: stopped\n",
    "failures = 3\nchecks = 812\n",
    "checks = 0\nfailures = 0\n",
    "ERROR: array index out of range\nchecks = 812\nfailures = 0\n",
])
def test_truncated_or_garbled_log_fails(logic, text):
    with pytest.raises(logic.LogicError):
        logic.final_figure(text, "failures", "checks")


# -----------------------------------------------------------------------------
# Runs that cannot be judged
# -----------------------------------------------------------------------------

def run_script(tmp_path, **environment):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), **environment}
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_missing_simulator_exits_nonzero(tmp_path):
    result = run_script(tmp_path, PATH=str(tmp_path))
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stdout
    assert "failures =" not in result.stdout


def test_compile_error_exits_nonzero(logic, tmp_path, monkeypatch):
    broken = tmp_path / "kls_macro.sv"
    broken.write_text("module kls_macro (input wire clk);\n  assign = ;\nendmodule\n")
    monkeypatch.setattr(logic, "SOURCES", [broken, ROOT / "rtl" / "kls_ctrl.sv"])
    with pytest.raises(logic.LogicError, match="exited"):
        logic.testbench("kls_macro_tb", "failures", "checks", tmp_path)


def test_missing_kit_model_exits_nonzero(tmp_path):
    result = run_script(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "no kit model" in result.stdout
    assert "nokit" in result.stdout
    assert "failures =" not in result.stdout


def test_unset_kit_exits_nonzero(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT,
                            env={**env, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stdout
