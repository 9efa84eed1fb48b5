* ----------------------------------------------------------------------
* injection.sp    test charge against a 10 fC detector pulse
* ----------------------------------------------------------------------

* The tester reads the capacitor reference and sets the step for 10 fC.
* The strobe moves the plate at 2 us and a 10 fC detector pulse follows
* at 8 us. The ratio of the two output steps is the injected charge, with
* the switch's own charge and the plate's coupling in it.

.include cells.spice
.include channel_fixture.spice

.param qcharge=10f tcharge=8u

* code 64, the strobe from the sequencer's output
xcode code_drive6 code_drive5 code_drive4 code_drive3 code_drive2 code_drive1 code_drive0
+ code_pins value=64
vhalf half_drive 0 0
vstrobe strobe_drive 0 pwl(0 0 2u 0 2.002u {vdd} 3u {vdd} 3.002u 0)

.control
set num_threads=1
ac lin 1 100k 100k
let cinj_measured_ff = abs(imag(i(vammeter)))/(2*pi*100e3)/20*1e15
let step_v = 10/cinj_measured_ff
print cinj_measured_ff step_v
alterparam inj_step = $&step_v
reset
save v(xdut.out)
tran 10n 9u 0 5n
meas tran injection_base find v(xdut.out) at=1.99u
meas tran injection_peak max v(xdut.out) from=2u to=2.4u
meas tran detector_base find v(xdut.out) at=7.99u
meas tran detector_peak max v(xdut.out) from=8u to=8.4u
let injected_fc = 10*(injection_peak - injection_base)/(detector_peak - detector_base)
print injected_fc
.endc

.end
