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
fresh clone of commit b3c91b3 with an empty HOME, 2026-12-26). kls_core is
drawn: its layout is extracted by Magic (capacitance only) and that netlist is
simulated in every bench that contains the core, so the rows that the
specification sets on the extracted core (function, access time and both
margins) are extracted figures. Every other block is its schematic, which is
why signoff labels each row "on the schematic". kls_ctrl is the netlist of
its own place-and-route run (the logic section of the docs). The retention
row, which the specification sets on the schematic, also runs on the
extracted core. The datasheet lists every row at every corner with its
source and margin.

| Row | Bench | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Bits read back correctly (extracted core) | macro | 512 | 512 | 512 | 512 | 512 | 512 |
| Read access, rwl_b to dout (ns, extracted core) | macro | at most 5 (stretch 3) | 1.13 | 1.99 | 0.87 | 1.55 | 1.50 |
| Stored-1 margin at sae (mV, extracted core) | macro | at least 80 | 571 | 472 | 614 | 516 | 492 |
| Stored-0 margin at sae (mV, extracted core) | macro | at least 80 | 333 | 251 | 361 | 256 | 293 |
| Smaller margin, worst of 10 mismatch samples (mV) | column | at least 80 | 312 | 236 | 337 | 243 | 271 |
| Sense offset sigma, 30 samples (mV) | offset | at most 8 | 6.51 | 6.04 | 6.95 | 6.42 | 5.82 |
| Aging offset shift, one value held (mV, model) | aging | at most 3 | 0.62 | 0.86 | 0.51 | 0.70 | 0.77 |
| Model margin against the transistor read (mV) | model | at most 10 | 0.52 | 1.20 | 0.87 | 0.40 | 1.37 |
| Ten-year bit-error estimate, 256 bits (model) | model | printed | 3e-164 | 7e-72 | 8e-448 | 5e-138 | 2e-96 |
| Power, reads and writes alternating (mW) | power | at most 1 | 0.948 | | | | |
| Core alone, smaller margin at sae (mV, extracted) | core | at least 80 | 279 | 231 | 300 | 232 | 239 |

The macro bench runs at trtol 5 with a 1 ns largest step. Against a run at
trtol 1 its access at tt reads 0.02 ns long and its margins 14 and 7 mV high,
half the error of the default tolerance (design failures, item 28). The
retention bench, at ff only as the specification sets it, read both stored
values correctly after 10 us with 281 mV of margin and after 50 us (stretch)
with 256 mV. The model agreement compares the model with transistor reads
from its own deck, and the bit-error figure is an extrapolation far beyond
its table (review findings R3-2 and R3-4, in signoff/pending).

The logic rows come from the same run. The self-checking Icarus testbench of
the behavioural macro model found 0 failures, the reset test 0 unknown
outputs, and kls_ctrl, routed by the PDK's stock OpenROAD flow for sky130hd
without a clock tree and with its outputs constrained from the clk port, has
0.015 ns of setup slack, 0.209 ns of hold slack (slow and fast corners with a
5% derate), no routing violation and a ready lead of 0.087 ns.

The drawn core (signoff/kls_core.toml, same CI run) ends SIGNOFF PASS: zero
DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match,
the storage-via fault caught by LVS, and an area of 9587 um2 (105.0 x 91.3
um).

The macro configuration plants four faults, each a patch from tests/faults
applied to a copy. The results are from the same CI run, and the model
document (section 6) compares the wwl_driver_rail copy with the clean bench.

| Patch | Slip | Row that must fail | Result |
|---|---|---|---|
| small_input_pair | sense input pair 1.0 um wide instead of 6.0 um | offset_sigma | caught, 17.5 to 20.7 mV |
| late_isolation | sense input switches driven by the tail enable instead of sae | kick | not counted, kick missed at ff without it |
| wwl_driver_rail | wwl pull-up source on vdd instead of vwl | model_hold_margin | caught, -362 mV at ff |
| din_every_cycle | kls_ctrl loads din in every cycle | logic_bench | caught, 6783 checks |

The project's own rows from the same run are listed in the next table.

| Row | Bench | Limit | Worst | Corner |
|---|---|---|---|---|
| Latch input change from sae to the decision (kick) | column | at most 20 mV | 216.5 mV | ff |
| Latch input difference 100 ps after sae (sampled margin) | column | at least 80 mV | 140.5 mV | ff |
| Margin at ss with vdd 1.98 V and vwl 3.0 V | column | at least 80 mV | 235 mV | ss |
| Replica storage node against a data 1 | column | at most 30 mV | 15.9 mV | ff |
| Clock to wwl past vdd + 1 V | decoder | at most 1.2 ns | 1.375 ns | ss |
| Selected rwl_b rise with 16 stored 1s | decoder | at most 50 mV | 32.9 mV | sf |
| Unselected row glitch | decoder | at most 100 mV | 6.9 mV | ff |
| Largest voltage across a thin-oxide decoder device | decoder | at most 1.95 V | 2.077 V | ff |
| The same above the corner's vdd | decoder | at most 100 mV | 97.1 mV | ff |
| Highest wwl after the first clock-low phase at power-up | powerup | at most 0.2 V | 0.7 mV | ff |
| Highest dout under reset | powerup | at most 0.2 V | 3.1 mV | ss |
| Word written after reset and read back, both supply orders | powerup | 32 bits | 32 | every corner |
| Model margin after a 10 us hold | model | at least 80 mV | 361 mV | ff |
| Earliest ready after the latest command or address | flow | at least 0 ns | 0.087 ns | fast corner |

The kick (missed at ff only), the thin-device voltage (missed at ff, where
vdd itself is 1.98 V against the kit's 1.95 V) and the wwl delay (missed at
ss) are not met, and the late_isolation fault counts as not caught while
the kick is missed at ff. They stand in signoff/pending with their figures,
causes and recorded attempts, together with the findings that are still
open.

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
| rst_n | input | Asynchronous reset, active low. Holds the macro idle |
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

One macro run at tt, on the extracted core, takes one core for about 10
minutes (`signoff sim signoff/kaplinestore.toml macro --corner tt -j 1`).
.ci/run prints its wall time and the CPU time of everything it ran. The CI
run of commit b3c91b3 took 32.0 minutes of wall time on 8 cores for the test
command and 225.7 core-minutes of CPU, against the aims of 27 minutes and 180
core-minutes. The run of commit 954de57 took 33.9 minutes and 241.0
core-minutes. The column and macro benches take more than half of it, and a
machine with 2 cores would need about 113 minutes. This stands in
signoff/pending with its breakdown (design failures, item 88).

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
