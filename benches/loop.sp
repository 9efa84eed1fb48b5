* ----------------------------------------------------------------------
* loop.sp    amplifier loop gain by Tian's method, DC loop closed
* ----------------------------------------------------------------------

* The channel's own core, with the probe between the amplifier output and
* the feedback return (fb) that the channel ties to it. The probe is a
* 0 V source and a 0 A current source, so the operating point is the
* channel's own.

.include cells.spice
.include ../spice/channel.spice
.include trim_pins.spice

.param cdet=5p

* supply and detector
vsupply vdd 0 {vdd}
cdetector input 0 {cdet}
ileakage input 0 1n

* tester pins as in the other benches
vinject_high inject_high_drive 0 0.8
vinject_low inject_low_drive 0 0.6
rinject_high inject_high_drive inject_high 100
rinject_low inject_low_drive inject_low 100
rcode6 code_drive6 code6 1k
rcode5 code_drive5 code5 1k
rcode4 code_drive4 code4 1k
rcode3 code_drive3 code3 1k
rcode2 code_drive2 code2 1k
rcode1 code_drive1 code1 1k
rcode0 code_drive0 code0 1k
rhalf half_drive half 1k
rstrobe strobe_drive strobe 1k
clevel level 0 5f
chit hit 0 5f

xdut input level hit code6 code5 code4 code3 code2 code1 code0
+ half strobe inject_high inject_low out fb vdd 0 channel_core

* probe
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
.include tian.spice

* loop gain of the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_phase
.endc

.end
