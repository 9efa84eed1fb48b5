* ----------------------------------------------------------------------
* startup.sp    10 us supply ramp from zero, 20 fC at 60 us
* ----------------------------------------------------------------------

.include cells.spice
.include part.spice

.param supply_start=1 ramp=10u code=64

* trim pins follow the supply from supply_start
vcode6 code_drive6 0 pwl(0 {vdd*floor(code/64)*supply_start} {ramp} {vdd*floor(code/64)})
vcode5 code_drive5 0 pwl(0 {vdd*(floor(code/32)-2*floor(code/64))*supply_start} {ramp} {vdd*(floor(code/32)-2*floor(code/64))})
vcode4 code_drive4 0 pwl(0 {vdd*(floor(code/16)-2*floor(code/32))*supply_start} {ramp} {vdd*(floor(code/16)-2*floor(code/32))})
vcode3 code_drive3 0 pwl(0 {vdd*(floor(code/8)-2*floor(code/16))*supply_start} {ramp} {vdd*(floor(code/8)-2*floor(code/16))})
vcode2 code_drive2 0 pwl(0 {vdd*(floor(code/4)-2*floor(code/8))*supply_start} {ramp} {vdd*(floor(code/4)-2*floor(code/8))})
vcode1 code_drive1 0 pwl(0 {vdd*(floor(code/2)-2*floor(code/4))*supply_start} {ramp} {vdd*(floor(code/2)-2*floor(code/4))})
vcode0 code_drive0 0 pwl(0 {vdd*(code-2*floor(code/2))*supply_start} {ramp} {vdd*(code-2*floor(code/2))})
vhalf half_drive 0 0
vstrobe strobe_drive 0 0

* gear integration: the trapezoidal rule rings on the monostable's logic
.option method=gear

.control
set num_threads=1

* the code where a trim would set the threshold, from the powered part;
* then the ramp from zero with no operating point, 20 fC at 60 us, more
* than twice the longest settling that the bench reads (25 us at ss)
* with the part's time-step guard on the hit and 20 ns steps elsewhere
.include trim_code.spice
alterparam supply_start = 0
alterparam qcharge = 20f
alterparam tcharge = 60u
reset
save v(vdd) v(hit) v(level) v(xdut.out) v(xdut.xcore.vref) v(xdut.xcore.vth)
tran 20n 64u 0 20n uic
meas tran level_before max v(level) from=55u to=59.9u
meas tran hit_after max v(hit) from=60u to=63u
meas tran vref_v find v(xdut.xcore.vref) at=59u
* no hit counts when the code could not be chosen
let hit = (level_before lt v(vdd)[length(v(vdd))-1]/2) * (hit_after gt v(vdd)[length(v(vdd))-1]/2) * ($trim_code_failed eq 0)
* time from the start of the ramp until level stays low: the last point
* with level high before the hit, 0 when it never rose
let high_times = time*(v(level) gt v(vdd)[length(v(vdd))-1]/2)*(time lt 59.9u)
let level_low_us = 1e6*vecmax(high_times)
print vref_v level_before hit_after hit level_low_us
.endc

.end
