* ----------------------------------------------------------------------
* noise.sp    ENC estimate from .noise, 1 kHz to 1 MHz
* ----------------------------------------------------------------------

* The figure is an estimate from .noise of the amplifier output, divided
* by the charge gain that the same deck takes from a 10 fC pulse. The
* same is done for out - vth, the signal that the discriminator decides
* on, where vref's share falls since the DAC's tap sits on vref too.
* benches/noise_shares.py groups the device shares of both runs.

.include cells.spice
.include part.spice
.include trim_pins.spice

.param qcharge=10f

* small-signal input for .noise
iac 0 input dc 0 ac 1

.control
set num_threads=1

* charge gains, peak over charge, at out and at out - vth
save v(xdut.out) v(xdut.xcore.vth)
tran 2n 5u
let decision = v(xdut.out) - v(xdut.xcore.vth)
meas tran base find v(xdut.out) at=1.9u
meas tran peak max v(xdut.out) from=2u to=4u
meas tran decision_base find decision at=1.9u
meas tran decision_peak max decision from=2u to=4u
let electrons = 10e-15/1.602177e-19
let gain_uv_per_e = (peak - base)/electrons*1e6
let decision_gain_uv_per_e = (decision_peak - decision_base)/electrons*1e6
set gain = "$&gain_uv_per_e"
set decision_gain = "$&decision_gain_uv_per_e"

* output noise, 1 kHz to 1 MHz, each device's share kept
save all
noise v(xdut.out) iac dec 20 1k 1meg 1
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_out.txt onoise_spectrum
setplot noise2

* shares in uV of output noise, each device and generator, printed
* before the figures so that each figure is printed once
echo "device shares of the output noise follow, in V rms; divide by the gain for electrons"
print all
let out_noise_uv = onoise_total*1e6
let gain_uv_per_e = $gain
let enc_e = out_noise_uv/gain_uv_per_e
print gain_uv_per_e out_noise_uv enc_e

* noise of out - vth
noise v(xdut.out, xdut.xcore.vth) iac dec 20 1k 1meg 1
setplot noise3
wrdata noise_decision.txt onoise_spectrum
setplot noise4
echo "device shares of the noise of out - vth follow, in V rms"
print all
let decision_noise_uv = onoise_total*1e6
let decision_gain_uv_per_e = $decision_gain
let enc_decision_e = decision_noise_uv/decision_gain_uv_per_e
print decision_gain_uv_per_e decision_noise_uv enc_decision_e
.endc

.end
