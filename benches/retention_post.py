#!/usr/bin/env python3
# =============================================================================
# retention_post.py    figures of the retention bench from its raw file
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from kls import bench, column, wave  # noqa: E402

# Column 0 holds a 1 and column 1 a 0 under opposite write data; row 0 is read
# after 10 us and row 1 after 50 us.
SHORT = column.Read(10.012e-6, 10.0219e-6, 0x5555, (0, 1))
LONG = column.Read(50.022e-6, 50.0319e-6, 0x5555, (0, 1))


def main():
    folder, vdd = bench.context("retention_post")
    try:
        waves = wave.read_raw(folder / "retention.raw")
        short = column.measure(waves, [SHORT], vdd)
        long = column.measure(waves, [LONG], vdd)
        time = wave.signal(waves, "time")
        bits = 0
        for bit in SHORT.columns:
            level = wave.value_at(time, wave.signal(waves, f"v(dout{bit})"), SHORT.stop)
            bits += int((level > vdd / 2) == bool((SHORT.data >> bit) & 1))
    except wave.WaveError as error:
        sys.exit(f"retention_post: {error}")

    print(f"bits_correct = {bits}")
    print(f"margin_mv = {short.margin_v * 1e3:.2f}")
    print(f"margin_50us_mv = {long.margin_v * 1e3:.2f}")


if __name__ == "__main__":
    main()
