#!/usr/bin/env bash
# ----------------------------------------------------------------------
# channel.sh    tester trim through the sequencer, then the threshold
# ----------------------------------------------------------------------
#
# The co-simulated sequencer runs one analysis per ngspice process, so
# the tester's program is a chain of runs of one circuit: read the
# capacitor reference, search with one vote per step, then bisect the
# detector charge at the trimmed code and at code 64. With the same seed
# each run draws the same part.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vvp=$root/build/sequencer/sequencer_cosim.vvp
[ -f "$vvp" ] || { echo "error: $vvp is missing; run make" >&2; exit 1; }
source "$root/benches/figures.sh"

# ngspice lowers the case of sim_args, so the model reads a link here
ln -sf "$vvp" "$work/sequencer.vvp"
sed -e 's|\$ROOT/build/sequencer/sequencer_cosim.vvp|./sequencer.vvp|' \
  "$root/spice/sequencer_cosim.spice" > "$work/sequencer_cosim.spice"
sed -e "s|\.\./spice/sequencer_cosim.spice|$work/sequencer_cosim.spice|" \
  -e "s|^\.include part.spice|.include $root/benches/part.spice|" \
  "$root/benches/channel_fixture.spice" > "$work/fixture.spice"

# run NAME PARAMETERS CONTROL: one ngspice process on the fixture
run() {
  local name=$1 parameters=$2 control=$3
  {
    echo "* channel bench, $name"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $work/fixture.spice"
    echo ".param $parameters"
    echo ".option klu method=gear"
    echo ".control"
    echo "set num_threads=1"
    echo "$control"
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) ||
    { echo "error: ngspice failed in $name; see $work/$name.log" >&2; exit 1; }
  check_log "$work/$name.log"
}

# Transients use gear integration, which does not ring on the
# monostable's logic. The search's steps follow the sequencer clock; the
# threshold runs hold their steps to 5 ns.

# capacitor reference, read as the tester's meter reads it
run reference "trim=64" "
ac lin 1 100k 100k
let cinj_measured_ff = abs(imag(i(vammeter)))/(2*pi*100e3)/20*1e15
let cinj_true_ff = @c.xdut.xcsa.xcinj.c1[capacitance]*1e15
print cinj_measured_ff cinj_true_ff"
measured=$(figure cinj_measured_ff "$work/reference.log")
true_ff=$(figure cinj_true_ff "$work/reference.log")
step=$(calc "10/$measured")
echo "cinj_measured_ff = $measured"
echo "inj_step_v = $step"
error=$(awk "BEGIN { printf \"%.4f\", $true_ff*$step - 10 }")
echo "inj_error_fc = $error"
echo "inj_error_abs_fc = ${error#-}"

# search, one vote per step
run search "trim=64 search=1 inj_step=$step" "
save v(xdut.out) v(strobe) v(done) v(vdd) v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
tran 10n 70u
let high = v(vdd)[0]/2
meas tran done_v find v(done) at=69.9u
meas tran baseline find v(xdut.out) at=1.9u
let code_trim = 0
foreach bit 6 5 4 3 2 1 0
  meas tran result_v find v(result\$bit) at=69.9u
  let code_trim = code_trim + (result_v gt high)*2^\$bit
end
set distance = 0
foreach strobe 1 2 3 4 5 6 7
  meas tran strobe_t when v(strobe)=\$&high rise=\$strobe
  let before_t = strobe_t - 20n
  meas tran before_v find v(xdut.out) at=\$&before_t
  let offset_now = abs(before_v - baseline)
  let larger = (\$distance + offset_now + abs(\$distance - offset_now))/2
  set distance = \"\$&larger\"
end
let baseline_distance_uv = \$distance*1e6
let search_done = done_v gt high
print search_done code_trim baseline_distance_uv"
[ "$(figure search_done "$work/search.log")" = 1 ] ||
  { echo "error: the search did not finish; see $work/search.log" >&2; exit 1; }
code=$(figure code_trim "$work/search.log")
code=$(calc "int($code + 0.5)")
distance=$(figure baseline_distance_uv "$work/search.log")
echo "code_trim = $code"
echo "baseline_distance_uv = $distance"

# threshold LABEL CODE HIGH STEPS: bisection on the detector charge in fC.
# The idle sequencer passes the trim pins straight to the code, so its
# clock is stopped here, which saves the analog steps at its edges. A
# comparator already high before the pulse counts as fired, so a code
# whose threshold lies below the baseline bisects towards 0 fC.
threshold() {
  local label=$1 code=$2 low=0 high=$3 steps=$4 middle fired index
  for ((index = 1; index <= steps; index++)); do
    middle=$(calc "($low + $high)/2")
    run "$label-$index" "trim=$code inj_step=$step qcharge=${middle}f clock_period=1" "
save v(hit) v(level) v(vdd)
tran 10n 4u 0 5n
meas tran hit_max max v(hit) from=2u to=4u
meas tran level_before find v(level) at=1.99u
let fired = ((hit_max gt v(vdd)[0]/2) + (level_before gt v(vdd)[0]/2)) gt 0
let cinj_true_ff = @c.xdut.xcsa.xcinj.c1[capacitance]*1e15
print fired cinj_true_ff"
    fired=$(figure fired "$work/$label-$index.log")
    [ "$(figure cinj_true_ff "$work/$label-$index.log")" = "$true_ff" ] ||
      { echo "error: $label-$index drew another part than the reference run" >&2; exit 1; }
    if [ "$fired" = 1 ]; then high=$middle; else low=$middle; fi
  done
  calc "($low + $high)/2"
}

trimmed=$(threshold trimmed "$code" 25.6 8)
nominal=$(threshold nominal 64 51.2 9)
echo "threshold_fc = $trimmed"
echo "threshold_code64_fc = $nominal"
