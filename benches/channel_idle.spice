* ----------------------------------------------------------------------
* channel_idle.spice    idle sequencer: trim pins straight to the code
* ----------------------------------------------------------------------

* An idle sequencer drives the trim code at its outputs and holds the
* strobe low. It stands in for the co-simulated one in the threshold
* runs, whose analyses ngspice runs one after another in one process.

xidle code_drive6 code_drive5 code_drive4 code_drive3 code_drive2 code_drive1 code_drive0
+ code_pins value={trim}
vhalf half_drive 0 0
vstrobe strobe_drive 0 0
