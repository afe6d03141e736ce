// ============================================================================
// dowchop_seq_reset_tb.sv : unknown-output reset test for Icarus
// ============================================================================

`timescale 1ns/1ps

module dowchop_seq_reset_tb;

  localparam real    PERIOD  = 31.25;
  localparam integer OUTPUTS = 8;

  logic clk = 1'b0;
  logic rst_n;
  logic test;
  logic phase;
  logic dec;
  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] ever_unknown = '0;

  // req_a req_b req_s chop pol_a pol_b sym sym_valid
  localparam logic [OUTPUTS-1:0] RESET_VALUES = 8'b0000_0100;

  dowchop_seq dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (test),
    .phase     (phase),
    .dec       (dec),
    .req_a     (outputs[7]),
    .req_b     (outputs[6]),
    .req_s     (outputs[5]),
    .chop      (outputs[4]),
    .pol_a     (outputs[3]),
    .pol_b     (outputs[2]),
    .sym       (outputs[1]),
    .sym_valid (outputs[0])
  );

  always #(PERIOD / 2.0) clk = ~clk;

  task automatic sample(input string when);
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
    if ($isunknown(outputs))
      $display("FAIL %0.3f ns: outputs %b %s", $realtime, outputs, when);
  endtask

  // sample a quarter period after each edge, both halves
  task automatic sample_periods(input integer periods, input string when, input logic toggle_dec);
    repeat (periods) begin
      @(posedge clk);
      #(PERIOD / 4.0);
      sample(when);
      @(negedge clk);
      #(PERIOD / 4.0);
      sample(when);
      if (toggle_dec) dec = ~dec;
    end
  endtask

  initial begin
    // every input but the clock starts unknown
    rst_n = 1'bx;
    test  = 1'bx;
    phase = 1'bx;
    dec   = 1'bx;
    repeat (2) @(posedge clk);

    #(PERIOD / 8.0);
    rst_n = 1'b0;
    #1.0;
    sample("right after rst_n falls");
    if (outputs !== RESET_VALUES)
      $display("FAIL %0.3f ns: reset values %b, expected %b", $realtime, outputs, RESET_VALUES);

    sample_periods(4, "in reset with unknown inputs", 1'b0);

    test  = 1'b0;
    phase = 1'b0;
    dec   = 1'b0;
    rst_n = 1'b1;
    sample_periods(64, "after release", 1'b1);

    test = 1'b1;
    sample_periods(16, "in test mode", 1'b1);

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish(0);
  end

endmodule
