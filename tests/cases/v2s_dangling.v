// =============================================================================
// v2s_dangling.v    gate output that drives nothing
// =============================================================================

module dangling(a, y);
  input a;
  output y;
  wire spare;
  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y));
  sky130_fd_sc_hd__inv_1 _2_ (.A(a), .Y(spare));
endmodule
