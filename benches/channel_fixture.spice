* ----------------------------------------------------------------------
* channel_fixture.spice    part, capacitor reference and sequencer
* ----------------------------------------------------------------------

* Every run of the channel bench simulates this same circuit, so that a
* mismatch seed draws the same part in each of them.

.include part.spice
.include ../spice/sequencer_cosim.spice

.param trim=64 search=0 clock_period=50n

* injection capacitor reference and the tester's meter, 100 kHz
xreference reference_top reference_bottom cinj_ref
vmeter reference_top 0 dc 0 ac 1
vammeter reference_bottom 0 dc 0

* sequencer clock 20 MHz, reset held until the bias settles, start at 2 us
vclock clock 0 pulse(0 {vdd} 10n 2n 2n {clock_period/2-2n} {clock_period})
vreset reset_n 0 pwl(0 0 1u 0 1.002u {vdd})
vstart start 0 pwl(0 0 2u 0 2.002u {vdd*search} 2.2u {vdd*search} 2.202u 0)

* trim pins
vtrim6 trim6 0 {vdd*floor(trim/64)}
vtrim5 trim5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}
vtrim4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vtrim3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

xsequencer clock reset_n start level hit trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code_drive6 code_drive5 code_drive4 code_drive3 code_drive2 code_drive1 code_drive0
+ strobe_drive busy done result6 result5 result4 result3 result2 result1 result0
+ vdd 0 sequencer_loop
