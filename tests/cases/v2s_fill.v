// =============================================================================
// v2s_fill.v    fill cell placed in a logic netlist
// =============================================================================

module filled(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y));
  sky130_fd_sc_hd__fill_1 _2_ ();
endmodule
