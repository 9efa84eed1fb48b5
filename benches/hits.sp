* ----------------------------------------------------------------------
* hits.sp    hit count for single pulses and pulse-pair resolution
* ----------------------------------------------------------------------

.include cells.spice
.include part.spice
.include trim_pins.spice

* detector pulses of 5 ns, as the detector model's; singles in one run,
* a pair of equal pulses in each later run
.param per_charge=-1/5n singles=1 pairs=0 pair_charge=20f pair_at=0.3u spacing=1u

* singles, largest last, each 2 us or more before the next
isingle12   0 input pulse(0 {12f*per_charge*singles}  0.8u  0.5n 0.5n 4.5n 1)
isingle20   0 input pulse(0 {20f*per_charge*singles}  2.8u  0.5n 0.5n 4.5n 1)
isingle100  0 input pulse(0 {100f*per_charge*singles} 4.8u  0.5n 0.5n 4.5n 1)
isingle200  0 input pulse(0 {200f*per_charge*singles} 6.8u  0.5n 0.5n 4.5n 1)
isingle500  0 input pulse(0 {500f*per_charge*singles} 8.8u  0.5n 0.5n 4.5n 1)
isingle2000 0 input pulse(0 {2p*per_charge*singles}   11.8u 0.5n 0.5n 4.5n 1)

* pair
ifirst  0 input pulse(0 {pair_charge*per_charge*pairs} {pair_at} 0.5n 0.5n 4.5n 1)
isecond 0 input pulse(0 {pair_charge*per_charge*pairs} {pair_at+spacing} 0.5n 0.5n 4.5n 1)

* time-step guards on each pulse (benches/step_guard.spice, from the
* part's fixture)
xguard12   step_guard at=0.8u  size={singles}
xguard20   step_guard at=2.8u  size={singles}
xguard100  step_guard at=4.8u  size={singles}
xguard200  step_guard at=6.8u  size={singles}
xguard500  step_guard at=8.8u  size={singles}
xguard2000 step_guard at=11.8u size={singles}
xguard_first  step_guard at={pair_at} size={pairs}
xguard_second step_guard at={pair_at+spacing} size={pairs}

* gear integration: the trapezoidal rule rings on the one-shot's logic
.option method=gear klu

.control
set num_threads=1
save v(hit) v(level) v(vdd) v(xdut.out) v(xdut.xcore.vth)

* ----------------------------------------------------------------------
* Threshold where a trim would set it
* ----------------------------------------------------------------------

.include trim_code.spice

* ----------------------------------------------------------------------
* Single pulses
* ----------------------------------------------------------------------

alterparam singles = 1
alterparam pairs = 0
reset

* The guards hold the amplifier's rise, and the step control follows the
* one-shot's logic: with 20 ns steps the counts and spacings read as with
* 5 ns at all four corners, but for one bisection step on two pairs (200
* fC at ss_cap_low, 242 against 273 ns; 2 pC at ss, 879 against 802 ns):
* a spacing is known to one step of its bisection, and the integration
* decides the last one.
tran 20n 18u 0 20n

let half = 0.5*v(vdd)[length(v(vdd))-1]
let hit_high = v(hit) gt half
let level_high = v(level) gt half
let points = length(hit_high)
let hit_rising = (hit_high[1,points-1] - hit_high[0,points-2]) gt 0.5
let level_rising = (level_high[1,points-1] - level_high[0,points-2]) gt 0.5
let edge_time = time[1,points-1]
let failed = $trim_code_failed

* no charge: a quiet window before the first pulse
let quiet = edge_time lt 0.6u
let hits_0fc = mean(hit_rising*quiet)*(points-1)
let levels_0fc = mean(level_rising*quiet)*(points-1)

* Each window runs from 0.2 us before its pulse to 0.2 us before the
* next. Level must rise within 1 us and fall 0.3 us before the window
* ends, so that its falling edge lies well inside the count.
compose starts values 0.8u 2.8u 4.8u 6.8u 8.8u 11.8u
compose ends values 2.6u 4.6u 6.6u 8.6u 11.6u 18u
set index = 0
foreach charge 12 20 100 200 500 2000
  let pulse_at = starts[$index]
  let window_end = ends[$index]
  let rise_from = pulse_at - 0.1u
  let level_up = -1
  meas tran level_up when v(level)=$&half rise=1 td=$&rise_from
  let level_down = -1
  meas tran level_down when v(level)=$&half fall=1 td=$&pulse_at
  let late = (level_up lt pulse_at) + (level_up gt pulse_at + 1u)
  let late = late + (level_down lt level_up) + (level_down gt window_end - 0.3u)
  let failed = failed + (late gt 0)
  let window = (edge_time gt pulse_at - 0.2u)*(edge_time lt window_end)
  let hits = mean(hit_rising*window)*(points-1)
  let levels = mean(level_rising*window)*(points-1)
  let level_ns = 1e9*(level_down - level_up)
  let low_ns = 1e9*(window_end - level_down)
  echo "single $charge fC: $&hits hits, $&levels level edges, level high $&level_ns ns, then low $&low_ns ns"
  set hits_$charge = "$&hits"
  let index = $index + 1
  set index = "$&index"
end
set hits_0 = "$&hits_0fc"
set levels_0 = "$&levels_0fc"
set failed = "$&failed"

* ----------------------------------------------------------------------
* Pulse pairs
* ----------------------------------------------------------------------

* Two hits mean that the pair is resolved. For each charge the widest
* and the narrowest spacing are run first and must differ, then five
* halvings of the bracket between them give the resolution within a
* thirty-second of it. A run with no hit or more than two is a miscount.
alterparam singles = 0
alterparam pairs = 1
set miscounts = 0
foreach charge 20 200 2000
  let charge_c = $charge*1e-15
  alterparam pair_charge = $&charge_c
  set narrow = 30
  if $charge eq 2000
    set wide = 2500
  else
    set wide = 1000
  end
  set bracket = "$wide"
  set step = 0
  while $step lt 7
    if $step eq 0
      set spacing = $wide
    else
      if $step eq 1
        set spacing = $narrow
      else
        let middle = ($narrow + $wide)/2
        set spacing = "$&middle"
      end
    end
    let spacing_s = $spacing*1e-9
    alterparam spacing = $&spacing_s
    reset
    let stop = 0.3u + $spacing*1n + 0.6u
    tran 20n $&stop 0 20n
    let half = 0.5*v(vdd)[length(v(vdd))-1]
    let hit_high = v(hit) gt half
    let points = length(hit_high)
    let hit_rising = (hit_high[1,points-1] - hit_high[0,points-2]) gt 0.5
    let hits = mean(hit_rising)*(points-1)
    echo "pair of $charge fC spaced $spacing ns: $&hits hits"
    let wrong = (hits lt 0.5) + (hits gt 2.5)
    let miscounts = $miscounts + wrong
    set miscounts = "$&miscounts"
    let resolved = hits gt 1.5
    if $step eq 0
      let failed_now = $failed + (1 - resolved)
      set failed = "$&failed_now"
    else
      if $step eq 1
        let failed_now = $failed + resolved
        set failed = "$&failed_now"
      else
        if resolved
          set wide = $spacing
        else
          set narrow = $spacing
        end
      end
    end
    let step = $step + 1
    set step = "$&step"
  end
  set resolution_$charge = "$wide"
  let resolution_step = ($bracket - 30)/32
  set resolution_step_$charge = "$&resolution_step"
end

let hits_0fc = $hits_0
let levels_0fc = $levels_0
let hits_12fc = $hits_12
let hits_20fc = $hits_20
let hits_100fc = $hits_100
let hits_200fc = $hits_200
let hits_500fc = $hits_500
let hits_2000fc = $hits_2000
let pair_resolution_20fc_ns = $resolution_20
let pair_resolution_200fc_ns = $resolution_200
let pair_resolution_2000fc_ns = $resolution_2000
let pair_step_20fc_ns = $resolution_step_20
let pair_step_200fc_ns = $resolution_step_200
let pair_step_2000fc_ns = $resolution_step_2000
let pair_miscounts = $miscounts
let failed_measures = $failed
echo "hits_0fc = $&hits_0fc"
echo "levels_0fc = $&levels_0fc"
echo "hits_12fc = $&hits_12fc"
echo "hits_20fc = $&hits_20fc"
echo "hits_100fc = $&hits_100fc"
echo "hits_200fc = $&hits_200fc"
echo "hits_500fc = $&hits_500fc"
echo "hits_2000fc = $&hits_2000fc"
echo "pair_resolution_20fc_ns = $&pair_resolution_20fc_ns"
echo "pair_resolution_200fc_ns = $&pair_resolution_200fc_ns"
echo "pair_resolution_2000fc_ns = $&pair_resolution_2000fc_ns"
echo "pair_step_20fc_ns = $&pair_step_20fc_ns"
echo "pair_step_200fc_ns = $&pair_step_200fc_ns"
echo "pair_step_2000fc_ns = $&pair_step_2000fc_ns"
echo "pair_miscounts = $&pair_miscounts"
echo "failed_measures = $&failed_measures"
.endc

.end
