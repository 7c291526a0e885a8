.. =============================================================================
.. logic.rst    control logic of the macro
.. =============================================================================

Control logic
=============

1. Design
---------

kls_ctrl holds the input registers of the macro, the ready strobe that
times the decoder and the request that keeps the replica cells fresh. It
is written in SystemVerilog (``rtl/kls_ctrl.sv``) and taken through the
PDK's stock OpenROAD flow, and the macro simulates the routed block itself,
written out as the SPICE subcircuit ``cells/kls_ctrl.sp`` (section 7). The
command and address registers, the two phase flops, stale and rep are
clocked straight from the clk port. The write-data registers and the cycle
count are clocked through kit clock gates. Every register is a dfrtp, dfrtn
or dfstp flop with an asynchronous clear or set.

The command and address are registered at every rising edge, whatever the
command. The write data is registered only when the edge samples a write, so
din_q and the write bitlines stay still through read and idle cycles. The
registers are listed in the next table.

+-------------+-------+----------------------+---------------------+-------+
| Register    | Width | Loaded from          | Loaded at           | Reset |
+=============+=======+======================+=====================+=======+
| rd          | 1     | csb low and web high | every rising edge   | 0     |
+-------------+-------+----------------------+---------------------+-------+
| wr          | 1     | csb low and web low  | every rising edge   | 0     |
+-------------+-------+----------------------+---------------------+-------+
| addr_q[3:0] | 4     | addr[3:0]            | every rising edge   | 0     |
+-------------+-------+----------------------+---------------------+-------+
| din_q[15:0] | 16    | din[15:0]            | write edges only    | 0     |
+-------------+-------+----------------------+---------------------+-------+
| rise_phase  | 1     | itself, inverted     | rising edges with   | 0     |
|             |       |                      | csb low             |       |
+-------------+-------+----------------------+---------------------+-------+
| fall_phase  | 1     | rise_phase           | every falling edge  | 0     |
+-------------+-------+----------------------+---------------------+-------+
| rep         | 1     | stale and a write    | every rising edge   | 0     |
+-------------+-------+----------------------+---------------------+-------+
| stale       | 1     | section 3            | every rising edge   | 1     |
+-------------+-------+----------------------+---------------------+-------+
| count_low   | 2     | itself plus 1        | rising edges while  | 0     |
|             |       |                      | stale is low        |       |
+-------------+-------+----------------------+---------------------+-------+
| count_high  | 6     | itself plus 1        | those edges at      | 0     |
|             |       |                      | which count_low is  |       |
|             |       |                      | 3                   |       |
+-------------+-------+----------------------+---------------------+-------+

An edge with csb high is an idle cycle (rd and wr low). rd and wr are never
high together.

2. Ready
--------

ready is the exclusive OR of rise_phase and fall_phase. rise_phase toggles at
every rising edge that samples a read or a write, and fall_phase copies it at
the next falling edge. ready is therefore high from just after the rising
edge of each read or write cycle until just after the following falling
edge, and low in idle cycles and under reset. The decoder starts its row
enables on the rise of ready and ends them on its fall.

The rise of ready replicates the path of the address. rise_phase is a
dfrtp_1 on the same clk net as rd, wr and addr_q, so it switches with them,
and one gate (xor2_2) follows it to the port. ready therefore rises later
than the slowest of rd, wr and addr_q by about one gate delay less the
difference between the flops' loads. The flow bench prints this lead
(ready_lead_ns) as the smallest, over the flow's two corners, of the
earliest rise of ready less the latest arrival of rd, wr and addr_q, and the
project row ready_lead holds it to at least 0 ns (section 8).

3. Replica rewrite request
--------------------------

rep asks the decoder to rewrite the replica cells of the reference in the
write cycle that it marks. It is registered at the rising edge as the
product of stale and the write decode, so it rises with wr and falls at the
next edge. stale is set by reset and by the edge at which the count
(count_high above count_low) reaches 255, and the next write edge clears
it. The count advances at every rising edge while stale is low and holds
while it is high, so 256 edges after a rewrite the next write rewrites the
replica again.

The replica is therefore never more than 256 cycles (2.56 us at 100 MHz)
older than the word that a write stores, whatever the addresses, and it is
rewritten in the first write after reset. A write that does not rewrite it
costs no replica energy.

The count flops take their clock from a sky130_fd_sc_hd__dlclkp_1 clock gate
enabled while stale is low. This keeps them off the clk net that times rd,
wr, rep and addr_q. With eight count flops on that net the command outputs
settled 1.051 ns after the clock port at the slow corner, over their budget
of 1.0 ns, and the din inputs took hold cells again (design failures, item
46). The gated clock drives the two flops of count_low and a second
dlclkp_1, enabled while count_low is 3, whose output clocks the six flops of
count_high. A flop's inner clock nodes switch at every clock edge, whether
or not its data changes, so the split clocks two count flops in most cycles
instead of eight (design failures, item 90).

4. Write-data clock gate
------------------------

The 16 write-data flops take their clock from a sky130_fd_sc_hd__dlclkp_4
clock gate, instantiated by name in the RTL. Its enable is the write decode
(csb low and web low), which its latch holds through the high phase, so the
gated clock rises only at the edges that sample a write. This takes the 16
multiplexers of a load-enable register out of the data path, and the 16
flops are not clocked in read and idle cycles. The dlclkp_4 drives the 16
clock pins (46 fF with the wire) without a buffer, in 0.48 ns at the slow
corner (flow run of section 8), against 0.73 ns for a dlclkp_1 in an
earlier run (design failures, item 43).

The gate's enable comes straight from csb and web, so din must be valid
around a write edge only. In read and idle cycles the gate stays closed and
din may change at any time, the edge included.

5. Reset
--------

rst_n is asserted low asynchronously and clears every register at once,
without a clock edge. It also reaches the output latches of the 16 sense
amplifiers, which clear dout to 0 (sense path, section 1.1). While it is
low the macro is idle, so ready stays low, no wordline moves and sae stays
low. Its release must meet the times of section 6 around a rising edge, and
the first edge after the release loads the first command. Both phase flops
hold 0 until that edge, so a release near a falling edge does no harm.

6. Interface timing
-------------------

The flow holds the block to the budgets in the next table, counted from the
clk port edge at the slow Liberty corner (ss, 100 C, 1.60 V) with the 5%
derate (``flow/constraint.sdc``). The outputs drive 15 fF each, the inputs
are driven by an inv_2 and clk by an inv_8.

+-------------------------------+---------------------------+----------+
| Output                        | Settles after             | Budget   |
+===============================+===========================+==========+
| rd, wr, rep and addr_q[3:0]   | rising clk edge           | 1.0 ns   |
+-------------------------------+---------------------------+----------+
| ready, rise                   | rising clk edge           | 1.35 ns  |
+-------------------------------+---------------------------+----------+
| ready, fall                   | falling clk edge          | 1.35 ns  |
+-------------------------------+---------------------------+----------+
| din_q[15:0]                   | rising clk edge           | 1.6 ns   |
+-------------------------------+---------------------------+----------+

The user of the macro must meet the input times in the next table at its
pins, against the rising edge of clk at the same pins. The flow checks them
at both of its corners.

+-------------------------------+-------------------+-------------------+
| Input                         | Setup before edge | Hold after edge   |
+===============================+===================+===================+
| csb, web and addr[3:0]        | 1.0 ns            | 0.7 ns            |
+-------------------------------+-------------------+-------------------+
| din[15:0], write edges only   | 1.0 ns            | 0.7 ns            |
+-------------------------------+-------------------+-------------------+
| rst_n release                 | 1.0 ns (recovery) | 1.5 ns (removal)  |
+-------------------------------+-------------------+-------------------+

The hold times cover the gated clock's delay at the slow corner, so no hold
buffer is needed on any input. The removal time of rst_n is longer because
the data flops need 0.92 ns of removal at the slow corner behind the clock
gate. The testbenches and the transistor benches set every input 4 ns or
more before its edge and release rst_n 2 ns or more before an edge. In read
and idle cycles they also move din at or just after the edge, which the
closed clock gate ignores.

7. Routed netlist
-----------------

``make build/logic/kls_ctrl.sp`` runs the flow of section 8 into
``build/logic/flow`` (the flow bench's own script, on two threads, every
stage run again), passes its final Verilog (``6_final.v``, without tap or
fill cells) through ``logic/spice.tcl``, puts the subcircuit's ports in the
order that ``cells/kls_macro.sp`` uses (``logic/port_order.py``) and adds
one capacitor to vss on each routed net, of the net's total capacitance in
the flow's own extraction (OpenRCX, ``6_final.spef``; ``logic/wire_caps.py``).
``cells/kls_ctrl.sp`` is the committed copy. ``make rebuild`` builds it
afresh, and the sign-off configuration fails when the two differ.

Every bench that simulates kls_ctrl takes its kit cells from the kit's own
layouts, extracted by Magic with their junctions and inner wiring, since
the kit's plain netlists carry neither. The sign-off configuration lists
each of these cells with ``parasitics = "c"`` and includes kls_ctrl in the
benches rather than listing it, because a listed parent would take the
plain netlists of its cells. A test checks that the list holds exactly the
cells of the netlist. The bench drivers of the same kinds (the inv_2 that
drives each input) take the extracted views too.

The SPICE step runs Yosys's write_spice. It reads every ``.subckt`` line of
the PDK's sky130_fd_sc_hd.spice and makes each kit cell a black box whose
ports follow that line, with directions from the typical Liberty view, so
write_spice gives the pins of every instance in the kit's own order. VGND
and VNB are tied to vss and VPWR and VPB to vdd, and the bus ports are split
into one port a bit (addr0 to addr3). It stops with an error on a cell that
the kit lacks, a pin that the cell does not have, an input pin left open, a
net that nothing drives, a pin or port tied to a constant, two ports joined
into one net, a truncated netlist or a missing PDK file. An unused output,
such as the spare pin of a tie cell, is left open on its own net. The port
step stops unless the subcircuit's ports are exactly those of the macro's
instance, each once, and replaces the header with one that names the whole
chain. The wire step stops on a missing or unreadable SPEF, a routed net
that the netlist lacks, a net given twice, or a netlist that already holds
wire capacitors.

The netlist holds no date or path. Two fresh builds in this worktree, and a
third in a copy of it under another path, gave byte-identical netlists, and
a run of the flow on one thread in place of two gave the same final Verilog
(all at the sources of commit 2150d5a). The script sets the thread count,
so the machine's core count does not enter.

The routed netlist contains the cells in the next table (``cells/kls_ctrl.sp``
from ``make logic`` at commit 806c7d5). The layout also holds 46 tap cells,
which have no signal pins and are left out of the netlist. No constant is
driven, so the netlist carries no tie cell.

+------------------------------+-------+------------------------------------+
| Cell                         | Count | Use                                |
+==============================+=======+====================================+
| sky130_fd_sc_hd__dfrtp_1     | 32    | rd, wr, rep, addr_q, din_q,        |
|                              |       | rise_phase, count_low, count_high  |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__dfrtn_1     | 1     | fall_phase                         |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__dfstp_1     | 1     | stale                              |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__dlclkp_4    | 1     | Write-data clock gate              |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__dlclkp_1    | 2     | Count and carry clock gates        |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__ha_1        | 6     | Count increments                   |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__inv_1       | 2     | Bit 0 of count_low and count_high  |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__inv_2       | 1     | Count gate enable                  |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__xor2_2      | 1     | ready                              |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__xnor2_1     | 1     | rise_phase toggle                  |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__nor2_1      | 1     | Write decode                       |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__nor2b_1     | 1     | Read decode                        |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__nor3_1      | 1     | rep decode                         |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__o21ai_2,    | 2     | Next stale                         |
| sky130_fd_sc_hd__nand3b_1    |       |                                    |
+------------------------------+-------+------------------------------------+
| sky130_fd_sc_hd__buf_2       | 2     | rise_phase to fall_phase, inserted |
|                              |       | by timing repair                   |
+------------------------------+-------+------------------------------------+
| Total                        | 55    | 1192 transistors, 1061.0 um2       |
+------------------------------+-------+------------------------------------+

The two buffers in series take fall_phase and the toggle gate off the net
of rise_phase, which then drives only the XOR and the first buffer. No
buffer sits on a port and no buffer sits in a clock path.

8. Place and route
------------------

``benches/flow.py`` takes ``rtl/kls_ctrl.sv`` through the stock
OpenROAD-flow-scripts flow of the PDK (``$FLOW_HOME``, platform sky130hd) to
a routed and extracted layout. The run is the command bench flow of
``signoff/kaplinestore.toml``, which runs once because the flow times its
own corners. Every result, log and report goes under the bench's run folder
(``orfs/`` below ``$SIGNOFF_DIR``), and nothing is written to the flow's own
tree or the repository.

The settings are in ``flow/config.mk``, ``flow/constraint.sdc`` and the
hooks beside them, and are listed in the next table.

+------------------------+-----------------------------------------------------+
| Setting                | Value                                               |
+========================+=====================================================+
| Corners                | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,       |
|                        | 1.95 V) Liberty views of sky130_fd_sc_hd            |
+------------------------+-----------------------------------------------------+
| Clock                  | clk, 10 ns, no tree, propagated after the tree step |
+------------------------+-----------------------------------------------------+
| Derate                 | 0.95 early and 1.05 late, on cells and nets         |
+------------------------+-----------------------------------------------------+
| Port budgets           | section 6, against the clk port                     |
+------------------------+-----------------------------------------------------+
| Port buffers           | none (DONT_BUFFER_PORTS)                            |
+------------------------+-----------------------------------------------------+
| Die and core           | 70 x 70 um die, core from (5.52, 5.44) to           |
|                        | (64.4, 64.6) um, placement density 0.45             |
+------------------------+-----------------------------------------------------+
| Timing repair          | hold margin 0.1 ns, repair after the tree step in   |
|                        | ``flow/post_cts.tcl``                               |
+------------------------+-----------------------------------------------------+
| Threads                | 2 (NUM_CORES)                                       |
+------------------------+-----------------------------------------------------+

The two Liberty views are the slowest and the fastest of the PDK that
bracket the core supply (1.62 to 1.98 V) and the temperature range (0 to
85 C).

No clock tree is built. The clk port drives eight flops and the clock gate
(25 fF with the wire), and the clock gate drives the 16 data flops. The
tree builder puts at least two buffer levels under any clock net, and with
the clock gate it also adds delay buffers to balance the two groups, which
gave five levels and 1.09 ns at the slow corner in a first run (design
failures, item 40). ``flow/pre_cts.tcl`` therefore deletes the clock before
that step, which then builds nothing, and ``flow/post_cts.tcl`` reads the
SDC again (from KLS_CTRL_SDC, since the flow drops SDC_FILE before this
step), propagates the clock, repairs setup and hold and places the cells
again. conb_1 gets one site of padding on each side before every
legalisation (``flow/padding.tcl``), because the cell beside some others
breaks the npc.2 rule, although the present netlist has no conb_1.

Two timing exceptions follow from the design. The XOR behind ready is
non-unate, so the rise of ready from the falling edge and its fall from the
rising edge are false paths. The release of rst_n has no recovery or
removal check at the falling edge, because fall_phase copies a 0 there
(section 5).

After the final report, ``flow/slack.tcl`` writes the worst setup and hold
slack of each corner to ``6_kls_slack.rpt``, and the earliest and latest
arrival of each edge at each output to ``6_kls_arrival.rpt``, counted from
the clk edge that launched it, on parasitics that OpenRCX extracted from
the routed layout. The bench prints the smaller of the two corners for each
slack, and its violations are the detailed router's DRC count plus the nets
that break the antenna rule (``5_2_route.json``). It also checks that the
final SDC still holds both derates, that every output has all four arrivals
at both corners, each launched by the edge of section 6, and it exits
non-zero when the flow fails or a report, a corner, a line or a number is
missing or unreadable.

The slack results are given in the next table. They come from the flow run
of ``make logic`` on commit f5e7ee6, the same script and settings as the
flow bench (``benches/flow.py``).

+-------------------------------+----------+----------+------------+
| Figure                        | slow     | fast     | Limit      |
+===============================+==========+==========+============+
| Worst setup slack (ns)        | 0.015    | 0.681    | at least 0 |
+-------------------------------+----------+----------+------------+
| Worst hold slack (ns)         | 0.209    | 0.268    | at least 0 |
+-------------------------------+----------+----------+------------+
| Routing violations            | 0                   | 0          |
+-------------------------------+---------------------+------------+

The worst setup path is a command output at the slow corner. The routed
block contains 99 instances with 1106.1 um2 of cell area, the 53 cells of
section 7 and 46 tap cells. ``make logic`` took 74 s of wall time and 94 s
of CPU time (user and system) on this machine, with at most two threads.

The clk-port-to-output times of the same run are given in the next table,
in ns. The fall of ready is counted from the falling edge, every other time
from the rising edge.

+--------------------------------------------+--------+--------+--------+
| Time                                       | slow   | fast   | Budget |
+============================================+========+========+========+
| Latest of rd, wr, rep and addr_q           | 0.985  | 0.319  | 1.0    |
+--------------------------------------------+--------+--------+--------+
| Earliest rise of ready                     | 1.149  | 0.406  |        |
+--------------------------------------------+--------+--------+--------+
| Latest rise of ready                       | 1.318  | 0.463  | 1.35   |
+--------------------------------------------+--------+--------+--------+
| Latest fall of ready                       | 1.190  | 0.386  | 1.35   |
+--------------------------------------------+--------+--------+--------+
| Latest din_q                               | 1.546  | 0.506  | 1.6    |
+--------------------------------------------+--------+--------+--------+
| Ready lead, earliest ready less latest     | 0.164  | 0.087  | 0      |
| command or address                         |        |        |        |
+--------------------------------------------+--------+--------+--------+

The ready lead of the run (ready_lead_ns) is therefore 0.087 ns, at the
fast corner. The earliest times carry the 0.95 and the latest the 1.05
derate, so the lead is taken across a 10% spread of every delay. All times
are taken at the 50% points of the Liberty views. The slow Liberty corner
is hotter (100 C) and lower (1.60 V) than the ss simulation corner (0 C,
1.62 V), so its times are longer than those the decoder sees at ss. The
decoder's own margin against these times is given with the decoder.

9. Behavioural model
--------------------

``rtl/kls_macro.sv`` is a behavioural model of the whole macro for
integrators, and it simulates in Icarus (``iverilog -g2012``). It contains
the RTL of kls_ctrl, the write bitlines wbl[15:0] driven from din_q, and the
array as a 16 x 16 register file. The supplies vdd, vwl and vss are left
out of this view, so its ports are the signal ports in the next table.

+------------+-----------+-------------------------------------------------+
| Port       | Direction | Description                                     |
+============+===========+=================================================+
| clk        | input     | Clock, the rising edge starts a cycle           |
+------------+-----------+-------------------------------------------------+
| rst_n      | input     | Reset, asserted low asynchronously              |
+------------+-----------+-------------------------------------------------+
| csb        | input     | Chip select, active low                         |
+------------+-----------+-------------------------------------------------+
| web        | input     | Write enable, active low                        |
+------------+-----------+-------------------------------------------------+
| addr[3:0]  | input     | Word address                                    |
+------------+-----------+-------------------------------------------------+
| din[15:0]  | input     | Write data, registered in write cycles only     |
+------------+-----------+-------------------------------------------------+
| dout[15:0] | output    | Read data, held from one read to the next, 0    |
|            |           | under reset                                     |
+------------+-----------+-------------------------------------------------+

A write cycle stores wbl in the addressed word at the falling clock edge,
which stands for the fall of the selected wwl shortly after it. A read cycle
sets dout ACCESS_DELAY after its rising edge, when the sense amplifiers
decide, and dout then holds until the next read. Writes and idle cycles
leave dout unchanged, so a word written in one cycle can be read in the
next. The model has one parameter, given in the next table.

+--------------+---------+------------------------------------------------+
| Parameter    | Default | Meaning                                        |
+==============+=========+================================================+
| ACCESS_DELAY | 4.3 ns  | Rising clk to dout. Must be shorter than the   |
|              |         | high phase of clk                              |
+--------------+---------+------------------------------------------------+

The default is the slow corner's clk to rwl_b (decoder bench, schematic)
plus its rwl_b to dout (macro bench, extracted core), rounded up to 0.1 ns.
It was set from runs on commit 4b881cf, and the datasheet (section 4) gives
both figures from the CI run of commit 82ad2ef, which are the same. A read whose access outlasts the
high phase of clk is ended by the falling edge in the transistor macro, so
the model then sets dout to x. An unknown rd, wr, rst_n or address makes the
affected words or dout unknown in the same way.

rst_n low clears dout to 0 at once, as the output latch clear of kls_sense
does in the circuit, and dout stays 0 until the first read after the
release. An unknown rst_n may or may not clear the latches, so the model
then keeps the bits that are already 0 and makes the others x. Retention,
margins and supply levels are not modelled.

kls_ctrl has no timescale of its own, so ``rtl/kls_macro.sv`` is read ahead
of ``rtl/kls_ctrl.sv`` on the compiler's command line and lends it its
1 ns / 1 ps. The clock gates are the PDK's own Verilog models of
sky130_fd_sc_hd__dlclkp_4 and dlclkp_1 (``primitives.v`` and ``sky130_fd_sc_hd.v`` under
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog``), compiled with
FUNCTIONAL defined and UNIT_DELAY defined empty. Each model is a latch open
while clk is low and an AND of its output with clk, without delays, so the
gated clock rises in the same time step as clk.

10. Logic bench
---------------

The command bench ``benches/logic.py`` (bench logic) compiles and runs two
testbenches with iverilog and vvp in its run folder and prints
``failures = N`` and ``unknown_outputs = N``. It exits non-zero, so that
the run is void, when either tool is missing, a compile reports an error or
an ignored construct, vvp fails or runs past 600 s, or a log does not end
with its count and figure. The bench sets no corner, because nothing in
Icarus depends on process, supply or temperature.

``benches/kls_macro_tb.sv`` is self-checking. Inputs are applied 1 ns into
the low phase of a 10 ns clock, and outside write cycles din is inverted
1 ns after the rising edge and again at the falling edge. ready is checked
1 ns into every low phase, where it must be low, and 1 ns after every rising
edge, where it must be high in read and write cycles only. After every cycle
it checks rd, wr, rep, addr_q and wbl, and either the word read against a
scoreboard or that dout has held. Two monitors fail the bench when wbl moves
other than at a write edge or under reset, and when dout moves other than
ACCESS_DELAY after a read edge or to 0 under reset. Under reset it also
checks that dout is 0 and that no word of the array changes while csb, web,
addr and din are driven at random. rep is checked after every cycle against a
model of stale and the count, and the 4000 random cycles let the count set
stale more than ten times, so the rewrite that the count alone requests is
covered as well as the first write after each reset. The sequences are listed in the next
table, in the order in which they run.

+----------------------------------------------+--------+------------------------------------------+
| Sequence                                     | Cycles | Content                                  |
+==============================================+========+==========================================+
| Reset from 0.1 ns, then release              | 13     | Random inputs under reset, then a read   |
+----------------------------------------------+--------+------------------------------------------+
| Every address                                | 32     | A distinct word in each address, read    |
|                                              |        | back ascending                           |
+----------------------------------------------+--------+------------------------------------------+
| Checkerboard and inverse                     | 64     | Rows alternate 0xaaaa and 0x5555, read   |
|                                              |        | back descending                          |
+----------------------------------------------+--------+------------------------------------------+
| Walking ones                                 | 544    | Each bit of each word written and read   |
|                                              |        | alone, then one bit a word               |
+----------------------------------------------+--------+------------------------------------------+
| Back-to-back write and read of one word      | 96     | Write, read, two writes and two reads of |
|                                              |        | each word                                |
+----------------------------------------------+--------+------------------------------------------+
| Idle cycles                                  | 46     | csb high with both web levels at every   |
|                                              |        | address, between reads of one word       |
+----------------------------------------------+--------+------------------------------------------+
| Reset in a run, then every word read         | 29     | Random inputs under reset, contents kept |
+----------------------------------------------+--------+------------------------------------------+
| Random                                       | 4000   | A quarter idle, half reads and a quarter |
|                                              |        | writes, random address and data          |
+----------------------------------------------+--------+------------------------------------------+

The random inputs come from ``$random`` with the fixed seed 20261225, and
the counts are fixed, so every run is the same 4824 cycles.

``benches/kls_reset_tb.sv`` holds rst_n low from 0.1 ns (x before it) for
five clock periods in four copies of the model, whose other inputs are
driven as listed in the next table.

+--------------------+------------------------------------------------+
| Case               | Inputs under reset                             |
+====================+================================================+
| inputs x           | csb, web, addr and din x, clk running          |
+--------------------+------------------------------------------------+
| inputs z           | csb, web, addr and din z, clk running          |
+--------------------+------------------------------------------------+
| inputs random      | csb, web, addr and din random every 1.3 ns     |
+--------------------+------------------------------------------------+
| inputs and clock x | clk, csb, web, addr and din x                  |
+--------------------+------------------------------------------------+

It samples dout and the outputs of kls_ctrl (rd, wr, rep, ready, addr_q and
din_q), 40 bits a case, at the last falling edge under reset and again 1 ns after rst_n
rises, before the next edge. A bit unknown at either sample counts once.

The results in the next table come from ``signoff sim
signoff/kaplinestore.toml logic --corner tt`` at commit f5e7ee6.

+-------------+-----------------+-------+--------+-----------------------------------------+
| Row         | Figure          | Limit | Result | Note                                    |
+=============+=================+=======+========+=========================================+
| logic_bench | failures        | 0     | 0      | 4824 cycles, 2425 reads, 42660 checks   |
+-------------+-----------------+-------+--------+-----------------------------------------+
| logic_reset | unknown_outputs | 0     | 0      | 160 bits checked                        |
+-------------+-----------------+-------+--------+-----------------------------------------+

Before the output latch clear (commit 6dbcb0a) the reset test counted 64
unknown bits, the 16 dout bits in each case (design failures, item 26). The
model of that commit, run against the testbenches of commit a8979f9, gave 48
failures, the first of them dout x under reset. The planted fault
din_every_cycle clocks the write-data flops from clk instead of the gated
clock. On a copy of commit f5e7ee6 with the patch applied, the same command
gave 6783 failures, the first of them a move of wbl in the read that
follows the first reset.
