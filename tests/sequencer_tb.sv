// ----------------------------------------------------------------------
// sequencer_tb.sv    trim search against an ideal comparator
// ----------------------------------------------------------------------
//
// Two harnesses, one vote and seven votes per step, each with its own
// sequencer and ideal comparator. The comparator fires for trial codes
// at or below the true code: level already high below the baseline code,
// otherwise a hit pulse some hundreds of ns after the strobe's leading
// edge. With seven votes, three votes of every step are wrong. half must
// follow busy, and the search must wait after start until level has been
// low for a slot, or for the settle limit. Prints one line per check,
// then sequencer.unknown_outputs and, last, sequencer.failures; exits
// non-zero on any failure.

`timescale 1ns / 1ps

module sequencer_harness #(
  parameter int VOTES = 1,
  parameter int SEED  = 1
);

  // sequencer defaults
  localparam int    STROBE_CYCLES = 20;
  localparam int    PERIOD_CYCLES = 200;
  localparam int    SETTLE_CYCLES = 40;
  localparam int    SETTLE_LIMIT  = 1000;
  localparam real   CLOCK_NS      = 50.0;
  localparam real   STROBE_NS     = STROBE_CYCLES * CLOCK_NS;
  localparam real   PERIOD_NS     = PERIOD_CYCLES * CLOCK_NS;
  localparam int    SEARCH_LIMIT  = SETTLE_LIMIT + SETTLE_CYCLES + 7 * VOTES * PERIOD_CYCLES + 100;

  // wrong-vote modes
  localparam int    WRONG_NONE   = 0;  // every vote right
  localparam int    WRONG_EARLY  = 1;  // votes 1 to 3 of each step wrong
  localparam int    WRONG_RANDOM = 2;  // three random votes of 1 to 6 wrong

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [6:0] trim  = 7'd64;
  logic       level, hit;
  logic [6:0] code, result;
  logic       strobe, busy, done, half;

  int failures        = 0;
  int unknown_samples = 0;
  bit watching        = 1'b0;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  sequencer #(
    .VOTES         (VOTES),
    .STROBE_CYCLES (STROBE_CYCLES),
    .PERIOD_CYCLES (PERIOD_CYCLES),
    .SETTLE_CYCLES (SETTLE_CYCLES)
  ) dut (.*);

  // --------------------------------------------------------------------
  // random draws from a fixed seed
  // --------------------------------------------------------------------

  integer seed = SEED;

  function automatic int draw(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // --------------------------------------------------------------------
  // ideal comparator
  // --------------------------------------------------------------------

  int         true_code  = 0;
  int         baseline   = 0;
  int         wrong_mode = WRONG_NONE;
  logic [6:0] wrong_mask = 7'd0;
  int         vote       = 0;
  int         fixed_trim = -1;   // trim before the search, random when negative

  logic level_static    = 1'b0;  // threshold below the baseline
  logic level_injection = 1'b0;  // injection crosses the threshold
  logic level_dip       = 1'b0;  // wrong vote below the baseline
  logic level_hold      = 1'b0;  // channel not yet settled after power-up

  assign level = (level_static & ~level_dip) | level_injection | level_hold;

  function automatic logic [6:0] draw_mask();
    logic [6:0] mask;
    int         count, index;
    mask  = 7'd0;
    count = 0;
    if (VOTES > 1 && wrong_mode == WRONG_EARLY)
      mask = 7'b000_1110;
    else if (VOTES > 1 && wrong_mode == WRONG_RANDOM)
      while (count < 3) begin
        index = draw(1, 6);
        if (!mask[index]) begin
          mask[index] = 1'b1;
          count++;
        end
      end
    return mask;
  endfunction

  // new step: new wrong votes, level settles 300 ns after the code
  always @(code or posedge busy) begin
    vote       = 0;
    wrong_mask = draw_mask();
    level_static <= #300 (int'(code) < baseline);
  end

  // injection at the strobe's leading edge
  always @(posedge strobe) begin : injection
    int  this_vote, delay_ns, length_ns;
    bit  fire;
    this_vote = vote;
    vote++;
    fire = (int'(code) <= true_code);
    if (this_vote < 7 && wrong_mask[this_vote]) fire = !fire;
    // above the baseline a fire is a crossing some hundreds of ns later,
    // up to the end of the 1 us window
    if (int'(code) >= baseline && fire) begin
      delay_ns  = draw(150, 990);
      length_ns = draw(300, 900);
      level_injection <= #(delay_ns) 1'b1;
      level_injection <= #(delay_ns + length_ns) 1'b0;
    end
    // a stray crossing after the window must not count
    if (int'(code) >= baseline && !fire) begin
      delay_ns = draw(1200, 8000);
      level_injection <= #(delay_ns) 1'b1;
      level_injection <= #(delay_ns + 200) 1'b0;
    end
    // below the baseline a wrong vote holds level low across the next
    // strobe and its window; the first vote of a step is never wrong
    if (this_vote + 1 < VOTES && wrong_mask[this_vote + 1] && int'(code) < baseline) begin
      level_dip <= #(PERIOD_NS - 400.0) 1'b1;
      level_dip <= #(PERIOD_NS + 1500.0) 1'b0;
    end
  end

  // non-retriggerable monostable, 60 to 250 ns
  initial hit = 1'b0;
  always @(posedge level) begin
    hit = 1'b1;
    #(draw(60, 250)) hit = 1'b0;
  end

  // --------------------------------------------------------------------
  // monitors
  // --------------------------------------------------------------------

  int      strobe_count  = 0;
  int      timing_errors = 0;
  int      half_errors   = 0;
  realtime strobe_rise   = 0.0;
  realtime code_change   = 0.0;
  realtime busy_rise     = 0.0;
  realtime first_strobe  = 0.0;

  always @(code) code_change = $realtime;
  always @(posedge busy) busy_rise = $realtime;

  // half high exactly while busy, and at every strobe
  always @(negedge clk)
    if (watching && half !== busy) half_errors++;

  always @(posedge strobe) begin
    if (half !== 1'b1) half_errors++;
    if (strobe_count == 0) first_strobe = $realtime;
    if (strobe_count > 0 && $realtime - strobe_rise != PERIOD_NS) timing_errors++;
    if ($realtime - code_change < 1000.0) timing_errors++;
    strobe_rise = $realtime;
    strobe_count++;
  end

  always @(negedge strobe)
    if ($realtime - strobe_rise != STROBE_NS) timing_errors++;

  function automatic bit outputs_unknown();
    // reduction xor is x when any bit is x or z
    return (^{code, strobe, busy, done, result, half}) === 1'bx;
  endfunction

  always @(negedge clk)
    if (watching && outputs_unknown()) unknown_samples++;

  always @(code or strobe or busy or done or result or half)
    if (watching && outputs_unknown()) unknown_samples++;

  // --------------------------------------------------------------------
  // checks
  // --------------------------------------------------------------------

  task automatic report(input string name, input bit ok, input string detail);
    if (!ok) failures++;
    $display("check votes=%0d %s: %s: %s", VOTES, name, detail, ok ? "pass" : "FAIL");
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic prepare(input int true_value, input int baseline_value, input int mode);
    true_code  = true_value;
    baseline   = baseline_value;
    wrong_mode = mode;
    trim       = 7'(draw(0, 127));
    if (fixed_trim >= 0) trim = 7'(fixed_trim);
    #1;
    level_static = (int'(code) < baseline);
    wait_cycles(100);
    strobe_count  = 0;
    timing_errors = 0;
    half_errors   = 0;
  endtask

  // reset from power-up
  task automatic power_up();
    rst_n = 1'b0;
    #30;
    report("reset", !outputs_unknown() && !busy && !done && !strobe && !half && result == 7'd0
           && code == trim,
           $sformatf("code %0d busy %b done %b strobe %b half %b result %0d", code, busy, done, strobe,
                     half, result));
    wait_cycles(4);
    @(negedge clk) rst_n = 1'b1;
    watching = 1'b1;
  endtask

  // code follows trim while idle
  task automatic idle_trim();
    int errors;
    errors = 0;
    for (int value = 0; value < 128; value += 9) begin
      @(negedge clk) trim = 7'(value);
      #1 if (code != trim || busy || strobe || half) errors++;
    end
    report("idle trim", errors == 0, $sformatf("%0d mismatches of code against trim", errors));
  endtask

  // One full search, started with level settled. The first strobe rises
  // a slot of level low and SETTLE_CYCLES after busy; level may take up
  // to 300 ns and the synchroniser to fall when the trim code lay below
  // the baseline.
  task automatic search(input int true_value, input int baseline_value, input int mode);
    search_waiting(true_value, baseline_value, mode, "search", 0.0,
                   (PERIOD_CYCLES + SETTLE_CYCLES) * CLOCK_NS,
                   (PERIOD_CYCLES + SETTLE_CYCLES + 9) * CLOCK_NS);
  endtask

  // A search whose first strobe must rise between first_low and
  // first_high after busy; level is held high for hold_ns after busy
  // when hold_ns is above zero.
  task automatic search_waiting(input int true_value, input int baseline_value, input int mode,
                                input string name, input real hold_ns,
                                input real first_low, input real first_high);
    int      cycles;
    realtime begin_time, search_ns, first_ns;
    bit      ok, done_cleared, held, first_ok;
    logic [6:0] found;
    prepare(true_value, baseline_value, mode);
    if (hold_ns > 0.0) level_hold = 1'b1;
    pulse_start();
    begin_time = $realtime;
    if (hold_ns > 0.0) level_hold <= #(busy_rise + hold_ns - $realtime) 1'b0;
    #1 done_cleared = !done && busy;
    cycles = 0;
    while (!done && cycles < SEARCH_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    search_ns = $realtime - begin_time;
    found = result;
    first_ns = first_strobe - busy_rise;
    first_ok = first_ns >= first_low && first_ns <= first_high;
    ok = done_cleared && done && !busy && !half && found == 7'(true_value) && code == trim
         && strobe_count == 7 * VOTES && timing_errors == 0 && first_ok;
    // result and done hold while idle
    wait_cycles(400);
    held = done && !half && result == found && strobe_count == 7 * VOTES && code == trim;
    report($sformatf("%s true=%0d baseline=%0d wrong=%0d/%0d", name, true_value, baseline_value,
                     mode == WRONG_NONE || VOTES == 1 ? 0 : 3, VOTES),
           ok && held && half_errors == 0,
           $sformatf({"result %0d, %0d strobes, %0d timing errors, first strobe %.2f us after busy ",
                      "(%.2f to %.2f), %0d half errors, %.1f us, held %b"},
                     found, strobe_count, timing_errors, first_ns / 1000.0, first_low / 1000.0,
                     first_high / 1000.0, half_errors, search_ns / 1000.0, held));
  endtask

  // Waits after start: level low from the start gives exactly one slot;
  // level held high and released off the clock edges gives one slot
  // after the synchroniser sees it low; level high for ever at code 64
  // (threshold below the baseline) gives the settle limit, then the
  // search as before.
  task automatic settle_waits();
    real hold_ns, slot_ns;
    slot_ns = (PERIOD_CYCLES + SETTLE_CYCLES) * CLOCK_NS;
    // trim at or above the baseline, so that level never rises
    fixed_trim = 100;
    search_waiting(47, 20, WRONG_NONE, "wait level low", 0.0, slot_ns, slot_ns);
    fixed_trim = -1;
    // held 3.4 slots after start, a true code under 64 so that a vote
    // during the hold would turn bit 6; wrong votes after it
    hold_ns = 3.4 * PERIOD_NS + 13.0;
    search_waiting(47, 20, WRONG_RANDOM, "wait level held", hold_ns,
                   hold_ns + slot_ns + CLOCK_NS, hold_ns + slot_ns + 2.0 * CLOCK_NS);
    // held for 35 us, so that the slot of level low ends inside the limit
    hold_ns = 35000.0 + 7.0;
    search_waiting(56, 50, WRONG_EARLY, "wait level held 35 us", hold_ns,
                   hold_ns + slot_ns + CLOCK_NS, hold_ns + slot_ns + 2.0 * CLOCK_NS);
    // level high for ever at code 64: baselines above 64
    search_waiting(100, 80, WRONG_NONE, "wait limit", 0.0,
                   (SETTLE_LIMIT + SETTLE_CYCLES) * CLOCK_NS, (SETTLE_LIMIT + SETTLE_CYCLES) * CLOCK_NS);
    search_waiting(127, 90, WRONG_RANDOM, "wait limit", 0.0,
                   (SETTLE_LIMIT + SETTLE_CYCLES) * CLOCK_NS, (SETTLE_LIMIT + SETTLE_CYCLES) * CLOCK_NS);
  endtask

  // a second start while busy changes nothing
  task automatic start_while_busy();
    int cycles;
    prepare(47, 20, WRONG_RANDOM);
    pulse_start();
    wait (strobe_count == 3);
    #500;
    pulse_start();
    wait (strobe_count == 5);
    // held high for 30 us
    @(negedge clk) start = 1'b1;
    wait_cycles(600);
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (!done && cycles < SEARCH_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    wait_cycles(400);
    report("start while busy", done && !busy && result == 7'd47 && strobe_count == 7 * VOTES
           && timing_errors == 0,
           $sformatf("result %0d, %0d strobes", result, strobe_count));
  endtask

  // reset in mid-search returns to idle
  task automatic reset_mid_search();
    bit ok_during, ok_after;
    int strobes_at_reset;
    prepare(100, 20, WRONG_NONE);
    pulse_start();
    wait (strobe_count == 4);
    // inside the strobe, off the clock edges
    #613;
    strobes_at_reset = strobe_count;
    rst_n = 1'b0;
    #2;
    ok_during = !busy && !strobe && !done && !half && code == trim && result == 7'd0
                && !outputs_unknown();
    #987;
    rst_n = 1'b1;
    wait_cycles(600);
    ok_after = !busy && !strobe && !done && !half && code == trim && strobe_count == strobes_at_reset;
    @(negedge clk) trim = ~trim;
    #1 ok_after = ok_after && code == trim;
    report("reset in mid-search", ok_during && ok_after,
           $sformatf("during reset %b, after release %b, code %0d trim %0d", ok_during, ok_after,
                     code, trim));
  endtask

  task automatic run_all();
    int true_codes[10] = '{0, 47, 48, 56, 63, 64, 79, 80, 100, 127};
    idle_trim();
    foreach (true_codes[i]) begin
      // baseline near the low end, then as high as the true code allows
      search(true_codes[i], true_codes[i] + 1 < 20 ? true_codes[i] + 1 : 20, WRONG_EARLY);
      search(true_codes[i], true_codes[i] + 1 < 50 ? true_codes[i] + 1 : 50, WRONG_RANDOM);
    end
    settle_waits();
    start_while_busy();
    reset_mid_search();
    search(63, 50, WRONG_RANDOM);
    report("outputs known", unknown_samples == 0,
           $sformatf("%0d samples with x or z after reset", unknown_samples));
  endtask

endmodule


module sequencer_tb;

  sequencer_harness #(.VOTES(1), .SEED(11)) single ();
  sequencer_harness #(.VOTES(7), .SEED(77)) majority ();

  int failures, unknown;

  initial begin
    fork
      single.power_up();
      majority.power_up();
    join
    single.run_all();
    majority.run_all();
    failures = single.failures + majority.failures;
    unknown  = single.unknown_samples + majority.unknown_samples;
    $display("sequencer.unknown_outputs = %0d", unknown);
    $display("sequencer.failures = %0d", failures);
`ifdef __ICARUS__
    $finish_and_return(failures != 0);
`else
    if (failures != 0) $fatal(1);
    $finish;
`endif
  end

endmodule
