* ----------------------------------------------------------------------
* noise.sp    ENC estimate from .noise, 1 kHz to 1 MHz
* ----------------------------------------------------------------------

* The figure is an estimate from .noise of the amplifier output, divided
* by the charge gain that the same deck takes from a 10 fC pulse.

.include cells.spice
.include part.spice
.include trim_pins.spice

.param qcharge=10f

* small-signal input for .noise
iac 0 input dc 0 ac 1

.control
set num_threads=1

* charge gain, peak over charge
tran 2n 5u
meas tran base find v(xdut.out) at=1.9u
meas tran peak max v(xdut.out) from=2u to=4u
let gain_uv_per_e = (peak - base)/(10e-15/1.602177e-19)*1e6
set gain = "$&gain_uv_per_e"

* output noise, 1 kHz to 1 MHz, each device's share kept
noise v(xdut.out) iac dec 20 1k 1meg 1
setplot noise2
let out_noise_uv = onoise_total*1e6
let gain_uv_per_e = $gain
let enc_e = out_noise_uv/gain_uv_per_e
print gain_uv_per_e out_noise_uv enc_e

* shares in uV of output noise, each device and generator
echo "device shares of the output noise follow, in V rms; divide by the gain for electrons"
print all
.endc

.end
