// =============================================================================
// v2s_unknown_cell.v    instance of a cell the kit lacks
// =============================================================================

module unknown(a, b, y);
  input a;
  input b;
  output y;
  sky130_fd_sc_hd__nand7_1 _1_ (.A(a), .B(b), .Y(y));
endmodule
