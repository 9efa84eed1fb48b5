* ----------------------------------------------------------------------
* channel_fixture.spice    part, capacitor reference and trim pins
* ----------------------------------------------------------------------

* Every run of the channel bench simulates this same circuit, so that a
* mismatch seed draws the same part in each of them. The sequencer comes
* from channel_search.spice in the search and from channel_idle.spice in
* the threshold runs; neither holds a device that draws mismatch.

.include part.spice

.param trim=64

* injection capacitor reference and the tester's meter, 100 kHz
xreference reference_top reference_bottom cinj_ref
vmeter reference_top 0 dc 0 ac 1
vammeter reference_bottom 0 dc 0

* trim pins
vtrim6 trim6 0 {vdd*floor(trim/64)}
vtrim5 trim5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vtrim4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vtrim3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
