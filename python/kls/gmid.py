#!/usr/bin/env python3
# =============================================================================
# gmid.py    gm/ID lookup of the kit's 1.8 V devices
# =============================================================================

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

CORNERS = {"tt": (1.80, 27), "ss": (1.62, 0), "ff": (1.98, 85), "sf": (1.62, 85), "fs": (1.62, 0)}


class SweepError(Exception):
    """A sweep file that cannot give a trustworthy table."""


# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------

def sweep_deck(kind, length, width, corner, output):
    """DC sweep of VGS at VDS = vdd/2 and VSB = 0, |ID| written by wrdata."""
    vdd, temp = CORNERS[corner]
    device = f"sky130_fd_pr__{kind}fet_01v8"
    sign = 1 if kind == "n" else -1
    return f"""gm/ID sweep of {device}, L = {length} um
.lib {KIT} {corner}
.temp {temp}
vgs g 0 0
vds d 0 {sign * vdd / 2}
xm1 d g 0 0 {device} w={width} l={length} ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}
.control
dc vgs 0 {sign * vdd} {sign * 0.005}
let current = abs(i(vds))
wrdata {output} current
.endc
.end
"""


def read_sweep(path, start, stop):
    """|VGS| and |ID| from a two-column wrdata file that spans start to stop."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise SweepError(f"{path}:{number}: {len(fields)} columns, not 2")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as error:
            raise SweepError(f"{path}:{number}: not a number") from error
    if len(rows) < 20:
        raise SweepError(f"{path}: {len(rows)} rows, too few for a table")
    data = np.array(rows)
    vgs, current = np.abs(data[:, 0]), np.abs(data[:, 1])
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: NaN or infinity")
    if np.any(np.diff(vgs) <= 0):
        raise SweepError(f"{path}: |VGS| does not increase")
    if np.any(current <= 0):
        raise SweepError(f"{path}: zero drain current")
    step = vgs[1] - vgs[0]
    if abs(vgs[0] - start) > step / 2 or abs(vgs[-1] - stop) > step / 2:
        raise SweepError(f"{path}: spans {vgs[0]:g} to {vgs[-1]:g} V, not {start:g} to {stop:g} V (truncated)")
    return vgs, current


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def table(vgs, current, width):
    """gm/ID (1/V) and ID/W (A/um) against VGS."""
    gm = np.gradient(current, vgs)
    return gm / current, current / width


def lookup(vgs, gm_id, id_w, target):
    """VGS and ID/W at a gm/ID on the falling side of the curve."""
    # Walk down from the top of the sweep while gm/ID keeps rising, so that
    # leakage at low VGS never joins the strong-inversion side.
    start = len(vgs) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    side_vgs, side_gm_id, side_id_w = vgs[start:], gm_id[start:], id_w[start:]
    if not (side_gm_id.min() <= target <= side_gm_id.max()):
        raise SweepError(f"gm/ID {target} lies outside {side_gm_id.min():.2f} to {side_gm_id.max():.2f}")
    order = np.argsort(side_gm_id)
    at_vgs = float(np.interp(target, side_gm_id[order], side_vgs[order]))
    at_id_w = float(np.interp(at_vgs, vgs, id_w))
    return at_vgs, at_id_w


def width_for(current, id_w):
    """W in um that carries current at the current density of the lookup."""
    return current / id_w


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID table of a 1.8 V kit device")
    parser.add_argument("kind", choices=["n", "p"])
    parser.add_argument("length", type=float, help="L in um")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--gmid", type=float, nargs="*", default=[5, 10, 15, 20])
    parser.add_argument("--current", type=float, help="ID in A, to size W at each gm/ID")
    args = parser.parse_args(argv)

    width = 10 * args.length
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "sweep.txt"
        (Path(folder) / "sweep.sp").write_text(sweep_deck(args.kind, args.length, width, args.corner, output))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            print(result.stdout[-2000:] + result.stderr[-2000:])
            return 1
        vgs, current = read_sweep(output, 0.0, CORNERS[args.corner][0])

    gm_id, id_w = table(vgs, current, width)
    print(f"{args.kind}fet_01v8  L = {args.length} um  {args.corner}  |VDS| = vdd/2")
    print(f"{'gm/ID':>7s} {'|VGS|':>7s} {'ID/W':>10s}" + (f" {'W':>8s}" if args.current else ""))
    for target in args.gmid:
        at_vgs, at_id_w = lookup(vgs, gm_id, id_w, target)
        line = f"{target:7.1f} {at_vgs:7.3f} {at_id_w * 1e6:8.3f}uA"
        if args.current:
            line += f" {width_for(args.current, at_id_w):7.2f}um"
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"gmid: {error}")
        sys.exit(1)
