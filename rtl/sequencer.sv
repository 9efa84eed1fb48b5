// ----------------------------------------------------------------------
// sequencer.sv    successive-approximation trim of the threshold code
// ----------------------------------------------------------------------
//
// Searches the 7-bit DAC code from bit 6 down to bit 0. After start the
// first trial code sits on the DAC until the synchronised level has been
// low for PERIOD_CYCLES in a row (a channel settled after power-up), or
// for SETTLE_LIMIT_CYCLES at most (a channel whose threshold at code 64
// lies below the baseline holds level high for ever). Each step then
// sets the trial bit, lets the code settle, and injects the test charge
// VOTES times, one strobe per slot of PERIOD_CYCLES. A vote fires when
// the synchronised level is already high as the strobe rises (a trial
// threshold below the baseline), or when a rising edge of the
// synchronised hit comes within the strobe's high time plus the
// synchroniser latency. The bit stays set on a strict majority of
// fires.
//
// half is high while busy: the DAC then sits half a step below its
// level at the same code, so the result is the code whose threshold
// lies within half a step of the test charge, and the trim pins are
// used at the unshifted thresholds.
//
// Slot timing, counted from the clock edge that raises the strobe:
//   tick 0                      strobe rises, level sampled
//   tick SYNC_STAGES            first tick that can show a hit after the edge
//   tick STROBE_CYCLES          strobe falls
//   tick WINDOW_END             last tick of the hit window, vote counted
//   tick WINDOW_END + 1         next trial code on the DAC
//   tick PERIOD_CYCLES          next strobe rises
// A hit that arrives before the strobe falls shows by tick
// STROBE_CYCLES + 1, or a tick later when the first flop goes
// metastable, so the window ends at STROBE_CYCLES + SYNC_STAGES. The
// first strobe rises SETTLE_CYCLES after the wait ends.

`timescale 1ns / 1ps

module sequencer #(
  parameter int VOTES          = 7,    // injections per bit
  parameter int STROBE_CYCLES  = 20,   // strobe high time
  parameter int PERIOD_CYCLES  = 200,  // leading edge to leading edge
  parameter int SETTLE_CYCLES  = 40,   // end of the wait to first leading edge
  parameter int SETTLE_LIMIT_CYCLES = 1000  // longest wait after start, 50 us
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       level,
  input  logic       hit,
  input  logic [6:0] trim,
  output logic [6:0] code,
  output logic       strobe,
  output logic       busy,
  output logic       done,
  output logic [6:0] result,
  output logic       half
);

  // Constraints on the parameters, not checked here: VOTES from 1 to 7,
  // SETTLE_CYCLES at least 20 plus SYNC_STAGES (the code unchanged for
  // 1 us before the sampled level), PERIOD_CYCLES at least
  // WINDOW_END + 1 + SETTLE_CYCLES, and SETTLE_LIMIT_CYCLES at least 1.

  localparam int SYNC_STAGES = 2;
  localparam int WINDOW_END  = STROBE_CYCLES + SYNC_STAGES;
  localparam int TICK_BITS   = $clog2(PERIOD_CYCLES);
  localparam int VOTE_BITS   = $clog2(VOTES + 1);
  localparam int RUN_BITS    = $clog2(PERIOD_CYCLES + 1);
  localparam int WAIT_BITS   = $clog2(SETTLE_LIMIT_CYCLES + 1);

  localparam logic [TICK_BITS-1:0] TICK_LAST    = TICK_BITS'(PERIOD_CYCLES - 1);
  localparam logic [TICK_BITS-1:0] TICK_STROBE  = TICK_BITS'(STROBE_CYCLES);
  localparam logic [TICK_BITS-1:0] TICK_OPEN    = TICK_BITS'(SYNC_STAGES);
  localparam logic [TICK_BITS-1:0] TICK_CLOSE   = TICK_BITS'(WINDOW_END);
  localparam logic [TICK_BITS-1:0] TICK_START   = TICK_BITS'(PERIOD_CYCLES - SETTLE_CYCLES);
  localparam logic [VOTE_BITS-1:0] VOTES_LAST   = VOTE_BITS'(VOTES - 1);
  localparam logic [VOTE_BITS:0]   VOTES_ALL    = (VOTE_BITS+1)'(VOTES);
  localparam logic [RUN_BITS-1:0]  RUN_LAST     = RUN_BITS'(PERIOD_CYCLES - 1);
  localparam logic [WAIT_BITS-1:0] WAIT_LAST    = WAIT_BITS'(SETTLE_LIMIT_CYCLES - 1);

  // two-flop synchronisers
  logic level_meta, level_sync;
  logic hit_meta, hit_sync, hit_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level_meta <= 1'b0;
      level_sync <= 1'b0;
      hit_meta   <= 1'b0;
      hit_sync   <= 1'b0;
      hit_last   <= 1'b0;
    end else begin
      level_meta <= level;
      level_sync <= level_meta;
      hit_meta   <= hit;
      hit_sync   <= hit_meta;
      hit_last   <= hit_sync;
    end
  end

  logic hit_rise;
  assign hit_rise = hit_sync & ~hit_last;

  // start edge
  logic start_last, start_rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_last <= 1'b0;
    else        start_last <= start;
  end

  assign start_rise = start & ~start_last;

  // wait for a settled channel: cycles of level low in a row, and
  // cycles since start
  logic                 waiting;
  logic [RUN_BITS-1:0]  low_run;
  logic [WAIT_BITS-1:0] waited;
  logic                 wait_end;

  assign wait_end = (!level_sync && low_run == RUN_LAST) || waited == WAIT_LAST;

  // search state
  logic [TICK_BITS-1:0] tick;
  logic [2:0]           bit_index;
  logic [VOTE_BITS-1:0] vote_index;
  logic [VOTE_BITS-1:0] fires;
  logic                 fired;
  logic [6:0]           trial;

  // slot decode
  logic                 tick_wrap, in_window, vote_end, step_end;
  logic                 vote_fired;
  logic [VOTE_BITS-1:0] fires_next;
  logic                 keep;
  logic [6:0]           decided;

  always_comb begin
    tick_wrap  = (tick == TICK_LAST);
    in_window  = (tick >= TICK_OPEN) && (tick <= TICK_CLOSE);
    vote_end   = (tick == TICK_CLOSE);
    step_end   = vote_end && (vote_index == VOTES_LAST);
    vote_fired = fired | (in_window & hit_rise);
    fires_next = fires + VOTE_BITS'(vote_fired);
    // strict majority of the votes
    keep       = ({1'b0, fires_next} << 1) > VOTES_ALL;
    decided    = trial;
    decided[bit_index] = keep;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      done       <= 1'b0;
      result     <= 7'd0;
      strobe     <= 1'b0;
      waiting    <= 1'b0;
      low_run    <= '0;
      waited     <= '0;
      tick       <= '0;
      bit_index  <= 3'd0;
      vote_index <= '0;
      fires      <= '0;
      fired      <= 1'b0;
      trial      <= 7'd0;
    end else if (!busy) begin
      strobe <= 1'b0;
      if (start_rise) begin
        busy       <= 1'b1;
        done       <= 1'b0;
        waiting    <= 1'b1;
        low_run    <= '0;
        waited     <= '0;
        tick       <= TICK_START;
        bit_index  <= 3'd6;
        vote_index <= '0;
        fires      <= '0;
        fired      <= 1'b0;
        trial      <= 7'b100_0000;
      end
    end else if (waiting) begin
      // first trial code on the DAC, no strobe; the slot starts afresh
      low_run <= level_sync ? '0 : low_run + 1'b1;
      waited  <= waited + 1'b1;
      if (wait_end) begin
        waiting <= 1'b0;
        tick    <= TICK_START;
      end
    end else begin
      // slot counter and strobe
      tick   <= tick_wrap ? '0 : tick + 1'b1;
      strobe <= tick_wrap || (strobe && tick != TICK_STROBE - 1'b1);

      // vote: level as the strobe rises, or a hit in the window
      if (tick_wrap)
        fired <= level_sync;
      else if (in_window && hit_rise)
        fired <= 1'b1;

      if (vote_end) begin
        fired <= 1'b0;
        if (!step_end) begin
          vote_index <= vote_index + 1'b1;
          fires      <= fires_next;
        end else begin
          vote_index <= '0;
          fires      <= '0;
          if (bit_index == 3'd0) begin
            busy   <= 1'b0;
            done   <= 1'b1;
            result <= decided;
            trial  <= decided;
          end else begin
            bit_index <= bit_index - 1'b1;
            trial     <= decided | (7'd1 << (bit_index - 1'b1));
          end
        end
      end
    end
  end

  // code multiplexer, and the half-step shift while searching
  assign code = busy ? trial : trim;
  assign half = busy;

endmodule
