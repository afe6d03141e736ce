// ============================================================================
// dowchop_model_bench.sv : the model bench's schedule on the model
// ============================================================================

`timescale 1ns/1ps

module dowchop_model_bench;

  // --------------------------------------------------------------------------
  // Schedule of benches/model.sp
  // --------------------------------------------------------------------------

  localparam real PERIOD = 31.25;
  localparam real HALF   = PERIOD / 2.0;
  localparam real FIRST  = 5.05;
  localparam real WINDOW = 1.6;
  localparam integer STEPS = 6;

  real  in_mv = 3.0;
  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic test  = 1'b1;
  logic phase = 1'b0;
  logic dec;
  logic sym;
  logic sym_valid;

  dowchop_model slicer (
    .in_mv     (in_mv),
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (test),
    .phase     (phase),
    .dec       (dec),
    .sym       (sym),
    .sym_valid (sym_valid)
  );

  // clock edges 8, 9, 37 and 38 are held back, as the bench's RUN source does
  initial begin
    integer edge_number;
    for (edge_number = 0; edge_number < 60; edge_number = edge_number + 1) begin
      #(FIRST + edge_number * PERIOD - $realtime);
      if (edge_number != 8 && edge_number != 9 && edge_number != 37 && edge_number != 38) begin
        clk = 1'b1;
        #(HALF);
        clk = 1'b0;
      end
    end
  end

  initial begin
    #12.05 rst_n = 1'b1;
  end

  // --------------------------------------------------------------------------
  // Bisection
  // --------------------------------------------------------------------------

  real low;
  real high;
  real center_mv;
  real at;
  integer slot;
  integer step;

  task automatic wait_until(input real time_ns);
    if (time_ns < $realtime) $fatal(1, "schedule runs backwards at %f ns", time_ns);
    #(time_ns - $realtime);
  endtask

  initial begin
    if (!$value$plusargs("center_mv=%f", center_mv))
      $fatal(1, "dowchop_model_bench: no +center_mv");

    // static phase 0
    wait_until(FIRST + 7 * PERIOD + HALF + 40.0);
    in_mv = -3.0;
    wait_until(FIRST + 10 * PERIOD + 1.0);

    // frozen phase 0
    low   = center_mv - WINDOW;
    high  = center_mv + WINDOW;
    in_mv = center_mv;
    slot  = 3;
    for (step = 0; step < 2 * STEPS; step = step + 1) begin
      at = FIRST + (2 * slot + 8) * PERIOD - 1.0;
      if (step >= STEPS) at = at + 2 * PERIOD;
      wait_until(at);
      if (step < STEPS) $display("bisect phase=0 input_mv=%.6f dec=%0d", in_mv, dec);
      else              $display("bisect phase=chop input_mv=%.6f dec=%0d", in_mv, dec);
      if (dec) high = in_mv;
      else     low  = in_mv;
      slot  = slot + 2;
      in_mv = 0.5 * (low + high);

      // static phase 1, then chopped
      if (step == STEPS - 1) begin
        test  = 1'b0;
        in_mv = 3.0;
        wait_until(FIRST + 36 * PERIOD + HALF + 40.0);
        in_mv = -3.0;
        wait_until(FIRST + 39 * PERIOD + 1.0);
        slot  = 16;
        low   = -WINDOW;
        high  = WINDOW;
        in_mv = 0.0;
      end
    end
    $finish;
  end

endmodule
