# =============================================================================
# bench.py    run folder and supply of a bench's post script
# =============================================================================

import os
import sys
from pathlib import Path


def context(script):
    """SIGNOFF_DIR and SIGNOFF_VDD, or an exit naming the script."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"{script}: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})")
