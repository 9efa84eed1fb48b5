* ----------------------------------------------------------------------
* trim_pins.spice    static code and idle strobe from the trim pins
* ----------------------------------------------------------------------

.include code_pins.spice

.param code=64

xcode code_drive6 code_drive5 code_drive4 code_drive3 code_drive2 code_drive1 code_drive0
+ code_pins value={code}
vhalf half_drive 0 0
vstrobe strobe_drive 0 0
