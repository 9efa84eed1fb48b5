// ----------------------------------------------------------------------
// yield_tb.sv    trim yield over virtual channels on the model
// ----------------------------------------------------------------------
//
// The conversion from an offset in fC to one in mV is the nominal
// part's own slope between 9 and 11 fC, so that a drawn offset of X fC
// moves the threshold at code 64 by about X fC near the test charge.
// Statistics of the trimmed thresholds and codes are taken over the
// parts whose search finished.

`timescale 1ns / 1ps

module yield_tb #(
  parameter int CHANNELS      = 1000,
  parameter int SEED          = 1,
  parameter int GROUP         = 50,   // parts searched at once
  parameter int SEARCH_CYCLES = 1000 + 40 + 7 * 7 * 200 + 100  // wait, settle, 49 slots, margin
);

  // sequencer defaults, 20 MHz clock
  localparam int  VOTES         = 7;
  localparam int  STROBE_CYCLES = 20;
  localparam int  PERIOD_CYCLES = 200;
  localparam int  SETTLE_CYCLES = 40;
  localparam real CLOCK_NS      = 50.0;

  // test charge and window
  localparam real TEST_FC  = 10.0;
  localparam real LOWEST   = 8.0;
  localparam real HIGHEST  = 12.0;
  localparam real STRETCH  = 1.0;

  // bisection by the probe: 20 fC over 2^9 is 0.04 fC
  localparam int  HALVINGS         = 9;
  localparam int  NOMINAL_HALVINGS = 24;
  localparam real SETTLE_NS        = 2000.0;

  // ----------------------------------------------------------------------
  // Seeds
  // ----------------------------------------------------------------------

  `include "part_seed.svh"

  // ----------------------------------------------------------------------
  // Mismatch file
  // ----------------------------------------------------------------------

  real offset_sigma_fc, step_sigma_pct, injection_sigma_pct;
  int  mismatch_samples;

  task automatic load_mismatch;
    reg [8*256-1:0] path, line;
    reg [8*64-1:0]  key;
    int    file, count;
    real   value;
    int    seen [4];
    if (!$value$plusargs("mismatch=%s", path)) $fatal(1, "yield_tb: no +mismatch=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "yield_tb: cannot open %0s", path);
    seen  = '{0, 0, 0, 0};
    while ($fgets(line, file) > 0) begin
      key   = "";
      count = $sscanf(line, "%s %f", key, value);
      if (count <= 0 || key == "#" || key == "") continue;
      if (count != 2) $fatal(1, "yield_tb: cannot read the line of %0s in %0s", key, path);
      case (key)
        "offset_sigma_fc":     begin offset_sigma_fc     = value; seen[0]++; end
        "step_sigma_pct":      begin step_sigma_pct      = value; seen[1]++; end
        "injection_sigma_pct": begin injection_sigma_pct = value; seen[2]++; end
        "samples":             begin mismatch_samples    = int'(value); seen[3]++; end
        default: $fatal(1, "yield_tb: unknown figure %0s in %0s", key, path);
      endcase
    end
    $fclose(file);
    foreach (seen[i])
      if (seen[i] != 1) $fatal(1, "yield_tb: %0s must give each of its four figures once", path);
    if (offset_sigma_fc <= 0.0 || step_sigma_pct < 0.0 || injection_sigma_pct < 0.0 || mismatch_samples < 3)
      $fatal(1, "yield_tb: %0s holds a sigma out of range or fewer than 3 samples", path);
  endtask

  // ----------------------------------------------------------------------
  // Nominal part, noise off, for the mV per fC
  // ----------------------------------------------------------------------

  model_probe probe ();

  // Slope from code 64 and 0.5 mV below it, then again across 9 to
  // 11 fC about the offset that puts the threshold at 10 fC.
  real nominal_fc_code64, mv_per_fc;

  task automatic measure_slope;
    real below_fc, centre_mv, lower_fc, upper_fc, span_mv;
    probe.threshold(7'd64, 0.0, 1.0, NOMINAL_HALVINGS, nominal_fc_code64);
    probe.threshold(7'd64, -0.5, 1.0, NOMINAL_HALVINGS, below_fc);
    if (below_fc <= 0.0)
      $fatal(1, "yield_tb: the nominal part fires with no charge 0.5 mV below code 64");
    if (nominal_fc_code64 - below_fc <= 0.0)
      $fatal(1, "yield_tb: the nominal threshold does not rise with the offset");
    mv_per_fc = 0.5 / (nominal_fc_code64 - below_fc);
    centre_mv = (TEST_FC - nominal_fc_code64) * mv_per_fc;
    span_mv   = 1.0 * mv_per_fc;
    probe.threshold(7'd64, centre_mv - span_mv, 1.0, NOMINAL_HALVINGS, lower_fc);
    probe.threshold(7'd64, centre_mv + span_mv, 1.0, NOMINAL_HALVINGS, upper_fc);
    if (upper_fc - lower_fc <= 0.0)
      $fatal(1, "yield_tb: the nominal threshold does not rise with the offset near %.1f fC", TEST_FC);
    mv_per_fc = 2.0 * span_mv / (upper_fc - lower_fc);
    $display("nominal_code64_fc = %.4f", nominal_fc_code64);
    $display("nominal_lower_fc = %.4f", lower_fc);
    $display("nominal_upper_fc = %.4f", upper_fc);
    $display("mv_per_fc = %.6f", mv_per_fc);
  endtask

  // ----------------------------------------------------------------------
  // Parts, each a model and its sequencer
  // ----------------------------------------------------------------------

  // Icarus keeps pending instants in a list that every wait walks from
  // its front, and parts that fire step on instants of their own, so the
  // cost of parts searched together grows with the square of their
  // number. Groups of GROUP parts are searched one after another
  // instead, each on its own gated clock.
  localparam int GROUPS = (CHANNELS + GROUP - 1) / GROUP;

  logic clk      = 1'b0;
  logic clock_on = 1'b0;
  logic start    = 1'b0;
  logic group_on [GROUPS];

  initial forever begin
    wait (clock_on);
    #(CLOCK_NS / 2.0) clk = ~clk;
  end

  for (genvar group = 0; group < GROUPS; group++) begin : gate
    logic clock;
    assign clock = clk & group_on[group];
  end

  // Icarus offers a change of one array word to every port that reads
  // the array, so the nets between a model and its sequencer stay inside
  // the part, and the arrays carry only what the bench sets or reads.
  real        part_offset_fc [CHANNELS];
  real        part_offset_mv [CHANNELS];
  real        part_scale     [CHANNELS];
  real        part_inject_fc [CHANNELS];
  logic [6:0] part_trim      [CHANNELS];
  logic       part_reset_n   [CHANNELS];
  logic [6:0] part_code      [CHANNELS];
  logic [6:0] part_result    [CHANNELS];
  logic       part_busy      [CHANNELS];
  logic       part_done      [CHANNELS];

  for (genvar index = 0; index < CHANNELS; index++) begin : part
    logic       level, hit, strobe, busy, done, half;
    logic [6:0] code, result;

    channel_model #(.SEED(part_seed(SEED, index, 1))) model (
      .particle    (1'b0),
      .particle_fc (0.0),
      .strobe      (strobe),
      .inject_fc   (part_inject_fc[index]),
      .code        (code),
      .half        (half),
      .offset_mv   (part_offset_mv[index]),
      .step_scale  (part_scale[index]),
      .noise_on    (1'b1),
      .level       (level),
      .hit         (hit)
    );

    sequencer #(
      .VOTES         (VOTES),
      .STROBE_CYCLES (STROBE_CYCLES),
      .PERIOD_CYCLES (PERIOD_CYCLES),
      .SETTLE_CYCLES (SETTLE_CYCLES)
    ) trimmer (
      .clk    (gate[index / GROUP].clock),
      .rst_n  (part_reset_n[index]),
      .start  (start),
      .level  (level),
      .hit    (hit),
      .trim   (part_trim[index]),
      .code   (code),
      .strobe (strobe),
      .busy   (busy),
      .done   (done),
      .result (result),
      .half   (half)
    );

    assign part_code[index]   = code;
    assign part_result[index] = result;
    assign part_busy[index]   = busy;
    assign part_done[index]   = done;
  end

  // ----------------------------------------------------------------------
  // Draws, search and bisection
  // ----------------------------------------------------------------------

  task automatic draw_parts;
    int seed;
    for (int i = 0; i < CHANNELS; i++) begin
      seed = part_seed(SEED, i, 0);
      part_offset_fc[i] = offset_sigma_fc * $dist_normal(seed, 0, 1000000) / 1.0e6;
      part_offset_mv[i] = part_offset_fc[i] * mv_per_fc;
      part_scale[i]     = 1.0 + 0.01 * step_sigma_pct * $dist_normal(seed, 0, 1000000) / 1.0e6;
      part_inject_fc[i] = TEST_FC * (1.0 + 0.01 * injection_sigma_pct * $dist_normal(seed, 0, 1000000) / 1.0e6);
      part_trim[i]      = 7'd64;
      part_reset_n[i]   = 1'b0;
    end
    foreach (group_on[g]) group_on[g] = 1'b0;
  endtask

  bit finished [CHANNELS];

  task automatic search(input int group, input int first, input int last);
    #(SETTLE_NS);
    clock_on = 1'b1;
    @(negedge clk);
    group_on[group] = 1'b1;
    repeat (4) @(negedge clk);
    for (int i = first; i <= last; i++) part_reset_n[i] = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    repeat (SEARCH_CYCLES) @(negedge clk);

    // the tester writes each result to the trim pins; a part still
    // busy keeps its trial code and is held in reset
    for (int i = first; i <= last; i++) begin
      finished[i] = part_done[i] === 1'b1 && part_busy[i] === 1'b0;
      if (finished[i]) begin
        part_trim[i] = part_result[i];
      end else begin
        part_trim[i]    = part_code[i];
        part_reset_n[i] = 1'b0;
      end
    end
    repeat (4) @(negedge clk);
    group_on[group] = 1'b0;
    clock_on = 1'b0;
  endtask

  // each part's threshold at its trimmed code, noise off, by the probe
  real part_threshold_fc [CHANNELS];

  // Icarus drops a hierarchical task's output into an array word, so the
  // result goes through a scalar.
  task automatic bisect(input int first, input int last);
    real charge_fc;
    for (int i = first; i <= last; i++) begin
      probe.threshold(part_trim[i], part_offset_mv[i], part_scale[i], HALVINGS, charge_fc);
      part_threshold_fc[i] = charge_fc;
    end
  endtask

  // ----------------------------------------------------------------------
  // Figures
  // ----------------------------------------------------------------------

  task automatic report;
    int    failures, unfinished, searched, code_min, code_max, outside_stretch;
    real   threshold, sum, square, low, high, mean, variance, drawn_sum, drawn_square;
    bit    failing;
    string outcome;
    failures        = 0;
    outside_stretch = 0;
    unfinished      = 0;
    searched        = 0;
    code_min        = 127;
    code_max        = 0;
    sum             = 0.0;
    square          = 0.0;
    low             = 1.0e30;
    high            = 0.0;
    drawn_sum       = 0.0;
    drawn_square    = 0.0;
    for (int i = 0; i < CHANNELS; i++) begin
      threshold = part_threshold_fc[i];
      drawn_sum    += part_offset_fc[i];
      drawn_square += part_offset_fc[i] * part_offset_fc[i];
      if (finished[i]) begin
        searched++;
        sum    += threshold;
        square += threshold * threshold;
        if (threshold < low)  low  = threshold;
        if (threshold > high) high = threshold;
        if (int'(part_trim[i]) < code_min) code_min = int'(part_trim[i]);
        if (int'(part_trim[i]) > code_max) code_max = int'(part_trim[i]);
        if (threshold < TEST_FC - STRETCH || threshold > TEST_FC + STRETCH) outside_stretch++;
      end else begin
        unfinished++;
      end
      failing = !finished[i] || threshold < LOWEST || threshold > HIGHEST;
      if (failing) begin
        failures++;
        outcome = finished[i] ? "failed" : "unfinished";
        $display("part %0d %s: offset_fc %.4f, code %0d, threshold_fc %.4f",
                 i, outcome, part_offset_fc[i], int'(part_trim[i]), threshold);
      end
    end
    mean = searched > 0 ? sum / searched : 0.0;
    if (CHANNELS >= 2)
      $display("drawn_offset_sigma_fc = %.4f",
               $sqrt((drawn_square - drawn_sum * drawn_sum / CHANNELS) / (CHANNELS - 1)));
    $display("channels = %0d", CHANNELS);
    $display("finished = %0d", searched);
    $display("yield_pct = %.2f", 100.0 * (CHANNELS - failures) / CHANNELS);
    if (searched >= 2) begin
      $display("code_min = %0d", code_min);
      $display("code_max = %0d", code_max);
      $display("trimmed_min_fc = %.4f", low);
      $display("trimmed_max_fc = %.4f", high);
      $display("trimmed_mean_fc = %.4f", mean);
      variance = (square - sum * mean) / (searched - 1);
      $display("trimmed_sigma_fc = %.4f", $sqrt(variance > 0.0 ? variance : 0.0));
    end
    $display("stretch_failures = %0d", outside_stretch);
    $display("unfinished = %0d", unfinished);
    $display("failures = %0d", failures);
  endtask

  int first, last;

  initial begin
    load_mismatch();
    wait (probe.model.loaded === 1);
    $display("offset_sigma_fc = %.4f", offset_sigma_fc);
    $display("step_sigma_pct = %.4f", step_sigma_pct);
    $display("injection_sigma_pct = %.4f", injection_sigma_pct);
    $display("mismatch_samples = %0d", mismatch_samples);
    measure_slope();
    draw_parts();
    for (int group = 0; group < GROUPS; group++) begin
      first = group * GROUP;
      last  = first + GROUP - 1 < CHANNELS ? first + GROUP - 1 : CHANNELS - 1;
      search(group, first, last);
      bisect(first, last);
    end
    report();
    $finish;
  end

endmodule
