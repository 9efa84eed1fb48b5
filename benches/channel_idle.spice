* ----------------------------------------------------------------------
* channel_idle.spice    idle sequencer: trim pins straight to the code
* ----------------------------------------------------------------------

* An idle sequencer drives the trim code at its outputs and holds the
* strobe low. It stands in for the co-simulated one in the threshold
* runs, whose analyses ngspice runs one after another in one process.

vcode6 code_drive6 0 {vdd*floor(trim/64)}
vcode5 code_drive5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vcode4 code_drive4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vcode3 code_drive3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vcode2 code_drive2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vcode1 code_drive1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vcode0 code_drive0 0 {vdd*(trim-2*floor(trim/2))}
vstrobe strobe_drive 0 0
