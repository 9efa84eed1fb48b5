// ----------------------------------------------------------------------
// vote_tb.sv    majority vote near the threshold, on the model (R29)
// ----------------------------------------------------------------------
//
// Each virtual channel's threshold at its true code, as the search sees
// it (half high), lies within one noise sigma of the test charge. A
// noiseless part gives the offset that puts code 64's search threshold
// at the test charge, and the mV per fC there, both from injections
// judged as the sequencer's votes; each channel is then moved by whole
// steps to its true code and by x noise sigmas, x spread evenly over -1
// to 1. Each channel is searched with noise off and one vote (its
// noiseless decisions), then with noise on, with seven votes and with
// one. The noiseless part fires at a trial code exactly when the code is
// at or below its noiseless result, so a bit is decided wrongly when the
// search keeps it against that rule, or drops it. Trimmed thresholds are
// bisected by the probe at the trimmed code with half low, noise off.

`timescale 1ns / 1ps

module vote_tb #(
  parameter int CHANNELS = 64,
  parameter int SEED     = 29,
  parameter int GROUP    = 16    // channels searched at once
);

  // sequencer defaults, 20 MHz clock
  localparam int  STROBE_CYCLES = 20;
  localparam int  PERIOD_CYCLES = 200;
  localparam int  SETTLE_CYCLES = 40;
  localparam int  SETTLE_LIMIT  = 1000;
  localparam real CLOCK_NS      = 50.0;
  localparam real STROBE_NS     = STROBE_CYCLES * CLOCK_NS;
  localparam real PERIOD_NS     = PERIOD_CYCLES * CLOCK_NS;

  // wait, settle, the slots of seven bits, margin
  localparam int  SEARCH_SINGLE = SETTLE_LIMIT + SETTLE_CYCLES + 7 * PERIOD_CYCLES + 100;
  localparam int  SEARCH_SEVEN  = SETTLE_LIMIT + SETTLE_CYCLES + 49 * PERIOD_CYCLES + 100;

  // test charge, true codes, bisections
  localparam real TEST_FC      = 10.0;
  localparam int  FIRST_CODE   = 40;
  localparam int  LAST_CODE    = 100;
  localparam real OFFSET_MAX   = 40.0;   // mV either side, offset bisection
  localparam int  OFFSET_STEPS = 22;
  localparam int  HALVINGS     = 9;      // trimmed thresholds, 0.04 fC

  localparam real ELECTRON_FC  = 1.602177e-4;

  // ----------------------------------------------------------------------
  // Seeds, as in the yield bench
  // ----------------------------------------------------------------------

  `include "part_seed.svh"

  // ----------------------------------------------------------------------
  // Noiseless part for the offsets, with injections and half high
  // ----------------------------------------------------------------------

  model_probe probe ();

  logic reference_strobe    = 1'b0;
  real  reference_fc        = 0.0;
  real  reference_offset_mv = 0.0;
  logic reference_level, reference_hit;

  channel_model #(.SEED(1)) reference (
    .particle    (1'b0),
    .particle_fc (0.0),
    .strobe      (reference_strobe),
    .inject_fc   (reference_fc),
    .code        (7'd64),
    .half        (1'b1),
    .offset_mv   (reference_offset_mv),
    .step_scale  (1.0),
    .noise_on    (1'b0),
    .level       (reference_level),
    .hit         (reference_hit)
  );

  // one injection judged as the sequencer's vote: level high before the
  // strobe, or a hit while it is high
  task automatic reference_vote(input real charge_fc, output bit fired);
    bit      seen;
    realtime rise;
    reference_fc     = charge_fc;
    #(SETTLE_CYCLES * CLOCK_NS);
    fired            = reference_level;
    seen             = 1'b0;
    rise             = $realtime;
    reference_strobe = 1'b1;
    fork
      #(STROBE_NS);
      @(posedge reference_hit) seen = 1'b1;
    join_any
    disable fork;
    #(rise + STROBE_NS - $realtime);
    reference_strobe = 1'b0;
    #(PERIOD_NS - STROBE_NS);
    fired = fired | seen;
  endtask

  // offset at which code 64's search threshold is charge_fc
  task automatic crossing(input real charge_fc, output real offset_mv);
    real low, high;
    bit  fired;
    low  = -OFFSET_MAX;
    high = OFFSET_MAX;
    repeat (OFFSET_STEPS) begin
      reference_offset_mv = 0.5 * (low + high);
      reference_vote(charge_fc, fired);
      if (fired) low  = reference_offset_mv;
      else       high = reference_offset_mv;
    end
    offset_mv = 0.5 * (low + high);
  endtask

  // ----------------------------------------------------------------------
  // Channels, each with a one-vote and a seven-vote sequencer
  // ----------------------------------------------------------------------

  logic clk          = 1'b0;
  logic clock_on     = 1'b0;
  logic rst_n        = 1'b1;
  logic start_single = 1'b0;
  logic start_seven  = 1'b0;
  logic noise_on     = 1'b0;

  initial forever begin
    wait (clock_on);
    #(CLOCK_NS / 2.0) clk = ~clk;
  end

  // Icarus walks its pending events from the front of one list, so
  // channels are searched in groups of GROUP, as in the yield bench. Each
  // kind of sequencer of a group is clocked only while it searches; the
  // gates are set and cleared while clk is low.
  localparam int GROUPS = (CHANNELS + GROUP - 1) / GROUP;

  logic single_on = 1'b0;
  logic seven_on  = 1'b0;
  logic group_on [GROUPS];

  for (genvar group = 0; group < GROUPS; group++) begin : gate
    logic single_clock, seven_clock;
    assign single_clock = clk & single_on & group_on[group];
    assign seven_clock  = clk & seven_on & group_on[group];
  end

  real        part_offset_mv [CHANNELS];
  int         part_true      [CHANNELS];
  real        part_sigmas    [CHANNELS];
  logic [6:0] single_result  [CHANNELS];
  logic [6:0] seven_result   [CHANNELS];
  logic       single_done    [CHANNELS];
  logic       seven_done     [CHANNELS];

  for (genvar index = 0; index < CHANNELS; index++) begin : part
    logic       level1, hit1, strobe1, busy1, done1, half1;
    logic       level7, hit7, strobe7, busy7, done7, half7;
    logic [6:0] code1, result1, code7, result7;

    channel_model #(.SEED(part_seed(SEED, index, 1))) single_model (
      .particle    (1'b0),
      .particle_fc (0.0),
      .strobe      (strobe1),
      .inject_fc   (TEST_FC),
      .code        (code1),
      .half        (half1),
      .offset_mv   (part_offset_mv[index]),
      .step_scale  (1.0),
      .noise_on    (noise_on),
      .level       (level1),
      .hit         (hit1)
    );

    sequencer #(.VOTES(1)) single (
      .clk    (gate[index / GROUP].single_clock),
      .rst_n  (rst_n),
      .start  (start_single),
      .level  (level1),
      .hit    (hit1),
      .trim   (7'd64),
      .code   (code1),
      .strobe (strobe1),
      .busy   (busy1),
      .done   (done1),
      .result (result1),
      .half   (half1)
    );

    channel_model #(.SEED(part_seed(SEED, index, 7))) seven_model (
      .particle    (1'b0),
      .particle_fc (0.0),
      .strobe      (strobe7),
      .inject_fc   (TEST_FC),
      .code        (code7),
      .half        (half7),
      .offset_mv   (part_offset_mv[index]),
      .step_scale  (1.0),
      .noise_on    (noise_on),
      .level       (level7),
      .hit         (hit7)
    );

    sequencer #(.VOTES(7)) seven (
      .clk    (gate[index / GROUP].seven_clock),
      .rst_n  (rst_n),
      .start  (start_seven),
      .level  (level7),
      .hit    (hit7),
      .trim   (7'd64),
      .code   (code7),
      .strobe (strobe7),
      .busy   (busy7),
      .done   (done7),
      .result (result7),
      .half   (half7)
    );

    assign single_result[index] = result1;
    assign seven_result[index]  = result7;
    assign single_done[index]   = done1 & ~busy1;
    assign seven_done[index]    = done7 & ~busy7;
  end

  // ----------------------------------------------------------------------
  // Searches, decisions and thresholds
  // ----------------------------------------------------------------------

  // one group's one-vote searches, seven-vote ones, or both at once
  task automatic run_search(input int group, input bit single, input bit seven);
    clock_on = 1'b1;
    @(negedge clk);
    foreach (group_on[g]) group_on[g] = g == group;
    single_on = single;
    seven_on  = seven;
    repeat (4) @(negedge clk);
    start_single = single;
    start_seven  = seven;
    repeat (4) @(negedge clk);
    start_single = 1'b0;
    start_seven  = 1'b0;
    repeat (SEARCH_SINGLE) @(negedge clk);
    single_on = 1'b0;
    if (seven) repeat (SEARCH_SEVEN - SEARCH_SINGLE) @(negedge clk);
    seven_on = 1'b0;
    clock_on = 1'b0;
  endtask

  // bits of a search result decided against the noiseless part
  function automatic int wrong_bits(input logic [6:0] found, input logic [6:0] noiseless);
    int         count;
    logic [6:0] trial;
    count = 0;
    for (int b = 6; b >= 0; b--) begin
      trial    = 7'((found >> (b + 1)) << (b + 1));
      trial[b] = 1'b1;
      if (found[b] != (trial <= noiseless)) count++;
    end
    return count;
  endfunction

  // the probe's threshold of a channel at a code, half low, noise off
  task automatic trimmed(input int index, input logic [6:0] value, output real charge_fc);
    probe.threshold(value, part_offset_mv[index], 1.0, HALVINGS, charge_fc);
  endtask

  // trimmed thresholds of the noiseless, one-vote and seven-vote searches
  localparam int NOISELESS = 0;
  localparam int SINGLE    = 1;
  localparam int SEVEN     = 2;

  real trimmed_fc [3 * CHANNELS];

  task automatic spread(input string name, input int kind);
    real sum, square, low, high, mean, variance, value;
    sum    = 0.0;
    square = 0.0;
    low    = 1.0e30;
    high   = -1.0e30;
    for (int i = 0; i < CHANNELS; i++) begin
      value   = trimmed_fc[kind * CHANNELS + i];
      sum    += value;
      square += value * value;
      if (value < low)  low  = value;
      if (value > high) high = value;
    end
    mean     = sum / CHANNELS;
    variance = (square - sum * mean) / (CHANNELS - 1);
    $display("%s_trimmed_sigma_fc = %.4f", name, $sqrt(variance > 0.0 ? variance : 0.0));
    $display("%s_trimmed_mean_fc = %.4f", name, mean);
    $display("%s_trimmed_min_fc = %.4f", name, low);
    $display("%s_trimmed_max_fc = %.4f", name, high);
  endtask

  // ----------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------

  real        centre_mv, lower_mv, upper_mv, mv_per_fc, noise_fc, step_mv;
  logic [6:0] noiseless [CHANNELS];
  int         unfinished, misplaced, single_wrong, seven_wrong, single_channels, seven_channels;
  real        charge_fc;

  initial begin
    wait (probe.model.loaded === 1 && reference.loaded === 1);
    // the sequencers' clocks are off: reset by its edge
    rst_n = 1'b0;

    // offsets from the noiseless part
    crossing(TEST_FC, centre_mv);
    crossing(TEST_FC - 1.0, lower_mv);
    crossing(TEST_FC + 1.0, upper_mv);
    mv_per_fc = 0.5 * (upper_mv - lower_mv);
    if (mv_per_fc <= 0.0) $fatal(1, "vote_tb: the search threshold does not rise with the offset");
    noise_fc = probe.model.enc_e * ELECTRON_FC;
    step_mv  = probe.model.dac_step_v * 1e3;
    for (int i = 0; i < CHANNELS; i++) begin
      part_true[i]      = FIRST_CODE + (i * 37) % (LAST_CODE - FIRST_CODE + 1);
      part_sigmas[i]    = -1.0 + (2.0 * i + 1.0) / CHANNELS;
      part_offset_mv[i] = centre_mv - step_mv * (part_true[i] - 64)
                          + part_sigmas[i] * noise_fc * mv_per_fc;
    end
    $display("channels = %0d", CHANNELS);
    $display("seed = %0d", SEED);
    $display("noise_sigma_fc = %.4f", noise_fc);
    $display("mv_per_fc = %.6f", mv_per_fc);
    $display("centre_offset_mv = %.4f", centre_mv);

    // each group: noiseless decisions, then noise with one vote and with
    // seven
    #(PERIOD_NS);
    rst_n      = 1'b1;
    unfinished = 0;
    misplaced  = 0;
    for (int group = 0; group < GROUPS; group++) begin
      noise_on = 1'b0;
      run_search(group, 1'b1, 1'b0);
      for (int i = group * GROUP; i < CHANNELS && i < (group + 1) * GROUP; i++) begin
        if (single_done[i] !== 1'b1) unfinished++;
        noiseless[i] = single_result[i];
        // x below 0 keeps the true code, above 0 the one under it
        if (int'(noiseless[i]) != part_true[i] && int'(noiseless[i]) != part_true[i] - 1) misplaced++;
      end
      noise_on = 1'b1;
      run_search(group, 1'b1, 1'b1);
    end

    single_wrong    = 0;
    seven_wrong     = 0;
    single_channels = 0;
    seven_channels  = 0;
    for (int i = 0; i < CHANNELS; i++) begin
      if (single_done[i] !== 1'b1 || seven_done[i] !== 1'b1) unfinished++;
      single_wrong += wrong_bits(single_result[i], noiseless[i]);
      seven_wrong  += wrong_bits(seven_result[i], noiseless[i]);
      if (single_result[i] != noiseless[i]) single_channels++;
      if (seven_result[i] != noiseless[i])  seven_channels++;
      // Icarus drops a hierarchical task's output into an array word, so
      // each threshold goes through a scalar; a code bisected once serves
      // every search that kept it
      trimmed(i, noiseless[i], charge_fc);
      trimmed_fc[NOISELESS * CHANNELS + i] = charge_fc;
      if (single_result[i] != noiseless[i]) trimmed(i, single_result[i], charge_fc);
      trimmed_fc[SINGLE * CHANNELS + i] = charge_fc;
      if (seven_result[i] == noiseless[i]) charge_fc = trimmed_fc[NOISELESS * CHANNELS + i];
      else if (seven_result[i] != single_result[i]) trimmed(i, seven_result[i], charge_fc);
      trimmed_fc[SEVEN * CHANNELS + i] = charge_fc;
    end

    spread("noiseless", NOISELESS);
    $display("votes7_wrong_bits = %0d", seven_wrong);
    $display("votes7_wrong_channels = %0d", seven_channels);
    spread("votes7", SEVEN);
    $display("votes1_wrong_bits = %0d", single_wrong);
    $display("votes1_wrong_channels = %0d", single_channels);
    spread("votes1", SINGLE);
    $display("misplaced = %0d", misplaced);
    $display("unfinished = %0d", unfinished);
    if (unfinished != 0 || misplaced != 0)
      $fatal(1, "vote_tb: %0d searches unfinished, %0d channels not at their true code", unfinished,
             misplaced);
    $finish;
  end

endmodule
