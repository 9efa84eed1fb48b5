* ----------------------------------------------------------------------
* sequencer_cosim.spice    trim sequencer through d_cosim on Icarus
* ----------------------------------------------------------------------
*
* Digital loop alone: bridges in, the compiled sequencer (one vote per
* step), bridges out. The including deck defines .param vdd; inputs
* switch at vdd/2 above vss and outputs swing from vss to vdd. The vdd
* port only completes the wiring, since the levels come from the
* parameter. $ROOT is the project root, which the sign-off tool writes
* in; ngspice itself reads it from the environment in .include paths
* alone, never in the model string below.

.subckt sequencer_loop clk rst_n start level hit
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code6 code5 code4 code3 code2 code1 code0
+ strobe busy done
+ result6 result5 result4 result3 result2 result1 result0
+ half
+ vdd vss

* analog to digital
ainputs [%vd(trim6 vss) %vd(trim5 vss) %vd(trim4 vss) %vd(trim3 vss)
+ %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)
+ %vd(hit vss) %vd(level vss) %vd(start vss) %vd(rst_n vss) %vd(clk vss)]
+ [d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_hit d_level d_start d_rst_n d_clk] input_bridge
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=100p fall_delay=100p

* sequencer, vectors most significant bit first; delay is clock to
* output, as dac_bridge has none of its own
asequencer [d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_hit d_level d_start d_rst_n d_clk]
+ [d_half d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0
+ d_done d_busy d_strobe
+ d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]

* digital to analog
aoutputs [d_half d_result6 d_result5 d_result4 d_result3 d_result2 d_result1 d_result0
+ d_done d_busy d_strobe
+ d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [%vd(half vss) %vd(result6 vss) %vd(result5 vss) %vd(result4 vss) %vd(result3 vss)
+ %vd(result2 vss) %vd(result1 vss) %vd(result0 vss)
+ %vd(done vss) %vd(busy vss) %vd(strobe vss)
+ %vd(code6 vss) %vd(code5 vss) %vd(code4 vss) %vd(code3 vss)
+ %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=2n t_fall=2n

.ends sequencer_loop
