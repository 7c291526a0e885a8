# =============================================================================
# conftest.py    shared fixtures of the project's tests
# =============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))


@pytest.fixture(scope="session")
def ramp_raw(tmp_path_factory):
    """Binary and ASCII raw files of two known ramps, written by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("ramp")
    shutil.copy(ROOT / "tests" / "cases" / "ramp.sp", folder)
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=folder, check=True,
                   capture_output=True)
    return folder / "ramp.raw", folder / "ramp_ascii.raw"
