* ----------------------------------------------------------------------
* disc.sp    discriminator offset, delay, hit pulse and recovery
* ----------------------------------------------------------------------

.include ../build/xschem/disc.spice

* supply, bias and loads
vsupply vdd 0 {vdd}
ibias bias_disc 0 5u
* synchroniser input and 100 um of route, as in the channel
clevel level 0 15f
chit hit 0 15f

* threshold from the DAC: 0.70 V behind its source impedance
vthreshold threshold 0 0.70
rthreshold threshold inn 30k
cthreshold inn 0 50f

* inp: sources in series, then 100 Ohm
* The control block moves the rest level to 3 mV below the measured trip
* point, so each step or pulse height less 3 mV is its overdrive.
vrest rest 0 0.70
* steps: 1 mV and 10 mV overdrive, then a 2 pC-like hit held 0.7 V over
vstep step rest pwl(0 0 2u 0 2.02u 4m 4u 4m 4.02u 0
+ 6u 0 6.02u 13m 8u 13m 8.02u 0
+ 14u 0 14.02u 0.703 27u 0.703 27.02u 0)
* CSA-like pulses: 20 ns rise, 0.6 us decay, 10 mV peak overdrive
vfirst first step exp(0 13.4m 9u 7n 9.02u 0.6u)
vsecond second first exp(0 13.4m 29u 7n 29.02u 0.6u)
* re-arm pair: two 40 ns pulses of 50 mV overdrive, 250 ns apart
vpair pair second pwl(0 0 32u 0 32.01u 53m 32.05u 53m 32.06u 0
+ 32.25u 0 32.26u 53m 32.30u 53m 32.31u 0)
rsource pair inp 100

xdisc inp inn bias_disc level hit vdd 0 disc

* gear integration, a tight truncation error and a 1 ns step limit:
* trapezoidal steps ring on the logic nodes
.option method=gear trtol=1

* The one-shot's NOR latch and its RC loop also balance at mid-supply,
* and a noiseless operating point can stop there. It starts at rest.
.ic v(xdisc.pulse)=0

.control
set num_threads=1
save v(inp) v(inn) v(level) v(hit) v(vdd) i(vsupply)
+ v(xdisc.tail) v(xdisc.pair_inp) v(xdisc.pair_inn) v(xdisc.mirror)
+ v(xdisc.ota_out) v(xdisc.level_n) v(xdisc.level_slow) v(xdisc.level_inverse)
+ v(xdisc.arm1) v(xdisc.arm2) v(xdisc.arm3) v(xdisc.arm4) v(xdisc.armed) v(xdisc.set)
+ v(xdisc.pulse) v(xdisc.pulse_n) v(xdisc.hold1) v(xdisc.hold2) v(xdisc.hold3)
+ v(xdisc.charge) v(xdisc.discharge) v(xdisc.chain1) v(xdisc.chain2) v(xdisc.chain3)
+ v(xdisc.chain4) v(xdisc.chain5) v(xdisc.chain6) v(xdisc.chain7) v(xdisc.timing)
+ v(xdisc.reset) v(bias_disc)
* offset and hysteresis: slow DC ramps up and down, coarse then fine
dc vrest 0.68 0.72 50u
let half = 0.5*vecmax(v(vdd))
let coarse = -1
meas dc coarse when v(level)=$&half rise=1
let low = coarse - 150u
let high = coarse + 150u
set low = $&low
set high = $&high
dc vrest $low $high 2u
let half = 0.5*vecmax(v(vdd))
let trip_up = -1
meas dc trip_up when v(level)=$&half rise=1
set trip_up = $&trip_up
* OTA gain: steepest slope of its output on the fine ramp
let gain = vecmax(deriv(v(xdisc.ota_out)))
set gain_db = $&gain
dc vrest 0.72 0.68 -50u
let half = 0.5*vecmax(v(vdd))
let coarse = -1
meas dc coarse when v(level)=$&half fall=1
let low = coarse - 150u
let high = coarse + 150u
set low = $&low
set high = $&high
dc vrest $high $low -2u
let half = 0.5*vecmax(v(vdd))
let trip_down = -1
meas dc trip_down when v(level)=$&half fall=1
set trip_down = $&trip_down

* transient: rest 3 mV below the mean trip point
let trip = 0.5*($trip_up + $trip_down)
let rest_v = trip - 3m
set trip = $&trip
alter vrest dc = $&rest_v
tran 1n 33u 0 1n
let half = 0.5*vecmax(v(vdd))
let trip = $trip
let trip_up = $trip_up
let trip_down = $trip_down
let offset_mv = 1000*(trip - 0.70)
let hysteresis_mv = 1000*(trip_up - trip_down)
let gain_db = db($gain_db)

let delay = -1
meas tran delay trig v(inp) val=$&trip rise=1 td=1.9u targ v(level) val=$&half rise=1 td=1.9u
let delay_10 = -1
meas tran delay_10 trig v(inp) val=$&trip rise=1 td=5.9u targ v(level) val=$&half rise=1 td=5.9u
let hit_width = -1
meas tran hit_width trig v(hit) val=$&half rise=1 td=8.9u targ v(hit) val=$&half fall=1 td=8.9u
let clear = -1
meas tran clear trig v(xdisc.reset) val=$&half rise=1 td=8.9u targ v(xdisc.reset) val=$&half fall=1 td=8.9u
let recovery = -1
meas tran recovery trig v(inp) val=$&trip fall=1 td=26.9u targ v(level) val=$&half fall=1 td=26.9u
let supply = 1
meas tran supply avg i(vsupply) from=1u to=1.9u

* Re-arm on the first pair pulse: a new edge fires once armed is back
* after level falls and the reset is released after the hit ends
let pair_level_end = -1
meas tran pair_level_end when v(level)=$&half fall=1 td=32u
let pair_armed = -1
meas tran pair_armed when v(xdisc.armed)=$&half rise=1 td=32u
let pair_hit_end = -1
meas tran pair_hit_end when v(hit)=$&half fall=1 td=32u
let pair_release = -1
meas tran pair_release when v(xdisc.reset)=$&half fall=1 td=32u
let rearm_level = pair_armed - pair_level_end
let rearm_hit = pair_release - pair_hit_end
let rearm = (rearm_level + rearm_hit + abs(rearm_level - rearm_hit))/2
let failed = (trip_up lt 0) + (trip_down lt 0) + (delay lt 0) + (delay_10 lt 0)
let failed = failed + (hit_width lt 0) + (clear lt 0) + (recovery lt 0) + (supply gt 0)
let failed = failed + (pair_level_end lt 0) + (pair_armed lt 0) + (pair_hit_end lt 0)
let failed = failed + (pair_release lt 0) + (rearm_level lt 0) + (rearm_hit lt 0)

* rising edges of hit and level, counted in windows
let hit_high = v(hit) gt half
let level_high = v(level) gt half
let points = length(hit_high)
let rising = (hit_high[1,points-1] - hit_high[0,points-2]) gt 0.5
let level_rising = (level_high[1,points-1] - level_high[0,points-2]) gt 0.5
let edge_time = time[1,points-1]
let hit_count = mean(rising*(edge_time gt 8.9u)*(edge_time lt 13.9u))*(points-1)
let refired = mean(rising*(edge_time gt 28.9u)*(edge_time lt 30.9u))*(points-1)
let refire = refired gt 0.5
let pair_count = mean(rising*(edge_time gt 31.9u))*(points-1)
* whole run: one hit for each level edge, none at rest or on a falling edge
let hits_total = mean(rising)*(points-1)
let levels_total = mean(level_rising)*(points-1)
let edge_mismatch = abs(hits_total - levels_total)
* seven level edges: two steps, two CSA-like pulses, the long hit, the pair
let failed = failed + (abs(levels_total - 7) gt 0.5)

* every hit must end in a full clear: reset rises above four fifths of vdd
let cleared = v(xdisc.reset) gt 1.6*half
let clearing = (cleared[1,points-1] - cleared[0,points-2]) gt 0.5
let clears_missed = hits_total - mean(clearing)*(points-1)

* highest and lowest voltage on the timing node and every inner net
let timing_node_v = vecmax(v(xdisc.timing))
let timing_peak_v = timing_node_v
let inner_low_v = vecmin(v(xdisc.timing))
foreach net tail pair_inp pair_inn mirror ota_out level_n level_slow level_inverse arm1 arm2 arm3 arm4 armed set pulse pulse_n hold1 hold2 hold3 charge discharge chain1 chain2 chain3 chain4 chain5 chain6 chain7 reset
  let highest = vecmax(v(xdisc.$net))
  let lowest = vecmin(v(xdisc.$net))
  if highest gt timing_peak_v
    let timing_peak_v = highest
  end
  if lowest lt inner_low_v
    let inner_low_v = lowest
  end
end
foreach net level hit
  let highest = vecmax(v($net))
  let lowest = vecmin(v($net))
  if highest gt timing_peak_v
    let timing_peak_v = highest
  end
  if lowest lt inner_low_v
    let inner_low_v = lowest
  end
end

let delay_ns = 1e9*delay
let delay_10mv_ns = 1e9*delay_10
let hit_ns = 1e9*hit_width
let clear_ns = 1e9*clear
let rearm_level_ns = 1e9*rearm_level
let rearm_hit_ns = 1e9*rearm_hit
let rearm_ns = 1e9*rearm
let recovery_ns = 1e9*recovery
let supply_ua = -1e6*supply
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "gain_db = $&gain_db"
echo "delay_ns = $&delay_ns"
echo "delay_10mv_ns = $&delay_10mv_ns"
echo "hit_ns = $&hit_ns"
echo "hit_count = $&hit_count"
echo "clear_ns = $&clear_ns"
echo "clears_missed = $&clears_missed"
echo "rearm_level_ns = $&rearm_level_ns"
echo "rearm_hit_ns = $&rearm_hit_ns"
echo "rearm_ns = $&rearm_ns"
echo "pair_count = $&pair_count"
echo "edge_mismatch = $&edge_mismatch"
echo "timing_peak_v = $&timing_peak_v"
echo "timing_node_v = $&timing_node_v"
echo "inner_low_v = $&inner_low_v"
echo "recovery_ns = $&recovery_ns"
echo "refire = $&refire"
echo "supply_ua = $&supply_ua"
echo "failed_measures = $&failed"
.endc
.end
