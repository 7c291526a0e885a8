#!/usr/bin/env python3
# =============================================================================
# macro_post.py    figures of the macro bench from its raw file
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from kls import bench, reads, sequence, wave  # noqa: E402

NAMES = {
    "sae": "v(xmacro.sae)",
    "ref": "v(xmacro.ref)",
    "dout": "v(dout{bit})",
    "rbl": "v(xmacro.rbl{bit})",
    "rwl_b": "v(xmacro.rwl_b{row})",
}


def main():
    folder, vdd = bench.context("macro_post")
    try:
        waves = wave.read_raw(folder / "macro.raw")
        result = reads.measure(waves, sequence.macro_cycles(), vdd, NAMES)
    except wave.WaveError as error:
        sys.exit(f"macro_post: {error}")

    print(f"bits_correct = {result.bits_correct}")
    if result.problems:
        for problem in result.problems:
            print(f"macro_post: {problem}", file=sys.stderr)
        sys.exit("macro_post: a read window lacks an edge, so access and margins are not given")
    print(f"access_ns = {result.access_s * 1e9:.4f}")
    print(f"margin_one_mv = {result.margin_one_v * 1e3:.2f}")
    print(f"margin_zero_mv = {result.margin_zero_v * 1e3:.2f}")


if __name__ == "__main__":
    main()
