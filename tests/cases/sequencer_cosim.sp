* ----------------------------------------------------------------------
* sequencer_cosim.sp    one-vote trim search through d_cosim
* ----------------------------------------------------------------------
*
* An ideal comparator with a true code of 47 answers the search: level
* sits high for trial codes below 20 (threshold below the baseline), and
* a 100 ns hit comes 200 ns after each strobe rise for trial codes up to
* 47. Level is also held high until 15 us, a channel still settling
* after power-up: the search must wait for a slot of level low before
* its first strobe, or its single vote would set bit 6. It must return
* 47, with half high exactly while busy. Exit code 0 on a pass, 1 on a
* fail.

.param vdd = 1.8

.include $ROOT/spice/sequencer_cosim.spice

* supply and tester
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 2n 2n 23n 50n)
* tester edges sit near the clock's falling edges
vrst rst_n 0 pwl(0 0 1.026u 0 1.028u {vdd})
vstart start 0 pwl(0 0 2.026u 0 2.028u {vdd} 2.126u {vdd} 2.128u 0)
* trim code 100
vtrim6 trim6 0 {vdd}
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xloop clk rst_n start level hit
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ code6 code5 code4 code3 code2 code1 code0
+ strobe busy done
+ result6 result5 result4 result3 result2 result1 result0
+ half vdd 0 sequencer_loop

* ideal comparator, code read back from the outputs
bcode code 0 v = (v(code6) > {vdd/2} ? 64 : 0) + (v(code5) > {vdd/2} ? 32 : 0)
+ + (v(code4) > {vdd/2} ? 16 : 0) + (v(code3) > {vdd/2} ? 8 : 0)
+ + (v(code2) > {vdd/2} ? 4 : 0) + (v(code1) > {vdd/2} ? 2 : 0)
+ + (v(code0) > {vdd/2} ? 1 : 0)
bresult result 0 v = (v(result6) > {vdd/2} ? 64 : 0) + (v(result5) > {vdd/2} ? 32 : 0)
+ + (v(result4) > {vdd/2} ? 16 : 0) + (v(result3) > {vdd/2} ? 8 : 0)
+ + (v(result2) > {vdd/2} ? 4 : 0) + (v(result1) > {vdd/2} ? 2 : 0)
+ + (v(result0) > {vdd/2} ? 1 : 0)
* below the baseline, or not yet settled (off the clock edges)
blevel level 0 v = (v(code) < 19.5 || time < 15.013u) ? {vdd} : 0
* at or below the true code
bfire fire 0 v = v(code) < 47.5 ? {vdd} : 0

* hit: strobe delayed by 200 ns and not by 300 ns, when firing
acompare [strobe fire] [d_strobe d_fire] compare_input
.model compare_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=100p fall_delay=100p
aearly d_strobe d_early delay_early
.model delay_early d_buffer rise_delay=200n fall_delay=200n
alate d_strobe d_late delay_late
.model delay_late d_buffer rise_delay=300n fall_delay=300n
apulse [d_early ~d_late d_fire] d_hit pulse_gate
.model pulse_gate d_and rise_delay=100p fall_delay=100p
ahit [d_hit] [hit] hit_output
.model hit_output dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

.control
* logic decides at 0.9 V, half of the deck's 1.8 V
set num_threads=1
let pass = 0
tran 5n 75u
meas tran start_at when v(start)=0.9 rise=1
meas tran done_at when v(done)=0.9 rise=1
meas tran first_at when v(strobe)=0.9 rise=1
meas tran seventh_at when v(strobe)=0.9 rise=7
meas tran last_at when v(strobe)=0.9 rise=last
meas tran busy_rise_at when v(busy)=0.9 rise=1
meas tran busy_fall_at when v(busy)=0.9 fall=1
meas tran half_rise_at when v(half)=0.9 rise=1
meas tran half_fall_at when v(half)=0.9 fall=1
meas tran half_first find v(half) at=first_at
meas tran half_last find v(half) at=last_at
let points = length(time)
let search_us = (done_at - start_at) * 1e6
let result_code = v(result)[points-1]
let final_code = v(code)[points-1]
let busy_final = v(busy)[points-1] gt 0.9
let done_final = v(done)[points-1] gt 0.9
let half_final = v(half)[points-1] gt 0.9
* first strobe a slot of level low (70 cycles) and 40 cycles after the
* synchroniser sees level fall: 5.55 to 5.60 us after the release
let wait_us = (first_at - 15.013u) * 1e6
let wait_ok = (wait_us gt 5.54) & (wait_us lt 5.61)
* half rises and falls with busy, within a few ns, and is high at the
* strobes
let half_ok = (abs(half_rise_at - busy_rise_at) lt 5n) & (abs(half_fall_at - busy_fall_at) lt 5n)
+ & (half_first gt 0.9) & (half_last gt 0.9) & (half_final = 0)
* exactly seven strobes: the seventh rise is the last
let seven_strobes = (seventh_at = last_at)
echo "result = $&result_code"
echo "expected = 47"
echo "seven_strobes = $&seven_strobes"
echo "search_us = $&search_us"
echo "wait_us = $&wait_us"
echo "wait_ok = $&wait_ok"
echo "half_ok = $&half_ok"
echo "code_after = $&final_code"
let pass = (result_code = 47) & seven_strobes & (final_code = 100) & (busy_final = 0) & done_final
+ & wait_ok & half_ok
echo "pass = $&pass"
if pass = 1
  quit 0
else
  quit 1
end
.endc

.end
