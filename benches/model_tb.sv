// ----------------------------------------------------------------------
// model_tb.sv    model thresholds against DAC code, noise off
// ----------------------------------------------------------------------
//
// Bisects the detector charge at each code as the channel bench does on
// transistors: a hit within 1 us of the pulse, or level already high
// before it, counts as fired. Prints model_codeN_fc for codes FIRST to
// LAST, and the model's peak over charge for 10 fC.

`timescale 1ns / 1ps

module model_tb;

  localparam int  FIRST    = 40;
  localparam int  LAST     = 127;
  localparam int  STEPS    = 12;
  localparam real LOW_FC   = 0.0;
  localparam real START_FC = 20.0;
  localparam real LIMIT_FC = 5120.0;

  logic       particle = 1'b0;
  real        particle_fc = 0.0;
  logic       strobe = 1'b0;
  logic [6:0] code = 7'd64;
  logic       level, hit;

  channel_model #(.SEED(1)) dut (
    .particle    (particle),
    .particle_fc (particle_fc),
    .strobe      (strobe),
    .inject_fc   (0.0),
    .code        (code),
    .offset_mv   (0.0),
    .step_scale  (1.0),
    .noise_on    (1'b0),
    .level       (level),
    .hit         (hit)
  );

  // one pulse: 2 us to settle at the code, then 1 us for the hit
  task automatic trial(input real charge, output logic fired);
    logic already, seen;
    particle_fc = charge;
    #2000;
    already = level;
    seen   = 1'b0;
    particle = 1'b1;
    fork
      begin #1000; end
      begin @(posedge hit) seen = 1'b1; end
    join_any
    disable fork;
    particle = 1'b0;
    fired = already | seen;
    #10000;
  endtask

  real low, high, peak;
  logic fired;

  initial begin
    wait (dut.loaded === 1);
    $display("model_gain_mv_per_fc = %.6f", dut.small_gain_v_per_c() * 1e-12);
    for (int value = FIRST; value <= LAST; value++) begin
      code = 7'(value);
      low  = LOW_FC;
      high = LOW_FC;
      trial(LOW_FC, fired);
      if (fired) begin
        high = LOW_FC;
      end else begin
        // doubled until it fires, for a DAC whose step is off
        high = START_FC;
        trial(high, fired);
        while (!fired && high < LIMIT_FC) begin
          low  = high;
          high = 2.0 * high;
          trial(high, fired);
        end
        if (!fired) $fatal(1, "model_tb: code %0d does not fire at %.1f fC", value, high);
        for (int i = 0; i < STEPS; i++) begin
          trial(0.5 * (low + high), fired);
          if (fired) high = 0.5 * (low + high);
          else       low  = 0.5 * (low + high);
        end
      end
      $display("model_code%0d_fc = %.4f", value, 0.5 * (low + high));
    end
    $finish;
  end

endmodule
