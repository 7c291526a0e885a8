// =============================================================================
// v2s_known.v    two flops and a gate pair in kit cells
// =============================================================================

module pair(clk, rst_n, a, q, y);
  input clk;
  input rst_n;
  input [1:0] a;
  output [1:0] q;
  output y;
  wire [1:0] a;
  wire [1:0] q;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a[0]), .B(a[1]), .Y(_0_));
  sky130_fd_sc_hd__inv_1 _2_ (.A(_0_), .Y(y));
  sky130_fd_sc_hd__dfrtp_1 _10_ (.CLK(clk), .D(a[1]), .RESET_B(rst_n), .Q(q[1]));
  sky130_fd_sc_hd__dfrtp_1 _9_ (.CLK(clk), .D(a[0]), .RESET_B(rst_n), .Q(q[0]));
endmodule
