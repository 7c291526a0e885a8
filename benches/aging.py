#!/usr/bin/env python3
# =============================================================================
# aging.py    guard offset drift of kls_sense with one value held
# =============================================================================

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from kls import aging, wave  # noqa: E402

CELL       = "kls_sense"
SHIFT_V    = 0.005
PERIOD     = 10e-9
CYCLES     = 4
WORKERS    = 2
COARSE     = (0.0, 0.060, 10)
FINE       = (0.020, 14)

# -----------------------------------------------------------------------------
# Stimulus: budget waveforms
# -----------------------------------------------------------------------------

# These rbl and ref waveforms come from the read budget, not from the column.
# Times are from the rising clock edge. The wordline falls at 1.2 ns, trip
# rises at 2.4 ns (sae follows), the wordline is released at 3.2 ns and the
# precharge restores both lines from 5.0 to 5.5 ns. Each line is driven
# through 1 kOhm onto its estimated capacitance, so the kick of the sense
# amplifiers lands on the line as it would on the column.
BUDGET_NOTE = ("rbl and ref are budget waveforms (stored 1 450 mV and ref 150 mV "
               "below vdd at sae), not the column")

STORED_ONE = [(0.0, 0.0), (1.2, 0.0), (2.4, -0.45), (3.2, -0.75), (5.0, -0.75), (5.5, 0.0)]
REFERENCE  = [(0.0, 0.0), (1.2, 0.0), (2.4, -0.15), (3.2, -0.25), (5.0, -0.25), (5.5, 0.0)]
STORED_ZERO = [(0.0, 0.0)]


def pwl(points):
    """One PWL source text repeating the cycle, levels relative to vdd."""
    pairs = []
    for cycle in range(CYCLES):
        for time_ns, level in points:
            pairs.append(f"{cycle * PERIOD * 1e9 + time_ns:g}n {{vdd{level:+g}}}")
    return "pwl(" + " ".join(pairs) + ")"


def stimulus(held):
    rbl = STORED_ONE if held == 1 else STORED_ZERO
    return f"""
* clock and trip through kit inverters, 100 ps edges
vclk   clk0   0      pulse(0 {{vdd}} 0 100p 100p 4.9n 10n)
xclk1  clk0   vss    vss  vdd  vdd  clkb   sky130_fd_sc_hd__inv_2
xclk2  clkb   vss    vss  vdd  vdd  clk    sky130_fd_sc_hd__inv_2
vtrip  trip0  0      pulse(0 {{vdd}} 2.4n 100p 100p 3.1n 10n)
xtrip1 trip0  vss    vss  vdd  vdd  tripb  sky130_fd_sc_hd__inv_2
xtrip2 tripb  vss    vss  vdd  vdd  trip   sky130_fd_sc_hd__inv_2

* column under test, stored {held} every cycle
vrbl   rbl0   0      {pwl(rbl)}
rrbl   rbl0   rbl    1k
crbl   rbl    vss    30f

* reference, with the 14 sense inputs not simulated as 11.4 fF each
vref   ref0   0      {pwl(REFERENCE)}
rref   ref0   ref    1k
cref   ref    vss    190f

* companion column, stored 0, the slower decision
vrbl1  rbl10  0      {pwl(STORED_ZERO)}
rrbl1  rbl10  rbl1   1k
crbl1  rbl1   vss    30f
"""


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def stress_deck(held, header, netlist, parts):
    dones = " ".join(["done", "done1"] + ["vdd"] * 14)
    saves = ["v(clk)", "v(sae)", "v(dout)"]
    nodes = set()
    for part in parts:
        nodes.update((part.gate, part.drain, part.source))
        for quantity in ("vth", "gm", "id"):
            saves.append(f"@m.xdut.{part.name}.m{part.model}[{quantity}]")
    ports = {"rbl", "ref", "sae", "dout", "done", "vdd", "vss"}
    saves += [f"v({n})" if n in ports else f"v(xdut.{n})" for n in sorted(nodes)]
    save_lines = "\n".join(f".save {s}" for s in saves)
    return f"""kls_sense stress transient, stored {held} held
.include {header}
.include {netlist}

* supplies
vsup   vdd0   0      {{vdd}}
rsup   vdd0   vdd    1
vgnd   vss    0      0

* stimulus
{stimulus(held)}
* devices under test
xgen   clk    trip   {dones}  sae  rel  vdd  vss  kls_saegen
xdut   rbl    ref    sae  dout   done   vdd  vss  {CELL}
xcol   rbl1   ref    sae  dout1  done1  vdd  vss  {CELL}

* loads
cdout  dout   vss    20f
cdout1 dout1  vss    20f
* sae inputs of the 14 columns not simulated, 7.2 fF each
csae   sae    vss    100f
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


def offset_deck(title, header, netlist, extra, cell, center, half, steps):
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
xdut   rbl    ref    sae  dout  done  vdd  vss  {cell}

* loads
cdout  dout   vss    20f

.csparam vddc = {{vdd}}
.control
set num_threads=1
save v(dout)
let vhalf = vddc / 2
let lo    = {center - half:.6g}
let hi    = {center + half:.6g}
let bracket = 1

alterparam vin = $&lo
reset
tran 5p 7n
let last = v(dout)[length(time) - 1]
set level = $&last
destroy all
setplot const
if $level < vhalf
  let bracket = 0
end

alterparam vin = $&hi
reset
tran 5p 7n
let last = v(dout)[length(time) - 1]
set level = $&last
destroy all
setplot const
if $level > vhalf
  let bracket = 0
end

if bracket = 1
  repeat {steps}
    let mid = (lo + hi) / 2
    alterparam vin = $&mid
    reset
    tran 5p 7n
    let last = v(dout)[length(time) - 1]
    set level = $&last
    destroy all
    setplot const
    if $level > vhalf
      let lo = mid
    else
      let hi = mid
    end
  end
  let offset = 1000 * (lo + hi) / 2
  echo "offset_mv = $&offset"
else
  echo "no decision change in the bracket"
end
.endc
.end
"""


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

    # stress transients and offset bisections, two ngspice at a time
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for held in (1, 0):
            jobs[f"stress{held}"] = pool.submit(
                ngspice, stress_deck(held, header, netlist, parts), f"stress{held}", folder)
        center, half, steps = COARSE
        coarse = pool.submit(ngspice, offset_deck(
            "kls_sense offset, coarse", header, netlist, "", CELL, center, half, steps),
            "coarse", folder)
        center = aging.figure(coarse.result(), "offset_mv") / 1e3

        # The nominal and every shifted cell share one bisection grid, so that a
        # device with no effect gives exactly zero.
        half, steps = FINE
        jobs["nominal"] = pool.submit(ngspice, offset_deck(
            "kls_sense offset, nominal", header, netlist, "", CELL, center, half, steps),
            "nominal", folder)
        for part in parts:
            name = f"{CELL}_{part.name}"
            extra = aging.shifted_cell(block, CELL, part, SHIFT_V, name)
            deck = offset_deck(f"kls_sense offset, {part.name} |Vth| + {SHIFT_V * 1e3:g} mV",
                               header, netlist, extra, name, center, half, steps)
            jobs[part.name] = pool.submit(ngspice, deck, f"shift_{part.name}", folder)
        logs = {key: job.result() for key, job in jobs.items()}

    nominal = aging.figure(logs["nominal"], "offset_mv")
    sensitivity = {}
    for part in parts:
        moved = aging.figure(logs[part.name], "offset_mv")
        sensitivity[part.name] = (moved - nominal) / (SHIFT_V * 1e3)

    start, stop = (CYCLES - 1) * PERIOD, CYCLES * PERIOD
    ports = {"rbl", "ref", "sae", "dout", "done", "vdd", "vss"}

    def node(waves, name):
        return wave.signal(waves, f"v({name})" if name in ports else f"v(xdut.{name})")

    def model(waves, part, quantity):
        name = f"@m.xdut.{part.name}.m{part.model}[{quantity}]"
        for key in (name, f"v({name})", f"i({name})"):
            if key in waves:
                return wave.signal(waves, key)
        return wave.signal(waves, name)

    stats = {}
    for held in (1, 0):
        waves = wave.read_raw(folder / f"stress{held}.raw")
        time = wave.signal(waves, "time")
        for part in parts:
            vth = model(waves, part, "vth")
            duty, vgs = aging.stress(time, node(waves, part.gate), node(waves, part.drain),
                                     node(waves, part.source), vth, part.kind, start, stop)
            stats[held, part.name] = (duty, vgs, aging.guard_shift_mv(duty, vgs))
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
            gm, current = model(waves, part, "gm"), model(waves, part, "id")
            stats[held, part.name, "gmid"] = tuple(
                aging.gm_over_id(time, gm, current, instant) for instant in (enable + 50e-12, regen))

    sums = {held: aging.offset_shift_mv(sensitivity, {p.name: stats[held, p.name][2] for p in parts})
            for held in (1, 0)}

    print(f"aging at {corner}: {BUDGET_NOTE}")
    print(f"nominal offset {nominal:.4f} mV, threshold step {SHIFT_V * 1e3:g} mV, "
          f"sae pulse {stats[1, 'sae'] * 1e9:.3f} ns (stored 1), {stats[0, 'sae'] * 1e9:.3f} ns (stored 0)")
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
