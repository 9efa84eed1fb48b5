* ----------------------------------------------------------------------
* code_pins.spice    seven pins driven with the bits of a code
* ----------------------------------------------------------------------

* The including deck defines .param vdd. Pins are ideal sources; the
* channel's part puts the drivers' 1 kOhm behind them.
.subckt code_pins bit6 bit5 bit4 bit3 bit2 bit1 bit0 value=64
vbit6 bit6 0 {vdd*floor(value/64)}
vbit5 bit5 0 {vdd*(floor(value/32)-2*floor(value/64))}
vbit4 bit4 0 {vdd*(floor(value/16)-2*floor(value/32))}
vbit3 bit3 0 {vdd*(floor(value/8)-2*floor(value/16))}
vbit2 bit2 0 {vdd*(floor(value/4)-2*floor(value/8))}
vbit1 bit1 0 {vdd*(floor(value/2)-2*floor(value/4))}
vbit0 bit0 0 {vdd*(value-2*floor(value/2))}
.ends code_pins
