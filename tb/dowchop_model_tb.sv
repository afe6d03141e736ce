// ============================================================================
// dowchop_model_tb.sv : self-checking testbench of the sequencer on the model
// ============================================================================

`timescale 1ns/1ps

module dowchop_model_tb;

  // --------------------------------------------------------------------------
  // Settings
  // --------------------------------------------------------------------------

  localparam real    PERIOD      = 31.25;
  localparam real    HALF        = PERIOD / 2.0;
  localparam real    INPUT_LEAD  = PERIOD / 4.0;
  localparam real    PIN_DELAY   = 7.3;
  localparam real    PAIR_RESET  = 1.0;
  localparam real    SIGNAL_MV   = 2.0;
  localparam real    LARGE_MV    = 10.0;
  localparam real    MARGIN_MV   = 0.5;
  localparam real    TIME_LIMIT  = 5.0e6;
  localparam integer FILES       = 3;
  localparam integer SYMBOLS     = 16;
  localparam integer MAX_SYMBOLS = 32;
  localparam integer MAX_SLOTS   = 4 * MAX_SYMBOLS;
  localparam integer SKIPPED     = 3;
  localparam integer EARLIEST    = -4;
  localparam integer LATEST      = 7;

  // test mode, in slots and symbols after the release
  localparam integer ENTRY       = 4 * 4 + 1;
  localparam integer TURN        = 4 * 7;
  localparam integer EXIT        = 4 * 10 + 2;
  localparam integer RESUMED     = 11;
  localparam integer STEPS       = 8;

  // bit n is symbol n, and both end on a 1 for the reset test
  localparam logic [SYMBOLS-1:0] PATTERN = 16'b1011_0010_1110_0101;
  localparam logic [SYMBOLS-1:0] SECOND  = 16'b1100_1011_0001_1010;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  real  in_mv = 0.0;
  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic test  = 1'b0;
  logic phase = 1'b0;
  logic dec;
  logic sym;
  logic sym_valid;

  dowchop_model dut (
    .in_mv     (in_mv),
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (test),
    .phase     (phase),
    .dec       (dec),
    .sym       (sym),
    .sym_valid (sym_valid)
  );

  always #(HALF) clk = ~clk;

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  integer passed = 0;
  integer failed = 0;
  string  context_name = "";

  task automatic check(input logic ok, input string what);
    if (ok === 1'b1) begin
      passed = passed + 1;
    end else begin
      failed = failed + 1;
      $display("FAIL %0.3f ns: %s: %s", $realtime, context_name, what);
    end
  endtask

  // rising CLK edges since RST_N rose
  integer edges = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) edges <= 0;
    else        edges <= edges + 1;

  // returns in the low half after the edge
  task automatic wait_edge(input integer target);
    while (edges < target) @(negedge clk);
  endtask

  // --------------------------------------------------------------------------
  // Script of one run
  // --------------------------------------------------------------------------

  // Slot q is decision q after the release. Its input is set a quarter clock
  // after edge 3 + 2q, it is strobed after edge 5 + 2q and captured on edge
  // 6 + 2q. A negative expectation is not checked.
  real    level     [0:MAX_SLOTS-1];
  integer want_dec  [0:MAX_SLOTS-1];
  logic   test_pin  [0:MAX_SLOTS-1];
  logic   phase_pin [0:MAX_SLOTS-1];
  integer want_sym  [0:MAX_SYMBOLS-1];

  function automatic real signal_of(input logic value);
    return value ? SIGNAL_MV : -SIGNAL_MV;
  endfunction

  task automatic clear_script();
    for (int q = 0; q < MAX_SLOTS; q++) begin
      level[q]     = -SIGNAL_MV;
      want_dec[q]  = -1;
      test_pin[q]  = 1'b0;
      phase_pin[q] = 1'b0;
    end
    for (int n = 0; n < MAX_SYMBOLS; n++) want_sym[n] = -1;
  endtask

  // symbol n from bit n of the pattern, each decision checked
  task automatic script_pattern(input logic [SYMBOLS-1:0] pattern, input integer first,
                                input integer symbols);
    for (int n = first; n < first + symbols; n++) begin
      want_sym[n] = int'(pattern[(n - first) % SYMBOLS]);
      for (int s = 0; s < 4; s++) begin
        level[4 * n + s]    = signal_of(pattern[(n - first) % SYMBOLS]);
        want_dec[4 * n + s] = want_sym[n];
      end
    end
  endtask

  // --------------------------------------------------------------------------
  // Drivers and readers
  // --------------------------------------------------------------------------

  // a slot due before edge 1 is set at once
  task automatic drive_input(input integer slots, input integer delay);
    integer due;
    for (int q = 0; q < slots; q++) begin
      due = 3 + 2 * q + delay;
      if (due >= 1) begin
        wait_edge(due - 1);
        @(posedge clk);
        #(INPUT_LEAD);
      end
      in_mv = level[q];
    end
  endtask

  // tester pins move in the high half of the second clock of a slot
  task automatic drive_pins(input integer slots);
    for (int q = 0; q < slots; q++) begin
      wait_edge(3 + 2 * q);
      @(posedge clk);
      #(PIN_DELAY);
      test  = test_pin[q];
      phase = phase_pin[q];
    end
  endtask

  task automatic read_decisions(input integer slots, input logic counted);
    for (int q = 0; q < slots; q++) begin
      wait_edge(6 + 2 * q);
      if (counted && want_dec[q] >= 0)
        check(dec === want_dec[q][0],
              $sformatf("DEC %b in slot %0d at %0.3f mV, expected %0d",
                        dec, q, level[q], want_dec[q]));
    end
  endtask

  // SYM_VALID must pulse once a symbol, on edge 12 + 8n only
  task automatic read_symbols(input integer symbols, input logic counted,
                              output integer errors);
    integer pulses;
    logic   quiet;
    logic   right;

    errors = 0;
    quiet  = 1'b1;
    for (int e = 1; e < 12; e++) begin
      wait_edge(e);
      if (sym !== 1'b0 || sym_valid !== 1'b0) quiet = 1'b0;
    end
    if (counted) check(quiet, "SYM or SYM_VALID moved before edge 12");

    for (int n = 0; n < symbols; n++) begin
      pulses = 0;
      for (int e = (n == 0) ? 12 : 8 * n + 5; e <= 8 * n + 12; e++) begin
        wait_edge(e);
        if (sym_valid === 1'b1) pulses = pulses + 1;
      end
      if (want_sym[n] >= 0) begin
        right = pulses == 1 && sym_valid === 1'b1 && sym === want_sym[n][0];
        if (!right) errors = errors + 1;
        if (counted)
          check(right, $sformatf("symbol %0d: SYM %b SYM_VALID %b on edge %0d, %0d pulses, expected SYM %0d",
                                 n, sym, sym_valid, 8 * n + 12, pulses, want_sym[n]));
      end
    end
  endtask

  task automatic run_script(input integer symbols, input integer delay, input logic counted,
                            output integer errors);
    integer symbol_errors;
    fork
      drive_input(4 * symbols, delay);
      drive_pins(4 * symbols);
      read_decisions(4 * symbols, counted && delay == 0);
      read_symbols(symbols, counted, symbol_errors);
    join
    errors = symbol_errors;
  endtask

  // --------------------------------------------------------------------------
  // Reset
  // --------------------------------------------------------------------------

  task automatic release_reset();
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(HALF / 4.0);
    rst_n = 1'b1;
  endtask

  task automatic reset_and_release();
    @(posedge clk);
    #(HALF / 4.0);
    rst_n = 1'b0;
    in_mv = -SIGNAL_MV;
    test  = 1'b0;
    phase = 1'b0;
    release_reset();
  endtask

  // asserted mid-run, then held over two clocks
  task automatic reset_mid_run(input string when);
    logic quiet;

    rst_n = 1'b0;
    #1.0;
    check(sym === 1'b0 && sym_valid === 1'b0,
          $sformatf("SYM %b SYM_VALID %b just after RST_N fell %s", sym, sym_valid, when));
    quiet = 1'b1;
    repeat (4) begin
      @(clk);
      #1.0;
      if (sym !== 1'b0 || sym_valid !== 1'b0) quiet = 1'b0;
    end
    check(quiet, $sformatf("SYM or SYM_VALID moved while RST_N was held low %s", when));
    in_mv = -SIGNAL_MV;
    release_reset();
  endtask

  // --------------------------------------------------------------------------
  // Thresholds from the loaded parameters
  // --------------------------------------------------------------------------

  // Both pairs settle over the low half less the pair reset, so the latch
  // offset is referred to the input by the settled gain.
  function automatic real settled();
    return 1.0 - $exp(-(HALF - PAIR_RESET) / dut.tau_ns);
  endfunction

  function automatic real frozen_threshold(input logic state);
    if (state) return  dut.offset_phase1_mv + dut.latch_offset_mv / (settled() * dut.gain_phase1);
    else       return -dut.offset_phase0_mv + dut.latch_offset_mv / (settled() * dut.gain_phase0);
  endfunction

  function automatic real chopped_threshold();
    real weight0;
    real weight1;
    weight0 = dut.share_a * dut.gain_phase0;
    weight1 = (1.0 - dut.share_a) * dut.gain_phase1;
    return (weight1 * dut.offset_phase1_mv - weight0 * dut.offset_phase0_mv
            + dut.latch_offset_mv / settled()) / (weight0 + weight1);
  endfunction

  // --------------------------------------------------------------------------
  // Tests
  // --------------------------------------------------------------------------

  // Only 0 to 2 clocks late are promised. The others are run to show that
  // the readers see a misaligned pattern, and are listed but not counted.
  task automatic test_alignment(input string file);
    integer errors;
    logic   promised;
    string  wrong;
    string  sign;
    string  note;

    wrong = "";
    for (int delay = EARLIEST; delay <= LATEST; delay++) begin
      promised = delay >= 0 && delay <= 2;
      sign     = delay < 0 ? "-" : "+";
      context_name = $sformatf("%s, alignment %s%0d clocks", file, sign, delay < 0 ? -delay : delay);
      clear_script();
      script_pattern(PATTERN, 0, SYMBOLS);
      reset_and_release();
      run_script(SYMBOLS, delay, promised, errors);
      note = promised ? "" : ", not promised";
      $display("  alignment %s%0d clocks: %0d of %0d symbols wrong%s", sign,
               delay < 0 ? -delay : delay, errors, SYMBOLS, note);
      if (!promised && errors != 0)
        wrong = $sformatf("%s %s%0d", wrong, sign, delay < 0 ? -delay : delay);
    end
    if (wrong == "") wrong = " none";
    $display("  alignments not promised that decode wrong (clocks):%s", wrong);
  endtask

  // Each group gives the decisions of one symbol. A tie of two against two
  // keeps the previous SYM, both after a 1 and after a 0.
  task automatic test_tie(input string file);
    logic [3:0] groups   [0:SYMBOLS-1];
    logic       expected [0:SYMBOLS-1];
    integer     errors;

    groups[0]  = 4'b1111;  expected[0]  = 1'b1;
    groups[1]  = 4'b1100;  expected[1]  = 1'b1;
    groups[2]  = 4'b0000;  expected[2]  = 1'b0;
    groups[3]  = 4'b0011;  expected[3]  = 1'b0;
    groups[4]  = 4'b1100;  expected[4]  = 1'b0;
    groups[5]  = 4'b1111;  expected[5]  = 1'b1;
    groups[6]  = 4'b0011;  expected[6]  = 1'b1;
    groups[7]  = 4'b1010;  expected[7]  = 1'b1;
    groups[8]  = 4'b0101;  expected[8]  = 1'b1;
    groups[9]  = 4'b0000;  expected[9]  = 1'b0;
    groups[10] = 4'b1001;  expected[10] = 1'b0;
    groups[11] = 4'b0110;  expected[11] = 1'b0;
    groups[12] = 4'b1110;  expected[12] = 1'b1;
    groups[13] = 4'b0001;  expected[13] = 1'b0;
    groups[14] = 4'b1011;  expected[14] = 1'b1;
    groups[15] = 4'b0100;  expected[15] = 1'b0;

    context_name = $sformatf("%s, ties", file);
    clear_script();
    for (int n = 0; n < SYMBOLS; n++) begin
      want_sym[n] = int'(expected[n]);
      for (int s = 0; s < 4; s++) begin
        level[4 * n + s]    = signal_of(groups[n][3 - s]);
        want_dec[4 * n + s] = int'(groups[n][3 - s]);
      end
    end
    reset_and_release();
    run_script(SYMBOLS, 0, 1'b1, errors);
    $display("  ties: %0d of %0d symbols wrong", errors, SYMBOLS);
  endtask

  // TEST rises in slot 1 of symbol 4 and falls in slot 2 of symbol 10. The
  // symbols in between and the one in which TEST falls are not checked, and
  // every later one must decode.
  task automatic test_frozen(input string file);
    real    threshold;
    real    steps [0:STEPS-1];
    integer errors;
    integer checked;
    integer slot;
    logic   state;

    context_name = $sformatf("%s, test mode", file);
    clear_script();
    script_pattern(PATTERN, 0, 5);
    script_pattern(PATTERN, RESUMED - 1, SYMBOLS + 1);
    for (int n = 4; n < RESUMED; n++) want_sym[n] = -1;
    for (int q = ENTRY; q < EXIT + SKIPPED; q++) want_dec[q] = -1;

    for (int q = ENTRY; q < EXIT; q++) begin
      test_pin[q]  = 1'b1;
      phase_pin[q] = q >= TURN;
    end

    // each frozen phase: near its threshold, large, then the symbol levels
    for (int p = 0; p < 2; p++) begin
      state     = p[0];
      threshold = frozen_threshold(state);
      steps[0] = threshold + MARGIN_MV;
      steps[1] = threshold - MARGIN_MV;
      steps[2] = LARGE_MV;
      steps[3] = -LARGE_MV;
      steps[4] = SIGNAL_MV;
      steps[5] = -SIGNAL_MV;
      steps[6] = threshold - MARGIN_MV;
      steps[7] = threshold + MARGIN_MV;
      for (int i = 0; i < STEPS; i++) begin
        slot = (state ? TURN : ENTRY) + SKIPPED + i;
        level[slot]    = steps[i];
        want_dec[slot] = steps[i] > threshold ? 1 : 0;
      end
      $display("  test mode phase %0d: threshold %0.3f mV", p, threshold);
    end

    checked = 0;
    for (int n = 0; n < RESUMED + SYMBOLS; n++) if (want_sym[n] >= 0) checked = checked + 1;
    reset_and_release();
    run_script(RESUMED + SYMBOLS, 0, 1'b1, errors);
    $display("  test mode: %0d of %0d checked symbols wrong", errors, checked);
  endtask

  // Reset mid-symbol with SYM high, then during a SYM_VALID pulse. Each
  // release must restart the documented timing.
  task automatic test_reset(input string file);
    integer errors;

    context_name = $sformatf("%s, reset", file);
    clear_script();
    script_pattern(PATTERN, 0, SYMBOLS);
    reset_and_release();
    run_script(SYMBOLS, 0, 1'b1, errors);
    $display("  reset: %0d of %0d symbols wrong before the resets", errors, SYMBOLS);

    wait_edge(8 * SYMBOLS + 3 + 5);
    #(PIN_DELAY);
    check(sym === 1'b1, "SYM high before the mid-symbol reset");
    reset_mid_run("in the middle of a symbol");

    context_name = $sformatf("%s, after a mid-symbol reset", file);
    clear_script();
    script_pattern(SECOND, 0, SYMBOLS);
    run_script(SYMBOLS, 0, 1'b1, errors);
    $display("  reset: %0d of %0d symbols wrong after a mid-symbol reset", errors, SYMBOLS);

    check(sym === 1'b1 && sym_valid === 1'b1, "SYM and SYM_VALID high before the reset on a vote");
    #(HALF / 4.0);
    reset_mid_run("during SYM_VALID");

    context_name = $sformatf("%s, after a reset on a vote", file);
    clear_script();
    script_pattern(PATTERN, 0, SYMBOLS);
    run_script(SYMBOLS, 0, 1'b1, errors);
    $display("  reset: %0d of %0d symbols wrong after a reset on a vote", errors, SYMBOLS);
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  // no figure on a time-out, so the run fails
  initial begin
    #(TIME_LIMIT);
    $display("FAIL %0.3f ns: time limit reached", $realtime);
    $finish;
  end

  initial begin
    string files [0:FILES-1];

    files[0] = "tests/cases/model_parameters_typical.txt";
    files[1] = "tests/cases/model_parameters_worst.txt";
    files[2] = "tests/cases/model_parameters_worst_negative.txt";

    // the model stops at a falling edge without parameters, so they load at time 0
    for (int f = 0; f < FILES; f++) begin
      dut.load_parameters(files[f]);
      $display("%s: residual offset %0.3f mV, thresholds %0.3f and %0.3f mV in test mode",
               files[f], chopped_threshold(), frozen_threshold(1'b0), frozen_threshold(1'b1));
      test_alignment(files[f]);
      test_tie(files[f]);
      test_frozen(files[f]);
      test_reset(files[f]);
    end

    $display("%0d of %0d checks passed", passed, passed + failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
