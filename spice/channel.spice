* ----------------------------------------------------------------------
* channel.spice    one readout channel of tulip-anode
* ----------------------------------------------------------------------

.subckt channel input level hit code6 code5 code4 code3 code2 code1 code0
+ strobe inject_high inject_low vdd vss

* amplifier, feedback return tied to its output
xcsa  input out out vref plate bias_amp bias_reset vdd vss csa

* test charge
xinj  strobe inject_high inject_low plate vdd vss inj_switch

* threshold
xdac  code6 code5 code4 code3 code2 code1 code0 vref bias_dac_source bias_dac_sink
+ vth vdd vss dac

* discriminator
xdisc out vth bias_disc level hit vdd vss disc

* bias and reference
xbias vref bias_amp bias_reset bias_disc bias_dac_source bias_dac_sink vdd vss bias

.ends channel
