// =============================================================================
// v2s_extra_pin.v    inverter given a pin it does not have
// =============================================================================

module extra(a, b, y);
  input a;
  input b;
  output y;
  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .B(b), .Y(y));
endmodule
