// ============================================================================
// dowchop_seq_tb.sv : self-checking testbench of the sequencer
// ============================================================================

`timescale 1ns/1ps

module dowchop_seq_tb;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam real    PERIOD      = 31.25;
  localparam real    HALF        = PERIOD / 2.0;
  localparam real    DEC_DELAY   = 2.0;
  localparam real    INPUT_LEAD  = PERIOD / 4.0;
  localparam real    TIME_LIMIT  = 1.0e6;
  localparam integer SIGNAL_UV   = 2000;
  localparam integer OFFSET_UV   = 3000;
  localparam integer SYMBOLS     = 16;
  localparam integer SCRIPTED    = 48;
  localparam integer SCRIPT_SIZE = 4 * SCRIPTED + 8;

  // bit n is symbol n
  localparam logic [SYMBOLS-1:0] PATTERN = 16'b0100_0111_0100_1101;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic test  = 1'b0;
  logic phase = 1'b0;
  logic dec   = 1'b0;
  logic req_a;
  logic req_b;
  logic req_s;
  logic chop;
  logic pol_a;
  logic pol_b;
  logic sym;
  logic sym_valid;

  dowchop_seq dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (test),
    .phase     (phase),
    .dec       (dec),
    .req_a     (req_a),
    .req_b     (req_b),
    .req_s     (req_s),
    .chop      (chop),
    .pol_a     (pol_a),
    .pol_b     (pol_b),
    .sym       (sym),
    .sym_valid (sym_valid)
  );

  always #(HALF) clk = ~clk;

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  integer passed = 0;
  integer failed = 0;

  task automatic check(input logic ok, input string what);
    if (ok === 1'b1) begin
      passed = passed + 1;
    end else begin
      failed = failed + 1;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  // xorshift, so every simulator draws the same sequence
  logic [31:0] random_state = 32'd20261223;

  function automatic logic draw_bit();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return random_state[16];
  endfunction

  // --------------------------------------------------------------------------
  // Analog core model
  // --------------------------------------------------------------------------

  // Levels are integers in microvolts, so samples of opposite sign cancel
  // exactly and the latch then decides at random. The latch sees C_B, which
  // holds the shared value only if the share request came in time.
  integer vin_uv   = -SIGNAL_UV;
  integer sample_a = 0;
  integer sample_b = 0;
  integer strobes  = 0;
  logic   scripted = 1'b0;
  logic   script [0:SCRIPT_SIZE-1];

  function automatic integer sampled(input logic polarity, input logic chop_state,
                                     input integer vin);
    integer preamp;
    preamp = (chop_state ? -vin : vin) + OFFSET_UV;
    return polarity ? -preamp : preamp;
  endfunction

  // track windows close on the rising edge
  always @(posedge clk) begin
    if (req_a) sample_a = sampled(pol_a, chop, vin_uv);
    if (req_b) sample_b = sampled(pol_b, chop, vin_uv);
  end

  // share in the high half
  always @(posedge clk) begin
    #(HALF / 2.0);
    if (req_s === 1'b1) begin
      sample_a = sample_a + sample_b;
      sample_b = sample_a;
    end
  end

  // strobe in the low half of cycle 0
  always @(negedge clk or negedge rst_n) begin
    logic decision;

    if (!rst_n) begin
      strobes  = 0;
      sample_a = 0;
      sample_b = 0;
    end else if (req_a) begin
      if (sample_b > 0)      decision = 1'b1;
      else if (sample_b < 0) decision = 1'b0;
      else                   decision = draw_bit();

      if (scripted) decision = (strobes < SCRIPT_SIZE) ? script[strobes] : 1'b0;
      strobes = strobes + 1;
      dec <= #(DEC_DELAY) decision;
    end
  end

  // --------------------------------------------------------------------------
  // Reference and output monitor
  // --------------------------------------------------------------------------

  // edges counts rising clk edges since rst_n rose. Slot 0 of symbol 0
  // starts at edge 3, dec is taken at every even edge from 4 on, and the
  // vote of symbol n is due at edge 8n+12.
  integer edges      = 0;
  integer ref_ones   = 0;
  logic   ref_sym    = 1'b0;
  logic   ref_valid  = 1'b0;
  logic   monitor_on = 1'b0;
  logic   frozen     = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    integer this_edge;
    integer capture;

    if (!rst_n) begin
      edges     = 0;
      ref_ones  = 0;
      ref_sym   = 1'b0;
      ref_valid = 1'b0;
    end else begin
      this_edge = edges + 1;
      ref_valid = 1'b0;

      if (this_edge >= 4 && this_edge % 2 == 0) begin
        capture = (this_edge - 4) / 2;
        if (capture % 4 == 0) begin
          if (capture >= 4) begin
            ref_valid = 1'b1;
            if (ref_ones + dec >= 3)      ref_sym = 1'b1;
            else if (ref_ones + dec <= 1) ref_sym = 1'b0;
          end
          ref_ones = 0;
        end else begin
          ref_ones = ref_ones + dec;
        end
      end

      edges = this_edge;
    end
  end

  // rising-edge outputs, once a period
  always @(negedge clk) begin
    integer period;

    if (monitor_on) begin
      period = edges - 3;

      if (period < 0) begin
        check(req_a === 1'b0 && req_b === 1'b0,
              $sformatf("requests idle before edge 3 (edge %0d)", edges));
        check(chop === 1'b0 && pol_a === 1'b0 && pol_b === 1'b1,
              $sformatf("chop and polarity at reset values before edge 3 (edge %0d)", edges));
      end else begin
        check(req_a === (period % 2 == 0) && req_b === (period % 2 == 1),
              $sformatf("req_a %b req_b %b in period %0d", req_a, req_b, period));
        if (!frozen)
          check(chop === (period % 2 == 1) && pol_a === 1'b0 && pol_b === 1'b1,
                $sformatf("normal chop %b pol_a %b pol_b %b in period %0d",
                          chop, pol_a, pol_b, period));
      end

      check(sym === ref_sym,
            $sformatf("sym %b, expected %b after edge %0d", sym, ref_sym, edges));
      check(sym_valid === ref_valid,
            $sformatf("sym_valid %b, expected %b after edge %0d", sym_valid, ref_valid, edges));
    end
  end

  // share request, in the middle of every half period
  task automatic check_share(input logic high_half);
    integer period;
    logic   expected;

    period = edges - 3;
    if (high_half) expected = period >= 2 && period % 2 == 0;
    else           expected = period >= 0 && period % 2 == 1;
    check(req_s === expected,
          $sformatf("req_s %b, expected %b in the %s half of period %0d",
                    req_s, expected, high_half ? "high" : "low", period));
  endtask

  always @(posedge clk) begin
    #(HALF / 2.0);
    if (monitor_on) check_share(1'b1);
  end

  always @(negedge clk) begin
    #(HALF / 2.0);
    if (monitor_on) check_share(1'b0);
  end

  // --------------------------------------------------------------------------
  // Steps
  // --------------------------------------------------------------------------

  // Reset pins move a quarter half-period after an edge, away from the
  // monitor's sampling points.
  task automatic reset_and_release(input integer held_clocks);
    @(posedge clk);
    #(HALF / 4.0);
    rst_n = 1'b0;
    repeat (held_clocks) @(posedge clk);
    @(negedge clk);
    #(HALF / 4.0);
    rst_n = 1'b1;
  endtask

  task automatic wait_edge(input integer target);
    while (edges < target) @(negedge clk);
  endtask

  task automatic check_reset_values(input string when);
    check(req_a === 1'b0,     {"req_a reset value ", when});
    check(req_b === 1'b0,     {"req_b reset value ", when});
    check(req_s === 1'b0,     {"req_s reset value ", when});
    check(chop === 1'b0,      {"chop reset value ", when});
    check(pol_a === 1'b0,     {"pol_a reset value ", when});
    check(pol_b === 1'b1,     {"pol_b reset value ", when});
    check(sym === 1'b0,       {"sym reset value ", when});
    check(sym_valid === 1'b0, {"sym_valid reset value ", when});
  endtask

  // Reset values before any clock edge in reset and then mid-run. The flops
  // start unknown, so the monitor waits for the first assertion of rst_n.
  task automatic test_reset();
    repeat (3) @(posedge clk);
    #(HALF / 4.0);
    rst_n = 1'b0;
    #1.0;
    check_reset_values("asserted without a clock edge");
    monitor_on = 1'b1;

    repeat (3) @(negedge clk);
    #(HALF / 4.0);
    check_reset_values("with the clock running");
    rst_n = 1'b1;

    wait_edge(2);
    check(req_a === 1'b0, "req_a low after edge 2");
    wait_edge(3);
    check(req_a === 1'b1, "req_a high after edge 3");

    // again during a vote with sym high, with req_s high too
    scripted = 1'b1;
    for (int i = 0; i < SCRIPT_SIZE; i++) script[i] = 1'b1;
    wait_edge(8 * 2 + 12);
    #(HALF / 3.0);
    check(sym === 1'b1 && sym_valid === 1'b1, "sym and sym_valid high before the mid-run reset");
    @(posedge clk);
    #(HALF / 4.0);
    check(req_s === 1'b1, "req_s high before the mid-run reset");
    rst_n = 1'b0;
    #1.0;
    check_reset_values("asserted mid-run");
    scripted = 1'b0;
  endtask

  // Vote window and one valid pulse a symbol, on scripted decisions
  task automatic test_vote_window();
    integer pulses;

    for (int i = 0; i < SCRIPT_SIZE; i++) script[i] = draw_bit();
    scripted = 1'b1;
    reset_and_release(2);

    for (int n = 0; n < SCRIPTED; n++) begin
      pulses = 0;
      for (int e = 8 * n + 5; e <= 8 * n + 12; e++) begin
        wait_edge(e);
        pulses = pulses + sym_valid;
      end
      check(pulses == 1, $sformatf("sym_valid %0d times in symbol %0d", pulses, n));
    end
    scripted = 1'b0;
  endtask

  // Tie keeps sym. Strobe 0 decides before the release and is not counted,
  // then each group of four strobes is one symbol.
  task automatic test_tie();
    logic [3:0] groups [0:5];
    logic       expected [0:5];

    groups[0] = 4'b1111;  expected[0] = 1'b1;
    groups[1] = 4'b1001;  expected[1] = 1'b1;
    groups[2] = 4'b0100;  expected[2] = 1'b0;
    groups[3] = 4'b0110;  expected[3] = 1'b0;
    groups[4] = 4'b1011;  expected[4] = 1'b1;
    groups[5] = 4'b0101;  expected[5] = 1'b1;

    for (int i = 0; i < SCRIPT_SIZE; i++) script[i] = 1'b0;
    script[0] = 1'b1;
    for (int n = 0; n < 6; n++)
      for (int s = 0; s < 4; s++)
        script[4 * n + 1 + s] = groups[n][3 - s];
    scripted = 1'b1;
    reset_and_release(2);

    for (int n = 0; n < 6; n++) begin
      wait_edge(8 * n + 12);
      check(sym_valid === 1'b1 && sym === expected[n],
            $sformatf("tie rule: symbol %0d group %b gave sym %b valid %b, expected %b",
                      n, groups[n], sym, sym_valid, expected[n]));
    end
    scripted = 1'b0;
  endtask

  // Test mode, with pins changed off the clock grid
  task automatic frozen_phase_checks(input logic value, input integer periods);
    for (int i = 0; i < periods; i++) begin
      @(negedge clk);
      check(chop === value && pol_a === value && pol_b === value,
            $sformatf("test mode phase %b: chop %b pol_a %b pol_b %b", value, chop, pol_a, pol_b));
    end
  endtask

  task automatic test_frozen();
    integer pulses;

    vin_uv = SIGNAL_UV;
    reset_and_release(2);
    wait_edge(8 * 3 + 12);
    check(sym === 1'b1, "normal mode decodes +2 mV as 1 against a 3 mV preamplifier offset");

    // below the offset, so each phase decides its own way
    @(posedge clk);
    #7.3;
    frozen = 1'b1;
    test   = 1'b1;
    phase  = 1'b0;
    repeat (4) @(negedge clk);
    frozen_phase_checks(1'b0, 8 * 4);
    check(sym === 1'b1, "test mode phase 0 decides +2 mV as 1 (threshold -3 mV)");

    #11.1;
    phase = 1'b1;
    repeat (4) @(negedge clk);
    pulses = 0;
    for (int i = 0; i < 8 * 4; i++) begin
      frozen_phase_checks(1'b1, 1);
      pulses = pulses + sym_valid;
    end
    check(pulses == 4, $sformatf("test mode keeps voting: %0d votes in 4 symbols", pulses));
    check(sym === 1'b0, "test mode phase 1 decides +2 mV as 0 (threshold +3 mV)");

    #4.9;
    test = 1'b0;
    repeat (4) @(negedge clk);
    frozen = 1'b0;
    repeat (8 * 4) @(negedge clk);
    check(sym === 1'b1, "normal mode resumes after test mode");
    phase  = 1'b0;
    vin_uv = -SIGNAL_UV;
  endtask

  // Symbol n starts a quarter period after edge 8n+3, plus the delay
  task automatic drive_pattern(input integer delay);
    for (int n = 0; n <= SYMBOLS; n++) begin
      wait_edge(8 * n + 2 + delay);
      @(posedge clk);
      #(INPUT_LEAD);
      vin_uv = (n < SYMBOLS && PATTERN[n]) ? SIGNAL_UV : -SIGNAL_UV;
    end
  endtask

  task automatic read_symbols(output integer errors);
    errors = 0;
    for (int n = 0; n < SYMBOLS; n++) begin
      wait_edge(8 * n + 12);
      if (sym_valid !== 1'b1 || sym !== PATTERN[n]) errors = errors + 1;
    end
  endtask

  // Only the documented alignment (delay 0) must decode, the rest are listed
  task automatic test_alignment();
    integer errors;
    string  failing;

    failing = "";
    for (int delay = 0; delay < 8; delay++) begin
      vin_uv = -SIGNAL_UV;
      reset_and_release(2);
      fork
        drive_pattern(delay);
        read_symbols(errors);
      join
      $display("alignment +%0d clocks: %0d symbol errors in %0d", delay, errors, SYMBOLS);
      if (delay == 0)
        check(errors == 0, $sformatf("documented alignment: %0d symbol errors", errors));
      else if (errors != 0)
        failing = $sformatf("%s +%0d", failing, delay);
    end
    if (failing == "") failing = " none";
    $display("failing alignments (clocks late):%s", failing);
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  // no figure on a time-out, so the run fails
  initial begin
    #(TIME_LIMIT);
    $display("FAIL %0.3f ns: time limit reached", $realtime);
    $finish(0);
  end

  initial begin
    test_reset();
    test_vote_window();
    test_tie();
    test_frozen();
    test_alignment();

    monitor_on = 1'b0;
    $display("logic.checks = %0d", passed + failed);
    $display("logic.failures = %0d", failed);
    $finish(0);
  end

endmodule
