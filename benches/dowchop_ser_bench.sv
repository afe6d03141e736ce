// ============================================================================
// dowchop_ser_bench.sv : symbol error count of the model with noise
// ============================================================================

`timescale 1ns/1ps

module dowchop_ser_bench;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam real PERIOD = 31.25;
  localparam real HALF   = PERIOD / 2.0;
  localparam real FIRST  = 5.05;

  real    amplitude_mv;
  integer symbols;
  integer pattern_seed;

  // --------------------------------------------------------------------------
  // Model
  // --------------------------------------------------------------------------

  real  in_mv = 0.0;
  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic dec;
  logic sym;
  logic sym_valid;

  dowchop_model slicer (
    .in_mv     (in_mv),
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (1'b0),
    .phase     (1'b0),
    .dec       (dec),
    .sym       (sym),
    .sym_valid (sym_valid)
  );

  initial begin
    #(FIRST);
    forever begin
      clk = 1'b1;
      #(HALF);
      clk = 1'b0;
      #(HALF);
    end
  end

  initial #12.05 rst_n = 1'b1;

  // --------------------------------------------------------------------------
  // Pattern
  // --------------------------------------------------------------------------

  // xorshift, so every simulator draws the same pattern
  logic [31:0] pattern_state;
  logic        sent [$];

  function automatic logic draw_bit();
    pattern_state = pattern_state ^ (pattern_state << 13);
    pattern_state = pattern_state ^ (pattern_state >> 17);
    pattern_state = pattern_state ^ (pattern_state << 5);
    return pattern_state[16];
  endfunction

  // symbol n starts a quarter clock after rising edge 3 + 8n
  initial begin
    logic bit_value;
    integer number;

    if (!$value$plusargs("amplitude_mv=%f", amplitude_mv)) $fatal(1, "no +amplitude_mv");
    if (!$value$plusargs("symbols=%d", symbols)) $fatal(1, "no +symbols");
    if (!$value$plusargs("pattern_seed=%d", pattern_seed)) pattern_seed = 1;
    pattern_state = (pattern_seed == 0) ? 32'd1 : pattern_seed;

    #(FIRST + 3 * PERIOD + PERIOD / 4.0);
    for (number = 0; number < symbols; number = number + 1) begin
      bit_value = draw_bit();
      sent.push_back(bit_value);
      in_mv = bit_value ? amplitude_mv : -amplitude_mv;
      #(8 * PERIOD);
    end
  end

  // --------------------------------------------------------------------------
  // Count
  // --------------------------------------------------------------------------

  // the k-th SYM_VALID pulse carries symbol k
  integer received = 0;
  integer errors   = 0;

  always @(negedge clk) begin
    if (sym_valid) begin
      if (received >= symbols) $fatal(1, "more symbols out than in");
      if (sym !== sent[received]) errors = errors + 1;
      received = received + 1;
      if (received == symbols) begin
        $display("symbols = %0d", received);
        $display("errors = %0d", errors);
        $finish;
      end
    end
  end

endmodule
