#!/usr/bin/env python3
# =============================================================================
# decoder_post.py    thin-oxide stress of the decoder bench
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from kls import bench, stress, wave  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "decoder.sp"
INSTANCE = "xdec"


def main():
    folder, vdd = bench.context("decoder_post")
    try:
        nets, master = stress.top_instance(DECK.read_text(), INSTANCE)
        # the netlist that was simulated, not the one in cells/
        subcircuits = stress.parse_subcircuits((folder / "cells.spice").read_text())
        devices = stress.thin_devices(subcircuits, master, INSTANCE, nets)
        waves = wave.read_raw(folder / "decoder.raw")
        worst = stress.largest(waves, devices)
    except (OSError, wave.WaveError) as error:
        sys.exit(f"decoder_post: {error}")

    print(f"decoder_post: {len(devices)} thin devices, worst {worst.device} "
          f"({worst.pair}) at {worst.time * 1e9:.3f} ns", file=sys.stderr)
    print(f"thin_max_v = {worst.volts:.4f}")
    print(f"thin_over_vdd_mv = {(worst.volts - vdd) * 1e3:.1f}")


if __name__ == "__main__":
    main()
