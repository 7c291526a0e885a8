// =============================================================================
// v2s_pin_order.v    pins named out of the kit's order
// =============================================================================

module shuffled(clk, rst_n, sel, a, b, q);
  input clk;
  input rst_n;
  input sel;
  input a;
  input b;
  output q;
  wire next;
  sky130_fd_sc_hd__mux2_1 mux (.X(next), .S(sel), .A1(b), .A0(a));
  sky130_fd_sc_hd__dfrtp_1 flop (.Q(q), .RESET_B(rst_n), .D(next), .CLK(clk));
endmodule
