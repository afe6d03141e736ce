// ============================================================================
// gates_garbled.v : truncated gate netlist that must be refused
// ============================================================================

module tiny(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(d)
    .Q(q)
