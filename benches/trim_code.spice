* ----------------------------------------------------------------------
* trim_code.spice    code that puts the threshold where a trim would
* ----------------------------------------------------------------------

* Control lines, included inside a deck's .control block. The deck holds
* the channel's part (part.spice) with its trim pins at {code}, 64 to
* begin with. The untrimmed threshold spreads over many femtocoulombs
* between corners, so the code is taken from this corner's own DAC step
* and peak charge gain: the DAC sits 8.5 fC of peak above the baseline,
* which puts the threshold near 9 to 10 fC with the discriminator's
* overdrive. It leaves the code set, the detector pulse off, and
* $trim_code_failed set when a measure did not run.

* DAC distance above the baseline at codes 64 and 80
op
let above64 = v(xdut.xcore.vth) - v(xdut.out)
set above64 = "$&above64"
alterparam code = 80
reset
op
let above80 = v(xdut.xcore.vth) - v(xdut.out)
let above64 = $above64
let step_v = (above80 - above64)/16
set above64 = "$&above64"
set step_v = "$&step_v"

* peak charge gain of a 10 fC pulse
alterparam code = 127
alterparam qcharge = 10f
alterparam tcharge = 0.3u
reset
tran 1n 0.75u 0 2n
let gain_base = -1
let gain_peak = -1
meas tran gain_base find v(xdut.out) at=0.29u
meas tran gain_peak max v(xdut.out) from=0.3u to=0.75u
let gain_v_per_fc = (gain_peak - gain_base)/10
let chosen = 64 + floor((8.5*gain_v_per_fc - $above64)/$step_v + 0.5)
let chosen = (chosen + abs(chosen))/2
let chosen = (chosen + 127 - abs(chosen - 127))/2
let trim_code_failed = (gain_base lt 0) + (gain_v_per_fc lt 1e-5) + ($step_v lt 1e-5)
set trim_code_failed = "$&trim_code_failed"
set gain_v_per_fc = "$&gain_v_per_fc"
set trim_code = "$&chosen"

* the chosen code, its distance above the baseline over the gain
alterparam qcharge = 0
alterparam code = $trim_code
reset
op
let threshold_estimate_fc = (v(xdut.xcore.vth) - v(xdut.out))/$gain_v_per_fc
let peak_gain_mv_per_fc = 1000*$gain_v_per_fc
let dac_step_uv = 1e6*$step_v
echo "trim_code = $trim_code"
echo "threshold_estimate_fc = $&threshold_estimate_fc"
echo "peak_gain_mv_per_fc = $&peak_gain_mv_per_fc"
echo "dac_step_uv = $&dac_step_uv"
