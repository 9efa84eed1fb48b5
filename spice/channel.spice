* ----------------------------------------------------------------------
* channel.spice    one readout channel of tulip-anode
* ----------------------------------------------------------------------

.include wire_loads.spice

.subckt channel input level hit code6 code5 code4 code3 code2 code1 code0
+ half strobe inject_high inject_low vdd vss

* feedback return tied to the amplifier output
xcore input level hit code6 code5 code4 code3 code2 code1 code0
+ half strobe inject_high inject_low out out vdd vss channel_core

.ends channel

* The loop bench opens the feedback return here and puts its probe
* between out and fb, so that it measures this very wiring.
.subckt channel_core input level hit code6 code5 code4 code3 code2 code1 code0
+ half strobe inject_high inject_low out fb vdd vss

* amplifier
xcsa  input out fb vref plate bias_amp bias_reset vdd vss csa

* test charge
xinj  strobe inject_high inject_low plate vdd vss inj_switch

* threshold
xdac  code6 code5 code4 code3 code2 code1 code0 vref bias_dac_source bias_dac_sink
+ vth half vdd vss dac

* discriminator
xdisc out vth bias_disc level hit vdd vss disc

* bias and reference
xbias vref bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink vdd vss bias

* estimated wire loads between the blocks
xwires input out vref vth plate strobe inject_high inject_low level hit
+ code6 code5 code4 code3 code2 code1 code0 half
+ bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink vss channel_wires

.ends channel_core
