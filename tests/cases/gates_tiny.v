// ============================================================================
// gates_tiny.v : small gate netlist for the SPICE conversion test
// ============================================================================

module tiny(clk, rst_n, d, q, q_n);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  output q;
  wire q;
  output q_n;
  wire q_n;
  wire [1:0] state;
  wire _0_;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(d),
    .Q(state[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(state[0]),
    .B(1'h1),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(_0_),
    .Y(q_n)
  );
  sky130_fd_sc_hd__conb_1 _4_ (
    .LO(state[1])
  );
  assign q = state[0];
endmodule
