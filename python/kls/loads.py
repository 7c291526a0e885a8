# =============================================================================
# loads.py    charge energy each block's loads need per cycle
# =============================================================================

import sys
from dataclasses import dataclass

import numpy as np

from kls import sequence, wave
from kls.wave import WaveError

VDD = 1.8
VWL = 3.3
FEMTO = 1e-15

# Smaller excursions of a logic net are coupling bumps and glitches, not
# transitions the block must make. The read lines move slowly and by less,
# and every rise of theirs is charge drawn from a rail.
HYSTERESIS = 0.4
READ_HYSTERESIS = 0.05


# -----------------------------------------------------------------------------
# Device capacitance, fF
# -----------------------------------------------------------------------------

# Kit models at tt, 27 C, from benches/device_caps.sp (signoff sim
# sweeps/power.toml device_caps --corner tt): charge drawn on a 0 to
# full-rail ramp of one terminal, the others held at their rail (gate:
# source and drain at the rail of the channel; drain: gate off). Gate is per
# um2 of W x L plus per um of W, a line through two lengths at W 1 um; kinds
# measured only at L 0.15 carry it all per um of W.
GATE = {
    "n18":  (5.973, 0.362),
    "p18":  (4.385, 0.440),
    "phvt": (0.0,   1.005),
    "nlvt": (0.0,   1.217),
    "nspc": (0.0,   1.265),
    "n5":   (0.0,   1.599),
    "p5":   (2.227, 0.237),
}
GATE_LENGTH_ONLY = {"phvt": 0.15, "nlvt": 0.15, "nspc": 0.15, "n5": 0.5}

# Drain: per um of W, per um2 of AD, per um of PD beyond W
DRAIN = {
    "n18":  (0.396, 0.982, 0.037),
    "p18":  (0.228, 0.565, 0.080),
    "phvt": (0.255, 0.569, 0.077),
    "nlvt": (0.337, 0.895, 0.034),
    "n5":   (0.325, 0.669, 0.082),
    "p5":   (0.317, 0.507, 0.080),
}

# Write device W 0.5 L 4 on a 0 to 3.3 V ramp: mean of its source and drain
# held at 0 V (5.40 fF) and at 1.8 V (2.54 fF), the two data values
WRITE_GATE = 3.97

# Cell devices on the lines, same geometry as the extracted core
READ_JUNCTION = 0.739     # read device drain or source, W 1 L 0.5
WRITE_JUNCTION = 0.351    # write device drain, W 0.5 L 4

# sky130_fd_pr__cap_mim_m3_1 on a 0 to 1.8 V ramp, by side in um
MIM = {1.0: 2.645, 1.5: 5.445, 2.0: 9.245, 2.3: 12.005, 4.4: 41.405, 5.2: 57.245, 11.0: 248.645}


def gate(kind, width, length=0.15):
    if kind in GATE_LENGTH_ONLY and length != GATE_LENGTH_ONLY[kind]:
        raise WaveError(f"{kind} gate known only at L {GATE_LENGTH_ONLY[kind]}")
    area, edge = GATE[kind]
    return width * (area * length + edge)


def drain(kind, width, area=0.0, perimeter=0.0):
    edge, per_area, per_side = DRAIN[kind]
    return edge * width + per_area * area + per_side * max(perimeter - width, 0.0)


def inverter_input(p_width, n_width, length=0.15):
    return gate("p18", p_width, length) + gate("n18", n_width, length)


# -----------------------------------------------------------------------------
# Wire capacitance, fF
# -----------------------------------------------------------------------------

# Extracted kls_core (Magic, run folder cells.spice): sum of every Cw on the
# net, coupling counted as to ground; mean over the 16 lines of a kind
WIRE_RBL = 19.02
WIRE_RWL = 24.58
WIRE_WWL = 40.11
WIRE_WBL = 16.13
WIRE_REF = 39.87
WIRE_RBLT = 27.55
WIRE_TRIP = 2.44
WIRE_RWLR = 15.86
WIRE_WWLR = 23.98
WIRE_WREP = 1.26
WIRE_PRE = 19.40
WIRE_WBLR = 17.26
WIRE_SN = 3.59

# cwire_* estimates in the kls_decoder, kls_sense and kls_saegen netlists
CWIRE_PREDECODE = 10.0
CWIRE_PR = 10.0
CWIRE_SEL = 5.0
CWIRE_DONE = 10.0
CWIRE_SAE = 15.0
CWIRE_REL = 10.0

# Loads the power bench hangs on the macro nets
BENCH_DOUT = 20.0
BENCH_SAE = 12.0
BENCH_REL = 20.0
BENCH_TRIP = 10.0
BENCH_REF = 12.0


# -----------------------------------------------------------------------------
# Swing
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Load:
    net: str
    femtofarads: float
    volts: float
    shares: tuple = ()    # (net, fF) joined to this net while it is restored
    phase: str = "cycle"  # cycle, access (clock high) or precharge (clock low)
    hysteresis: float = HYSTERESIS


def charge_energy(farads, volts, rise):
    """Energy drawn from a rail at volts to lift farads by rise."""
    return farads * volts * rise


def total_rise(values, hysteresis=HYSTERESIS):
    """Sum of every rise from a low to the next high, wiggles under hysteresis left out."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise WaveError("a rise needs at least two points")
    total = 0.0
    low = high = values[0]
    rising = False
    for value in values[1:]:
        if rising:
            if value > high:
                high = value
            elif high - value > hysteresis:
                total += high - low
                rising, low = False, value
        else:
            if value < low:
                low = value
            elif value - low > hysteresis:
                rising, high = True, value
    if rising:
        total += high - low
    return total


def cycle_windows():
    """(kind, start, stop) of each measured cycle of the power bench."""
    cycles = sequence.power_cycles()
    return [(cycle.kind, sequence.edge(index), sequence.edge(index + 1))
            for index, cycle in enumerate(cycles) if cycle.measured]


def phase_window(phase, start, stop):
    middle = start + sequence.PERIOD / 2
    if phase == "cycle":
        return start, stop
    if phase == "access":
        return start, middle
    if phase == "precharge":
        return middle, stop
    raise WaveError(f"unknown phase {phase}")


def rise_in_window(time, values, start, stop, hysteresis=HYSTERESIS):
    if start < time[0] or stop > time[-1]:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return total_rise(np.interp(grid, time, values), hysteresis)


def shared_level(waves, load):
    """Total capacitance and charge-weighted level of a net and the nets it shares.

    Charge that moves between them when they join is not drawn from the rail,
    so only a rise of their joint charge counts.
    """
    parts = [(load.net, load.femtofarads), *load.shares]
    total = sum(femtofarads for _, femtofarads in parts)
    charge = sum(femtofarads * wave.signal(waves, f"v({net})") for net, femtofarads in parts)
    return total, charge / total


def energy_by_kind(waves, loads, windows):
    """Mean charge energy per cycle of each kind, in joules."""
    time = wave.signal(waves, "time")
    sums = {}
    counts = {}
    for kind, _, _ in windows:
        sums.setdefault(kind, 0.0)
        counts[kind] = counts.get(kind, 0) + 1
    for load in loads:
        femtofarads, values = shared_level(waves, load)
        for kind, start, stop in windows:
            rise = rise_in_window(time, values, *phase_window(load.phase, start, stop),
                                  load.hysteresis)
            sums[kind] += charge_energy(femtofarads * FEMTO, load.volts, rise)
    return {kind: sums[kind] / counts[kind] for kind in sums}


# -----------------------------------------------------------------------------
# Read lines
# -----------------------------------------------------------------------------

SAMPLE_PASS = drain("p18", 0.84, 0.24, 2.26)
SAMPLE = MIM[1.0] + SAMPLE_PASS + gate("n18", 6, 0.25)

RBL = WIRE_RBL + 16 * READ_JUNCTION + drain("p18", 1, 0.29, 2.58) + SAMPLE_PASS
REF = (WIRE_REF + MIM[11.0] + BENCH_REF + 16 * READ_JUNCTION
       + drain("p18", 4, 1.16, 8.58) + sequence.BITS * SAMPLE_PASS)
RBLT = (WIRE_RBLT + MIM[2.0] + 16 * READ_JUNCTION + drain("p18", 2, 0.58, 4.58)
        + inverter_input(1.68, 0.42))


def read_lines(phase):
    """Bitlines, ref and rblt with the sense amplifiers' sample capacitors."""
    # The sample capacitors join their lines whenever sae is low, so the
    # precharge restores them through the open input switches.
    loads = [Load(f"rbl{bit}", RBL, VDD, ((f"xsense{bit}.rbls", SAMPLE),), phase, READ_HYSTERESIS)
             for bit in range(sequence.BITS)]
    samples = tuple((f"xsense{bit}.refs", SAMPLE) for bit in range(sequence.BITS))
    loads += [Load("ref", REF, VDD, samples, phase, READ_HYSTERESIS),
              Load("xcore.rblt", RBLT, VDD, (), phase, READ_HYSTERESIS)]
    return loads


# -----------------------------------------------------------------------------
# kls_ctrl
# -----------------------------------------------------------------------------

# sky130_fd_sc_hd__dfrtp_1 clock nodes from the device sizes of the kit's cell
# netlist, which gives no junction areas, so only overlap counts on the
# drains. The benches simulate the extracted layout, whose junctions and
# cell wiring these leave out.
FLOP_CLOCK_NEG = (drain("n18", 0.42) + drain("phvt", 0.64) + 2 * gate("nspc", 0.36)
                  + 2 * gate("phvt", 0.42) + gate("n18", 0.42) + gate("phvt", 0.64))
FLOP_CLOCK_POS = (drain("n18", 0.42) + drain("phvt", 0.64) + 2 * gate("phvt", 0.42)
                  + 2 * gate("nspc", 0.36))
FLOP_CLOCK_PIN = gate("n18", 0.42) + gate("phvt", 0.64)
FLOP_OUTPUT = drain("n18", 0.65) + drain("phvt", 1.0)

# rd, wr, rep, stale, addr_q and the two ready phases
CLOCKED_FLOPS = 10
COUNT_LOW = 2
COUNT_HIGH = 6


def ctrl_loads():
    # Each internal clock node rises as often as its clock, so the clock
    # waveform stands in for nodes the bench cannot save.
    flop_clock = FLOP_CLOCK_NEG + FLOP_CLOCK_POS
    gated_flop = flop_clock + FLOP_CLOCK_PIN
    loads = [Load("clk", CLOCKED_FLOPS * flop_clock, VDD),
             Load("xctrl.count_clk", COUNT_LOW * gated_flop, VDD),
             Load("xctrl.carry_clk", COUNT_HIGH * gated_flop, VDD),
             Load("xctrl.write_clk", sequence.BITS * gated_flop, VDD)]

    # outputs into the decoder and write drivers
    address = FLOP_OUTPUT + inverter_input(3, 1)
    loads += [Load(f"addr_q{bit}", address, VDD) for bit in range(4)]
    loads += [Load(net, FLOP_OUTPUT + inverter_input(1, 0.5), VDD) for net in ("rd", "wr", "rep")]
    ready = (FLOP_OUTPUT + inverter_input(1, 1) + 2 * gate("p18", 0.5)
             + gate("nlvt", 4) + gate("n18", 3))
    loads.append(Load("ready", ready, VDD))
    loads += [Load(f"din_q{bit}", FLOP_OUTPUT + inverter_input(0.84, 0.42), VDD)
              for bit in range(sequence.BITS)]
    return loads


# -----------------------------------------------------------------------------
# kls_decoder, vdd
# -----------------------------------------------------------------------------

RWL_DRIVER = drain("p18", 8, 2.32, 16.58) + drain("n18", 28, 4.06, 29.16)
RWLR_DRIVER = drain("p18", 4, 1.16, 8.58) + drain("n18", 20, 2.9, 20.58)


def decoder_loads():
    loads = []

    # read wordlines
    loads += [Load(f"rwl_b{row}", WIRE_RWL + 16 * READ_JUNCTION + RWL_DRIVER, VDD)
              for row in range(sequence.WORDS)]
    loads.append(Load("rwlr_b", WIRE_RWLR + 8 * READ_JUNCTION + RWLR_DRIVER, VDD))

    # read predecoder lines
    pan = (CWIRE_PREDECODE + 4 * (gate("p18", 6) + gate("n18", 3))
           + 3 * drain("p18", 1, 0.29, 2.58)
           + drain("p18", 4, 1.16, 8.58) + drain("n18", 4, 1.16, 8.58))
    pb = (CWIRE_PREDECODE + 4 * drain("p18", 6, 1.74, 12.58)
          + drain("p18", 8, 2.32, 16.58) + drain("n18", 2, 0.58, 4.58))
    pbn = (CWIRE_PREDECODE + 4 * gate("n18", 2) + inverter_input(8, 2)
           + 2 * drain("p18", 0.5, 0.145, 1.58) + drain("p18", 1, 0.29, 2.58)
           + drain("n18", 2, 0.58, 4.58))
    prn = (CWIRE_PREDECODE + gate("p18", 4) + gate("n18", 2.5)
           + inverter_input(4, 2) + drain("p18", 1, 0.29, 2.58) + drain("p18", 3, 0.87, 6.58)
           + drain("n18", 8, 1.16, 8.58))
    pr = CWIRE_PR + drain("p18", 4, 1.16, 8.58) + drain("p18", 4, 1.16, 8.58) + drain("n18", 2, 0.58, 4.58)
    for line in range(4):
        loads += [Load(f"xdecoder.pan{line}", pan, VDD),
                  Load(f"xdecoder.pb{line}", pb, VDD),
                  Load(f"xdecoder.pbn{line}", pbn, VDD)]
    loads += [Load("xdecoder.prn", prn, VDD), Load("xdecoder.pr", pr, VDD)]

    # write predecoder lines, each into four row level shifters
    write_line = (CWIRE_PREDECODE + 4 * gate("n18", 10)
                  + drain("p18", 16, 2.32, 16.58) + drain("n18", 4, 1.16, 8.58))
    for line in range(4):
        loads += [Load(f"xdecoder.wa{line}", write_line, VDD),
                  Load(f"xdecoder.wb{line}", write_line, VDD)]

    # address lines, each into its buffer and two predecoders
    a_input = gate("p18", 1) + gate("p18", 0.5) + gate("n18", 3)
    address = inverter_input(3, 1) + drain("p18", 3, 0.87, 6.58) + drain("n18", 1, 0.29, 2.58) + 2 * a_input
    for bit in range(4):
        loads += [Load(f"xdecoder.a{bit}", address, VDD), Load(f"xdecoder.a{bit}_b", address, VDD)]

    # enables fanned out to the predecoders and rows
    ren = (CWIRE_PREDECODE + 4 * inverter_input(1, 3) + 4 * inverter_input(1, 2)
           + inverter_input(1, 4) + drain("p18", 8, 1.16, 8.58) + drain("n18", 4, 1.16, 8.58))
    rel_b = (CWIRE_PREDECODE + 4 * inverter_input(4, 4) + inverter_input(3, 8)
             + inverter_input(1.5, 3) + drain("p18", 2, 0.58, 4.58) + drain("n18", 4, 1.16, 8.58))
    wen = (CWIRE_PREDECODE + 8 * inverter_input(1, 4) + inverter_input(1, 2)
           + drain("p18", 10, 1.45, 10.58) + drain("n18", 4, 1.16, 8.58))
    rst = (CWIRE_PREDECODE + 17 * gate("n18", 1) + gate("p18", 0.84) + gate("n18", 0.42, 1.0)
           + drain("p18", 3, 0.87, 6.58) + drain("n18", 1.5, 0.435, 3.58))
    loads += [Load("xdecoder.ren", ren, VDD), Load("xdecoder.rel_b", rel_b, VDD),
              Load("xdecoder.wen", wen, VDD), Load("xdecoder.rst", rst, VDD)]

    # replica write select and wrep into the core
    sel = (CWIRE_SEL + gate("n18", 2.5) + gate("p18", 0.84) + gate("n18", 0.42, 1.0)
           + gate("p18", 2) + gate("n18", 2) + drain("p18", 4, 1.16, 8.58) + drain("n18", 1, 0.29, 2.58))
    wrep = (WIRE_WREP + inverter_input(1, 0.5) + 2 * drain("p18", 2, 0.58, 4.58)
            + drain("n18", 2, 0.58, 4.58))
    loads += [Load("xdecoder.sel", sel, VDD), Load("wrep", wrep, VDD)]

    # Released while their cells still conduct, rwl_b and rwlr_b lift the
    # read lines towards the stored level before the precharge starts.
    loads += read_lines("access")
    return loads


# -----------------------------------------------------------------------------
# kls_decoder, vwl
# -----------------------------------------------------------------------------

# keeper, rst_b pull-up and reset-stack gates on each wwl
ROW_FEEDBACK = gate("p5", 0.42, 1.0) + gate("p5", 0.42, 0.5) + gate("n5", 2, 0.5)
REPLICA_FEEDBACK = gate("p5", 0.42, 1.0) + gate("p5", 1, 0.5) + gate("n5", 2, 0.5)


def decoder_vwl_loads():
    row = drain("p5", 24, 6, 28) + drain("n5", 1.5, 0.75, 4) + ROW_FEEDBACK
    replica = drain("p5", 12, 3, 14) + drain("n5", 0.75, 0.375, 2.5) + REPLICA_FEEDBACK
    loads = [Load(f"wwl{row_index}", WIRE_WWL + 16 * WRITE_GATE + row, VWL)
             for row_index in range(sequence.WORDS)]
    loads.append(Load("wwlr", WIRE_WWLR + 8 * WRITE_GATE + replica, VWL))
    return loads


# -----------------------------------------------------------------------------
# kls_core
# -----------------------------------------------------------------------------

def core_loads():
    loads = read_lines("precharge")

    # sense-enable timing output
    trip = (WIRE_TRIP + BENCH_TRIP + inverter_input(1.68, 2.52)
            + drain("p18", 3.36, 0.97, 7.30) + drain("n18", 1.68, 0.49, 3.94))
    loads.append(Load("trip", trip, VDD))

    # precharge gate line and replica write bitline
    pre = (WIRE_PRE + 16 * gate("p18", 1) + gate("p18", 4) + gate("p18", 2)
           + drain("p18", 4, 1.16, 8.58) + drain("n18", 2, 0.58, 4.58))
    wblr = WIRE_WBLR + 8 * WRITE_JUNCTION + drain("p18", 4, 1.16, 8.58) + drain("n18", 2, 0.58, 4.58)
    loads += [Load("xcore.xprecharge_pre_b", pre, VDD), Load("xcore.xreplica_wblr", wblr, VDD)]
    return loads


# -----------------------------------------------------------------------------
# kls_wdrv
# -----------------------------------------------------------------------------

# Storage node: the read device is off with SN, source and drain all near
# vdd, so only its gate edge counts
STORAGE = WIRE_SN + MIM[2.0] + WRITE_JUNCTION + GATE["n18"][1] * 1.0

# wwl couples about 0.5 V onto a storage node that is written 0
STORAGE_HYSTERESIS = 0.75


def wdrv_loads():
    wbl = (WIRE_WBL + 16 * WRITE_JUNCTION
           + drain("p18", 3.36, 0.97, 7.30) + drain("n18", 1.68, 0.49, 3.94))
    loads = [Load(f"wbl{bit}", wbl, VDD) for bit in range(sequence.BITS)]

    # storage nodes charged from wbl through the open write devices
    loads += [Load(f"xcore.xarray_xc{row}_{bit}_sn", STORAGE, VDD, hysteresis=STORAGE_HYSTERESIS)
              for row in range(sequence.WORDS) for bit in range(sequence.BITS)]
    return loads


# -----------------------------------------------------------------------------
# kls_sense
# -----------------------------------------------------------------------------

def sense_loads():
    # StrongARM latch nodes, reset high every cycle
    output = (drain("n18", 2, 0.58, 4.58) + drain("p18", 1, 0.29, 2.58) + drain("p18", 0.84, 0.24, 2.26)
              + gate("n18", 2, 0.3) + gate("p18", 1) + inverter_input(1.68, 0.42))
    middle = (drain("n18", 6, 1.74, 12.58) + drain("n18", 2, 0.58, 4.58)
              + drain("p18", 0.42, 0.12, 1.42))
    tail = 2 * drain("n18", 6, 1.74, 12.58) + drain("n18", 2, 0.58, 4.58)
    clock = (gate("n18", 2) + 2 * gate("p18", 0.84) + 2 * gate("p18", 0.42)
             + drain("p18", 1.26, 0.37, 3.1) + drain("n18", 0.64, 0.19, 1.86))

    # NOR2 output latch, output buffer and done
    q = (drain("n18", 1.26, 0.37, 3.1) + drain("p18", 1.26, 0.37, 3.1) + drain("n18", 0.42, 0.12, 1.42)
         + inverter_input(1.26, 0.42))
    qb = q + drain("p18", 1, 0.29, 2.58) + inverter_input(2, 1)
    dout = BENCH_DOUT + drain("p18", 2, 0.58, 4.58) + drain("n18", 1, 0.29, 2.58)
    done = (CWIRE_DONE + drain("p18", 1.68, 0.49, 3.94) + drain("n18", 0.84, 0.24, 2.26)
            + gate("p18", 0.42) + gate("n18", 1.26))

    loads = []
    for bit in range(sequence.BITS):
        cell = f"xsense{bit}"
        loads += [Load(f"{cell}.orbl", output, VDD), Load(f"{cell}.oref", output, VDD),
                  Load(f"{cell}.prbl", middle, VDD), Load(f"{cell}.pref", middle, VDD),
                  Load(f"{cell}.tail", tail, VDD), Load(f"{cell}.en", clock, VDD),
                  Load(f"{cell}.q", q, VDD), Load(f"{cell}.qb", qb, VDD),
                  Load(f"dout{bit}", dout, VDD), Load(f"done{bit}", done, VDD)]
    return loads


# -----------------------------------------------------------------------------
# kls_saegen
# -----------------------------------------------------------------------------

def saegen_loads():
    # per sense amplifier: sae inverter, two input switches, done gate
    sense_input = (gate("p18", 0.84) + gate("n18", 0.42, 0.3) + 2 * gate("p18", 0.84)
                   + gate("p18", 0.42) + gate("n18", 0.84))
    sae = (CWIRE_SAE + BENCH_SAE + sequence.BITS * sense_input
           + drain("p18", 5, 1.45, 10.58) + drain("n18", 2.5, 0.73, 5.58))
    rel = (CWIRE_REL + BENCH_REL + inverter_input(2, 4)
           + 2 * drain("p18", 1.68, 0.49, 3.94) + drain("n18", 1.68, 0.49, 3.94))
    return [Load("sae", sae, VDD), Load("rel", rel, VDD)]


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

BLOCKS = (
    ("kls_ctrl",    "vdd", ctrl_loads,        "flop clocks, addr_q, rd, wr, rep, ready, din_q"),
    ("kls_decoder", "vdd", decoder_loads,     "rwl_b, rwlr_b, predecoder lines, enables, wrep"),
    ("kls_decoder", "vwl", decoder_vwl_loads, "selected wwl, wwlr"),
    ("kls_core",    "vdd", core_loads,        "rbl and sample caps, ref, rblt, trip, pre_b, wblr"),
    ("kls_wdrv",    "vdd", wdrv_loads,        "wbl, storage nodes written to 1"),
    ("kls_sense",   "vdd", sense_loads,       "latch nodes and clock, SR latch, dout, done"),
    ("kls_saegen",  "vdd", saegen_loads,      "sae into 16 amplifiers, rel"),
)


def table(waves):
    windows = cycle_windows()
    rows = []
    for block, rail, loads, names in BLOCKS:
        energy = energy_by_kind(waves, loads(), windows)
        rows.append((block, rail, energy["read"] * 1e12, energy["write"] * 1e12, names))
    return rows


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m kls.loads RAW")
    try:
        rows = table(wave.read_raw(argv[1]))
    except WaveError as error:
        sys.exit(f"loads: {error}")
    print(f"{'block':<12} {'rail':<5} {'read pJ':>8} {'write pJ':>9}  main loads")
    for block, rail, read, write, names in rows:
        print(f"{block:<12} {rail:<5} {read:>8.3f} {write:>9.3f}  {names}")


if __name__ == "__main__":
    main(sys.argv)
