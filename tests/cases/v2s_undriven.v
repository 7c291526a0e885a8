// =============================================================================
// v2s_undriven.v    gate input on a net that nothing drives
// =============================================================================

module undriven(a, y);
  input a;
  output y;
  wire floating;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .B(floating), .Y(y));
endmodule
