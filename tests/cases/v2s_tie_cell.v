// =============================================================================
// v2s_tie_cell.v    tie cell with its spare output left open
// =============================================================================

module tied(a, y);
  input a;
  output y;
  wire one;
  sky130_fd_sc_hd__conb_1 _1_ (.HI(one));
  sky130_fd_sc_hd__nand2_1 _2_ (.A(a), .B(one), .Y(y));
endmodule
