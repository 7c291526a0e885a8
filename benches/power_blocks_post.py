#!/usr/bin/env python3
# =============================================================================
# power_blocks_post.py    energy per read and per write of each block
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from kls import bench, energy, loads, sequence, wave  # noqa: E402

# source, block, rail
SOURCES = (
    ("vs_ctrl",    "ctrl",    "vdd"),
    ("vs_decoder", "decoder", "vdd"),
    ("vw_decoder", "decoder", "vwl"),
    ("vs_core",    "core",    "vdd"),
    ("vs_wdrv",    "wdrv",    "vdd"),
    ("vs_sense",   "sense",   "vdd"),
    ("vs_saegen",  "saegen",  "vdd"),
)


def main():
    folder, vdd = bench.context("power_blocks_post")
    try:
        vwl = float(os.environ["SIGNOFF_VWL"])
    except (KeyError, ValueError) as error:
        sys.exit(f"power_blocks_post: SIGNOFF_VWL must be set ({error})")
    cycles = sequence.power_cycles()
    measured = [index for index, cycle in enumerate(cycles) if cycle.measured]
    edges = [sequence.edge(index) for index in measured] + [sequence.edge(measured[-1] + 1)]
    kinds = [cycles[index].kind for index in measured]
    try:
        waves = wave.read_raw(folder / "power_blocks.raw")
        time = wave.signal(waves, "time")
        for source, block, rail in SOURCES:
            current = wave.signal(waves, f"i({source})")
            charges = energy.cycle_charges(time, current, edges)
            volts = vdd if rail == "vdd" else vwl
            per_kind = energy.energy_by_kind(charges, kinds, volts)
            for kind in ("read", "write"):
                print(f"{block}_{rail}_{kind}_pj = {per_kind[kind] * 1e12:.3f}")

        # what the loads need, at tt only, where the device capacitances hold
        if abs(vdd - loads.VDD) > 1e-9 or abs(vwl - loads.VWL) > 1e-9:
            sys.exit(f"power_blocks_post: the load capacitances hold at {loads.VDD} V and {loads.VWL} V only")
        for block, rail, read, write, _ in loads.table(waves):
            name = block.removeprefix("kls_")
            print(f"{name}_{rail}_read_need_pj = {read:.3f}")
            print(f"{name}_{rail}_write_need_pj = {write:.3f}")
    except wave.WaveError as error:
        sys.exit(f"power_blocks_post: {error}")


if __name__ == "__main__":
    main()
