#!/usr/bin/env bash
# ----------------------------------------------------------------------
# channel.sh    tester trim through the sequencer, then the threshold
# ----------------------------------------------------------------------
#
# The tester's program as three ngspice processes on one circuit: read
# the capacitor reference, search with one vote per step through the
# co-simulated sequencer, then bisect the detector charge at the trimmed
# code and at its neighbour with the sequencer idle. With the same seed
# each process draws the same part, which the last one checks.
#
# CHANNEL_DRIFT=1 adds the thresholds of the 27 C trim at -20 C and 70 C,
# which run by default on the nominal part at tt alone. CHANNEL_SCAN=N
# adds the thresholds of the N codes on each side of the trimmed one.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vvp=$root/build/sequencer/sequencer_cosim.vvp
[ -f "$vvp" ] || { echo "error: $vvp is missing; run make" >&2; exit 1; }
source "$root/benches/figures.sh"
source "$root/benches/bisection.sh"

# ngspice lowers the case of sim_args, so the model reads a link here
ln -sf "$vvp" "$work/sequencer.vvp"
sed -e 's|\$ROOT/build/sequencer/sequencer_cosim.vvp|./sequencer.vvp|' \
  "$root/spice/sequencer_cosim.spice" > "$work/sequencer_cosim.spice"
sed -e "s|^\.include \.\./spice/sequencer_cosim.spice|.include $work/sequencer_cosim.spice|" \
  "$root/benches/channel_search.spice" > "$work/search_fixture.spice"
grep -q "^\.include $work/sequencer_cosim.spice" "$work/search_fixture.spice" ||
  { echo "error: channel_search.spice no longer includes the sequencer" >&2; exit 1; }

# run NAME PARAMETERS SEQUENCER CONTROL: one ngspice process
run() {
  local name=$1 parameters=$2 sequencer=$3 control=$4
  deck "$work" "$name" "$parameters" "$control" \
    ".include $root/benches/channel_fixture.spice" ".include $sequencer" || exit 1
  if grep -q 'time reversal' "$work/$name.log" "$work/$name.err"; then
    echo "error: the co-simulation stepped back in time in $name; see $work/$name.log" >&2
    exit 1
  fi
}

# Transients use gear integration, which does not ring on the
# monostable's logic.

# ----------------------------------------------------------------------
# Capacitor reference, read as the tester's meter reads it
# ----------------------------------------------------------------------

run reference "trim=64" "$root/benches/channel_idle.spice" "
ac lin 1 100k 100k
let cinj_measured_ff = abs(imag(i(vammeter)))/(2*pi*100e3)/20*1e15
print cinj_measured_ff"
measured=$(figure cinj_measured_ff "$work/reference.log")
step=$(calc "10/$measured")
echo "cinj_measured_ff = $measured"
echo "inj_step_v = $step"

# ----------------------------------------------------------------------
# A 10 fC detector pulse, then the search with one vote per step
# ----------------------------------------------------------------------

# The sequencer first waits for a settled channel, at most its settle
# limit, then searches seven slots of 3.5 us. The run stops once done
# rises, so a channel that settles at once costs no more than that.
limit=$(cat "$root/build/sequencer/cosim_settle_limit") ||
  { echo "error: build/sequencer/cosim_settle_limit is missing; run make" >&2; exit 1; }
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
done_level=$(calc "0.75*$vdd")

# search_end START: the latest end in us of a search started at START us
search_end() {
  calc "$1 + $limit*0.05 + 8*3.5 + 2"
}

# result_lines: control lines that read the trimmed code and done at the
# last point of a search run, where done has just passed three quarters
# of the supply with the result bits that change on the same clock edge
result_lines() {
  cat <<EOF
let last = length(time) - 1
let high = v(vdd)[last]/2
let done_v = v(done)[last]
let code_trim = 0
foreach bit 6 5 4 3 2 1 0
  let result_v = v(result\$bit)[last]
  let code_trim = code_trim + (result_v gt high)*2^\$bit
end
let search_done = done_v gt high
EOF
}

# The injector's error is measured as charge: the output step of the
# first injection against that of a 10 fC detector pulse at 0.5 us,
# before the search starts, so that the switch's own charge and the
# plate's coupling count. The baseline and the DAC's distance above it at
# code 64 are read before that pulse.
run search "trim=64 inj_step=$step qcharge=10f tcharge=0.5u" "$work/search_fixture.spice" "
save v(xdut.out) v(xdut.xcore.vth) v(strobe) v(done) v(vdd) v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
stop when v(done) > $done_level
tran 10n $(search_end 5)u 0 10n
$(result_lines)
meas tran baseline find v(xdut.out) at=0.45u
meas tran vth_code64 find v(xdut.xcore.vth) at=0.45u
let above_baseline_v = vth_code64 - baseline
let distance = 0
foreach strobe 1 2 3 4 5 6 7
  meas tran strobe_t when v(strobe)=\$&high rise=\$strobe
  let before_t = strobe_t - 20n
  meas tran before_v find v(xdut.out) at=\$&before_t
  let offset_now = abs(before_v - baseline)
  let distance = (distance + offset_now + abs(distance - offset_now))/2
end
meas tran first_t when v(strobe)=\$&high rise=1
let first_before_t = first_t - 20n
let first_after_t = first_t + 400n
meas tran injection_base find v(xdut.out) at=\$&first_before_t
meas tran injection_peak max v(xdut.out) from=\$&first_t to=\$&first_after_t
meas tran detector_peak max v(xdut.out) from=0.5u to=0.9u
let injected_fc = 10*(injection_peak - injection_base)/(detector_peak - baseline)
let baseline_distance_uv = distance*1e6
print search_done code_trim baseline_distance_uv injected_fc above_baseline_v"
[ "$(figure search_done "$work/search.log")" = 1 ] ||
  { echo "error: the search did not finish; see $work/search.log" >&2; exit 1; }
code=$(figure code_trim "$work/search.log")
code=$(calc "int($code + 0.5)")
distance=$(figure baseline_distance_uv "$work/search.log")
injected=$(figure injected_fc "$work/search.log")
above64=$(figure above_baseline_v "$work/search.log")
error=$(calc "$injected - 10")
echo "code_trim = $code"
echo "baseline_distance_uv = $distance"
echo "inj_error_fc = $error"
echo "inj_error_abs_fc = ${error#-}"

# ----------------------------------------------------------------------
# A trim from the supply ramp, on the nominal part at tt and ss
# ----------------------------------------------------------------------

# The supply ramps from zero over 10 us with no operating point, the
# sequencer leaves reset 0.5 us after the ramp and starts 1 us after it,
# as the datasheet's procedure does, and waits for the channel to settle.
nominal=0
grep -q '^\.param MC_MM_SWITCH=0' "$header" && nominal=1
ramp=0
if [ $nominal = 1 ] && { [ "${SIGNOFF_CORNER:-}" = tt ] || [ "${SIGNOFF_CORNER:-}" = ss ]; }; then
  ramp=1
  run ramp "trim=64 inj_step=$step qcharge=0 supply_start=0 reset_at=10.5u start_at=11u" \
    "$work/search_fixture.spice" "
save v(strobe) v(done) v(vdd) v(level) v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
stop when v(done) > $done_level
tran 10n $(search_end 11)u 0 10n uic
$(result_lines)
meas tran first_t when v(strobe)=\$&high rise=1
let first_strobe_us = first_t*1e6
print search_done code_trim first_strobe_us"
  [ "$(figure search_done "$work/ramp.log")" = 1 ] ||
    { echo "error: the search from the supply ramp did not finish; see $work/ramp.log" >&2; exit 1; }
  ramp_code=$(calc "int($(figure code_trim "$work/ramp.log") + 0.5)")
  echo "code_ramp = $ramp_code"
  echo "ramp_first_strobe_us = $(figure first_strobe_us "$work/ramp.log")"
fi

# ----------------------------------------------------------------------
# Thresholds for detector pulses, the sequencer idle
# ----------------------------------------------------------------------

# The search runs with the DAC half a step low, so the trimmed code's
# threshold lies within half a step of the test charge and its upper
# neighbour's about a step above it.
neighbour=$((code < 127 ? code + 1 : code - 1))
control="alterparam trim = 64
reset
save v(xdut.out) v(xdut.xcore.vth)
tran 10n 0.5u 0 5n
meas tran vth_before find v(xdut.xcore.vth) at=0.49u
meas tran out_before find v(xdut.out) at=0.49u
let idle_above_v = vth_before - out_before
print idle_above_v
destroy
$(bisection trimmed "$code" 7.6 12.4 7 "$SIGNOFF_TEMP")
$(bisection neighbour "$neighbour" 8.4 15.6 7 "$SIGNOFF_TEMP")"

# threshold at the code of the trim from the supply ramp
if [ $ramp = 1 ]; then
  control="$control
$(bisection ramp "$ramp_code" 6 14 8 "$SIGNOFF_TEMP")"
fi

# drift of the 27 C trim, on the nominal part at tt
drift=0
if [ "${CHANNEL_DRIFT:-0}" = 1 ] || { [ "${SIGNOFF_CORNER:-}" = tt ] && [ $nominal = 1 ]; }; then
  [ "${SIGNOFF_TEMP:-}" = 27 ] || { echo "error: the drift needs a 27 C trim" >&2; exit 1; }
  drift=1
  control="$control
$(bisection cold "$code" 2 18 8 -20)
$(bisection hot "$code" 2 18 8 70)"
fi

# Leakage after trim: the thresholds at the trimmed code with 1 nA less
# and 2 nA more detector leakage, on the nominal part at tt and ss
leakage=0
if [ $nominal = 1 ] && { [ "${SIGNOFF_CORNER:-}" = tt ] || [ "${SIGNOFF_CORNER:-}" = ss ]; }; then
  leakage=1
  control="$control
alterparam ileak = -1n
$(bisection leak_minus1 "$code" 5 15 8 "$SIGNOFF_TEMP")
alterparam ileak = 3n
$(bisection leak_plus3 "$code" 5 15 8 "$SIGNOFF_TEMP")
alterparam ileak = 1n"
fi

# codes around the trimmed one
scan=${CHANNEL_SCAN:-0}
for ((offset = -scan; offset <= scan; offset++)); do
  probe=$((code + offset))
  [ $offset -ne 0 ] && [ $probe -ge 0 ] && [ $probe -le 127 ] || continue
  control="$control
$(bisection "scan_code$probe" "$probe" 0.2 25.8 9 "$SIGNOFF_TEMP")"
done

run thresholds "trim=64 inj_step=$step qcharge=0 tcharge=0.5u" "$root/benches/channel_idle.spice" "$control"

trimmed=$(figure trimmed_fc "$work/thresholds.log")
trimmed_v=$(figure trimmed_above_v "$work/thresholds.log")
next=$(figure neighbour_fc "$work/thresholds.log")
next_v=$(figure neighbour_above_v "$work/thresholds.log")
echo "threshold_fc = $trimmed"
echo "threshold_neighbour_fc = $next"

# The idle runs must have drawn the part of the search: mismatch moves
# the DAC's distance above the baseline at code 64 by millivolts from one
# part to the next, and the two runs' own settling by some microvolts.
idle64=$(figure idle_above_v "$work/thresholds.log")
[ "$(calc "($idle64 - $above64)^2 < (100e-6)^2")" = 1 ] ||
  { echo "error: code 64 sits $idle64 V above the baseline in the idle runs, $above64 V in the search" >&2; exit 1; }

# Step near threshold, and the untrimmed threshold extrapolated from it:
# the DAC's distance above the baseline at code 64 over the charge gain
# that the two thresholds give, signed.
step_fc=$(calc "($next - $trimmed)*($neighbour - $code)")
gain_v_per_fc=$(calc "($next_v - $trimmed_v)/($next - $trimmed)")
echo "step_near_threshold_fc = $step_fc"
echo "threshold_untrimmed_fc = $(calc "$trimmed + ($above64 - $trimmed_v)/$gain_v_per_fc")"

if [ $drift = 1 ]; then
  cold=$(figure cold_fc "$work/thresholds.log")
  hot=$(figure hot_fc "$work/thresholds.log")
  echo "threshold_cold_fc = $cold"
  echo "threshold_hot_fc = $hot"
  echo "drift_fc = $(calc "(($cold - $trimmed)^2 > ($hot - $trimmed)^2) ? $cold - $trimmed : $hot - $trimmed")"
fi
if [ $ramp = 1 ]; then
  echo "threshold_ramp_fc = $(figure ramp_fc "$work/thresholds.log")"
fi

# the trimmed code's distance from each end of the code range
echo "code_margin_low = $code"
echo "code_margin_high = $((127 - code))"

# slope of the threshold over -1, 1 and 3 nA, least squares
if [ $leakage = 1 ]; then
  minus1=$(figure leak_minus1_fc "$work/thresholds.log")
  plus3=$(figure leak_plus3_fc "$work/thresholds.log")
  echo "threshold_leak_minus1_fc = $minus1"
  echo "threshold_leak_plus3_fc = $plus3"
  echo "leakage_fc_per_na = $(calc "($plus3 - $minus1)/4")"
fi
for ((offset = -scan; offset <= scan; offset++)); do
  probe=$((code + offset))
  [ $offset -ne 0 ] && [ $probe -ge 0 ] && [ $probe -le 127 ] || continue
  echo "scan_code${probe}_fc = $(figure "scan_code${probe}_fc" "$work/thresholds.log")"
done
