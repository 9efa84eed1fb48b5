* ----------------------------------------------------------------------
* model_threshold.spice    DAC and discriminator blocks, for the model
* ----------------------------------------------------------------------

* The DAC at a code drives the discriminator's threshold input, as in
* the channel, and the discriminator's input takes the amplifier's
* pulse shape at the baseline through 100 Ohm. The amplifier and its
* injector sit idle, so that the bias block and vref carry their loads.
* The deck that includes this file defines the normalised shape as
* vshape.

.include ../spice/wire_loads.spice
.include code_pins.spice

.param code=64 offset=0 amplitude=0

vsupply vdd 0 {vdd}

* blocks
xbias vref bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink vdd 0 bias
xdac code6 code5 code4 code3 code2 code1 code0 vref bias_dac_source bias_dac_sink
+ vth 0 vdd 0 dac
xdisc out vth bias_disc level hit vdd 0 disc
xcsa input amplifier_out amplifier_out vref plate bias_amp bias_reset vdd 0 csa
xinj strobe inject_high inject_low plate vdd 0 inj_switch
cdetector input 0 5p

* amplifier output: baseline at the rest offset above vref, then the
* pulse, through the amplifier's output resistance; vref is followed,
* not loaded
ebaseline reference 0 vref 0 1
vbaseline baseline reference {offset}
epulse drive baseline shape 0 {amplitude}
rdrive drive out 100

* code pins and loads
xcode code_drive6 code_drive5 code_drive4 code_drive3 code_drive2 code_drive1 code_drive0
+ code_pins value={code}
rcode6 code_drive6 code6 1k
rcode5 code_drive5 code5 1k
rcode4 code_drive4 code4 1k
rcode3 code_drive3 code3 1k
rcode2 code_drive2 code2 1k
rcode1 code_drive1 code1 1k
rcode0 code_drive0 code0 1k
clevel level 0 5f
chit hit 0 5f

* idle injector pins
vinject_high inject_high_drive 0 0.8
vinject_low inject_low_drive 0 0.6
rinject_high inject_high_drive inject_high 100
rinject_low inject_low_drive inject_low 100
rstrobe strobe 0 1k

* wire loads between the blocks
xwires input out vref vth plate strobe inject_high inject_low level hit
+ code6 code5 code4 code3 code2 code1 code0 0
+ bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink 0 channel_wires

.ic v(xdisc.pulse)=0
