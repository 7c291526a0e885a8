#!/usr/bin/env python3
# =============================================================================
# aging.py    guard offset drift of kls_sense with one value held
# =============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from kls import aging, wave  # noqa: E402

CELL       = "kls_sense"
SHIFT_V    = 0.005
PERIOD     = 10e-9
CYCLES     = 4
WORKERS    = 2
COARSE     = (0.0, 0.060, 10)
FINE       = (0.020, 14)

# Ports of xdut and the nets they meet in the stress transient, where rst_n
# is tied high
PORTS = {"rbl": "rbl", "ref": "ref", "sae": "sae", "rst_n": "vdd", "dout": "dout",
         "done": "done", "vdd": "vdd", "vss": "vss"}

# -----------------------------------------------------------------------------
# Column run: the line waveforms of a read
# -----------------------------------------------------------------------------

# Row 0 is written once (1 in even columns, 0 in odd ones) and then read in
# every cycle. The last read gives the waveforms of rbl0 (stored 1), rbl1
# (stored 0), ref and trip, which the stress transient repeats in each of its
# cycles. Clock edges rise at 2 ns + k x 10 ns in both decks, so the cycle is
# cut from 2 ns before the last read's edge.
COLUMN_READS = 4
COLUMN_EDGE  = 2e-9 + COLUMN_READS * PERIOD
SAMPLE_STEP  = 20e-12
WAVE_NOTE    = "rbl and ref are the column's own waveforms of the last read, at this corner"


def column_deck(header, netlist, core):
    columns = range(16)
    bits = " ".join(f"rbl{c}" for c in columns)
    words = " ".join(f"wbl{c}" for c in columns)
    rows_r = " ".join(f"rwl_b{r}" for r in range(16))
    rows_w = " ".join(f"wwl{r}" for r in range(16))
    dones = " ".join(f"done{c}" for c in columns)
    stop = COLUMN_EDGE + PERIOD
    drivers = []
    for column in columns:
        level = "0" if column % 2 == 0 else "{vdd}"
        drivers.append(f"vs_din{column}  s_din{column}  0  {level}")
        drivers.append(f"xid{column}  s_din{column}  vss vss vdd vdd  din_q{column}  sky130_fd_sc_hd__inv_2")
        drivers.append(f"xwdrv{column}  din_q{column}  wbl{column}  vdd  vss  kls_wdrv")
        drivers.append(f"xsense{column}  rbl{column}  ref  sae  vdd  dout{column}  done{column}  vdd  vss  kls_sense")
        drivers.append(f"cl{column}  dout{column}  0  20f")
    body = "\n".join(drivers)
    return f"""kaplinestore aging: column reads of one stored word
.include {header}
.include {netlist}
{core}
* supplies
vsupply  vdd_source  0    {{vdd}}
rsupply  vdd_source  vdd  1
vwordln  vwl_source  0    {{vwl}}
rwordln  vwl_source  vwl  1
vground  vss         0    0

* clock, edges at 2 ns + k x 10 ns
vs_clk  s_clk  0  pulse({{vdd}} 0 1.95n 100p 100p 4.9n 10n)
xiclk   s_clk  vss vss vdd vdd  clk  sky130_fd_sc_hd__inv_8

* one write of row 0, then reads of row 0, changing 0.3 ns after the edges
vs_wr   s_wr   0  pwl(0 {{vdd}} 2.25n {{vdd}} 2.35n 0 12.25n 0 12.35n {{vdd}})
vs_rd   s_rd   0  pwl(0 {{vdd}} 12.25n {{vdd}} 12.35n 0)
xiwr    s_wr   vss vss vdd vdd  wr  sky130_fd_sc_hd__inv_2
xird    s_rd   vss vss vdd vdd  rd  sky130_fd_sc_hd__inv_2

* rep with wr, so the write rewrites the replica as the first one after reset
xirep   s_wr   vss vss vdd vdd  rep  sky130_fd_sc_hd__inv_2

* ready as kls_ctrl gives it, 0.15 ns after the controls change
vs_ready  s_ready  0  pulse({{vdd}} 0 2.4n 100p 100p 4.9n 10n)
xiready   s_ready  vss vss vdd vdd  ready  sky130_fd_sc_hd__inv_2
xdecoder clk rd wr rep ready rel vss vss vss vss {rows_r} {rows_w} rwlr_b wwlr wrep vdd vwl vss kls_decoder
xcore clk {rows_r} {rows_w} rwlr_b wwlr {words} {bits} ref trip wrep vdd vss kls_core
xsaegen clk trip {dones} sae rel vdd vss kls_saegen

* write data, sense amplifiers and loads
{body}

.tran 50p {stop * 1e9:g}n
.save v(clk) v(rbl0) v(rbl1) v(ref) v(trip)
.control
set num_threads=1
run
write column.raw
.endc
.end
"""


def core_text(netlist_text):
    """kls_core from the netlist where it is listed, else from its schematic."""
    try:
        aging.subckt_text(netlist_text, "kls_core")
        return "", "listed"
    except aging.AgingError:
        cells = ROOT / "cells"
        schematic = (cells / "kls_core.sp").read_text()
        array = (cells / "kls_array.sp").read_text()
        return array + "\n" + aging.subckt_text(schematic, "kls_core"), "schematic children"


def stimulus(waves, held, start=COLUMN_EDGE - 2e-9):
    time = wave.signal(waves, "time")
    lines = {}
    for name in ("rbl0", "rbl1", "ref", "trip"):
        grid, values = aging.cycle_samples(time, wave.signal(waves, f"v({name})"),
                                           start, PERIOD, SAMPLE_STEP)
        lines[name] = aging.repeated_pwl(grid, values, CYCLES, PERIOD)
    column = "rbl0" if held == 1 else "rbl1"
    other = "rbl1" if held == 1 else "rbl0"
    return f"""
* clock as in the column run
vs_clk  s_clk  0      pulse({{vdd}} 0 1.95n 100p 100p 4.9n 10n)
xiclk   s_clk  vss    vss  vdd  vdd  clk  sky130_fd_sc_hd__inv_8

* trip from the column, through the detector's output resistance
vtrip  trip0  0      {lines["trip"]}
rtrip  trip0  trip   500

* column under test, stored {held} every cycle; the column's own line,
* through a low resistance so that its waveform reaches the inputs unchanged
vrbl   rbl0   0      {lines[column]}
rrbl   rbl0   rbl    100
crbl   rbl    vss    30f

* reference, with 190 fF for the 14 sense inputs not simulated, which
* barely moves its waveform through 100 Ohm
vref   ref0   0      {lines["ref"]}
rref   ref0   ref    100
cref   ref    vss    190f

* companion column with the other value
vrbl1  rbl10  0      {lines[other]}
rrbl1  rbl10  rbl1   100
crbl1  rbl1   vss    30f
"""


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def stress_deck(held, header, netlist, parts, waves, start=COLUMN_EDGE - 2e-9):
    dones = " ".join(["done", "done1"] + ["vdd"] * 14)
    saves = ["v(clk)", "v(sae)", "v(dout)"]
    nodes = set()
    for part in parts:
        nodes.update((part.gate, part.drain, part.source))
        for quantity in ("vth", "gm", "id"):
            saves.append(f"@m.xdut.{part.name}.m{part.model}[{quantity}]")
    saves += sorted({f"v({PORTS[n]})" if n in PORTS else f"v(xdut.{n})" for n in nodes})
    save_lines = "\n".join(f".save {s}" for s in saves)
    return f"""kls_sense stress transient, stored {held} held
.include {header}
.include {netlist}

* supplies
vsup   vdd0   0      {{vdd}}
rsup   vdd0   vdd    1
vgnd   vss    0      0

* stimulus
{stimulus(waves, held, start)}
* devices under test
xgen   clk    trip   {dones}  sae  rel  vdd  vss  kls_saegen
xdut   rbl    ref    sae  vdd  dout   done   vdd  vss  {CELL}
xcol   rbl1   ref    sae  vdd  dout1  done1  vdd  vss  {CELL}

* loads
cdout  dout   vss    20f
cdout1 dout1  vss    20f
* sae inputs of the 14 columns not simulated, 5.5 fF each
csae   sae    vss    77f
xrel   rel    vss    vss  vdd  vdd  relb   sky130_fd_sc_hd__inv_2

* analysis
{save_lines}
.tran 10p {CYCLES * PERIOD * 1e9:g}n
.control
set num_threads=1
run
write stress{held}.raw
.endc
.end
"""


def trial(value, indent=""):
    """One read at rbl = ref + value, leaving dout's last level in $level."""
    lines = [f"alterparam vin = {value}", "reset", "tran 5p 7n",
             "let last = v(dout)[length(time) - 1]", "set level = $&last",
             "destroy all", "setplot const"]
    return "".join(f"{indent}{line}\n" for line in lines)


def offset_deck(title, header, netlist, extra, cell, center, half, steps, report_step=False, first_step=None):
    """Bisection of the input offset on the grid that center, half and steps set.

    report_step prints the two ends of the last step as the trials applied
    them. A shifted cell given first_step, the nominal's last step, is tried
    at its two ends first. Where it decides as the nominal at both, every
    trial of its bisection would decide as the nominal's did, so it prints
    same_step = 1 in place of a bisection.
    """
    search = f"""let bracket = 1

{trial("$&lo")}if $level < vhalf
  let bracket = 0
end

{trial("$&hi")}if $level > vhalf
  let bracket = 0
end

if bracket = 1
  repeat {steps}
    let mid = (lo + hi) / 2
{trial("$&mid", "    ")}    if $level > vhalf
      let lo = mid
    else
      let hi = mid
    end
  end
  let offset = 1000 * (lo + hi) / 2
  echo "offset_mv = $&offset"
""" + ("""  echo "step_lo = $&lo"
  echo "step_hi = $&hi"
""" if report_step else "") + """else
  echo "no decision change in the bracket"
end
"""
    if first_step is not None:
        low, high = first_step
        body = "\n".join("  " + line if line else line for line in search.rstrip("\n").split("\n"))
        search = f"""let same = 0
{trial(low)}if $level > vhalf
{trial(high, "  ")}  let same = 1
  if $level > vhalf
    let same = 0
  end
end

if same = 1
  echo "same_step = 1"
else
{body}
end
"""
    return f"""{title}
.include {header}
.include {netlist}
{extra}
.param vin   = 0
.param vcm   = {{vdd - 0.15}}
.param vprim = {{vdd - 0.35}}

* supplies
vsup   vdd0   0      {{vdd}}
rsup   vdd0   vdd    1
vgnd   vss    0      0

* stimulus, as the offset bench: a priming read of dout = 1, then rbl = ref + vin
vclk   clk    0      pulse(0 {{vdd}} 1n 100p 100p 1.5n 4n)
xinv1  clk    vss    vss  vdd  vdd  clkb  sky130_fd_sc_hd__inv_2
xinv2  clkb   vss    vss  vdd  vdd  sae   sky130_fd_sc_hd__inv_2
vref   ref0   0      {{vcm}}
vrbl   rbl0   0      pwl(0 {{vprim}} 3n {{vprim}} 3.2n {{vcm + vin}})
rref   ref0   ref    2k
rrbl   rbl0   rbl    2k
cref   ref    vss    30f
crbl   rbl    vss    30f

* device under test
xdut   rbl    ref    sae  vdd  dout  done  vdd  vss  {cell}

* loads
cdout  dout   vss    20f

.csparam vddc = {{vdd}}
.control
set num_threads=1
save v(dout)
let vhalf = vddc / 2
let lo    = {center - half:.6g}
let hi    = {center + half:.6g}
{search}.endc
.end
"""


# -----------------------------------------------------------------------------
# Stress of each device
# -----------------------------------------------------------------------------

def node(waves, name):
    return wave.signal(waves, f"v({PORTS[name]})" if name in PORTS else f"v(xdut.{name})")


def quantity(waves, part, name):
    key = f"@m.xdut.{part.name}.m{part.model}[{name}]"
    for candidate in (key, f"v({key})", f"i({key})"):
        if candidate in waves:
            return wave.signal(waves, candidate)
    return wave.signal(waves, key)


def device_stress(waves, parts, start, stop):
    """{device: (duty, mean |Vgs|, guard shift in mV)} over one stress window."""
    time = wave.signal(waves, "time")
    stats = {}
    for part in parts:
        vth = quantity(waves, part, "vth")
        duty, vgs = aging.stress(time, node(waves, part.gate), node(waves, part.drain),
                                 node(waves, part.source), vth, part.kind, start, stop)
        stats[part.name] = (duty, vgs, aging.guard_shift_mv(duty, vgs))
    return stats


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "interrupted due to error" in line
           or "no simulations run" in line or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise aging.AgingError(f"ngspice failed on {name}: {(bad or [result.returncode])[0]}")
    return log


def step_text(log, name):
    """An end of the nominal's last step, exactly as its trial applied it."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise aging.AgingError(f"{name} printed {len(found)} times, not once")
    if not np.isfinite(aging.figure(log, name)):
        raise aging.AgingError(f"{name} is not finite")
    return found[0]


def same_step(log):
    """True where a shifted cell decided as the nominal at both ends of its last step."""
    same = len(re.findall(r"^\s*same_step\s*=\s*1\s*$", log, re.MULTILINE))
    bisected = len(re.findall(r"^\s*offset_mv\s*=", log, re.MULTILINE))
    if same + bisected != 1:
        raise aging.AgingError(f"shifted run printed same_step {same} and offset_mv {bisected} times")
    return same == 1


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except KeyError as error:
        print(f"aging: {error.args[0]} is not set; run under signoff")
        return 1

    text = netlist.read_text()
    block = aging.subckt_text(text, CELL)
    aging.subckt_text(text, "kls_saegen")
    parts = aging.devices(block)

    core, core_source = core_text(text)

    # column run, stress transients and offset bisections, two ngspice at a time
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        column = pool.submit(ngspice, column_deck(header, netlist, core), "column", folder)
        center, half, steps = COARSE
        coarse = pool.submit(ngspice, offset_deck(
            "kls_sense offset, coarse", header, netlist, "", CELL, center, half, steps),
            "coarse", folder)
        center = aging.figure(coarse.result(), "offset_mv") / 1e3

        # The nominal and every shifted cell share one bisection grid, so that a
        # device with no effect gives exactly zero.
        half, steps = FINE
        nominal_log = ngspice(offset_deck("kls_sense offset, nominal", header, netlist, "", CELL,
                                          center, half, steps, report_step=True), "nominal", folder)
        step = (step_text(nominal_log, "step_lo"), step_text(nominal_log, "step_hi"))
        for part in parts:
            name = f"{CELL}_{part.name}"
            extra = aging.shifted_cell(block, CELL, part, SHIFT_V, name)
            deck = offset_deck(f"kls_sense offset, {part.name} |Vth| + {SHIFT_V * 1e3:g} mV",
                               header, netlist, extra, name, center, half, steps, first_step=step)
            jobs[part.name] = pool.submit(ngspice, deck, f"shift_{part.name}", folder)

        column.result()
        lines = wave.read_raw(folder / "column.raw")
        for held in (1, 0):
            jobs[f"stress{held}"] = pool.submit(
                ngspice, stress_deck(held, header, netlist, parts, lines), f"stress{held}", folder)
        logs = {key: job.result() for key, job in jobs.items()}

    nominal = aging.figure(nominal_log, "offset_mv")
    sensitivity, same = {}, []
    for part in parts:
        if same_step(logs[part.name]):
            same.append(part.name)
            moved = nominal
        else:
            moved = aging.figure(logs[part.name], "offset_mv")
        sensitivity[part.name] = aging.sensitivity(nominal, moved, SHIFT_V)

    start, stop = (CYCLES - 1) * PERIOD, CYCLES * PERIOD
    stats = {}
    for held in (1, 0):
        waves = wave.read_raw(folder / f"stress{held}.raw")
        time = wave.signal(waves, "time")
        for name, values in device_stress(waves, parts, start, stop).items():
            stats[held, name] = values
        sae = wave.signal(waves, "v(sae)")
        vdd = float(np.max(sae[time >= start]))
        rise = wave.crossing(time, sae, vdd / 2, "rise", start, stop)
        fall = wave.crossing(time, sae, vdd / 2, "fall", rise, stop)
        stats[held, "sae"] = fall - rise

        # operating points: integration 50 ps after the tail turns on, and
        # regeneration as the first latch output falls through vdd/2
        enable = wave.crossing(time, node(waves, "en"), vdd / 2, "rise", start, stop)
        falls = []
        for side in ("orbl", "oref"):
            times = wave.crossings(time, node(waves, side), vdd / 2, "fall")
            falls += list(times[(times >= enable) & (times < stop)])
        if not falls:
            raise aging.AgingError(f"stored {held}: no latch output falls after the tail turns on")
        regen = min(falls)
        for part in parts:
            gm, current = quantity(waves, part, "gm"), quantity(waves, part, "id")
            stats[held, part.name, "gmid"] = tuple(
                aging.gm_over_id(time, gm, current, instant) for instant in (enable + 50e-12, regen))

    sums = {held: aging.offset_shift_mv(sensitivity, {p.name: stats[held, p.name][2] for p in parts})
            for held in (1, 0)}

    print(f"aging at {corner}: {WAVE_NOTE} (core: {core_source})")
    print(f"nominal offset {nominal:.4f} mV, threshold step {SHIFT_V * 1e3:g} mV, "
          f"sae pulse {stats[1, 'sae'] * 1e9:.3f} ns (stored 1), {stats[0, 'sae'] * 1e9:.3f} ns (stored 0)")
    print(f"sensitivity 0 without a bisection, since the shifted cell decided as the nominal at both "
          f"ends of its last step: {', '.join(same) or 'none'}")
    print("gm/ID in 1/V, stored 1, at integration (en + 50 ps) and regeneration; "
          "- where |ID| < 1 nA")
    print(f"{'device':8s} {'kind':4s} {'sens':>8s} {'duty1':>7s} {'vgs1_V':>7s} {'shift1_mV':>9s} "
          f"{'duty0':>7s} {'vgs0_V':>7s} {'shift0_mV':>9s} {'gmid_int':>8s} {'gmid_reg':>8s}")

    def number(value):
        return f"{value:8.1f}" if value is not None else f"{'-':>8s}"

    for part in parts:
        d1, v1, s1 = stats[1, part.name]
        d0, v0, s0 = stats[0, part.name]
        integration, regeneration = stats[1, part.name, "gmid"]
        print(f"{part.name:8s} {part.kind:4s} {sensitivity[part.name]:8.4f} {d1:7.4f} {v1:7.3f} {s1:9.4f} "
              f"{d0:7.4f} {v0:7.3f} {s0:9.4f} {number(integration)} {number(regeneration)}")
    print(f"offset_shift_one_mv = {sums[1]:.4f}")
    print(f"offset_shift_zero_mv = {sums[0]:.4f}")
    print(f"offset_shift_mv = {aging.worst_magnitude(sums[1], sums[0]):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (aging.AgingError, wave.WaveError, OSError) as error:
        print(f"aging: {error}")
        sys.exit(1)
