#!/usr/bin/env python3
# =============================================================================
# column_post.py    figures of the column bench from its raw file
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from kls import bench, column, wave  # noqa: E402

# Two reads: row 0 (0xAAAA) from 22 ns, row 1 (0x5555) from 32 ns
READS = [column.Read(22e-9, 32e-9, 0xAAAA), column.Read(32e-9, 41.9e-9, 0x5555)]
CELL = "v(xcore.xarray_xc0_1_sn)"
REPLICA = "v(xcore.xreplica_xref0_sn)"
# the stored 0s of both written rows, from the first write to the end
ZEROS = ("v(xcore.xarray_xc0_0_sn)", "v(xcore.xarray_xc1_1_sn)")
FIRST_WRITE = 2e-9
AFTER_WRITE = 12e-9
# the rising edge of the first read, before its read wordline moves
BEFORE_READ = 22e-9
# every column decides well within this after sae
DECISION_WINDOW = 1e-9


def main():
    folder, vdd = bench.context("column_post")
    try:
        waves = wave.read_raw(folder / "column.raw")
        result = column.measure(waves, READS, vdd)
        time = wave.signal(waves, "time")
        cell = wave.signal(waves, CELL)
        replica = wave.signal(waves, REPLICA)
        written = wave.value_at(time, cell, AFTER_WRITE)
        held = wave.value_at(time, cell, BEFORE_READ)
        during = wave.value_at(time, cell, result.enable_times[0])
        replica_held = wave.value_at(time, replica, BEFORE_READ)
        zero_low = min(wave.lowest(time, wave.signal(waves, name), FIRST_WRITE, time[-1])
                       for name in ZEROS)
        sampled = column.sampled_margin(waves, READS, result.enable_times,
                                        "v(xsense{bit}.rbls)", "v(xsense{bit}.refs)")
        private = ("v(xsense{bit}.rbls)", "v(xsense{bit}.refs)")
        outputs = ("v(xsense{bit}.orbl)", "v(xsense{bit}.oref)")
        kick = column.private_kick(waves, READS, result.enable_times, *private, vdd, outputs)
        kick_decision = column.private_kick(waves, READS, result.enable_times, *private, vdd,
                                            outputs, window=DECISION_WINDOW)
    except wave.WaveError as error:
        sys.exit(f"column_post: {error}")

    print(f"margin_mv = {result.margin_v * 1e3:.2f}")
    print(f"margin_one_mv = {result.margin_one_v * 1e3:.2f}")
    print(f"margin_zero_mv = {result.margin_zero_v * 1e3:.2f}")
    print(f"sampled_margin_mv = {sampled * 1e3:.2f}")
    print(f"kick_mv = {abs(kick) * 1e3:.2f}")
    print(f"kick_decision_mv = {abs(kick_decision) * 1e3:.2f}")
    print(f"line_kick_mv = {abs(result.line_kick_v) * 1e3:.2f}")
    print(f"sn_written_v = {written:.4f}")
    print(f"sn_held_v = {held:.4f}")
    print(f"sn_read_v = {during:.4f}")
    print(f"sn_low_v = {zero_low:.4f}")
    print(f"replica_sn_v = {replica_held:.4f}")
    print(f"replica_offset_mv = {abs(replica_held - held) * 1e3:.2f}")


if __name__ == "__main__":
    main()
