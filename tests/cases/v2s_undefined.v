// =============================================================================
// v2s_undefined.v    output driven by an undefined constant
// =============================================================================

module undefined(a, y, u);
  input a;
  output y;
  output u;
  assign u = 1'bx;
  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y));
endmodule
