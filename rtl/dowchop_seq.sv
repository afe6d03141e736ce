// ============================================================================
// dowchop_seq.sv : phase requests, decision capture and symbol vote
// ============================================================================

`timescale 1ns/1ps

module dowchop_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic phase,
  input  logic dec,
  output logic req_a,
  output logic req_b,
  output logic req_s,
  output logic chop,
  output logic pol_a,
  output logic pol_b,
  output logic sym,
  output logic sym_valid
);

  // --------------------------------------------------------------------------
  // Reset release
  // --------------------------------------------------------------------------

  // run_n rises on the second rising edge after rst_n, so the count leaves
  // its rest value on the third. That edge starts slot 0 of symbol 0, and
  // the vote of symbol n lands on edge 8n+12.
  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Tester pins
  // --------------------------------------------------------------------------

  logic [1:0] test_sync;
  logic [1:0] phase_sync;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      test_sync  <= 2'b00;
      phase_sync <= 2'b00;
    end else begin
      test_sync  <= {test_sync[0], test};
      phase_sync <= {phase_sync[0], phase};
    end

  // --------------------------------------------------------------------------
  // Clock count and phase requests
  // --------------------------------------------------------------------------

  // count[0] is the cycle, count[2:1] the slot
  logic [2:0] count;
  logic       frozen;
  logic       frozen_phase;

  assign frozen       = test_sync[1];
  assign frozen_phase = phase_sync[1];

  // registered, so each output takes the next period's state from count
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      count <= 3'd7;
      req_a <= 1'b0;
      req_b <= 1'b0;
      chop  <= 1'b0;
      pol_a <= 1'b0;
      pol_b <= 1'b1;
    end else begin
      count <= count + 3'd1;
      req_a <= count[0];
      req_b <= ~count[0];
      chop  <= frozen ? frozen_phase : ~count[0];
      pol_a <= frozen & frozen_phase;
      pol_b <= ~frozen | frozen_phase;
    end

  // The share request is taken on the falling edge, so it covers the low half
  // of cycle 1 and the high half of the next cycle 0. The phase generator
  // gates it with the high clock half.
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) req_s <= 1'b0;
    else        req_s <= req_b;

  // --------------------------------------------------------------------------
  // Decision capture and vote
  // --------------------------------------------------------------------------

  // dec is taken on the edge that ends cycle 0 and then holds the decision
  // of the slot before. Slots 1 to 3 are counted and slot 0 of the next
  // symbol closes the vote.
  logic       capture;
  logic       closing;
  logic [1:0] ones;
  logic       armed;
  logic       majority_one;
  logic       majority_zero;

  assign capture       = req_a;
  assign closing       = capture && count[2:1] == 2'd0;
  assign majority_one  = (ones == 2'd3) || (ones == 2'd2 && dec);
  assign majority_zero = (ones == 2'd0) || (ones == 2'd1 && !dec);

  // the first closing capture comes from before the release and is dropped
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      ones      <= 2'd0;
      armed     <= 1'b0;
      sym       <= 1'b0;
      sym_valid <= 1'b0;
    end else begin
      sym_valid <= 1'b0;
      if (capture) begin
        if (closing) begin
          ones <= 2'd0;
          if (armed) begin
            sym_valid <= 1'b1;
            if (majority_one)       sym <= 1'b1;
            else if (majority_zero) sym <= 1'b0;
          end
        end else begin
          ones  <= ones + {1'b0, dec};
          armed <= 1'b1;
        end
      end
    end

endmodule
