// ----------------------------------------------------------------------
// sequencer_reset_tb.sv    known outputs from reset through a search
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real CLOCK_NS      = 50.0;
  localparam int  SEARCH_LIMIT  = 1000 + 40 + 49 * 200 + 100;   // wait, settling, 49 slots, margin
  localparam int  RESET_CYCLES  = 10;
  localparam int  OUTPUT_BITS   = 18;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [6:0] trim  = 7'd21;
  logic       level, hit;
  logic [6:0] code, result;
  logic       strobe, busy, done, half;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  sequencer dut (.*);

  // nominal part, noise on
  channel_model #(.SEED(3)) part (
    .particle    (1'b0),
    .particle_fc (0.0),
    .strobe      (strobe),
    .inject_fc   (10.0),
    .code        (code),
    .half        (half),
    .offset_mv   (0.0),
    .step_scale  (1.0),
    .noise_on    (1'b1),
    .level       (level),
    .hit         (hit)
  );

  // --------------------------------------------------------------------
  // unknown output bits
  // --------------------------------------------------------------------

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int                     count;
    outputs = {code, strobe, busy, done, result, half};
    count   = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  // The figure is the number of output bits found x or z, summed over
  // every checked clock edge. Each edge is checked 1 ns after it, once
  // the flops have taken their new values.
  bit checking      = 1'b0;
  int unknown       = 0;
  int checked_edges = 0;
  int unknown_edges = 0;

  always @(posedge clk)
    if (checking) begin
      #1;
      checked_edges++;
      if (unknown_bits() > 0) unknown_edges++;
      unknown += unknown_bits();
    end

  // --------------------------------------------------------------------
  // power-up, reset and one search
  // --------------------------------------------------------------------

  int power_up_unknown, cycles;

  initial begin
    wait (part.loaded === 1);

    // flops start unknown; reset falls off the clock edges
    repeat (3) @(negedge clk);
    power_up_unknown = unknown_bits();
    #7;
    rst_n    = 1'b0;
    checking = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(negedge clk);

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 1;
    while (done !== 1'b1 && cycles < SEARCH_LIMIT) begin
      @(negedge clk);
      cycles++;
    end
    repeat (20) @(negedge clk);
    checking = 1'b0;

    $display("check power-up before reset: %0d of %0d output bits unknown: note", power_up_unknown,
             OUTPUT_BITS);
    // whether the search ends is the sequencer bench's to judge
    $display("check search around the model: done %b after %0d cycles, result %0d: note", done, cycles,
             result);
    $display("check outputs known from reset: %0d unknown bits at %0d of %0d edges: %s", unknown,
             unknown_edges, checked_edges, unknown == 0 ? "pass" : "FAIL");
    $display("unknown_outputs = %0d", unknown);
`ifdef __ICARUS__
    $finish_and_return(unknown != 0);
`else
    if (unknown != 0) $fatal(1);
    $finish;
`endif
  end

endmodule
