* ----------------------------------------------------------------------
* trim_pins.spice    static code and idle strobe from the trim pins
* ----------------------------------------------------------------------

.param code=64

vcode6 code_drive6 0 {vdd*floor(code/64)}
vcode5 code_drive5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vcode4 code_drive4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode3 code_drive3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code_drive2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code_drive1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code_drive0 0 {vdd*(code-2*floor(code/2))}
vstrobe strobe_drive 0 0
