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
 | kls_ctrl (kit cells, synthesised)   |
 +-------------------------------------+
   rd wr addr_q[3:0]          din_q[15:0]
     |                             |
 +-----------------+     +------------------+
 | kls_decoder     |     | kls_wdrv x16     |
 | predecode, wle, |     +------------------+
 | rwl and wwl     |              | wbl[15:0]
 | drivers, level  |  rwl_b[15:0] |
 | shifters, wwlr  |  wwl[15:0]   v
 |                 |-------->+--------------------------------------+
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

Every figure below comes from one run of `signoff run signoff/kaplinestore.toml`
on the netlists of this landing (2026-12-25). All of them are schematic: the
core is not drawn yet, so no figure is extracted, and the rows that the
specification sets on the extracted core ran on the schematic with estimated
wire loads. The bench that made each figure is named in its row.

| Row | Bench | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Bits read back correctly | macro | 512 | 512 | 512 | 512 | 512 | 512 |
| Read access, rwl_b to dout (ns) | macro | at most 5 (stretch 3) | 0.99 | 1.68 | 0.73 | 1.25 | 1.39 |
| Stored-1 margin at sae (mV) | macro | at least 80 | 715 | 629 | 697 | 618 | 597 |
| Stored-0 margin at sae (mV) | macro | at least 80 | 321 | 250 | 332 | 254 | 253 |
| Smaller margin, worst of 10 mismatch samples (mV) | column | at least 80 | 303 | 229 | 312 | 233 | 235 |
| Sense offset sigma, 30 samples (mV) | offset | at most 8 | 4.61 | 4.45 | 5.06 | 4.65 | 4.49 |
| Aging offset shift, one value held (mV) | aging | at most 3 | 0.63 | 0.60 | 0.56 | 0.70 | 0.48 |
| Power, reads and writes alternating (mW) | power | at most 1 | 1.77 | | | | |

The retention bench, at ff only as the specification sets it, read both
stored values correctly after 10 us with 280 mV of margin and after 50 us
(stretch) with 278 mV (CI run, after wrep was given its load in that bench). The project's own rows from the same run are listed
in the next table.

| Row | Bench | Limit | Worst | Corner |
|---|---|---|---|---|
| Latch input change from sae to the decision (kick) | column | at most 20 mV | 171 mV | ff |
| Margin at ss with vdd 1.98 V and vwl 3.0 V | column | at least 80 mV | 243 mV | ss |
| Replica storage node against a data 1 | column | at most 30 mV | 38 mV | sf |
| Clock to wwl past vdd + 1 V | decoder | at most 1.2 ns | 1.19 ns | ss |
| Selected rwl_b rise with 16 stored 1s | decoder | at most 50 mV | 30 mV | sf |
| Unselected row glitch | decoder | at most 100 mV | 3.8 mV | ff |

Power, kick (missed at tt and ff) and the replica match (missed at sf) are
not met. They stand in signoff/pending with their figures and causes,
together with every part of the specification that is not built yet (the
drawn core, the model, the logic bench and flow, and two more planted
faults).

## Stability and start-up

The specification asks that each feedback amplifier be shown stable and each
self-biased block shown to start up. The macro has neither: the sense
amplifier is a clocked latch that never runs as a linear loop, and there is no
bias generator or voltage reference (the reference line is a replica column
of the data cell). Those rows therefore do not apply. The only bistable
circuits that must come up in a known state are the write-rail latches of the
wordline level shifters. The power-up bench (benches/powerup.sp) ramps vdd
and vwl in both orders with rst_n low, and the project rows powerup_wwl (the
highest wwl after the first clock-low phase, at most 0.2 V) and powerup_read
(a word written after reset and read back, 32 bits over both orders) hold it
at every corner.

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
| dout[15:0] | output | Read data, held from one read to the next |
| vdd | supply | Core supply, 1.62 to 1.98 V |
| vwl | supply | Write-wordline rail, 3.0 to 3.6 V |
| vss | ground | |

## Running it

The project needs ngspice, Yosys (with read_slang) and the sign-off tool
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

One macro run at tt took 8.8 minutes of one core (525 s, `signoff sim
signoff/kaplinestore.toml macro --corner tt`, KLU, 100 ps print step). The
CI run of this landing (`bash .ci/run` in a fresh clone with an empty HOME)
took 18 to 19 minutes on 8 cores and about 136 core-minutes, and ended
SIGNOFF OPEN.

## Files

| Folder | Contents |
|---|---|
| cells/ | One SPICE file a block. kls_array.sp is typed out by gen_array.py and kls_ctrl.sp by `make logic` |
| rtl/, logic/ | kls_ctrl in SystemVerilog, its Yosys script and the writer of its kit-cell netlist |
| benches/ | ngspice decks, their post scripts, the aging command bench and the stimulus generator |
| python/kls/ | Raw-file reader and the read, column, aging and gm/ID measures |
| tests/ | pytest suite; own inputs in tests/cases, planted faults in tests/faults |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Block sections (sense, decoder, logic), the design review record and the design failures |
