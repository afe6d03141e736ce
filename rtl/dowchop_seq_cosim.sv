// ============================================================================
// dowchop_seq_cosim.sv : sequencer with vector ports for d_cosim
// ============================================================================

`timescale 1ns/1ps

// d_cosim maps the first node of each instance list to the top bit
module dowchop_seq_cosim (
  input  logic [4:0] pins_in,
  output logic [7:0] pins_out
);

  dowchop_seq sequencer (
    .clk       (pins_in[4]),
    .rst_n     (pins_in[3]),
    .test      (pins_in[2]),
    .phase     (pins_in[1]),
    .dec       (pins_in[0]),
    .req_a     (pins_out[7]),
    .req_b     (pins_out[6]),
    .req_s     (pins_out[5]),
    .chop      (pins_out[4]),
    .pol_a     (pins_out[3]),
    .pol_b     (pins_out[2]),
    .sym       (pins_out[1]),
    .sym_valid (pins_out[0])
  );

endmodule
