#!/usr/bin/env python3
# =============================================================================
# device_caps_post.py    capacitances printed by the device_caps deck
# =============================================================================

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from kls import bench  # noqa: E402

LINE = re.compile(r"^(\w+(?:\.\d+)?(?:_\w+)*) (-?[0-9.]+(?:e[-+]?\d+)?)$")


def main():
    folder, _ = bench.context("device_caps_post")
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"device_caps_post: no {log}")
    figures = []
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match and "_" in match.group(1):
            figures.append((match.group(1).replace(".", "p"), float(match.group(2))))
    expected = sum(1 for line in (Path(__file__).parent / "device_caps.sp").read_text().splitlines()
                   if line.startswith("echo "))
    if len(figures) != expected:
        sys.exit(f"device_caps_post: {len(figures)} of {expected} capacitances in {log}")
    for name, femtofarads in figures:
        if not femtofarads > 0:
            sys.exit(f"device_caps_post: {name} is {femtofarads} fF")
        print(f"{name}_ff={femtofarads:.4g}")


if __name__ == "__main__":
    main()
