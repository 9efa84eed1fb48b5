* ----------------------------------------------------------------------
* disc.sp    discriminator offset, delays, release, hit pulse, re-arm
*            and supply steps
* ----------------------------------------------------------------------

.include ../build/xschem/disc.spice

* supply with its steps, bias and loads
* The supply steps by +50 mV at 33 us and back at 35 us, then by -50 mV at
* 37 us and back at 39 us, each with a 1 ns edge (R38).
vsupply vdd_source 0 {vdd}
vsupply_step vdd vdd_source pwl(0 0 33u 0 33.001u 50m 35u 50m 35.001u 0
+ 37u 0 37.001u -50m 39u -50m 39.001u 0)
ibias bias_disc 0 5u
* synchroniser input and 100 um of route, as in the channel
clevel level 0 15f
chit hit 0 15f

* threshold from the DAC: 0.70 V behind its output resistance and the
* capacitance of its tree, about 200 kOhm and 0.5 pF
vthreshold threshold 0 0.70
rthreshold threshold inn 200k
cthreshold inn 0 0.5p

* inp: sources in series, then 100 Ohm
* The control block moves the rest level to 1.3 mV below the measured trip
* point, where the DAC puts the threshold above the CSA's baseline, so a
* step's height less 1.3 mV is its overdrive.
vrest rest 0 0.70
* steps of 1 mV and 10 mV overdrive, then a 2 pC-like hit held 0.7 V over
vstep step rest pwl(0 0 1u 0 1.02u 2.3m 2u 2.3m 2.02u 0
+ 3u 0 3.02u 11.3m 4u 11.3m 4.02u 0
+ 21u 0 21.02u 0.7013 26u 0.7013 26.02u 0)
* CSA-like pulses, 10 ns rise: 40 mV and 5 mV over the threshold with a
* 60 ns decay at 5 us and 7 us, with a 100 ns decay at 9 us and 11 us;
* the peak of a difference of exponentials is 0.583 and 0.697 of its step
vcsa40 csa40 step exp(0 {41.3m/0.583} 5u 10n 5.0001u 60n)
vcsa5 csa5 csa40 exp(0 {6.3m/0.583} 7u 10n 7.0001u 60n)
vslow40 slow40 csa5 exp(0 {41.3m/0.697} 9u 10n 9.0001u 100n)
vslow5 slow5 slow40 exp(0 {6.3m/0.697} 11u 10n 11.0001u 100n)
* a slow tail: 10 mV over, 0.6 us decay, at 13 us
vtail tail slow5 exp(0 {11.3m/0.917} 13u 10n 13.0001u 0.6u)
* a 2 pC-like hit: 0.5 V in 20 ns, then a constant slope for 1 us, at 16 us
vramp ramp tail pwl(0 0 16u 0 16.02u 0.5 17.02u 0)
* re-arm pairs: two 40 ns pulses of 50 mV overdrive 250 ns apart at
* 28 us, and 150 ns apart at 30 us
vpair pair ramp pwl(0 0 28u 0 28.01u 51.3m 28.05u 51.3m 28.06u 0
+ 28.25u 0 28.26u 51.3m 28.30u 51.3m 28.31u 0
+ 30u 0 30.01u 51.3m 30.05u 51.3m 30.06u 0
+ 30.15u 0 30.16u 51.3m 30.20u 51.3m 30.21u 0)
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
+ v(xdisc.tail) v(xdisc.well_r1) v(xdisc.well_n) v(xdisc.pair_inp) v(xdisc.pair_inn) v(xdisc.nbias)
+ v(xdisc.b_tail) v(xdisc.b_p) v(xdisc.b_n) v(xdisc.c_tail) v(xdisc.c_p) v(xdisc.c_n)
+ v(xdisc.d_tail) v(xdisc.d_p) v(xdisc.d_n) v(xdisc.d_mirror)
+ v(xdisc.ota_out) v(xdisc.level_n) v(xdisc.level_slow) v(xdisc.level_inverse)
+ v(xdisc.arm1) v(xdisc.arm2) v(xdisc.arm3) v(xdisc.arm4) v(xdisc.armed) v(xdisc.set)
+ v(xdisc.pulse) v(xdisc.pulse_n) v(xdisc.hold1) v(xdisc.hold2) v(xdisc.hold3)
+ v(xdisc.charge) v(xdisc.discharge) v(xdisc.chain1) v(xdisc.chain2) v(xdisc.chain3)
+ v(xdisc.chain4) v(xdisc.chain5) v(xdisc.chain6) v(xdisc.chain7) v(xdisc.timing)
+ v(xdisc.reset) v(bias_disc)
* offset and hysteresis: slow DC ramps up and down, coarse then fine.
* Each point of a sweep needs gmin stepping in ngspice's HSPICE mode with
* this chain's gain, so the sweeps are short: 1 mV steps, then 10 uV steps
* over 1.2 mV about the coarse crossing.
dc vrest 0.68 0.72 1m
let half = 0.5*vecmax(v(vdd))
let coarse = -1
meas dc coarse when v(level)=$&half rise=1
let low = coarse - 600u
let high = coarse + 600u
set low = $&low
set high = $&high
dc vrest $low $high 10u
let half = 0.5*vecmax(v(vdd))
let trip_up = -1
meas dc trip_up when v(level)=$&half rise=1
set trip_up = $&trip_up
* gain from inp to the last amplifier's output: its steepest slope on the
* fine ramp
let gain = vecmax(deriv(v(xdisc.ota_out)))
set gain_db = $&gain
dc vrest 0.72 0.68 -1m
let half = 0.5*vecmax(v(vdd))
let coarse = -1
meas dc coarse when v(level)=$&half fall=1
let low = coarse - 600u
let high = coarse + 600u
set low = $&low
set high = $&high
dc vrest $high $low -10u
let half = 0.5*vecmax(v(vdd))
let trip_down = -1
meas dc trip_down when v(level)=$&half fall=1
set trip_down = $&trip_down

* transient: rest 1.3 mV below the mean trip point
let trip = 0.5*($trip_up + $trip_down)
let rest_v = trip - 1.3m
set trip = $&trip
alter vrest dc = $&rest_v
tran 1n 41u 0 1n
* half of the nominal supply: the supply steps come after every edge that
* is timed here
let half = 0.5*v(vdd)[0]
let trip = $trip
let trip_up = $trip_up
let trip_down = $trip_down
let offset_mv = 1000*(trip - 0.70)
let hysteresis_mv = 1000*(trip_up - trip_down)
let gain_db = db($gain_db)

* rise: from inp crossing the trip point to level, 1 mV and 10 mV over
let delay = -1
meas tran delay trig v(inp) val=$&trip rise=1 td=0.9u targ v(level) val=$&half rise=1 td=0.9u
let delay_10 = -1
meas tran delay_10 trig v(inp) val=$&trip rise=1 td=2.9u targ v(level) val=$&half rise=1 td=2.9u
* release: from inp falling through the trip point to level falling, for
* the four CSA-like pulses, the slow tail and the 2 pC-like ramp
let release_40_60 = -1
meas tran release_40_60 trig v(inp) val=$&trip fall=1 td=4.9u targ v(level) val=$&half fall=1 td=4.9u
let release_5_60 = -1
meas tran release_5_60 trig v(inp) val=$&trip fall=1 td=6.9u targ v(level) val=$&half fall=1 td=6.9u
let release_40_100 = -1
meas tran release_40_100 trig v(inp) val=$&trip fall=1 td=8.9u targ v(level) val=$&half fall=1 td=8.9u
let release_5_100 = -1
meas tran release_5_100 trig v(inp) val=$&trip fall=1 td=10.9u targ v(level) val=$&half fall=1 td=10.9u
let release_slow = -1
meas tran release_slow trig v(inp) val=$&trip fall=1 td=12.9u targ v(level) val=$&half fall=1 td=12.9u
let release_ramp = -1
meas tran release_ramp trig v(inp) val=$&trip fall=1 td=15.9u targ v(level) val=$&half fall=1 td=15.9u
* the same four, from inp falling below inn itself, which the pair's
* charge moves about its DC level
let cross_40_60 = -1
meas tran cross_40_60 when v(inp)=v(inn) fall=1 td=4.9u
let cross_5_60 = -1
meas tran cross_5_60 when v(inp)=v(inn) fall=1 td=6.9u
let cross_40_100 = -1
meas tran cross_40_100 when v(inp)=v(inn) fall=1 td=8.9u
let cross_5_100 = -1
meas tran cross_5_100 when v(inp)=v(inn) fall=1 td=10.9u
let fall_40_60 = -1
meas tran fall_40_60 when v(level)=$&half fall=1 td=4.9u
let fall_5_60 = -1
meas tran fall_5_60 when v(level)=$&half fall=1 td=6.9u
let fall_40_100 = -1
meas tran fall_40_100 when v(level)=$&half fall=1 td=8.9u
let fall_5_100 = -1
meas tran fall_5_100 when v(level)=$&half fall=1 td=10.9u
let hit_width = -1
meas tran hit_width trig v(hit) val=$&half rise=1 td=4.9u targ v(hit) val=$&half fall=1 td=4.9u
let clear = -1
meas tran clear trig v(xdisc.reset) val=$&half rise=1 td=4.9u targ v(xdisc.reset) val=$&half fall=1 td=4.9u
let recovery = -1
meas tran recovery trig v(inp) val=$&trip fall=1 td=25.9u targ v(level) val=$&half fall=1 td=25.9u
let supply = 1
meas tran supply avg i(vsupply) from=0.5u to=0.95u

* Re-arm on the first pair pulse: a new edge fires once armed is back
* after level falls and the reset is released after the hit ends
let pair_level_end = -1
meas tran pair_level_end when v(level)=$&half fall=1 td=28u
let pair_armed = -1
meas tran pair_armed when v(xdisc.armed)=$&half rise=1 td=28u
let pair_hit_end = -1
meas tran pair_hit_end when v(hit)=$&half fall=1 td=28u
let pair_release = -1
meas tran pair_release when v(xdisc.reset)=$&half fall=1 td=28u
let rearm_level = pair_armed - pair_level_end
let rearm_hit = pair_release - pair_hit_end
let rearm = (rearm_level + rearm_hit + abs(rearm_level - rearm_hit))/2
let failed = (trip_up lt 0) + (trip_down lt 0) + (delay lt 0) + (delay_10 lt 0)
* A release may come a few ns before inp reaches the DC trip point, when
* the cross capacitors pull inn up after a large pulse, so it can be
* negative; a release measure that did not run keeps its -1 s.
let failed = failed + (release_40_60 eq -1) + (release_5_60 eq -1) + (release_40_100 eq -1)
let failed = failed + (release_5_100 eq -1) + (release_slow eq -1) + (release_ramp eq -1)
let failed = failed + (cross_40_60 lt 0) + (cross_5_60 lt 0) + (cross_40_100 lt 0) + (cross_5_100 lt 0)
let failed = failed + (fall_40_60 lt 0) + (fall_5_60 lt 0) + (fall_40_100 lt 0) + (fall_5_100 lt 0)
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
let hit_count = mean(rising*(edge_time gt 4.9u)*(edge_time lt 6.9u))*(points-1)
let refired = mean(rising*(edge_time gt 12.9u)*(edge_time lt 15.9u))*(points-1)
let refire = refired gt 0.5
let pair_count = mean(rising*(edge_time gt 27.9u)*(edge_time lt 29.9u))*(points-1)
let pair150_count = mean(rising*(edge_time gt 29.9u)*(edge_time lt 31.9u))*(points-1)
let step_hits = mean(rising*(edge_time gt 32.9u))*(points-1)
* whole run: one hit for each level edge, none at rest or on a falling edge
let hits_total = mean(rising)*(points-1)
let levels_total = mean(level_rising)*(points-1)
let edge_mismatch = abs(hits_total - levels_total)
* thirteen level edges: two steps, four CSA-like pulses, the slow tail,
* the ramp, the long hit and the two pairs
let failed = failed + (abs(levels_total - 13) gt 0.5)

* every hit must end in a full clear: reset rises above four fifths of vdd
let cleared = v(xdisc.reset) gt 1.6*half
let clearing = (cleared[1,points-1] - cleared[0,points-2]) gt 0.5
let clears_missed = hits_total - mean(clearing)*(points-1)

* highest and lowest voltage on the timing node and every inner net
let timing_node_v = vecmax(v(xdisc.timing))
let timing_peak_v = timing_node_v
let inner_low_v = vecmin(v(xdisc.timing))
foreach net tail well_r1 well_n pair_inp pair_inn nbias b_tail b_p b_n c_tail c_p c_n d_tail d_p d_n d_mirror ota_out level_n level_slow level_inverse arm1 arm2 arm3 arm4 armed set pulse pulse_n hold1 hold2 hold3 charge discharge chain1 chain2 chain3 chain4 chain5 chain6 chain7 reset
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
let release_40mv_60ns_ns = 1e9*release_40_60
let release_5mv_60ns_ns = 1e9*release_5_60
let release_40mv_100ns_ns = 1e9*release_40_100
let release_5mv_100ns_ns = 1e9*release_5_100
let release_ns = release_40mv_60ns_ns
if release_5mv_60ns_ns gt release_ns
  let release_ns = release_5mv_60ns_ns
end
if release_40mv_100ns_ns gt release_ns
  let release_ns = release_40mv_100ns_ns
end
if release_5mv_100ns_ns gt release_ns
  let release_ns = release_5mv_100ns_ns
end
let release_inn_ns = 1e9*(fall_40_60 - cross_40_60)
let other = 1e9*(fall_5_60 - cross_5_60)
if other gt release_inn_ns
  let release_inn_ns = other
end
let other = 1e9*(fall_40_100 - cross_40_100)
if other gt release_inn_ns
  let release_inn_ns = other
end
let other = 1e9*(fall_5_100 - cross_5_100)
if other gt release_inn_ns
  let release_inn_ns = other
end
let release_slow_ns = 1e9*release_slow
let release_ramp_ns = 1e9*release_ramp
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
echo "release_ns = $&release_ns"
echo "release_40mv_60ns_ns = $&release_40mv_60ns_ns"
echo "release_5mv_60ns_ns = $&release_5mv_60ns_ns"
echo "release_40mv_100ns_ns = $&release_40mv_100ns_ns"
echo "release_5mv_100ns_ns = $&release_5mv_100ns_ns"
echo "release_inn_ns = $&release_inn_ns"
echo "release_slow_ns = $&release_slow_ns"
echo "release_ramp_ns = $&release_ramp_ns"
echo "hit_ns = $&hit_ns"
echo "hit_count = $&hit_count"
echo "clear_ns = $&clear_ns"
echo "clears_missed = $&clears_missed"
echo "rearm_level_ns = $&rearm_level_ns"
echo "rearm_hit_ns = $&rearm_hit_ns"
echo "rearm_ns = $&rearm_ns"
echo "pair_count = $&pair_count"
echo "pair150_count = $&pair150_count"
echo "edge_mismatch = $&edge_mismatch"
echo "step_hits = $&step_hits"
echo "timing_peak_v = $&timing_peak_v"
echo "timing_node_v = $&timing_node_v"
echo "inner_low_v = $&inner_low_v"
echo "recovery_ns = $&recovery_ns"
echo "refire = $&refire"
echo "supply_ua = $&supply_ua"
echo "failed_measures = $&failed"
.endc
.end
