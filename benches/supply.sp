* ----------------------------------------------------------------------
* supply.sp    hits for supply steps with 1 ns edges, no charge
* ----------------------------------------------------------------------

.include cells.spice
.include part.spice
.include trim_pins.spice

* gear integration: the trapezoidal rule rings on the one-shot's logic
.option method=gear klu

.control
set num_threads=1
save v(hit) v(level) v(vdd) v(xdut.out) v(xdut.xcore.vth) v(xdut.xcore.vref)

* threshold where a trim would set it
.include trim_code.spice
let supply_nominal = v(vdd)
set supply_nominal = "$&supply_nominal"
let failed = $trim_code_failed
set failed = "$&failed"

* Each run steps the supply at 1 us with a 1 ns edge and stays there.
* Hits from the step to 2.5 us (the reset settles a step within some 100 ns) are counted, and the rise of out - vth above
* its rest is kept. The source is altered in place, since a reset would
* restore it.
set index = 0
foreach step_mv 20 -20 50 -50 100 -100
  let high = $supply_nominal + $step_mv*1e-3
  alter @vsupply[pwl] = [ 0 $supply_nominal 1u $supply_nominal 1.001u $&high ]
  tran 10n 2.5u 0 5n
  let half = 0.5*$supply_nominal
  let hit_high = v(hit) gt half
  let points = length(hit_high)
  let hit_rising = (hit_high[1,points-1] - hit_high[0,points-2]) gt 0.5
  let edge_time = time[1,points-1]
  let hits = mean(hit_rising*(edge_time gt 1u))*(points-1)
  let decision = v(xdut.out) - v(xdut.xcore.vth)
  let rest = -1
  let peak = -1
  meas tran rest find decision at=0.99u
  meas tran peak max decision from=1u to=2.5u
  let excursion_mv = 1000*(peak - rest)
  echo "step $step_mv mV: $&hits hits, out - vth from $&rest V rises by $&excursion_mv mV"
  set hits_s$index = "$&hits"
  set excursion_s$index = "$&excursion_mv"
  let index = $index + 1
  set index = "$&index"
end

* Smallest step that fires, each sign: four halvings between 50 and
* 400 mV. A sign that does not fire at 400 mV reports 400.
set index = 0
foreach factor 1 -1
  set low = 50
  set high = 400
  let top = $factor*400
  let level_top = $supply_nominal + top*1e-3
  alter @vsupply[pwl] = [ 0 $supply_nominal 1u $supply_nominal 1.001u $&level_top ]
  tran 10n 2.5u 0 5n
  let hit_high = v(hit) gt 0.5*$supply_nominal
  let points = length(hit_high)
  let hit_rising = (hit_high[1,points-1] - hit_high[0,points-2]) gt 0.5
  let edge_time = time[1,points-1]
  let fires_top = mean(hit_rising*(edge_time gt 1u))*(points-1) gt 0.5
  set fires_top = "$&fires_top"
  set halving = 0
  while $halving lt 4
    if $fires_top eq 0
      set halving = 4
    else
      let middle = ($low + $high)/2
      let level_middle = $supply_nominal + $factor*middle*1e-3
      set middle = "$&middle"
      alter @vsupply[pwl] = [ 0 $supply_nominal 1u $supply_nominal 1.001u $&level_middle ]
      tran 10n 2.5u 0 5n
      let hit_high = v(hit) gt 0.5*$supply_nominal
      let points = length(hit_high)
      let hit_rising = (hit_high[1,points-1] - hit_high[0,points-2]) gt 0.5
      let edge_time = time[1,points-1]
      let fires = mean(hit_rising*(edge_time gt 1u))*(points-1) gt 0.5
      if fires
        set high = $middle
      else
        set low = $middle
      end
      let halving = $halving + 1
      set halving = "$&halving"
    end
  end
  set fire_s$index = $high
  let index = $index + 1
  set index = "$&index"
end

let hits_20mv = $hits_s0 + $hits_s1
let hits_50mv = $hits_s2 + $hits_s3
let hits_100mv = $hits_s4 + $hits_s5
let fire_up_mv = $fire_s0
let fire_down_mv = $fire_s1
let fire_step_mv = (fire_up_mv + fire_down_mv - abs(fire_up_mv - fire_down_mv))/2
let excursion_50mv = ($excursion_s2 + $excursion_s3 + abs($excursion_s2 - $excursion_s3))/2
let failed_measures = $failed
echo "hits_20mv = $&hits_20mv"
echo "hits_50mv = $&hits_50mv"
echo "hits_100mv = $&hits_100mv"
echo "excursion_50mv = $&excursion_50mv"
echo "fire_up_mv = $&fire_up_mv"
echo "fire_down_mv = $&fire_down_mv"
echo "fire_step_mv = $&fire_step_mv"
echo "failed_measures = $&failed_measures"
.endc

.end
