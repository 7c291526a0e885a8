// =============================================================================
// v2s_missing_pin.v    nand2 with its B input left out
// =============================================================================

module missing(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .Y(y));
endmodule
