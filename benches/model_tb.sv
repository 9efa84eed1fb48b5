// ----------------------------------------------------------------------
// model_tb.sv    model thresholds against DAC code, noise off
// ----------------------------------------------------------------------
//
// Prints model_codeN_fc for codes FIRST to LAST, bisected by the probe
// as the channel bench bisects the transistors, and the model's peak
// over charge for a small pulse.

`timescale 1ns / 1ps

module model_tb;

  localparam int FIRST = 40;
  localparam int LAST  = 127;
  localparam int STEPS = 12;

  model_probe probe ();

  real charge_fc;

  initial begin
    wait (probe.model.loaded === 1);
    $display("model_gain_mv_per_fc = %.6f", probe.model.small_gain_v_per_c() * 1e-12);
    for (int value = FIRST; value <= LAST; value++) begin
      probe.threshold(7'(value), 0.0, 1.0, STEPS, charge_fc);
      $display("model_code%0d_fc = %.4f", value, charge_fc);
    end
    $finish;
  end

endmodule
