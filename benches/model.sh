#!/usr/bin/env bash
# ----------------------------------------------------------------------
# model.sh    model parameters from block runs, then its agreement
# ----------------------------------------------------------------------
#
# Block runs at the corner that signoff gives, each its own ngspice
# process: the amplifier (rest offset, transimpedance, pulses from 10 fC
# to 2 pC), the DAC (its output over the codes), the discriminator
# driven by the DAC and by the amplifier's pulse shape (the amplitude
# that fires it against its threshold, its delays), and the noise deck.
# Their figures make channel_model.par, which the model reads in Icarus.
# The whole channel's thresholds at codes 56, 72, 88, 104 and 120, with
# the sequencer idle, are then set against the model's.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
source "$root/benches/figures.sh"
source "$root/benches/bisection.sh"
for tool in ngspice iverilog vvp; do
  command -v $tool >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

compared="56 72 88 104 120"
charges="10 20 50 100 200"

# block NAME FIXTURE PARAMETERS CONTROL [LINE...]: one block run
block() {
  local name=$1 fixture=$2 parameters=$3 control=$4
  shift 4
  deck "$work" "$name" "$parameters" "$control" ".include $root/benches/$fixture" "$@"
}

# throttle: at most six runs at once; together: wait for all of them,
# and fail if one failed
failed=0
throttle() {
  while [ "$(jobs -rp | wc -l)" -ge 8 ]; do wait -n || failed=1; done
}
together() {
  local job
  for job in $(jobs -p); do wait "$job" || failed=1; done
  [ $failed = 0 ] || { echo "error: a block run failed" >&2; exit 1; }
}

# ----------------------------------------------------------------------
# Amplifier, DAC and noise
# ----------------------------------------------------------------------

# rest offset at three leakages, then the transimpedance at 100 kHz
# and 1 MHz, for the feedback's R and C
amplifier="alterparam ileak = -2n
reset
op
let offset_minus2na_mv = 1000*(v(out) - v(vref))
print offset_minus2na_mv
destroy all
alterparam ileak = 3n
reset
op
let offset_plus3na_mv = 1000*(v(out) - v(vref))
print offset_plus3na_mv
destroy all
alterparam ileak = 1n
reset
op
let csa_offset_mv = 1000*(v(out) - v(vref))
print csa_offset_mv
ac lin 1 100k 100k
let low_real_z = -real(v(out))
let low_imag_z = -imag(v(out))
print low_real_z low_imag_z
ac lin 1 1meg 1meg
let high_real_z = -real(v(out))
let high_imag_z = -imag(v(out))
print high_real_z high_imag_z
destroy all"
# The fixture's time-step guard holds steps near 1 ns through the rise:
# with it, the peaks of 10 to 200 fC at tt read within 0.02% with steps
# of 5 ns or of 1 ns at most. The 2 pC run below takes 5 ns steps; the
# guard moved its peak from 418.59 to 417.99 mV.
for charge in $charges; do
  amplifier="$amplifier
alterparam qcharge = ${charge}f
reset
save v(out)
tran 1n 2.5u 0 5n
meas tran base find v(out) at=0.49u
meas tran top max v(out) from=0.5u to=1.5u
let peak${charge}_mv = 1000*(top - base)
print peak${charge}_mv
let shape = (v(out) - base)/(top - base)
wrdata shape$charge.txt shape
destroy all"
done
# the 2 pC hit: its peak, then the constant-current fall from 60 % to
# 30 % of it
amplifier="$amplifier
alterparam qcharge = 2000f
reset
save v(out)
tran 5n 14u 0 5n
meas tran base find v(out) at=0.49u
meas tran top max v(out) from=0.5u to=3u
let peak2000_mv = 1000*(top - base)
let upper = base + 0.6*(top - base)
let lower = base + 0.3*(top - base)
meas tran upper_t when v(out)=upper fall=1
meas tran lower_t when v(out)=lower fall=1
let fall_v_per_us = 0.3*(top - base)/(lower_t - upper_t)*1e-6
print peak2000_mv fall_v_per_us"
block amplifier model_amplifier.spice "qcharge=0" "$amplifier" &

# DAC output over the codes, the discriminator on it
dac=""
for code in $(seq 40 4 124) 127; do
  dac="$dac
alterparam code = $code
reset
op
let dac_code${code}_mv = 1000*(v(vth) - v(vref))
print dac_code${code}_mv
destroy all"
done
block dac model_threshold.spice "code=64 offset=0 amplitude=0" "$dac" \
  "vshape shape 0 0" &

# the noise deck, on this corner's cells
sed -e "s|^\.include cells\.spice|.include $header\n.include $netlist|" \
    -e "s|^\.include \([a-z_]*\.spice\)|.include $root/benches/\1|" \
  "$root/benches/noise.sp" > "$work/noise.sp"
grep -q "^\.include $netlist" "$work/noise.sp" ||
  { echo "error: the noise deck no longer includes cells.spice" >&2; exit 1; }
(cd "$work" && ngspice -b noise.sp > noise.log 2> noise.err && check_log noise.log && check_log noise.err) ||
  { echo "error: ngspice failed in noise; see $work/noise.log" >&2; exit 1; } &
together

csa_offset_mv=$(figure csa_offset_mv "$work/amplifier.log")

# The amplifier's feedback capacitance seen by small signals at 1 MHz,
# from 1/Z = 1/R + jwC, sets the scale of the fit below. It holds the
# reset's gate-drain capacitance, which falls away once a hit drives the
# reset into saturation, so the model's C, R and rise are fitted to the
# transient peaks instead.
high_real_z=$(figure high_real_z "$work/amplifier.log")
high_imag_z=$(figure high_imag_z "$work/amplifier.log")
cf_ac_pf=$(awk -v re="$high_real_z" -v im="$high_imag_z" 'BEGIN { m = re*re + im*im
  if (re <= 0 || im >= 0) { print "error: the transimpedance is not an RC" > "/dev/stderr"; exit 1 }
  printf "%.10g\n", -im/m/(2*3.14159265358979*1e6)*1e12 }')
[ -n "$cf_ac_pf" ] || exit 1
fall_v_per_us=$(figure fall_v_per_us "$work/amplifier.log")

# Fit of the model's equations, Cf du/dt = i - Ir(v), tr dv/dt = u - v,
# Ir(v) = Isat (1 - exp(-|v|/(Isat R))), to the amplifier's peaks for
# 5 ns pulses: for each Cf and R on a grid, Isat = Cf dv/dt of the 2 pC
# fall and the rise that gives the 10 fC peak; the pair whose peaks at
# 50 fC, 200 fC and 2 pC lie nearest the amplifier's (sum of squared
# relative errors) is kept, on a coarse grid and then a fine one about it.
read -r cf_pf rest_kohm saturation_na rise_ns fit_error_pct < <(awk \
  -v c0="$cf_ac_pf" -v fall="$fall_v_per_us" \
  -v p10="$(figure peak10_mv "$work/amplifier.log")" -v p50="$(figure peak50_mv "$work/amplifier.log")" \
  -v p200="$(figure peak200_mv "$work/amplifier.log")" -v p2000="$(figure peak2000_mv "$work/amplifier.log")" '
  function model_peak(q, cf, sat, rest, rise,    u, v, step, top, i, vs, ir, dt) {
    dt = 0.1; vs = sat*rest; u = 0; v = 0; top = 0
    for (step = 0; step < 100000; step++) {
      i = (step < 50) ? q/5e-9 : 0
      v = u + (v - u)*exp(-dt/rise)
      ir = sat*(1 - exp(-(v < 0 ? -v : v)/vs)); if (v < 0) ir = -ir
      u += (i - ir)*dt*1e-9/cf
      if (v > top) top = v
      if (step > 50 && v < 0.5*top) break
    }
    return top*1e3
  }
  function fit_rise(cf, sat, rest,    low, high, round, middle) {
    low = 0.01; high = 300
    if (model_peak(10e-15, cf, sat, rest, low) < p10 || model_peak(10e-15, cf, sat, rest, high) > p10) return -1
    for (round = 0; round < 30; round++) {
      middle = sqrt(low*high)
      if (model_peak(10e-15, cf, sat, rest, middle) > p10) low = middle; else high = middle
    }
    return sqrt(low*high)
  }
  function cost(cf_pf, rest_kohm,    cf, sat, rest, rise, e50, e200, e2000) {
    cf = cf_pf*1e-12; sat = cf*fall*1e6; rest = rest_kohm*1e3
    rise = fit_rise(cf, sat, rest)
    if (rise < 0) return 1e9
    e50   = model_peak(50e-15, cf, sat, rest, rise)/p50 - 1
    e200  = model_peak(200e-15, cf, sat, rest, rise)/p200 - 1
    e2000 = model_peak(2000e-15, cf, sat, rest, rise)/p2000 - 1
    last_rise = rise
    return e50*e50 + e200*e200 + e2000*e2000
  }
  function search(cf_low, cf_high, cf_count, rest_low, rest_high, rest_count,    j, k, cf, rest, c) {
    for (j = 0; j < cf_count; j++) for (k = 0; k < rest_count; k++) {
      cf   = cf_low + (cf_high - cf_low)*j/(cf_count - 1)
      rest = rest_low*exp(log(rest_high/rest_low)*k/(rest_count - 1))
      c = cost(cf, rest)
      if (c < best) { best = c; best_cf = cf; best_rest = rest; best_rise = last_rise }
    }
  }
  BEGIN {
    if (c0 <= 0 || fall <= 0 || p10 <= 0 || p50 <= 0 || p200 <= 0 || p2000 <= 0) { print "error: a fit input is missing" > "/dev/stderr"; exit 1 }
    best = 1e9
    search(0.6*c0, 1.1*c0, 11, 2, 64, 11)
    if (best >= 1e9) { print "error: no rise fits the 10 fC peak" > "/dev/stderr"; exit 1 }
    search(best_cf - 0.05*c0, best_cf + 0.05*c0, 11, best_rest/1.41, best_rest*1.41, 13)
    printf "%.6g %.6g %.6g %.6g %.4g\n", best_cf, best_rest, best_cf*1e-12*fall*1e6*1e9, best_rise, 100*sqrt(best/3)
  }')
[ -n "${rise_ns:-}" ] || exit 1
enc_e=$(figure enc_decision_e "$work/noise.log")

# DAC: least-squares line over codes 48 and up, about code 64
points=""
for code in $(seq 48 4 124) 127; do
  value=$(figure "dac_code${code}_mv" "$work/dac.log")
  points="$points$code $value
"
done
read -r dac_step_mv dac_offset_mv < <(
  printf '%s' "$points" | awk '{ n++; x = $1 - 64; sx += x; sy += $2; sxx += x*x; sxy += x*$2 }
    END { slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
          printf "%.10g %.10g\n", slope, (sy - slope*sx)/n }')
for name in csa_offset_mv cf_ac_pf cf_pf rest_kohm rise_ns saturation_na fit_error_pct enc_e dac_step_mv dac_offset_mv; do
  echo "$name = ${!name}"
done
for charge in $charges 2000; do
  value=$(figure "peak${charge}_mv" "$work/amplifier.log")
  echo "peak${charge}_mv = $value"
done

# ----------------------------------------------------------------------
# Discriminator table and channel thresholds
# ----------------------------------------------------------------------

# threshold above the baseline at a code, from the DAC's line
above_mv() { calc "$dac_offset_mv + $dac_step_mv*($1 - 64) - $csa_offset_mv"; }

# Table codes from 0.8 mV above the baseline to the top code, seven in
# all, none of them a compared code.
first=$(calc "int(64 + (0.8 - $dac_offset_mv + $csa_offset_mv)/$dac_step_mv) + 1")
[ "$first" -ge 1 ] && [ "$first" -le 100 ] ||
  { echo "error: 0.8 mV above the baseline falls at code $first" >&2; exit 1; }
table=""
for index in 0 1 2 3 4 5 6; do
  code=$(calc "int($first + (127 - $first)*$index/6 + 0.5)")
  for skip in $compared; do [ "$code" = "$skip" ] && code=$((code < 127 ? code + 1 : code - 1)); done
  table="$table $code"
done

# shape FILE: the normalised pulse as a PWL source from 0.45 us, points
# 1 ns apart at least to 0.7 us, 10 ns after
shape() {
  awk 'BEGIN { printf "vshape shape 0 pwl("; last = -1 }
    NF != 2 { print "error: cannot read " FILENAME > "/dev/stderr"; exit 1 }
    $1 >= 0.45e-6 && $1 - last >= ($1 < 0.7e-6 ? 1e-9 : 10e-9) { printf "\n+ %.6g %.6g", $1, $2; last = $1; count++ }
    END { if (count < 100) { print "error: " FILENAME " holds " count " points" > "/dev/stderr"; exit 1 }
          print ")" }' "$1"
}

# The disc point takes the shape of the amplifier's pulse whose peak is
# nearest the firing amplitude; the point nearest code 64 also measures
# the delays with a pulse at twice that amplitude.
peak20_mv=$(figure peak20_mv "$work/amplifier.log")
gain=$(calc "$peak20_mv/20")
timing=""
for code in $table; do
  if [ -z "$timing" ] || [ "$(calc "($code - 64)^2 < ($timing - 64)^2")" = 1 ]; then timing=$code; fi
done
for code in $table; do
  above=$(above_mv "$code")
  nearest=10
  for charge in $charges; do
    [ "$(calc "($charge*$gain - 1.2*$above)^2 < ($nearest*$gain - 1.2*$above)^2")" = 1 ] && nearest=$charge
  done
  control="setplot const
let vt_v = 0
op
let const.vt_v = v(vth) - v(out)
setplot const
let low = 0.85*vt_v - 0.5e-3
let high = 1.3*vt_v + 1e-3
let index = 0
let amplitude = 0
while const.index lt 8
  let const.amplitude = 0.5*(const.low + const.high)
  alterparam amplitude = \$&const.amplitude
  reset
  save v(hit) v(level) v(vdd)
  tran 2n 1u 0 4n
  meas tran hit_max max v(hit) from=0.5u to=1u
  meas tran level_before find v(level) at=0.49u
  let fired = ((hit_max gt v(vdd)[0]/2) + (level_before gt v(vdd)[0]/2)) gt 0
  if fired
    let const.high = 0.5*(const.low + const.high)
  else
    let const.low = 0.5*(const.low + const.high)
  end
  let const.index = const.index + 1
  destroy
end
if (const.low eq 0.85*const.vt_v - 0.5e-3) or (const.high eq 1.3*const.vt_v + 1e-3)
  echo \"error: the firing amplitude at code $code lies outside its range\"
  quit 1
end
setplot const
let disc_vt_mv = 1000*const.vt_v
let disc_od_mv = 500*(const.low + const.high) - disc_vt_mv
print disc_vt_mv disc_od_mv"
  if [ "$code" = "$timing" ]; then
    control="$control
let firing = 0.5*(const.low + const.high)
let doubled = 2*firing
alterparam amplitude = \$&const.doubled
reset
save v(hit) v(level) v(vdd) v(out) v(vth) v(xdisc.armed) v(xdisc.reset)
tran 1n 3u 0 1n
let half = v(vdd)[0]/2
meas tran base find v(out) at=0.49u
meas tran vt_rest find v(vth) at=0.49u
let fire_v = base + const.firing
meas tran fire_t when v(out)=\$&fire_v rise=1
meas tran level_t when v(level)=\$&half rise=1
meas tran hit_t when v(hit)=\$&half rise=1
meas tran hit_end_t when v(hit)=\$&half fall=1
meas tran release_t when v(out)=\$&vt_rest fall=1
meas tran level_end_t when v(level)=\$&half fall=1
meas tran armed_t when v(xdisc.armed)=\$&half rise=1 td=0.5u
meas tran reset_end_t when v(xdisc.reset)=\$&half fall=1 td=0.5u
let level_ns = 1e9*(level_t - fire_t)
let release_ns = 1e9*(level_end_t - release_t)
let hit_ns = 1e9*(hit_t - level_t)
let width_ns = 1e9*(hit_end_t - hit_t)
let rearm_level = armed_t - level_end_t
let rearm_hit = reset_end_t - hit_end_t
let rearm_ns = 1e9*(rearm_level + rearm_hit + abs(rearm_level - rearm_hit))/2
print level_ns release_ns hit_ns width_ns rearm_ns"
  fi
  throttle
  block "disc_code$code" model_threshold.spice "code=$code offset=${csa_offset_mv}m amplitude=0" \
    "$control" "$(shape "$work/shape$nearest.txt")" &
done

# Channel thresholds, from a range about the DAC's distance above the
# baseline over the 20 fC gain: 0.72 to 1.5 times that distance, since the
# discriminator trips below its threshold at large codes and the gain
# rises with charge.
for code in $compared; do
  estimate=$(calc "1.2*$(above_mv "$code")/$gain")
  low=$(calc "0.6*$estimate - 0.5")
  high=$(calc "1.25*$estimate + 1.5")
  [ "$(calc "$low > 0")" = 1 ] || low=0.1
  throttle
  deck "$work" "channel_code$code" "trim=$code inj_step=0.2 qcharge=0 tcharge=0.5u" \
    "$(bisection "transistor_code$code" "$code" "$low" "$high" 9 "$SIGNOFF_TEMP")" \
    ".include $root/benches/channel_fixture.spice" ".include $root/benches/channel_idle.spice" &
done
together

# ----------------------------------------------------------------------
# Parameters, then the model in Icarus
# ----------------------------------------------------------------------

{
  echo "cf_pf          $cf_pf"
  echo "rest_kohm      $rest_kohm"
  echo "saturation_na  $saturation_na"
  echo "rise_ns        $rise_ns"
  echo "detector_ns    5"
  echo "injection_ns   1"
  echo "csa_offset_mv  $csa_offset_mv"
  echo "dac_offset_mv  $dac_offset_mv"
  echo "dac_step_mv    $dac_step_mv"
  echo "enc_e          $enc_e"
  for name in level_ns release_ns hit_ns width_ns rearm_ns; do
    printf '%-14s %s\n' "$name" "$(figure "$name" "$work/disc_code$timing.log")"
  done
  for code in $table; do
    echo "overdrive_mv   $(figure disc_vt_mv "$work/disc_code$code.log") $(figure disc_od_mv "$work/disc_code$code.log")"
  done
} > "$work/channel_model.par"
cat "$work/channel_model.par"

iverilog -g2012 -Wall -s model_tb -o "$work/model_tb.vvp" \
  "$root/rtl/channel_model.sv" "$root/benches/model_probe.sv" "$root/benches/model_tb.sv"
(cd "$work" && vvp -n model_tb.vvp +model_parameters=channel_model.par > model_tb.log 2>&1) ||
  { echo "error: the model failed; see $work/model_tb.log" >&2; exit 1; }
! grep -q -i 'error\|fatal' "$work/model_tb.log" ||
  { echo "error: the model reports an error; see $work/model_tb.log" >&2; exit 1; }

# ----------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------

echo "codes_compared = $(echo $compared | wc -w)"
worst=0
echo "code,model_fc,transistor_fc" > "$work/model_thresholds.csv"
for code in $(seq 40 127); do
  model=$(figure "model_code${code}_fc" "$work/model_tb.log")
  transistor=""
  for probe in $compared; do
    [ "$probe" = "$code" ] || continue
    transistor=$(figure "transistor_code${code}_fc" "$work/channel_code$code.log")
    echo "transistor_code${code}_fc = $transistor"
    echo "model_code${code}_fc = $model"
    difference=$(calc "$model - $transistor")
    echo "error_code${code}_fc = $difference"
    worst=$(calc "($difference)^2 > ($worst)^2 ? $difference : $worst")
  done
  echo "$code,$model,$transistor" >> "$work/model_thresholds.csv"
done
echo "threshold_error_fc = ${worst#-}"

# ----------------------------------------------------------------------
# Trim yield, short
# ----------------------------------------------------------------------

# 200 virtual channels with this run's parameters and the mismatch of
# the record in benches/model_mismatch.par; make trim-yield runs 1000.
# The vote's bench (below) runs beside it.
bash "$root/benches/yield.sh" -n 200 -s 1 -p "$work/channel_model.par" \
  -m "$root/benches/model_mismatch.par" -o "$work/yield" > "$work/yield.out" &
yield_job=$!
bash "$root/benches/yield.sh" -v -p "$work/channel_model.par" -o "$work/vote" > "$work/vote.out" &
vote_job=$!
wait $yield_job || { echo "error: the yield bench failed; see $work/yield.out" >&2; exit 1; }
wait $vote_job || { echo "error: the vote bench failed; see $work/vote.out" >&2; exit 1; }
for name in yield_pct code_min code_max trimmed_min_fc trimmed_max_fc trimmed_sigma_fc failures unfinished; do
  value=$(figure "$name" "$work/yield.out")
  echo "trim_$name = $value"
done

# ----------------------------------------------------------------------
# The vote (design review R29)
# ----------------------------------------------------------------------

# 64 virtual channels with this run's parameters, each with its threshold
# within one noise sigma of the test charge, searched with seven votes a
# trial code and with one: the wrong bit decisions and the trimmed spread
for votes in 7 1; do
  for name in wrong_bits wrong_channels trimmed_sigma_fc trimmed_min_fc trimmed_max_fc; do
    echo "vote${votes}_$name = $(figure "votes${votes}_$name" "$work/vote.out")"
  done
done

# ----------------------------------------------------------------------
# Detector leakage
# ----------------------------------------------------------------------

# The reset turns leakage into a rest offset of the baseline; the model's
# thresholds turn that into charge at the code nearest 10 fC.
minus=$(figure offset_minus2na_mv "$work/amplifier.log")
plus=$(figure offset_plus3na_mv "$work/amplifier.log")
offset_per_na=$(calc "($plus - $minus)/5")
near=""
for code in $(seq 40 126); do
  below=$(figure "model_code${code}_fc" "$work/model_tb.log")
  above=$(figure "model_code$((code + 1))_fc" "$work/model_tb.log")
  if [ "$(calc "$below <= 10 && $above > 10")" = 1 ]; then
    near=$code
    fc_per_mv=$(calc "($above - $below)/$dac_step_mv")
  fi
done
[ -n "$near" ] || { echo "error: no code of the model brackets 10 fC" >&2; exit 1; }
echo "leakage_offset_mv_per_na = $offset_per_na"
echo "leakage_threshold_fc_per_na = $(calc "-1*($offset_per_na)*($fc_per_mv)")"
