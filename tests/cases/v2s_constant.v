// =============================================================================
// v2s_constant.v    constants on a gate pin and an output
// =============================================================================

module constants(a, y, lo);
  input a;
  output y;
  output lo;
  assign lo = 1'h0;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .B(1'b1), .Y(y));
endmodule
