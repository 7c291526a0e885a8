#!/usr/bin/env python3
# =============================================================================
# logic.py    Icarus runs of the macro model and reset test
# =============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "kls_macro.sv", ROOT / "rtl" / "kls_ctrl.sv"]
KIT     = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
MODELS  = ["primitives.v", "sky130_fd_sc_hd.v"]
TIMEOUT = 600

# The kit's functional models, without delays or power pins, for the clock
# gate that kls_ctrl instantiates. UNIT_DELAY must be defined, empty.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]

# testbench top, its figure and the count that must precede it
RUNS = (
    ("kls_macro_tb", "failures",        "checks"),
    ("kls_reset_tb", "unknown_outputs", "checked_bits"),
)

# Icarus reports an ignored construct as "sorry" and goes on, so such a line
# fails the compile like an error does.
COMPILE_FAULT = re.compile(r"\b(error|sorry)\b", re.IGNORECASE)
RUN_FAULT     = re.compile(r"^(error|fatal|internal error)\b", re.IGNORECASE | re.MULTILINE)

# Testbench counts are echoed without their "=", so that only the two
# figures below are read as figures.
NAMED = re.compile(r"^(\w+) = ")


class LogicError(Exception):
    pass


# -----------------------------------------------------------------------------
# Log reading
# -----------------------------------------------------------------------------

def final_figure(text, figure, count):
    """The figure from the last line of a testbench log, after a nonzero count."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise LogicError(f"the log ends before '{count} = N' and '{figure} = N'")
    values = []
    for line, name in zip(lines[-2:], (count, figure)):
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if match is None:
            raise LogicError(f"expected '{name} = N', read '{line}'")
        values.append(int(match.group(1)))
    if values[0] == 0:
        raise LogicError(f"{count} is 0, so nothing was checked")
    if RUN_FAULT.search(text):
        raise LogicError("the simulator reported an error")
    return values[1]


# -----------------------------------------------------------------------------
# Compile and run
# -----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def run(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} ran past {TIMEOUT} s")
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode} (see {log})")
    return text


def kit_models():
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT is not set")
    paths = [Path(os.environ["PDK_ROOT"]) / KIT / name for name in MODELS]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"no kit model: {path}")
    return paths


def testbench(top, figure, count, folder):
    compiler, simulator = tool("iverilog"), tool("vvp")
    image = f"{top}.vvp"

    # kls_ctrl has no delays and no timescale of its own, so it inherits the
    # one of kls_macro.sv, which is read first.
    sources = [str(path) for path in SOURCES + kit_models() + [ROOT / "benches" / f"{top}.sv"]]
    text = run([compiler, "-g2012", "-Wall", "-Wno-timescale", *DEFINES, "-s", top, "-o", image]
               + sources, f"{top}.compile.log", folder)
    if COMPILE_FAULT.search(text):
        raise LogicError(f"iverilog reported an error or an ignored construct in {top}")
    for line in text.splitlines():
        print(f"{top}: {line}")

    text = run([simulator, "-n", image], f"{top}.log", folder)
    figure_value = final_figure(text, figure, count)
    for line in text.splitlines():
        print(f"{top}: " + NAMED.sub(r"\1 ", line))
    return figure_value


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise LogicError("SIGNOFF_DIR is not set; run under signoff")
    figures = {figure: testbench(top, figure, count, folder) for top, figure, count in RUNS}
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as error:
        print(f"logic: {error}")
        sys.exit(1)
