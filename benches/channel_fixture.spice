* ----------------------------------------------------------------------
* channel_fixture.spice    part, capacitor reference and trim pins
* ----------------------------------------------------------------------

* Every run of the channel bench simulates this same circuit, so that a
* mismatch seed draws the same part in each of them. The sequencer comes
* from channel_search.spice in the search and from channel_idle.spice in
* the threshold runs; neither holds a device that draws mismatch.

.include part.spice
.include code_pins.spice

.param trim=64

* injection capacitor reference and the tester's meter, 100 kHz
xreference reference_top reference_bottom cinj_ref
vmeter reference_top 0 dc 0 ac 1
vammeter reference_bottom 0 dc 0

* trim pins
xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 code_pins value={trim}
