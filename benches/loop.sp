* ----------------------------------------------------------------------
* loop.sp    amplifier loop gain by Tian's method, DC loop closed
* ----------------------------------------------------------------------

* The channel's wiring with a probe between the amplifier output and its
* feedback return (fb), which the channel ties together. The probe is a
* 0 V source and a 0 A current source, so the operating point is the
* channel's own.

.include cells.spice

.param cdet=5p

vsupply vdd 0 {vdd}
cdetector input 0 {cdet}
ileakage input 0 1n
vinject_high inject_high 0 0.8
vinject_low inject_low 0 0.6
vstrobe strobe 0 0
vcode6 code6 0 {vdd}
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
clevel level 0 5f
chit hit 0 5f

xcsa  input out fb vref plate bias_amp bias_reset vdd 0 csa
xinj  strobe inject_high inject_low plate vdd 0 inj_switch
xdac  code6 code5 code4 code3 code2 code1 code0 vref bias_dac_source bias_dac_sink
+ vth vdd 0 dac
xdisc out vth bias_disc level hit vdd 0 disc
xbias vref bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink vdd 0 bias

* probe
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
.include tian.spice
.endc

.end
