// ============================================================================
// dowchop_model.sv : real-number model of the slicer with its sequencer
// ============================================================================

`timescale 1ns/1ps

module dowchop_model (
  input  real  in_mv,
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic phase,
  output logic dec,
  output logic sym,
  output logic sym_valid
);

  // --------------------------------------------------------------------------
  // Parameters of one corner and mismatch sample
  // --------------------------------------------------------------------------

  // The pair reset lasts about 1 ns from the falling clock edge, so a pair
  // tracks for the rest of the low half. tau_ns is measured over this window.
  localparam real RESET_NS = 1.0;

  real gain_phase0;        // preamplifier gain, input chopper straight
  real gain_phase1;        // preamplifier gain, input chopper crossed
  real offset_phase0_mv;   // preamplifier raw offset, input-referred
  real offset_phase1_mv;
  real tau_ns;             // preamplifier output with a pair on it
  real share_a;            // weight of pair A in the shared charge
  real latch_offset_mv;    // at the shared plates, share-off included
  real delay_ns;           // falling clock edge to DEC
  real noise_uv;           // input-referred decision noise, rms
  integer noise_seed;
  logic loaded = 1'b0;

  logic [31:0] noise_state;
  logic        noise_started = 1'b0;

  // Lines are "name = value"; blank lines and lines starting with # are skipped.
  task automatic load_parameters(input string path);
    integer file;
    integer seen;
    string  line;
    string  name;
    real    value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dowchop_model: cannot open %s", path);
    seen       = 0;
    noise_uv   = 0.0;
    noise_seed = 1;
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s = %f", name, value) != 2)
        $fatal(1, "dowchop_model: unreadable line in %s: %s", path, line);
      if      (name == "gain_phase0")      begin gain_phase0      = value; seen = seen | 1;   end
      else if (name == "gain_phase1")      begin gain_phase1      = value; seen = seen | 2;   end
      else if (name == "offset_phase0_mv") begin offset_phase0_mv = value; seen = seen | 4;   end
      else if (name == "offset_phase1_mv") begin offset_phase1_mv = value; seen = seen | 8;   end
      else if (name == "tau_ns")           begin tau_ns           = value; seen = seen | 16;  end
      else if (name == "share_a")          begin share_a          = value; seen = seen | 32;  end
      else if (name == "latch_offset_mv")  begin latch_offset_mv  = value; seen = seen | 64;  end
      else if (name == "delay_ns")         begin delay_ns         = value; seen = seen | 128; end
      else if (name == "noise_uv")         noise_uv   = value;
      else if (name == "noise_seed")       noise_seed = integer'(value);
      else $fatal(1, "dowchop_model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    if (seen != 255) $fatal(1, "dowchop_model: %s lacks a parameter (mask %0d)", path, seen);
    if (tau_ns <= 0.0 || delay_ns <= 0.0 || delay_ns >= 15.0)
      $fatal(1, "dowchop_model: tau_ns or delay_ns out of range in %s", path);
    noise_started = 1'b0;
    loaded        = 1'b1;
  endtask

  initial begin
    string path;
    if ($value$plusargs("dowchop_params=%s", path)) load_parameters(path);
  end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  logic req_a;
  logic req_b;
  logic req_s;
  logic chop;
  logic pol_a;
  logic pol_b;

  dowchop_seq sequencer (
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

  // --------------------------------------------------------------------------
  // Input chopper and preamplifier
  // --------------------------------------------------------------------------

  // The chopper's state moves only in the high half, while no pair tracks,
  // so the preamplifier is static over each track window.
  real input_mv = 0.0;

  function automatic real preamp_gain();
    return chop ? -gain_phase1 : gain_phase0;
  endfunction

  function automatic real preamp_out_mv();
    return chop ? gain_phase1 * (offset_phase1_mv - input_mv)
                : gain_phase0 * (offset_phase0_mv + input_mv);
  endfunction

  // --------------------------------------------------------------------------
  // Output chopper
  // --------------------------------------------------------------------------

  // Each plate pair is reset, then settles toward the preamplifier output with
  // its polarity. Beside each held voltage the model keeps its derivative with
  // respect to the input, which refers the decision noise to the input.
  real  plate_a_mv = 0.0;
  real  plate_b_mv = 0.0;
  real  slope_a    = 0.0;
  real  slope_b    = 0.0;
  real  since_a    = 0.0;
  real  since_b    = 0.0;
  logic track_a    = 1'b0;
  logic track_b    = 1'b0;
  real  shared_mv  = 0.0;
  real  shared_slope = 0.0;

  // a value that settles toward target from time since_ns up to now
  function automatic real toward(input real value, input real target, input real since_ns);
    return target + (value - target) * $exp(-($realtime - since_ns) / tau_ns);
  endfunction

  task automatic advance_a();
    real sign;
    if (track_a && $realtime > since_a) begin
      sign       = pol_a ? -1.0 : 1.0;
      plate_a_mv = toward(plate_a_mv, sign * preamp_out_mv(), since_a);
      slope_a    = toward(slope_a,    sign * preamp_gain(),   since_a);
      since_a    = $realtime;
    end
  endtask

  task automatic advance_b();
    real sign;
    if (track_b && $realtime > since_b) begin
      sign       = pol_b ? -1.0 : 1.0;
      plate_b_mv = toward(plate_b_mv, sign * preamp_out_mv(), since_b);
      slope_b    = toward(slope_b,    sign * preamp_gain(),   since_b);
      since_b    = $realtime;
    end
  endtask

  // input moves: bring both plates up to date with the old input first
  always @(in_mv) begin
    advance_a();
    advance_b();
    input_mv = in_mv;
  end

  // --------------------------------------------------------------------------
  // StrongARM and SR latch
  // --------------------------------------------------------------------------

  // xorshift and Box-Muller, so every simulator draws the same noise

  function automatic real uniform();
    noise_state = noise_state ^ (noise_state << 13);
    noise_state = noise_state ^ (noise_state >> 17);
    noise_state = noise_state ^ (noise_state << 5);
    return (real'(noise_state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  real overdrive_mv;

  initial dec = 1'b0;

  // --------------------------------------------------------------------------
  // Phases
  // --------------------------------------------------------------------------

  // falling edge: strobe the shared pair, then reset the pair that tracks next
  always @(negedge clk) begin
    if (!loaded) $fatal(1, "dowchop_model: no parameters loaded");
    if (!noise_started) begin
      noise_state   = (noise_seed == 0) ? 32'd1 : noise_seed;
      noise_started = 1'b1;
    end
    if (req_a) begin
      overdrive_mv = shared_mv - latch_offset_mv;
      if (noise_uv > 0.0)
        overdrive_mv = overdrive_mv + shared_slope * noise_uv * 1.0e-3 * gaussian();
      dec <= #(delay_ns) (overdrive_mv > 0.0);
    end
    if (req_a) begin
      plate_a_mv = 0.0;
      slope_a    = 0.0;
      since_a    = $realtime + RESET_NS;
      track_a    = 1'b1;
    end
    if (req_b) begin
      plate_b_mv = 0.0;
      slope_b    = 0.0;
      since_b    = $realtime + RESET_NS;
      track_b    = 1'b1;
    end
  end

  // rising edge: tracks end; in the high half after pair B has tracked, the
  // two pairs share their charge
  always @(posedge clk) begin
    advance_a();
    advance_b();
    track_a = 1'b0;
    track_b = 1'b0;
    if (req_s) begin
      shared_mv    = share_a * plate_a_mv + (1.0 - share_a) * plate_b_mv;
      shared_slope = share_a * slope_a    + (1.0 - share_a) * slope_b;
      plate_a_mv   = shared_mv;
      plate_b_mv   = shared_mv;
    end
  end

endmodule
