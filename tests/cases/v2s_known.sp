* =============================================================================
* pair.sp    pair synthesised to sky130_fd_sc_hd cells
* =============================================================================
* Generated from tests/cases/v2s_known.v by Yosys write_spice in logic/spice.tcl.
* Edit the source and rebuild, never this file.

.SUBCKT pair clk rst_n a0 a1 q0 q1 y vdd vss
X0 clk a0 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
X1 clk a1 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
X2 _0_ vss vss vdd vdd y sky130_fd_sc_hd__inv_1
X3 a0 a1 vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1
.ENDS pair
