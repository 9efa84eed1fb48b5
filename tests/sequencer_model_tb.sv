// ----------------------------------------------------------------------
// sequencer_model_tb.sv    trim search around the channel model
// ----------------------------------------------------------------------
//
// Each search starts on a channel that is still settling: level is held
// high for HOLD_NS after the start pulse, and the search must wait for
// a slot of level low before its first strobe. The true code is the one
// whose threshold, with the DAC half a step low as in the search, lies
// just below the test charge.

`timescale 1ns / 1ps

module sequencer_model_tb;

  // sequencer defaults
  localparam int  VOTES         = 7;
  localparam int  STROBE_CYCLES = 20;
  localparam int  PERIOD_CYCLES = 200;
  localparam int  SETTLE_CYCLES = 40;
  localparam real CLOCK_NS      = 50.0;
  localparam real STROBE_NS     = STROBE_CYCLES * CLOCK_NS;
  localparam real PERIOD_NS     = PERIOD_CYCLES * CLOCK_NS;
  localparam int  STROBES       = 7 * VOTES;
  localparam int  SETTLE_LIMIT  = 1000;
  localparam int  SEARCH_LIMIT  = SETTLE_LIMIT + SETTLE_CYCLES + STROBES * PERIOD_CYCLES + 100;
  localparam int  HOLD_CYCLES   = 400;

  // level held high after start for 3.6 slots: without the wait, four of
  // the seven votes of bit 6 would fire
  localparam real HOLD_NS       = 3.6 * PERIOD_NS + 17.0;

  // test charge and calibration
  localparam real TEST_FC       = 10.0;
  localparam real CHARGE_MAX_FC = 40.0;
  localparam int  CHARGE_STEPS  = 13;
  localparam real OFFSET_MAX_MV = 40.0;
  localparam int  OFFSET_STEPS  = 17;
  localparam real MIDDLE_ERROR  = 0.02;
  localparam real LEAST_GAP_FC  = 0.2;

  // whole run, calibration included
  localparam int  CYCLE_LIMIT   = 4_000_000;
  localparam int  PART_SEED     = 7;

  // --------------------------------------------------------------------
  // sequencer and the part in its loop
  // --------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [6:0] trim  = 7'd21;
  logic       level, hit, part_level;
  logic       level_hold = 1'b0;
  logic [6:0] code, result;
  logic       strobe, busy, done, half;
  real        part_offset_mv = 0.0;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  sequencer dut (.*);

  // the channel's level, or high while it settles after power-up
  assign level = part_level | level_hold;

  // A part whose threshold at code 64 lies below the baseline keeps
  // level high after the hold, and its wait runs to the limit.
  logic high_after_hold = 1'b0;
  always @(negedge level_hold) high_after_hold = part_level;

  channel_model #(.SEED(PART_SEED)) part (
    .particle    (1'b0),
    .particle_fc (0.0),
    .strobe      (strobe),
    .inject_fc   (TEST_FC),
    .code        (code),
    .half        (half),
    .offset_mv   (part_offset_mv),
    .step_scale  (1.0),
    .noise_on    (1'b1),
    .level       (part_level),
    .hit         (hit)
  );

  // --------------------------------------------------------------------
  // noiseless copy of the part, for its thresholds
  // --------------------------------------------------------------------

  logic       reference_strobe    = 1'b0;
  real        reference_fc        = 0.0;
  logic [6:0] reference_code      = 7'd0;
  logic       reference_half      = 1'b1;   // thresholds as the search sees them
  real        reference_offset_mv = 0.0;
  logic       reference_level, reference_hit;

  channel_model #(.SEED(1)) reference (
    .particle    (1'b0),
    .particle_fc (0.0),
    .strobe      (reference_strobe),
    .inject_fc   (reference_fc),
    .code        (reference_code),
    .half        (reference_half),
    .offset_mv   (reference_offset_mv),
    .step_scale  (1.0),
    .noise_on    (1'b0),
    .level       (reference_level),
    .hit         (reference_hit)
  );

  // one injection, timed and judged as the sequencer's vote: level high
  // before the strobe, or a hit while it is high
  task automatic reference_vote(input real charge_fc, output bit fired);
    bit      seen;
    realtime rise;
    reference_fc     = charge_fc;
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

  task automatic reference_set(input int value, input real offset_mv);
    reference_offset_mv = offset_mv;
    reference_code      = 7'(value);
    #(SETTLE_CYCLES * CLOCK_NS);
  endtask

  task automatic reference_threshold(input int value, input real offset_mv, output real threshold_fc);
    real low, high, middle;
    bit  fired;
    reference_set(value, offset_mv);
    reference_vote(0.0, fired);
    if (fired) begin
      threshold_fc = 0.0;
      return;
    end
    reference_vote(CHARGE_MAX_FC, fired);
    if (!fired) begin
      threshold_fc = CHARGE_MAX_FC;
      return;
    end
    low  = 0.0;
    high = CHARGE_MAX_FC;
    repeat (CHARGE_STEPS) begin
      middle = 0.5 * (low + high);
      reference_vote(middle, fired);
      if (fired) high = middle;
      else       low  = middle;
    end
    threshold_fc = 0.5 * (low + high);
  endtask

  // Code 127 has no next code: its next threshold is extrapolated by
  // the step from code 126.
  task automatic reference_pair(input int true_code, input real offset_mv,
                                output real lower_fc, output real upper_fc);
    real below_fc;
    if (true_code < 127) begin
      reference_threshold(true_code, offset_mv, lower_fc);
      reference_threshold(true_code + 1, offset_mv, upper_fc);
    end else begin
      reference_threshold(126, offset_mv, below_fc);
      reference_threshold(127, offset_mv, lower_fc);
      upper_fc = 2.0 * lower_fc - below_fc;
    end
  endtask

  // offset at which a code's threshold is the test charge; the threshold
  // rises with the offset
  task automatic reference_crossing(input int value, output real offset_mv);
    real low, high;
    bit  fired;
    low  = -OFFSET_MAX_MV;
    high = OFFSET_MAX_MV;
    repeat (OFFSET_STEPS) begin
      offset_mv = 0.5 * (low + high);
      reference_set(value, offset_mv);
      reference_vote(TEST_FC, fired);
      if (fired) low  = offset_mv;
      else       high = offset_mv;
    end
    offset_mv = 0.5 * (low + high);
  endtask

  // Offset that puts the test charge midway between the true code's
  // threshold and the next one: midway between the offsets at which
  // each threshold is the test charge, then one secant step on the
  // thresholds measured there.
  task automatic calibrate(input int true_code, output real offset_mv,
                           output real lower_fc, output real upper_fc, output bit ok);
    real lower_mv, upper_mv, below_mv, error_fc, slope;
    reference_crossing(true_code, lower_mv);
    if (true_code < 127) begin
      reference_crossing(true_code + 1, upper_mv);
    end else begin
      reference_crossing(126, below_mv);
      upper_mv = 2.0 * lower_mv - below_mv;
    end
    offset_mv = 0.5 * (lower_mv + upper_mv);
    reference_pair(true_code, offset_mv, lower_fc, upper_fc);
    ok = lower_mv - upper_mv > 0.0 && upper_fc - lower_fc > LEAST_GAP_FC;
    if (ok) begin
      slope     = (upper_fc - lower_fc) / (lower_mv - upper_mv);
      error_fc  = 0.5 * (lower_fc + upper_fc) - TEST_FC;
      offset_mv = offset_mv - error_fc / slope;
      reference_pair(true_code, offset_mv, lower_fc, upper_fc);
    end
    error_fc = 0.5 * (lower_fc + upper_fc) - TEST_FC;
    ok = ok && lower_fc < TEST_FC && upper_fc > TEST_FC && upper_fc - lower_fc > LEAST_GAP_FC
         && error_fc < MIDDLE_ERROR && error_fc > -MIDDLE_ERROR;
  endtask

  // --------------------------------------------------------------------
  // checks
  // --------------------------------------------------------------------

  int      failures     = 0;
  int      strobe_count = 0;
  realtime first_strobe = 0.0;

  always @(posedge strobe) begin
    if (strobe_count == 0) first_strobe = $realtime;
    strobe_count++;
  end


  // busy high and done low on every clock edge of a search, sampled
  // before the edge updates them
  bit searching   = 1'b0;
  int flag_errors = 0;

  always @(posedge clk)
    if (searching && (busy !== 1'b1 || done !== 1'b0)) flag_errors++;

  // half high on every clock edge of a search, and low while idle
  int half_errors = 0;

  always @(posedge clk)
    if (searching ? half !== 1'b1 : (busy === 1'b0 && half !== 1'b0)) half_errors++;

  // Votes judged from the ports by the sequencer's rule, against the
  // true code. Noise turns some of them, which the majority must outvote.
  int true_code_now = 0;
  int wrong_votes   = 0;

  always @(posedge strobe) begin : vote_watch
    logic [6:0] trial_code;
    bit         fired;
    trial_code = code;
    fired      = level;
    fork
      #(STROBE_NS + 2.0 * CLOCK_NS);
      @(posedge hit) fired = 1'b1;
    join_any
    disable fork;
    if (fired != (int'(trial_code) <= true_code_now)) wrong_votes++;
  end

  task automatic report(input string name, input bit ok, input string detail);
    if (!ok) failures++;
    $display("check %s: %s: %s", name, detail, ok ? "pass" : "FAIL");
  endtask

  // reduction xor is x when any bit is x or z
  function automatic bit outputs_known();
    return (^{code, strobe, busy, done, result, half}) !== 1'bx;
  endfunction

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  // waits for a strobe count, at most one search long
  task automatic wait_strobes(input int count, output bit reached);
    int cycles;
    cycles = 0;
    while (strobe_count < count && cycles < SEARCH_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    reached = strobe_count >= count;
  endtask

  // A start pulse of one cycle; busy must rise and done fall with it.
  // Level is held high from the start pulse for HOLD_NS.
  realtime begin_time;

  task automatic begin_search(input int true_code, output bit started);
    strobe_count  = 0;
    flag_errors   = 0;
    half_errors   = 0;
    wrong_votes   = 0;
    true_code_now = true_code;
    @(negedge clk) start = 1'b1;
    level_hold = 1'b1;
    level_hold <= #(HOLD_NS) 1'b0;
    @(negedge clk) start = 1'b0;
    begin_time = $realtime;
    started    = busy === 1'b1 && done === 1'b0;
    searching  = 1'b1;
  endtask

  // Waits for done, at most one search long. Returns the cycles from the
  // start pulse to done.
  task automatic end_search(output bit flags_ok, output int cycles);
    cycles = 1;
    while (done !== 1'b1 && cycles < SEARCH_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    searching = 1'b0;
    flags_ok  = flag_errors == 0 && half_errors == 0 && done === 1'b1 && busy === 1'b0;
  endtask

  // result, done and busy after a search, and held while idle
  task automatic finish_search(input string name, input int true_code, input bit flags_ok,
                               input int cycles, input bit extra_ok);
    logic [6:0] found;
    bit         ok, held, waited;
    real        first_us, first_ns;
    string      wait_end;
    found    = result;
    // The first strobe comes SETTLE_CYCLES after a slot of level low
    // that follows the hold, or after the limit. busy rose half a cycle
    // after the start pulse.
    first_ns = first_strobe - (begin_time - 0.5 * CLOCK_NS);
    first_us = first_ns / 1000.0;
    if (high_after_hold) begin
      wait_end = "limit";
      waited   = first_ns == (SETTLE_LIMIT + SETTLE_CYCLES) * CLOCK_NS;
    end else begin
      wait_end = "slot of level low";
      first_ns = first_ns - (HOLD_NS - 0.5 * CLOCK_NS);
      waited   = first_ns >= PERIOD_NS + SETTLE_CYCLES * CLOCK_NS
                 && first_ns <= PERIOD_NS + (SETTLE_CYCLES + 3) * CLOCK_NS;
    end
    ok    = flags_ok && extra_ok && outputs_known() && found == 7'(true_code) && code == trim
            && strobe_count == STROBES && waited;
    wait_cycles(HOLD_CYCLES);
    held = done && !busy && !strobe && result == found && code == trim && strobe_count == STROBES;
    report(name, ok && held,
           $sformatf({"result %0d, done %b busy %b, %0d strobes, %0d cycles, %0d flag errors, ",
                      "%0d half errors, first strobe %.2f us after busy (%s), held %b, ",
                      "%0d votes turned by noise"},
                     found, done, busy, strobe_count, cycles, flag_errors, half_errors, first_us,
                     wait_end, held, wrong_votes));
  endtask

  // --------------------------------------------------------------------
  // cases
  // --------------------------------------------------------------------

  localparam int CASES = 10;

  int  true_codes    [CASES] = '{0, 47, 48, 56, 63, 64, 79, 80, 100, 127};
  real offsets_mv    [CASES];
  int  search_cycles [CASES];

  task automatic search_case(input int index);
    real offset_mv, lower_fc, upper_fc;
    bit  calibrated, started, flags_ok;
    int  true_code, cycles;
    true_code = true_codes[index];
    calibrate(true_code, offset_mv, lower_fc, upper_fc, calibrated);
    offsets_mv[index] = offset_mv;
    report($sformatf("calibration true=%0d", true_code), calibrated,
           $sformatf("offset %.4f mV, thresholds %.3f and %.3f fC", offset_mv, lower_fc, upper_fc));
    part_offset_mv = offset_mv;
    wait_cycles(PERIOD_CYCLES);
    begin_search(true_code, started);
    end_search(flags_ok, cycles);
    search_cycles[index] = cycles;
    finish_search($sformatf("search true=%0d", true_code), true_code, flags_ok, cycles, started);
  endtask

  // Start pulses while busy, one inside a strobe and one between, then
  // start held high over three slots: the search must run to the same
  // result in the same number of cycles.
  task automatic start_while_busy(input int index);
    bit started, flags_ok, third, fifth;
    int true_code, cycles;
    true_code      = true_codes[index];
    part_offset_mv = offsets_mv[index];
    wait_cycles(PERIOD_CYCLES);
    begin_search(true_code, started);
    wait_strobes(3, third);
    #500;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait_strobes(5, fifth);
    wait_cycles(100);
    @(negedge clk) start = 1'b1;
    wait_cycles(3 * PERIOD_CYCLES);
    @(negedge clk) start = 1'b0;
    end_search(flags_ok, cycles);
    cycles = int'(($realtime - begin_time) / CLOCK_NS) + 1;
    finish_search($sformatf("start while busy true=%0d", true_code), true_code, flags_ok, cycles,
                  started && third && fifth && cycles == search_cycles[index]);
  endtask

  // Reset inside a strobe, off the clock edges: every output returns to
  // its reset value at once and stays there; a new start then searches
  // afresh.
  task automatic reset_mid_search(input int index);
    bit started, flags_ok, fourth, in_strobe, at_once, held, idle;
    int true_code, cycles, strobes_at_reset;
    true_code      = true_codes[index];
    part_offset_mv = offsets_mv[index];
    wait_cycles(PERIOD_CYCLES);
    begin_search(true_code, started);
    wait_strobes(4, fourth);
    #613;
    in_strobe        = strobe === 1'b1 && busy === 1'b1;
    strobes_at_reset = strobe_count;
    searching        = 1'b0;
    rst_n            = 1'b0;
    #1;
    at_once = outputs_known() && !busy && !done && !strobe && result == 7'd0 && code == trim;
    wait_cycles(20);
    held = outputs_known() && !busy && !done && !strobe && result == 7'd0 && code == trim;
    rst_n = 1'b1;
    wait_cycles(2 * PERIOD_CYCLES);
    idle = !busy && !done && !strobe && code == trim && strobe_count == strobes_at_reset;
    report($sformatf("reset in mid-search true=%0d", true_code),
           started && fourth && in_strobe && at_once && held && idle,
           $sformatf("inside strobe 4 %b, at once %b, held %b, idle after release %b",
                     in_strobe, at_once, held, idle));
    begin_search(true_code, started);
    end_search(flags_ok, cycles);
    finish_search($sformatf("search after reset true=%0d", true_code), true_code, flags_ok, cycles,
                  started);
  endtask

  // --------------------------------------------------------------------
  // run
  // --------------------------------------------------------------------

  initial begin
    wait (part.loaded === 1 && reference.loaded === 1);
    wait_cycles(4);
    rst_n = 1'b1;
    wait_cycles(4);
    for (int index = 0; index < CASES; index++) search_case(index);
    start_while_busy(6);
    reset_mid_search(8);
    $display("failures = %0d", failures);
`ifdef __ICARUS__
    $finish_and_return(failures != 0);
`else
    if (failures != 0) $fatal(1);
    $finish;
`endif
  end

  // bound on the whole run
  initial begin
    repeat (CYCLE_LIMIT) @(posedge clk);
    report("cycle limit", 1'b0, $sformatf("run still going after %0d cycles", CYCLE_LIMIT));
    $display("failures = %0d", failures);
`ifdef __ICARUS__
    $finish_and_return(1);
`else
    $fatal(1);
`endif
  end

endmodule
