// ----------------------------------------------------------------------
// model_probe.sv    noiseless model part whose threshold is bisected
// ----------------------------------------------------------------------
//
// A detector pulse counts as fired when level is already high before it
// or a hit follows within 1 us, as in the sequencer's vote and the
// channel bench on transistors. The range doubles from 20 fC until the
// part fires, then is halved STEPS times.

`timescale 1ns / 1ps

module model_probe;

  localparam real SETTLE_NS = 2000.0;
  localparam real WINDOW_NS = 1000.0;
  localparam real QUIET_NS  = 10000.0;
  localparam real START_FC  = 20.0;
  localparam real LIMIT_FC  = 5120.0;

  logic       particle    = 1'b0;
  real        particle_fc = 0.0;
  logic [6:0] code        = 7'd64;
  logic       half        = 1'b0;   // thresholds as the trim pins use them
  real        offset_mv   = 0.0;
  real        step_scale  = 1.0;
  logic       level, hit;

  channel_model #(.SEED(1)) model (
    .particle    (particle),
    .particle_fc (particle_fc),
    .strobe      (1'b0),
    .inject_fc   (0.0),
    .code        (code),
    .half        (half),
    .offset_mv   (offset_mv),
    .step_scale  (step_scale),
    .noise_on    (1'b0),
    .level       (level),
    .hit         (hit)
  );

  // hits seen while the window is open
  logic watching = 1'b0;
  logic seen     = 1'b0;
  always @(posedge hit) if (watching) seen = 1'b1;

  // one pulse: settle at the part's code, then the window for the hit
  task automatic trial(input real charge_fc, output logic fired);
    logic already;
    particle_fc = charge_fc;
    #(SETTLE_NS);
    already  = level;
    seen     = 1'b0;
    watching = 1'b1;
    particle = 1'b1;
    #(WINDOW_NS);
    watching = 1'b0;
    particle = 1'b0;
    fired    = already | seen;
    #(QUIET_NS);
  endtask

  // threshold of a part at a code; 0 fC when it fires with no charge
  task automatic threshold(input logic [6:0] value, input real part_offset_mv,
                           input real part_step_scale, input int steps, output real charge_fc);
    real  low, high;
    logic fired;
    wait (model.loaded === 1);
    code       = value;
    offset_mv  = part_offset_mv;
    step_scale = part_step_scale;
    low        = 0.0;
    trial(0.0, fired);
    if (fired) begin
      charge_fc = 0.0;
      return;
    end
    high = START_FC;
    trial(high, fired);
    while (!fired && high < LIMIT_FC) begin
      low  = high;
      high = 2.0 * high;
      trial(high, fired);
    end
    if (!fired) $fatal(1, "model_probe: code %0d does not fire at %.1f fC", value, high);
    repeat (steps) begin
      trial(0.5 * (low + high), fired);
      if (fired) high = 0.5 * (low + high);
      else       low  = 0.5 * (low + high);
    end
    charge_fc = 0.5 * (low + high);
  endtask

endmodule
