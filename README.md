# kaplinestore

kaplinestore is a 16-word by 16-bit gain-cell eDRAM macro on SKY130 (sky130A,
the kit under `$PDK_ROOT`). It holds pixel lines in the on-chip filter of a
high-frame-rate image sensor and is read or written once every 10 ns cycle at
100 MHz, with no refresh within a line time. Each bit is a two-transistor cell
with a storage capacitor (2T1C): a thick-oxide nfet_g5v0d10v5 writes the storage node,
which is the gate of an nfet_01v8 read device whose source is the active-low
read wordline. The core runs from 1.62 to 1.98 V and the write wordlines from a
3.0 to 3.6 V rail.

## Block diagram

```
 clk rst_n csb web addr[3:0] din[15:0]                       vdd  vwl  vss
   |     |    |   |     |        |
 +-------------------------------------+
 | kls_ctrl (kit cells, routed)        |
 +-------------------------------------+
   rd wr rep ready addr_q[3:0] din_q[15:0]
     |                             |
 +-----------------+     +------------------+
 | kls_decoder     |     | kls_wdrv x16     |
 | predecode, row  |     +------------------+
 | enables, rwl    |              | wbl[15:0]
 | and wwl drivers,|  rwl_b[15:0] |
 | level shifters, |  wwl[15:0]   v
 | wwlr            |-------->+--------------------------------------+
 |                 | rwlr_b  | kls_core                             |
 |                 | wwlr    |  kls_array (16 x 16 kls_bitcell)     |
 +-----------------+--wrep-->|  kls_precharge, kls_replica          |
        ^                    +--------------------------------------+
        | rel                    rbl[15:0]  ref   trip
 +-----------------+              |          |      |
 | kls_saegen      |<---- done ---+----------+      |
 | sae pulse, rel  |<-------------------------------+
 +-----------------+ --- sae ---> kls_sense x16 ---> dout[15:0]
```

## Results

Every figure below comes from the CI run of this landing (`bash .ci/run` in a
fresh clone of commit 82ad2ef with an empty HOME, 2026-12-27). kls_core is
drawn: its layout is extracted by Magic (capacitance only) and that netlist is
simulated in every bench that contains the core, so the rows that the
specification sets on the extracted core (function, access time and both
margins) are extracted figures. Every other block is its schematic, which is
why signoff labels each row "on the schematic". kls_ctrl is the netlist of
its own place-and-route run (the logic section of the docs), with every kit
cell taken from the kit's layout of that cell extracted by Magic and one
capacitor on each routed net from the flow's SPEF. The retention
row, which the specification sets on the schematic, also runs on the
extracted core. The datasheet lists every row at every corner with its
source and margin.

| Row | Bench | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Bits read back correctly (extracted core) | macro | 512 | 512 | 512 | 512 | 512 | 512 |
| Read access, rwl_b to dout (ns, extracted core) | macro | at most 5 (stretch 3) | 1.24 | 2.33 | 0.92 | 1.67 | 1.56 |
| Stored-1 margin at sae (mV, extracted core) | macro | at least 80 | 577 | 484 | 599 | 482 | 488 |
| Stored-0 margin at sae (mV, extracted core) | macro | at least 80 | 326 | 231 | 358 | 253 | 288 |
| Smaller margin, worst of 10 mismatch samples (mV) | column | at least 80 | 315 | 247 | 335 | 246 | 273 |
| Sense offset sigma, 30 samples (mV) | offset | at most 8 | 6.48 | 6.04 | 6.90 | 6.42 | 5.83 |
| Aging offset shift, one value held (mV, model) | aging | at most 3 | 0.63 | 0.89 | 0.55 | 0.74 | 0.79 |
| Model margin against the transistor read (mV) | model | at most 10 | 3.07 | 3.78 | 0.64 | 1.54 | 3.23 |
| Ten-year bit-error estimate, 256 bits (model) | model | printed | 0 | 2e-74 | 0 | 5e-139 | 9e-104 |
| Power, reads and writes alternating (mW) | power | at most 1 | 0.961 | | | | |
| Core alone, smaller margin at sae (mV, extracted) | core | at least 80 | 283 | 233 | 301 | 235 | 241 |

The macro bench runs at trtol 5 with a 1 ns largest step. Against a run at
trtol 1 its access at tt reads 0.02 ns long and its margins 14 and 7 mV high,
half the error of the default tolerance (design failures, item 28). The
retention bench, at ff only as the specification sets it, read both stored
values correctly after 10 us with 282 mV of margin and after 50 us (stretch)
with 250 mV. The model agreement compares the model with transistor reads
from its own deck, and the bit-error figure is an extrapolation far beyond
its table: the model prints 8.7e-695 at tt and 3.3e-377 at ff, which
sign-off reads as 0 (review findings R3-2 and R3-4, in signoff/pending).

The logic rows come from the same run. The self-checking Icarus testbench of
the behavioural macro model found 0 failures, the reset test 0 unknown
outputs, and kls_ctrl, routed by the PDK's stock OpenROAD flow for sky130hd
without a clock tree and with its outputs constrained from the clk port, has
0.009 ns of setup slack, 0.202 ns of hold slack (slow and fast corners with a
5% derate), no routing violation and a ready lead of 0.089 ns.

The drawn core (signoff/kls_core.toml, same CI run) ends SIGNOFF PASS: zero
DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match,
the storage-via fault caught by LVS, and an area of 9587 um2 (105.0 x 91.3
um).

The macro configuration plants four faults, each a patch from tests/faults
applied to a copy. The results are from the same CI run, and the model
document (section 6) compares the wwl_driver_rail copy with the clean bench.

| Patch | Slip | Row that must fail | Result |
|---|---|---|---|
| small_input_pair | sense input pair 1.0 um wide instead of 6.0 um | offset_sigma | caught, 17.4 to 20.5 mV |
| late_isolation | sense input switches driven by the tail enable instead of sae | kick | not counted, kick missed at ff without it |
| wwl_driver_rail | wwl pull-up source on vdd instead of vwl | model_hold_margin | caught, -361 mV at ff |
| din_every_cycle | kls_ctrl loads din in every cycle | logic_bench | caught, 6783 checks |

The project's own rows from the same run are listed in the next table.

| Row | Bench | Limit | Worst | Corner |
|---|---|---|---|---|
| Latch input change from sae to the decision (kick) | column | at most 20 mV | 39.65 mV | ff |
| Latch input difference 100 ps after sae (sampled margin) | column | at least 80 mV | 210.7 mV | ss |
| Margin at ss with vdd 1.98 V and vwl 3.0 V | column | at least 80 mV | 236 mV | ss |
| Replica storage node against a data 1 | column | at most 30 mV | 16.4 mV | ff |
| Clock to wwl past vdd + 1 V | decoder | at most 1.2 ns | 1.819 ns | ss |
| Selected rwl_b rise with 16 stored 1s | decoder | at most 50 mV | 36.4 mV | sf |
| Unselected row glitch | decoder | at most 100 mV | 7.1 mV | ff |
| Largest voltage across a thin-oxide decoder device | decoder | at most 1.95 V | 2.076 V | ff |
| The same above the corner's vdd | decoder | at most 100 mV | 96.1 mV | ff |
| Highest wwl after the first clock-low phase at power-up | powerup | at most 0.2 V | 0.7 mV | ff |
| Highest dout under reset | powerup | at most 0.2 V | 89.0 mV | ss |
| Word written after reset and read back, both supply orders | powerup | 32 bits | 32 | every corner |
| Model margin after a 10 us hold | model | at least 80 mV | 357 mV | ff |
| Earliest ready after the latest command or address | flow | at least 0 ns | 0.089 ns | fast corner |

The kick (missed at ff only), the thin-device voltage (missed at ff, where
vdd itself is 1.98 V against the kit's 1.95 V) and the wwl delay (missed at
ss, sf and fs, since the extracted kit cells of kls_ctrl bring ready about
0.4 ns later at ss) are not met, and the late_isolation fault counts as not
caught while the kick is missed at ff, although it lifts the kick at every
corner (42.8 mV at tt, 53.3 at ff). They stand in signoff/pending with their
figures, causes and recorded attempts, together with the findings that are
still open.

## Stability and start-up

The specification asks that each feedback amplifier be shown stable and each
self-biased block shown to start up. The macro has neither: the sense
amplifier is a clocked latch that never runs as a linear loop, and there is no
bias generator or voltage reference (the reference line is a replica column
of the data cell). Those rows therefore do not apply. The bistable circuits
that must come up in a known state are the write-rail latches of the
wordline level shifters and the output latches of the sense amplifiers,
which rst_n clears so that dout is 0. The power-up bench (benches/powerup.sp)
ramps vdd and vwl in both orders with rst_n low, and three project rows hold
it at every corner: powerup_wwl (the highest wwl after the first clock-low
phase, at most 0.2 V), powerup_dout (the highest dout under reset, at most
0.2 V) and powerup_read (a word written after reset and read back, 32 bits
over both orders).

## Ports

The macro's ports follow the naming of the kit's SRAM macros.

| Port | Direction | Description |
|---|---|---|
| clk | input | Clock, 100 MHz. The rising edge starts a cycle; the high half reads or writes, the low half precharges |
| rst_n | input | Asynchronous reset, active low. Holds the macro idle. Assert it in idle or read cycles: in a write cycle it can leave the addressed word unknown |
| csb | input | Chip select, active low |
| web | input | Write enable, active low |
| addr[3:0] | input | Word address |
| din[15:0] | input | Write data, registered in write cycles only |
| dout[15:0] | output | Read data, held from one read to the next, 0 under reset |
| vdd | supply | Core supply, 1.62 to 1.98 V |
| vwl | supply | Write-wordline rail, 3.0 to 3.6 V |
| vss | ground | |

## Running it

The project needs ngspice, Yosys (with read_slang), Icarus Verilog and the sign-off tool
`signoff`, which judges every figure against the specification's limits and
prints one verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending, which is
the state of this landing. The kit is taken from `$PDK_ROOT` (sky130A).

On a fresh machine, the first command below sets up the Python packages and
runs the macro bench at tt, and the second runs the tests that CI runs (it
installs what it uses, rebuilds the generated netlists, runs the pytest
suite and the whole sign-off, and prints signoff/pending).

```
make setup macro-tt
bash .ci/run
```

One macro run at tt, on the extracted core, takes one core for about 14
minutes (`signoff sim signoff/kaplinestore.toml macro --corner tt -j 1`; 847 s
in the run folder of the CI run of commit 82ad2ef).
.ci/run prints its wall time and the CPU time of everything it ran. The CI
run of commit 82ad2ef took 40.2 minutes of wall time on 8 cores for the test
command and 280.8 core-minutes of CPU, against the aims of 27 minutes and 180
core-minutes (commit d39bf75, with the same circuits: 37.2 minutes and
262.0 core-minutes); the run of commit b3c91b3, before the kit cells of kls_ctrl
were extracted, took 32.0 minutes and 225.7. The column and macro benches
take more than half of it, and a machine with 2 cores would need about 140
minutes, past the 120 at which CI stops. This stands in signoff/pending with
its breakdown (design failures, item 88).

## Files

| Folder | Contents |
|---|---|
| cells/ | One SPICE file a block. kls_array.sp is typed out by gen_array.py and kls_ctrl.sp by `make logic` |
| rtl/, logic/ | kls_ctrl in SystemVerilog, the behavioural model of the macro for Icarus, the Yosys script and the SPICE writing step |
| benches/ | ngspice decks, their post scripts, the aging, model, logic and flow command benches, the Icarus testbenches and the stimulus generator |
| python/kls/ | Raw files (read with spicelib), the read, column, aging and gm/ID measures, and the read-margin model |
| tests/ | pytest suite; own inputs in tests/cases, planted faults in tests/faults |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Block sections (sense, decoder, logic), the read-margin model, the design review record and the design failures |
