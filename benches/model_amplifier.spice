* ----------------------------------------------------------------------
* model_amplifier.spice    amplifier block with its loads, for the model
* ----------------------------------------------------------------------

* The amplifier with its bias, its idle injector on the plate and the
* discriminator on its output. The DAC sits at the top code, so that
* the discriminator loads the output and stays quiet.

.include ../spice/wire_loads.spice
.include code_pins.spice

.param cdet=5p ileak=1n qcharge=0 tcharge=0.5u

vsupply vdd 0 {vdd}

* detector: 5 pF, 1 nA leakage, negative charge in a 5 ns current pulse
cdetector input 0 {cdet}
ileakage input 0 {ileak}
icharge 0 input pulse(0 {-qcharge/5n} {tcharge} 0.5n 0.5n 4.5n 1)
* time-step guard on the detector pulse, as in the channel's fixture
.include step_guard.spice
xguard step_guard at={tcharge}

* small-signal input for the transimpedance
iac 0 input dc 0 ac 1

* blocks
xbias vref bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink vdd 0 bias
xcsa input out out vref plate bias_amp bias_reset vdd 0 csa
xinj strobe inject_high inject_low plate vdd 0 inj_switch
xdac code6 code5 code4 code3 code2 code1 code0 vref bias_dac_source bias_dac_sink
+ vth 0 vdd 0 dac
xdisc out vth bias_disc level hit vdd 0 disc

* idle tester pins
xcode code_drive6 code_drive5 code_drive4 code_drive3 code_drive2 code_drive1 code_drive0
+ code_pins value=127
rcode6 code_drive6 code6 1k
rcode5 code_drive5 code5 1k
rcode4 code_drive4 code4 1k
rcode3 code_drive3 code3 1k
rcode2 code_drive2 code2 1k
rcode1 code_drive1 code1 1k
rcode0 code_drive0 code0 1k
rstrobe strobe 0 1k
vinject_high inject_high_drive 0 0.8
vinject_low inject_low_drive 0 0.6
rinject_high inject_high_drive inject_high 100
rinject_low inject_low_drive inject_low 100
clevel level 0 5f
chit hit 0 5f

* wire loads between the blocks
xwires input out vref vth plate strobe inject_high inject_low level hit
+ code6 code5 code4 code3 code2 code1 code0 0
+ bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink 0 channel_wires

.ic v(xdisc.pulse)=0
