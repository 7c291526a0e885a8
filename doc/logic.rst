.. =============================================================================
.. logic.rst    control logic of the macro
.. =============================================================================

Control logic
=============

1. Design
---------

kls_ctrl holds the input registers of the macro. It is written in
SystemVerilog (``rtl/kls_ctrl.sv``), synthesised in Yosys to sky130_fd_sc_hd
cells at the typical library (tt, 25 C, 1.80 V) and written out as the SPICE
subcircuit ``cells/kls_ctrl.sp``, which the benches simulate at transistor
level with the rest of the macro. Every register is a dfrtp flop clocked on
the rising edge of clk.

The command and address are registered at every rising edge, whatever the
command. The write data is registered only when the edge samples a write, so
din_q and the write bitlines stay still through read and idle cycles. The
registers are listed in the next table.

+-------------+-------+----------------------+-------------------+-------+
| Register    | Width | Loaded from          | Loaded at         | Reset |
+=============+=======+======================+===================+=======+
| rd          | 1     | csb low and web high | every rising edge | 0     |
+-------------+-------+----------------------+-------------------+-------+
| wr          | 1     | csb low and web low  | every rising edge | 0     |
+-------------+-------+----------------------+-------------------+-------+
| addr_q[3:0] | 4     | addr[3:0]            | every rising edge | 0     |
+-------------+-------+----------------------+-------------------+-------+
| din_q[15:0] | 16    | din[15:0]            | write edges only  | 0     |
+-------------+-------+----------------------+-------------------+-------+

An edge with csb high is an idle cycle (rd and wr low). rd and wr are never
high together.

2. Reset
--------

rst_n is asserted low asynchronously and clears every register at once,
without a clock edge. While it is low the macro is idle, so no wordline moves
and sae stays low. Its release must meet the recovery time of the flops
before a rising edge, and the first edge after the release loads the first
command.

3. Netlist
----------

The synthesised netlist contains the cells in the next table. No fill, tap or
decap cell is placed, and no constant driver is left, so the netlist carries
no tie cell.

+------------------------------+-------+--------------------------------+
| Cell                         | Count | Use                            |
+==============================+=======+================================+
| sky130_fd_sc_hd__dfrtp_1     | 22    | Registers                      |
+------------------------------+-------+--------------------------------+
| sky130_fd_sc_hd__mux2_1      | 16    | Write-data hold                |
+------------------------------+-------+--------------------------------+
| sky130_fd_sc_hd__nor2_1      | 1     | Write decode                   |
+------------------------------+-------+--------------------------------+
| sky130_fd_sc_hd__nor2b_1     | 1     | Read decode                    |
+------------------------------+-------+--------------------------------+
| Total                        | 40    | 818 transistors, 740.7 um2     |
+------------------------------+-------+--------------------------------+

Note that the write decode drives the 16 multiplexer selects (about 56 fF)
from one nor2_1, so csb and web need a longer setup time than addr.

``make logic`` rebuilds the netlist from the RTL. It runs Yosys with
``logic/synth.tcl``, which maps to the typical library and keeps the
low-power (lpflow) and probe cells out, and then
``logic/verilog_to_spice.py``, which orders the pins of every instance by
the cell's own ``.subckt`` line in the PDK's sky130_fd_sc_hd.spice and ties
VGND and VNB to vss and VPWR and VPB to vdd. The writer stops with an error
on an unknown cell, a missing or extra pin, a net that reaches only one pin,
a constant that no tie cell can drive, or a missing PDK folder.
``make check-logic`` rebuilds the netlist under ``build/logic/`` and fails if
it differs from the committed one. The netlist holds no date or path, so two
builds give identical files.
