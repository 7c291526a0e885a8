#!/usr/bin/env python3
# =============================================================================
# model.py    read-margin model from block runs, against a transistor read
# =============================================================================

import argparse
import importlib.util
import math
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from kls import aging, model, storage, wave  # noqa: E402

_spec = importlib.util.spec_from_file_location("aging_bench", ROOT / "benches" / "aging.py")
aging_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(aging_bench)

CELLS       = ("kls_core", "kls_decoder", "kls_wdrv", "kls_sense", "kls_saegen")
SENSE       = "kls_sense"
WORKERS     = 2
KIT_MODELS  = Path("sky130A/libs.tech/combined/continuous")

# -----------------------------------------------------------------------------
# Timing of the column runs
# -----------------------------------------------------------------------------

WRITE_EDGE  = 2e-9
# wbl flips with the clock low, 1.5 ns before the edge at which the macro
# would change its write data. At ss the write wordline reaches 0.15 V only
# 2.9 ns after the clock falls (design failures, item 87).
FLIP        = 10.5e-9
SETUP       = 1e-9
READ_EDGE   = 12e-9
TABLE_EDGE  = 22e-9
AFTER_READ  = 5.5e-9
STEP        = 50e-12
START_GMINS = (1e-8, 1e-10, 1e-7, 1e-9, 1e-6)
BLOCK_TMAX  = 20e-9
SPEC_HOLD   = 10e-6

# Row 0 takes 0x5555 through the drivers, so column 0 holds a 1 and column 1
# a 0. Row 1 holds the table levels (fractions of vdd) from the operating
# point: even columns low and odd columns high, so that no row-1 cell conducts
# into a falling rbl in the read of row 0. Columns 0 and 1 of row 1 sit at the
# level of their own wbl in the hold, where they do not move and so do not
# couple into the two compared cells.
ONE, ZERO   = 0, 1
TABLE_LOW   = (0.0, -0.25, -0.18, -0.12, -0.06, 0.05, 0.15, 0.28)
TABLE_HIGH  = (1.0, 0.40, 0.47, 0.54, 0.61, 0.68, 0.75, 0.85)

# Rows 2 to 15 hold a 1 at 1.3 V, the column bench's background. Table
# points closer than MERGE are averaged.
BACKGROUND  = 1.3
MERGE       = 2e-3

# -----------------------------------------------------------------------------
# Hold runs of the storage nodes
# -----------------------------------------------------------------------------

LEAK_FROM   = -0.5
LEAK_TO     = 1.1
LEAK_POINTS = 161
CAP_LEVELS  = np.linspace(-0.45, 1.0, 11)
GATE_STEP   = 0.01
AC_FREQ     = 1e6
KTC_LEVEL   = 0.75

# -----------------------------------------------------------------------------
# Sense offset sensitivity
# -----------------------------------------------------------------------------

SHIFT_V     = 0.005
COARSE      = (0.0, 0.060, 10)
FINE        = (0.008, 9)
LATCH_NETS  = {"rbls", "refs", "prbl", "pref", "orbl", "oref"}

ARRAY_BITS  = 256
CURVE       = "retention-curve.csv"
TAIL        = (-12.0, 40.0)


class BenchError(Exception):
    """A run or a measure of this bench that gives no trustworthy figure."""


# -----------------------------------------------------------------------------
# Column runs: write, hold and read through the real drivers
# -----------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{moment * 1e9:.4f}n {level}" for moment, level in points) + ")"


def clock_source(edges):
    """Inverted clock for the bench's kit inverter, high for 5 ns after each edge."""
    points = [(0, "{vdd}")]
    for edge in edges:
        points += [(edge - 0.05e-9, "{vdd}"), (edge + 0.05e-9, 0),
                   (edge + 4.95e-9, 0), (edge + 5.05e-9, "{vdd}")]
    return pwl(points)


def step_source(moment, before, after):
    return pwl([(0, before), (moment - 0.05e-9, before), (moment + 0.05e-9, after)])


def column_deck(title, header, netlist, names, edges, table_edge, stop, tmax, raw, saves, nodeset=None,
                start_gmin=None, stepping=False):
    rows_r = " ".join(f"rwl_b{r}" for r in range(16))
    rows_w = " ".join(f"wwl{r}" for r in range(16))
    words = " ".join(f"wbl{c}" for c in range(16))
    bits = " ".join(f"rbl{c}" for c in range(16))
    dones = " ".join(f"done{c}" for c in range(16))
    read_edge = edges[1]

    columns = []
    for column in range(16):
        one = column % 2 == 0
        before, after = ("0", "{vdd}") if one else ("{vdd}", "0")
        columns += [f"vs_din{column}  s_din{column}  0  {step_source(FLIP, before, after)}",
                    f"xid{column}  s_din{column}  vss vss vdd vdd  din_q{column}  sky130_fd_sc_hd__inv_2",
                    f"xwdrv{column}  din_q{column}  wbl{column}  vdd  vss  kls_wdrv",
                    f"xsense{column}  rbl{column}  ref  sae  vdd  dout{column}  done{column}  vdd  vss  kls_sense",
                    f"cl{column}  dout{column}  0  20f"]

    address = [(0, "{vdd}")]
    if table_edge is not None:
        address += [(table_edge - SETUP - 0.05e-9, "{vdd}"), (table_edge - SETUP + 0.05e-9, 0)]
    write = [(0, "{vdd}"), (WRITE_EDGE - SETUP - 0.05e-9, "{vdd}"), (WRITE_EDGE - SETUP + 0.05e-9, 0),
             (read_edge - SETUP - 0.05e-9, 0), (read_edge - SETUP + 0.05e-9, "{vdd}")]
    read = [(0, "{vdd}"), (read_edge - SETUP - 0.05e-9, "{vdd}"), (read_edge - SETUP + 0.05e-9, 0)]

    levels = []
    for column in range(16):
        fraction = TABLE_LOW[column // 2] if column % 2 == 0 else TABLE_HIGH[column // 2]
        levels.append(f"v(xcore.{names.node(1, column)})={{{fraction}*vdd}}")
    for row in range(2, 16):
        levels += [f"v(xcore.{names.node(row, column)})={BACKGROUND}" for column in range(16)]
    initial = "\n".join(".ic " + " ".join(levels[i:i + 8]) for i in range(0, len(levels), 8))
    if nodeset is None:
        # gmin stepping left every output latch at its metastable point
        latches = [f"v(xsense{column}.q)=0 v(xsense{column}.qb)={{vdd}}" for column in range(16)]
        initial += "\n" + "\n".join(".nodeset " + " ".join(latches[i:i + 4]) for i in range(0, 16, 4))

        # The column bench's guesses for the stacked nodes cut gmin stepping
        # at ss from 188 s to 52 s (design failures, item 88).
        guesses = [f"v(xsense{column}.tail)={{vdd-0.3}} v(xsense{column}.donen)=0" for column in range(16)]
        for row in [str(r) for r in range(16)] + ["r"]:
            guesses.append(f"v(xdecoder.xrw{row}.cas)={{vdd-0.3}} v(xdecoder.xrw{row}.smid)=0 "
                           f"v(xdecoder.xrw{row}.rsm)=0 v(xdecoder.xrw{row}.rsc)=0")
        initial += "\n" + "\n".join(".nodeset " + " ".join(guesses[i:i + 2]) for i in range(0, len(guesses), 2))
    save_lines = "\n".join(".save " + " ".join(saves[i:i + 8]) for i in range(0, len(saves), 8))
    body = "\n".join(columns)
    if nodeset is None:
        # The operating point alone. Without stepping a failed Newton falls
        # back to a transient operating point, which the bench rejects.
        settings = f".option gmin={start_gmin:g}"
        if not stepping:
            settings += " gminsteps=0 srcsteps=0"
        analysis = f".tran {STEP * 1e12:g}p {2 * STEP * 1e12:g}p"
        save_lines = ""

        # ngspice's own fallback, a 10 us transient from the supplies, took
        # over 8 minutes where Newton failed, so it is cut to 2 ns. The run is
        # rejected all the same and the next gmin is tried.
        control = f"optran 1 {1 if stepping else 0} 0 50p 2n 0\n"
    else:
        settings = f""".include {nodeset}

* gmin puts 1 pA/V across every junction, several times the write device's
* off current at ff, so it is lowered for the hold. At 1e-15 the operating point
* needs 30 s of gmin stepping, so it starts from the nodesets of a run at
* 1e-8 and converges directly. trtol=2 lets the truncation error rather than
* the maximum step set the step: with the default of 7, a 20 ns maximum step
* moved ref at sae by 13 mV against a 50 ps one (tt), and trtol=1 costs a
* third more time for 2 mV.
.option gmin=1e-15 trtol=2"""
        analysis = f".tran {STEP * 1e12:g}p {stop * 1e9:.4f}n 0 {tmax * 1e9:.6g}n"
        control = ""

    return f"""{title}
.include {header}
.include {netlist}

* supplies
vsupply  vdd_source  0    {{vdd}}
rsupply  vdd_source  vdd  1
vwordln  vwl_source  0    {{vwl}}
rwordln  vwl_source  vwl  1
vground  vss         0    0

* clock
vs_clk  s_clk  0  {clock_source(edges)}
xiclk   s_clk  vss vss vdd vdd  clk  sky130_fd_sc_hd__inv_8

* controls
* They settle 1 ns before each edge. With the column bench's 0.3 ns after
* the edge, the decoder fires the last written row's wwl at the start of the
* next read at ff, which here would write the opposite data into row 0.
vs_wr   s_wr   0  {pwl(write)}
vs_rd   s_rd   0  {pwl(read)}
vs_a0   s_a0   0  {pwl(address)}
xiwr    s_wr   vss vss vdd vdd  wr       sky130_fd_sc_hd__inv_2
xird    s_rd   vss vss vdd vdd  rd       sky130_fd_sc_hd__inv_2
xia0    s_a0   vss vss vdd vdd  addr_q0  sky130_fd_sc_hd__inv_2

* rep with wr, so the write of row 0 rewrites the replica
xirep   s_wr   vss vss vdd vdd  rep      sky130_fd_sc_hd__inv_2

* decoder, core and sense enable
* The controls settle 1 ns before each edge, so clk stands in for ready.
xdecoder clk rd wr rep clk rel addr_q0 vss vss vss {rows_r} {rows_w} rwlr_b wwlr wrep vdd vwl vss kls_decoder
xcore clk {rows_r} {rows_w} rwlr_b wwlr {words} {bits} ref trip wrep vdd vss kls_core
xsaegen clk trip {dones} sae rel vdd vss kls_saegen

* write data 0x5555, sense amplifiers and loads
* wbl takes the opposite data 0xAAAA at {FLIP * 1e9:g} ns, with the clock low, as in the
* retention bench. In the macro a write to another row would set it.
{body}

* row 1 table levels and the background rows
{initial}

{settings}

{analysis}
{save_lines}
.control
set num_threads=1
{control}run
write {raw}
.endc
.end
"""


class Names:
    """Storage-node nets of the core, flat when extracted."""

    def __init__(self, core_block):
        self.flat = storage.extracted(core_block)

    def node(self, row, column):
        return storage.storage_node(row, column, self.flat)

    def replica(self):
        return storage.replica_node(self.flat)

    def detector(self):
        return "xreplica_tr1" if self.flat else "xreplica.tr1"


def column_saves(names, rows):
    saves = ["v(clk)", "v(wwl0)", "v(rwl_b0)", "v(rwl_b1)", "v(rwlr_b)", "v(sae)", "v(ref)", "v(trip)",
             "v(wbl0)", "v(wbl1)", "v(dout0)", "v(dout1)", f"v(xcore.{names.replica()})",
             f"v(xcore.{names.detector()})"]
    saves += [f"v(rbl{c})" for c in range(16)]
    saves += [f"v(xcore.{names.node(r, c)})" for r in rows for c in range(16)]
    return saves


def block_deck(header, netlist, names, nodeset=None, start_gmin=None, stepping=False):
    edges = [WRITE_EDGE, READ_EDGE, TABLE_EDGE]
    title = "write of row 0, reads of row 0 and the table row"
    if nodeset is None:
        title = "operating point of the column runs"
    return column_deck(f"kaplinestore model: {title}", header, netlist, names, edges, TABLE_EDGE,
                       TABLE_EDGE + AFTER_READ, BLOCK_TMAX, "block.raw" if nodeset else "start.raw",
                       column_saves(names, (0, 1)), nodeset, start_gmin, stepping)


def operating_point(run):
    """Node voltages of the column runs at t = 0, as .nodeset lines.

    Whether Newton converges directly at a given gmin changes from corner to
    corner with no pattern (1e-12 to 1e-6 each failed somewhere), and gmin
    stepping costs 30 to 90 s, so ngspice steps only where Newton fails at
    the first gmin. The others are tried directly only after that. A failed
    direct attempt falls into ngspice's transient operating point, which
    never advanced on the decoder with its wwl pull-up on vdd (10 minutes at
    ff).
    """
    first = START_GMINS[0]
    attempts = [(first, True)] + [(gmin, False) for gmin in START_GMINS[1:]]
    for gmin, stepping in attempts:
        log = ngspice(block_deck(run.header, run.netlist, run.names, start_gmin=gmin, stepping=stepping),
                      "start", run.folder)
        if "transient op started" not in log.lower():
            return nodesets(wave.read_raw(run.folder / "start.raw"))
    raise BenchError("the operating point of the column runs did not converge")


def hold_edge(hold_s):
    return READ_EDGE + hold_s


def hold_deck(header, netlist, names, hold_s, raw, nodeset):
    # The clock stands low through the hold, so the largest step grows with
    # it. trtol still sets the steps of the read that follows.
    edge = hold_edge(hold_s)
    return column_deck(f"kaplinestore model: transistor read after a {hold_s * 1e6:g} us hold",
                       header, netlist, names, [WRITE_EDGE, edge], None, edge + AFTER_READ,
                       max(BLOCK_TMAX, hold_s / 500), raw, column_saves(names, (0,)), nodeset)


def nodesets(waves):
    """.nodeset lines holding every circuit node at its first point."""
    entries = []
    for name, values in waves.items():
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") else name
        entries.append(f"v({node})={values[0]:.9g}")
    if len(entries) < 100:
        raise BenchError(f"the operating point holds only {len(entries)} nodes")
    return "\n".join(".nodeset " + " ".join(entries[i:i + 6]) for i in range(0, len(entries), 6)) + "\n"


# -----------------------------------------------------------------------------
# Measures of the column runs
# -----------------------------------------------------------------------------

class Read:
    def __init__(self, waves, vdd, edge, row):
        self.waves = waves
        self.time = wave.signal(waves, "time")
        self.enable = wave.crossing(self.time, wave.signal(waves, "v(sae)"), vdd / 2, "rise",
                                    edge, edge + AFTER_READ - 0.5e-9)
        self.start = wave.crossing(self.time, wave.signal(waves, f"v(rwl_b{row})"), 0.95 * vdd,
                                   "fall", edge, self.enable)

    def at(self, name, moment):
        return wave.value_at(self.time, wave.signal(self.waves, name), moment)

    def before(self, name):
        return self.at(name, self.start)

    def sense(self, name):
        return self.at(name, self.enable)

    def rate(self, name, span=20e-12):
        return (self.at(name, self.enable + span) - self.at(name, self.enable - span)) / (2 * span)


def baseline(waves, names, vdd, vwl):
    """Written level, wordline and bitline steps and read of columns 0 and 1."""
    read = Read(waves, vdd, READ_EDGE, 0)
    wordline = wave.signal(waves, "v(wwl0)")
    peak = float(np.max(wordline[read.time < READ_EDGE]))
    if peak < vdd:
        raise BenchError(f"wwl0 reached only {peak:.3f} V in the write")
    falling = wave.crossing(read.time, wordline, 0.9 * peak, "fall", WRITE_EDGE, FLIP)
    settled = FLIP - 0.2e-9
    if read.at("v(wwl0)", settled) > 0.05 * vwl:
        raise BenchError(f"wwl0 is still at {read.at('v(wwl0)', settled):.3f} V when wbl flips")
    result = {}
    for value, column in ((1, ONE), (0, ZERO)):
        node = f"v(xcore.{names.node(0, column)})"
        written = read.at(node, falling)
        after_wwl = read.at(node, settled)
        result[value] = model.Baseline(written_v=written, wwl_step_v=after_wwl - written,
                                       wbl_step_v=read.before(node) - after_wwl,
                                       sae_v=read.sense(node), bitline_v=read.sense(f"v(rbl{column})"),
                                       bitline_rate=read.rate(f"v(rbl{column})"))
    replica = f"v(xcore.{names.replica()})"
    wordline = wave.crossing(read.time, wave.signal(waves, "v(rwlr_b)"), vdd / 2, "fall",
                             READ_EDGE, read.enable)
    detector = wave.crossing(read.time, wave.signal(waves, f"v(xcore.{names.detector()})"), vdd / 2,
                             "rise", wordline, read.enable)
    sense = model.Sense(start_v=read.before("v(ref)"), reference_v=read.sense("v(ref)"),
                        reference_rate=read.rate("v(ref)"), discharge_s=detector - wordline,
                        replica_held_v=read.before(replica), replica_sae_v=read.sense(replica))
    return result, sense, read


def table(waves, names, vdd, bases):
    """rwl step against the held level and rbl at sae against the level at sae.

    The points are row 1's reads, and the two compared columns' own reads of
    row 0, so that each curve passes through the baseline it is moved from.
    """
    read = Read(waves, vdd, TABLE_EDGE, 1)
    held = [base.held_v for base in bases.values()]
    at_sae = [base.sae_v for base in bases.values()]
    line = [base.bitline_v for base in bases.values()]
    for column in range(16):
        node = f"v(xcore.{names.node(1, column)})"
        held.append(read.before(node))
        at_sae.append(read.sense(node))
        line.append(read.sense(f"v(rbl{column})"))
    held, at_sae = np.array(held), np.array(at_sae)
    step = model.Curve(held, at_sae - held, "rwl step", merge=MERGE)
    bitline = model.Curve(at_sae, line, "rbl at sae", merge=MERGE)
    return step, bitline


def transistor_read(waves, vdd, hold_s):
    read = Read(waves, vdd, hold_edge(hold_s), 0)
    reference = read.sense("v(ref)")
    one = reference - read.sense(f"v(rbl{ONE})")
    zero = read.sense(f"v(rbl{ZERO})") - reference
    moment = hold_edge(hold_s) + 4.5e-9
    bits = int(read.at(f"v(dout{ONE})", moment) > vdd / 2) + int(read.at(f"v(dout{ZERO})", moment) < vdd / 2)
    return one, zero, bits, read


# -----------------------------------------------------------------------------
# Storage nodes in hold
# -----------------------------------------------------------------------------

def hold_level(net):
    """DC level of a net around the three cells in the hold."""
    if net in (f"wbl{ZERO}", "vdd", "xreplica_wblr", "wblr", "rwlr_b"):
        return "{vdd}"
    if net.startswith(("rbl", "rwl_b", "ref", "rblt")):
        return "{vdd}"
    return "0"


STORAGE = ("sn1", "sn0", "snr")


def storage_elements(netlist_text, core_block, names):
    """Elements of the stored 1, the stored 0 and the first reference replica cell."""
    one, zero, replica = names.node(0, ONE), names.node(0, ZERO), names.replica()
    if names.flat:
        elements = storage.around(core_block, {one, zero, replica})
        return elements, {one: "sn1", zero: "sn0", replica: "snr"}
    schematic = (ROOT / "cells" / "kls_bitcell.sp").read_text()
    elements = []
    cells = (("c0", {"wwl": "wwl0", "wbl": f"wbl{ONE}", "rwl_b": "rwl_b0", "rbl": f"rbl{ONE}", "sn": "sn1"}),
             ("c1", {"wwl": "wwl0", "wbl": f"wbl{ZERO}", "rwl_b": "rwl_b0", "rbl": f"rbl{ZERO}", "sn": "sn0"}),
             ("r0", {"wwl": "wwlr", "wbl": "wblr", "rwl_b": "rwlr_b", "rbl": "ref", "sn": "snr"}))
    for suffix, nets in cells:
        for element in storage.bitcell(netlist_text, schematic, dict(nets, vss="vss")):
            elements.append(storage.Element(f"{element.name}{suffix}", element.nodes, element.rest))
    return elements, {}


def cell_circuit(elements, rename, free, drive):
    """The copied elements with every net but the free storage nodes held by a
    source at its hold level; drive names the nets whose sources the deck adds."""
    def outer(node):
        name = rename.get(node, node)
        return name if name in free else f"n_{name}"

    nets = sorted({rename.get(node, node) for element in elements for node in element.nodes} - set(free))
    sources = [f"vn_{net}  n_{net}  0  dc {hold_level(net)}" for net in nets if net not in drive]
    return storage.copy(elements, outer, "c"), "\n".join(sources), nets


def hold_deck_cells(header, elements, rename, vdd, vwl):
    body, sources, nets = cell_circuit(elements, rename, STORAGE, drive=())
    for needed in ("wwl0", f"wbl{ONE}", f"wbl{ZERO}", "wwlr"):
        if needed not in nets:
            raise BenchError(f"the storage nodes meet no {needed}")
    low, high, points = LEAK_FROM * vdd, LEAK_TO * vdd, LEAK_POINTS
    increment = (high - low) / (points - 1)
    lines = ["set num_threads=1"]

    # leakage against level at the hold gate voltage and a step either side
    for label, gate in (("nominal", 0.0), ("up", GATE_STEP), ("down", -GATE_STEP)):
        lines.append(f"alter @vn_wwl0[dc] = {gate:g}")
        for cell, source in (("one", "vsn1"), ("zero", "vsn0")):
            lines.append(f"dc {source} {low:.6g} {high:.6g} {increment:.6g}")
            lines.append(f"write leak_{cell}_{label}.raw i({source})")
    lines.append("alter @vn_wwl0[dc] = 0")
    lines.append(f"dc vsnr {low:.6g} {high:.6g} {increment:.6g}")
    lines.append("write leak_replica_nominal.raw i(vsnr)")

    # capacitance of each node, and between the two data nodes, at 1 MHz
    for cell, driven, other in (("one", "vsn1", "vsn0"), ("zero", "vsn0", "vsn1"), ("replica", "vsnr", "vsn1")):
        lines += [f"alter @{source}[acmag] = {int(source == driven)}" for source in ("vsn1", "vsn0", "vsnr")]
        for index, fraction in enumerate(CAP_LEVELS):
            lines += [f"alter @{driven}[dc] = {fraction * vdd:.6g}",
                      f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
                      f"let cself = -imag(i({driven})) / {2 * math.pi * AC_FREQ:.8g}",
                      f"let cmutual = imag(i({other})) / {2 * math.pi * AC_FREQ:.8g}",
                      f"echo \"cap_{cell}_{index} = $&cself\"",
                      f"echo \"coupling_{cell}_{index} = $&cmutual\"",
                      "destroy all"]
        lines.append(f"alter @{driven}[dc] = 0")

    # on-resistance of the write device at the kT/C level, for the noise run
    lines += [f"alter @vn_wwl0[dc] = {vwl:g}",
              f"alter @vn_wbl{ONE}[dc] = {KTC_LEVEL * vdd:.6g}",
              f"dc vsn1 {KTC_LEVEL * vdd - 0.005:.6g} {KTC_LEVEL * vdd + 0.005:.6g} 0.005",
              "let ron = 0.01 / (i(vsn1)[0] - i(vsn1)[2])",
              "echo \"ron = $&ron\""]

    return f"""kaplinestore model: storage nodes of columns 0 and 1 in hold
.include {header}

* the two cells and their wiring, copied from kls_core
{body}

* hold levels of the nets they meet
{sources}
vsn1  sn1  0  dc {0.75 * vdd:.6g}  ac 0
vsn0  sn0  0  dc 0  ac 0
vsnr  snr  0  dc {0.75 * vdd:.6g}  ac 0

* The off current is far below the default current tolerance and gmin.
.option gmin=1e-15 abstol=1e-18

.control
{chr(10).join(lines)}
.endc
.end
"""


def ktc_deck(header, elements, rename, vdd, on_resistance):
    one_only = [e for e in elements if "sn1" in [rename.get(n, n) for n in e.nodes]]
    body, sources, nets = cell_circuit(one_only, rename, ("sn1",), drive=(f"wbl{ONE}",))
    if f"wbl{ONE}" not in nets:
        raise BenchError(f"the stored 1 meets no wbl{ONE}")
    bias = KTC_LEVEL * vdd
    return f"""kaplinestore model: storage-node kT/C estimate from .noise
.include {header}

* the stored 1 and its wiring, copied from kls_core, in hold
{body}
{sources}
vn_wbl{ONE}  n_wbl{ONE}  0  dc {bias:.6g}  ac 1

* The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so .noise
* reads low or NaN through the write device as it writes. The device is
* therefore left off, where it holds the node's hold capacitance, and its
* on-resistance at this level (from the hold run) stands beside it as a plain
* resistor. The resistor's 4kT/R, integrated over the node's bandwidth, gives
* kT/C of the hold capacitance whatever its value.
ron  n_wbl{ONE}  sn1  {on_resistance:.6g}

* KLU breaks .noise, so this run takes the sparse solver.
.option gmin=1e-15 sparse
.control
set num_threads=1
noise v(sn1) vn_wbl{ONE} dec 20 1k 10T
setplot noise2
let total = onoise_total
echo "ktc_v = $&total"
.endc
.end
"""


def leakage_curve(folder, cell, label):
    waves = wave.read_raw(folder / f"leak_{cell}_{label}.raw")
    level = wave.signal(waves, "v(v-sweep)")
    current = wave.signal(waves, f"i(vsn{dict(one='1', zero='0', replica='r')[cell]})")
    return level, current


def figure_series(log, stem, count):
    return np.array([aging.figure(log, f"{stem}_{index}") for index in range(count)])


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

CPU_SECONDS = {}


def ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    log = (folder / f"{name}.log").read_text()
    bad = [line for line in log.splitlines()
           if line.lower().startswith("error") or "interrupted due to error" in line
           or "no simulations run" in line or "timestep too small" in line.lower()]
    if process.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {name}: {(bad or [process.returncode])[0]}")
    return log


def kit_files():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MODELS
    try:
        return (root / "models_fet.spice").read_text(), (root / "models_global.spice").read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's model files: {error}") from error


def latch_devices(parts):
    chosen = [p for p in parts if p.drain in LATCH_NETS or p.source in LATCH_NETS]
    if not chosen:
        raise BenchError("no sense device has its channel on the latch nets")
    return chosen


def device_size(block, part):
    for line in block.splitlines():
        fields = line.split()
        if fields and fields[0] == part.name:
            values = dict(f.split("=", 1) for f in fields if "=" in f)
            try:
                return float(values["w"]), float(values["l"])
            except (KeyError, ValueError) as error:
                raise BenchError(f"device {part.name} has no readable w and l") from error
    raise BenchError(f"device {part.name} is not in {SENSE}")


def cell_devices(elements, rename):
    """Write and read device of the stored 1."""
    touching = [e for e in elements if "sn1" in [rename.get(n, n) for n in e.nodes]
                and e.rest.startswith(storage.KIT_PREFIX)]
    write = [e for e in touching if "g5v0d10v5" in e.rest.split()[0]]
    read = [e for e in touching if e.rest.split()[0] == "sky130_fd_pr__nfet_01v8"]
    if len(write) != 1 or len(read) != 1:
        raise BenchError(f"the stored 1 has {len(write)} write and {len(read)} read devices, not one each")
    return write[0], read[0]


def element_size(element):
    values = dict(f.split("=", 1) for f in element.rest.split() if "=" in f)
    try:
        return float(values["w"]), float(values["l"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"element {element.name} has no readable w and l") from error


@dataclass
class Context:
    header:   Path
    netlist:  Path
    folder:   Path
    corner:   str
    vdd:      float
    temp:     float
    vwl:      float
    holds:    list
    names:    Names
    sense:    str
    parts:    list
    elements: list
    rename:   dict


def context(holds):
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
        vdd, temp, vwl = (float(os.environ[f"SIGNOFF_{key}"]) for key in ("VDD", "TEMP", "VWL"))
    except (KeyError, ValueError) as error:
        raise BenchError(f"{error} is not set or not a number; run under signoff") from error
    text = netlist.read_text()
    for cell in CELLS:
        aging.subckt_text(text, cell)
    core = aging.subckt_text(text, "kls_core")
    names = Names(core)
    sense = aging.subckt_text(text, SENSE)
    parts = latch_devices(aging.devices(sense))
    elements, rename = storage_elements(text, core, names)
    return Context(header, netlist, folder, corner, vdd, temp, vwl, holds, names, sense, parts,
                   elements, rename)


def simulate(run):
    """Every ngspice run of the bench, two at a time, into the run folder."""
    header, netlist, folder = run.header, run.netlist, run.folder
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        start = pool.submit(operating_point, run)
        cells = pool.submit(ngspice, hold_deck_cells(header, run.elements, run.rename, run.vdd, run.vwl),
                            "cells", folder)
        nodeset = folder / "nodeset.inc"
        nodeset.write_text(start.result())
        jobs = [pool.submit(ngspice, block_deck(header, netlist, run.names, nodeset), "block", folder)]
        for index, hold in enumerate(run.holds):
            jobs.append(pool.submit(ngspice, hold_deck(header, netlist, run.names, hold, f"hold{index}.raw",
                                                       nodeset), f"hold{index}", folder))
        center, half, steps = COARSE
        coarse = pool.submit(ngspice, aging_bench.offset_deck(
            "kls_sense offset, coarse", header, netlist, "", SENSE, center, half, steps), "coarse", folder)

        on_resistance = aging.figure(cells.result(), "ron")
        if not on_resistance > 0:
            raise BenchError(f"write device on-resistance {on_resistance} ohm")
        jobs.append(pool.submit(ngspice, ktc_deck(header, run.elements, run.rename, run.vdd, on_resistance),
                                "ktc", folder))

        # The nominal and every shifted cell share one bisection grid, so that a
        # device with no effect gives exactly zero.
        center = aging.figure(coarse.result(), "offset_mv") / 1e3
        half, steps = FINE
        jobs.append(pool.submit(ngspice, aging_bench.offset_deck(
            "kls_sense offset, nominal", header, netlist, "", SENSE, center, half, steps), "nominal", folder))
        for part in run.parts:
            name = f"{SENSE}_{part.name}"
            extra = aging.shifted_cell(run.sense, SENSE, part, SHIFT_V, name)
            deck = aging_bench.offset_deck(f"kls_sense offset, {part.name} |Vth| + {SHIFT_V * 1e3:g} mV",
                                           header, netlist, extra, name, center, half, steps)
            jobs.append(pool.submit(ngspice, deck, f"shift_{part.name}", folder))

        # the stress transients repeat the baseline read of the block run
        jobs[0].result()
        block = wave.read_raw(folder / "block.raw")
        for held in (1, 0):
            jobs.append(pool.submit(ngspice, aging_bench.stress_deck(
                held, header, netlist, run.parts, block, READ_EDGE - 2e-9), f"stress{held}", folder))
        for job in jobs:
            job.result()


def scientific(log10_value):
    """A probability from its decimal logarithm, written out even below 1e-308."""
    exponent = math.floor(log10_value)
    mantissa = 10 ** (log10_value - exponent)
    if mantissa >= 9.9995:
        mantissa, exponent = mantissa / 10, exponent + 1
    return f"{mantissa:.3f}e{exponent:+04d}"


def read_log(folder, name):
    try:
        return (folder / f"{name}.log").read_text()
    except OSError as error:
        raise BenchError(f"run {name} left no log: {error}") from error


def evaluate(run):
    """The model from the block runs, against the transistor runs; returns printed lines."""
    folder, vdd = run.folder, run.vdd
    models_text, globals_text = kit_files()
    block = wave.read_raw(folder / "block.raw")
    cells_log = read_log(folder, "cells")
    on_resistance = aging.figure(cells_log, "ron")

    # written levels, steps and read of the block run
    bases, sense, base_read = baseline(block, run.names, vdd, run.vwl)
    rwl_step, bitline = table(block, run.names, vdd, bases)

    # leakage and capacitance of the three storage nodes in hold
    leak, gate = {}, {}
    for cell in ("one", "zero", "replica"):
        level, current = leakage_curve(folder, cell, "nominal")
        leak[cell] = model.Curve(level, current, f"{cell} leakage")
    for cell in ("one", "zero"):
        gate[cell] = (leakage_curve(folder, cell, "nominal")[0], leakage_curve(folder, cell, "up")[1],
                      leakage_curve(folder, cell, "down")[1])
    capacitance = {cell: model.Curve(CAP_LEVELS * vdd, figure_series(cells_log, f"cap_{cell}", len(CAP_LEVELS)),
                                     f"{cell} capacitance", clamp=True) for cell in ("one", "zero", "replica")}
    coupling = float(np.median(np.concatenate([figure_series(cells_log, f"coupling_{cell}", len(CAP_LEVELS))
                                               for cell in ("one", "zero")])))
    ktc_v = aging.figure(read_log(folder, "ktc"), "ktc_v")

    def hold_pair(hold_s):
        starts = (bases[1].held_v, bases[0].held_v)
        pair = [model.Node(start, leak[cell], capacitance[cell](start))
                for start, cell in zip(starts, ("one", "zero"))]
        return model.droop(pair, [[0.0, coupling], [coupling, 0.0]], hold_s)

    replica = model.Node(sense.replica_held_v, leak["replica"], capacitance["replica"](sense.replica_held_v))

    # sense offset: sensitivities, the kit's mismatch and the guard drift
    nominal = aging.figure(read_log(folder, "nominal"), "offset_mv")
    sensitivity = {p.name: (aging.figure(read_log(folder, f"shift_{p.name}"), "offset_mv") - nominal)
                   / (SHIFT_V * 1e3) for p in run.parts}
    sigmas = {p.name: 1e3 * model.mismatch_sigma(models_text, globals_text, p.model, *device_size(run.sense, p))
              for p in run.parts}
    offset_sigma_mv = model.offset_sigma(sensitivity, sigmas)
    start, stop = (aging_bench.CYCLES - 1) * aging_bench.PERIOD, aging_bench.CYCLES * aging_bench.PERIOD
    shifts, drift = {}, {}
    for held in (1, 0):
        stats = aging_bench.device_stress(wave.read_raw(folder / f"stress{held}.raw"), run.parts, start, stop)
        shifts[held] = {name: values[2] for name, values in stats.items()}
        drift[held] = aging.offset_shift_mv(sensitivity, shifts[held])
    drift_mv = aging.worst_magnitude(drift[1], drift[0])

    # predictions against the transistor reads
    rows = []
    for index, hold in enumerate(run.holds):
        one_v, zero_v = hold_pair(hold)
        replica_v = model.single_droop(replica, hold)
        reference_v, shift = model.sense_shift(sense, replica_v, rwl_step, bitline, vdd)
        terms = {1: model.predict(1, bases[1], one_v, rwl_step, bitline, reference_v, vdd, shift),
                 0: model.predict(0, bases[0], zero_v, rwl_step, bitline, reference_v, vdd, shift)}
        measured_one, measured_zero, bits, read = transistor_read(
            wave.read_raw(folder / f"hold{index}.raw"), vdd, hold)
        held = (read.before(f"v(xcore.{run.names.node(0, ONE)})"),
                read.before(f"v(xcore.{run.names.node(0, ZERO)})"),
                read.before(f"v(xcore.{run.names.replica()})"))
        rows.append((hold, terms, measured_one, measured_zero, bits, held, (replica_v, reference_v, shift)))
    hold, terms, measured_one, measured_zero, bits, held, (replica_v, reference_v, shift) = next(
        (row for row in rows if row[0] == SPEC_HOLD), rows[0])
    error_mv = 1e3 * aging.worst_magnitude(terms[1].margin - measured_one, terms[0].margin - measured_zero)

    # ten-year bit error at this hold
    write_part, read_part = cell_devices(run.elements, run.rename)
    sigma_write = model.mismatch_sigma(models_text, globals_text, write_part.rest.split()[0],
                                       *element_size(write_part))
    sigma_read = model.mismatch_sigma(models_text, globals_text, read_part.rest.split()[0],
                                      *element_size(read_part))
    ktc_from_c = model.ktc_sigma(run.temp, capacitance["one"](KTC_LEVEL * vdd))

    def gate_slope(cell, level_v):
        level, up, down = gate[cell]
        slopes = (np.log(np.abs(up)) - np.log(np.abs(down))) / (2 * GATE_STEP)
        return float(np.interp(level_v, level, slopes))

    drift_v, offset_v = drift_mv / 1e3, offset_sigma_mv / 1e3
    clamped_step = model.Curve(rwl_step.x, rwl_step.y, "rwl step", clamp=True)
    clamped_line = model.Curve(bitline.x, bitline.y, "rbl at sae", clamp=True)
    log_bits, sigma_ln = {}, {}
    for value, cell in ((1, "one"), (0, "zero")):
        base = bases[value]
        node = model.Node(base.held_v, leak[cell], capacitance[cell](base.held_v))
        after = model.single_droop(node, hold)
        sigma_ln[value] = max(abs(gate_slope(cell, level)) for level in (base.held_v, after)) * sigma_write
        path = model.DroopPath(node, hold * math.exp(sigma_ln[value] * TAIL[1]))

        def margin_at(factor, value=value, base=base, path=path):
            level = path.level(hold, factor)
            return model.predict(value, base, level, clamped_step, clamped_line, reference_v, vdd,
                                 shift, aging_v=drift_v).margin

        def spread_at(factor, base=base, path=path):
            level = path.level(hold, factor)
            slope = abs(clamped_line.slope(model.at_sense(base.held_v, base.sae_v, level, clamped_step)))
            return math.sqrt(offset_v ** 2 + (slope * sigma_read) ** 2 + (slope * ktc_v) ** 2)

        log_bits[value] = model.log_bit_error(margin_at, spread_at, sigma_ln[value], *TAIL)
    log_array = model.log_array_error(max(log_bits.values()), ARRAY_BITS)

    # report
    lines = [
        f"table: {len(bitline.x)} levels at sae from {bitline.x[0]:.3f} to {bitline.x[-1]:.3f} V; "
        f"block run ref at sae {sense.reference_v:.4f} V; sae {1e9 * (base_read.enable - READ_EDGE):.3f} ns "
        f"after the edge, detector {1e9 * sense.discharge_s:.3f} ns after rwlr_b",
        f"storage capacitance {1e15 * capacitance['one'](bases[1].held_v):.2f} fF (1), "
        f"{1e15 * capacitance['zero'](bases[0].held_v):.2f} fF (0), between them {1e18 * coupling:.1f} aF; "
        f"current in at the held levels {1e12 * leak['one'](bases[1].held_v):.4g} pA (1), "
        f"{1e12 * leak['zero'](bases[0].held_v):.4g} pA (0)",
        f"{'term (mV)':14s} {'one':>9s} {'zero':>9s}"]
    for label in ("written", "wwl_step", "wbl_step", "droop", "rwl_step", "timing", "swing", "reference",
                  "offset", "aging", "margin"):
        lines.append(f"{label:14s} {1e3 * getattr(terms[1], label):9.2f} {1e3 * getattr(terms[0], label):9.2f}")
    lines += [
        f"storage nodes before the read after {hold * 1e6:g} us: transistors {held[0]:.4f} V (1), "
        f"{held[1]:.4f} V (0), {held[2]:.4f} V (replica); model {bases[1].held_v + terms[1].droop:.4f} V, "
        f"{bases[0].held_v + terms[0].droop:.4f} V, {replica_v:.4f} V; "
        f"sae {1e12 * shift:.1f} ps later, ref at sae {reference_v:.4f} V",
        "sense device, offset sensitivity, kit threshold sigma (mV), guard shift with 1 and with 0 held (mV)"]
    for part in run.parts:
        lines.append(f"  {part.name:8s} {sensitivity[part.name]:8.4f} {sigmas[part.name]:8.3f} "
                     f"{shifts[1][part.name]:8.4f} {shifts[0][part.name]:8.4f}")
    lines += [
        f"offset drift after the ten-year guard: {drift[1]:.4f} mV (1 held), {drift[0]:.4f} mV (0 held)",
        f"SN kT/C is an estimate from ngspice .noise (write device off, its on-resistance "
        f"{on_resistance / 1e3:.1f} kohm as a plain resistor): {1e6 * ktc_v:.1f} uV rms; "
        f"sqrt(kT/C) of the AC capacitance {1e6 * ktc_from_c:.1f} uV",
        f"bit error: write device sigma Vth {1e3 * sigma_write:.2f} mV, log-normal sigma "
        f"{sigma_ln[1]:.3f} (1) {sigma_ln[0]:.3f} (0); read device sigma Vth {1e3 * sigma_read:.2f} mV; "
        f"log10 per bit {log_bits[1] / math.log(10):.1f} (1) {log_bits[0] / math.log(10):.1f} (0)"]
    if len(run.holds) > 1:
        lines.append(f"{'hold_s':>10s} {'model_one':>10s} {'model_zero':>10s} {'trans_one':>10s} "
                     f"{'trans_zero':>10s} {'bits':>5s}")
        table_lines = ["hold_s,model_one_mv,model_zero_mv,transistor_one_mv,transistor_zero_mv,transistor_bits"]
        for hold_s, row_terms, one, zero, row_bits, _, _ in rows:
            lines.append(f"{hold_s:10.3g} {1e3 * row_terms[1].margin:10.2f} {1e3 * row_terms[0].margin:10.2f} "
                         f"{1e3 * one:10.2f} {1e3 * zero:10.2f} {row_bits:5d}")
            table_lines.append(f"{hold_s:g},{1e3 * row_terms[1].margin:.2f},{1e3 * row_terms[0].margin:.2f},"
                               f"{1e3 * one:.2f},{1e3 * zero:.2f},{row_bits}")
        (folder / CURVE).write_text("\n".join(table_lines) + "\n")
    lines += [
        f"margin_one_mv = {1e3 * terms[1].margin:.2f}",
        f"margin_zero_mv = {1e3 * terms[0].margin:.2f}",
        f"transistor_one_mv = {1e3 * measured_one:.2f}",
        f"transistor_zero_mv = {1e3 * measured_zero:.2f}",
        f"transistor_bits = {bits}",
        f"margin_error_mv = {error_mv:.2f}",
        f"margin_hold_mv = {1e3 * min(terms[1].margin, terms[0].margin):.2f}",
        f"aging_drift_mv = {drift_mv:.4f}",
        f"offset_sigma_mv = {offset_sigma_mv:.3f}",
        f"ktc_estimate_uv = {1e6 * ktc_v:.1f}",
        f"bit_error_10y = {scientific(log_array / math.log(10))}",
        f"bit_error_10y_log10 = {log_array / math.log(10):.2f}"]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--holds", help="comma-separated holds in seconds, for the retention curve")
    options = parser.parse_args()
    holds = sorted({float(h) for h in options.holds.split(",")}) if options.holds else [SPEC_HOLD]

    run = context(holds)
    clock = time.time()
    simulate(run)
    wall = time.time() - clock
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = evaluate(run)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model at {run.corner}: parameters from block runs of the "
          f"{'extracted' if run.names.flat else 'schematic'} core at this corner; "
          f"{len(run.parts)} sense devices perturbed; ngspice {children.ru_utime + children.ru_stime:.1f} s "
          f"and Python {own.ru_utime + own.ru_stime:.1f} s of CPU, {wall:.1f} s of wall time in ngspice")
    print("\n".join(lines))
    print("CPU seconds of each run: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in CPU_SECONDS.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, storage.StorageError, aging.AgingError,
            wave.WaveError, OSError) as error:
        print(f"model: {error}")
        sys.exit(1)
