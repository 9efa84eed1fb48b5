* ----------------------------------------------------------------------
* startup.sp    10 us supply ramp from zero, 20 fC at 100 us
* ----------------------------------------------------------------------

.include cells.spice
.include part.spice

.param qcharge=20f tcharge=100u supply_start=0 ramp=10u

* trim pins follow the supply, code 64
vcode6 code_drive6 0 pwl(0 0 {ramp} {vdd})
vcode5 code_drive5 0 0
vcode4 code_drive4 0 0
vcode3 code_drive3 0 0
vcode2 code_drive2 0 0
vcode1 code_drive1 0 0
vcode0 code_drive0 0 0
vstrobe strobe_drive 0 0

* gear integration: the trapezoidal rule rings on the monostable's logic
.option method=gear

.control
set num_threads=1
save v(vdd) v(hit) v(level) v(xdut.out) v(xdut.xcore.vref) v(xdut.xcore.vth)
tran 20n 104u 0 5n uic
meas tran level_before max v(level) from=95u to=99.9u
meas tran hit_after max v(hit) from=100u to=103u
meas tran vref_v find v(xdut.xcore.vref) at=99u
let hit = (level_before lt v(vdd)[length(v(vdd))-1]/2) * (hit_after gt v(vdd)[length(v(vdd))-1]/2)
print vref_v level_before hit_after hit
.endc

.end
