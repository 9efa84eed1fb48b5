#!/usr/bin/env bash
# ----------------------------------------------------------------------
# plots_test.sh    datasheet plots from known and broken run folders
# ----------------------------------------------------------------------
set -uo pipefail
python=${PYTHON:-python3}
plots=$(cd "$(dirname "$0")/../plots" && pwd)
cases=$(cd "$(dirname "$0")/cases" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
  if [ "$2" = 1 ]; then echo "pass: $1"; else echo "FAIL: $1"; failures=$((failures + 1)); fi
}

# draws NAME SCRIPT ARGUMENTS...: the script writes its PNG
draws() {
  local name=$1 script=$2; shift 2
  rm -f "$work/plot.png"
  "$python" "$plots/$script" "$@" "$work/plot.png" > "$work/output.txt" 2>&1
  check "$name" "$([ $? -eq 0 ] && [ -s "$work/plot.png" ] && echo 1)"
}

# refuses NAME SCRIPT ARGUMENTS...: the script fails with a message and no PNG
refuses() {
  local name=$1 script=$2; shift 2
  rm -f "$work/plot.png"
  "$python" "$plots/$script" "$@" "$work/plot.png" > "$work/output.txt" 2>&1
  check "$name" "$([ $? -ne 0 ] && [ ! -e "$work/plot.png" ] && grep -q '^error: ' "$work/output.txt" && echo 1)"
}

cells() {
  printf '* The cells of bench test\n* csa, extracted by Magic\n.subckt csa in out\n.ends\n* bias\n.subckt bias vref\n.ends\n' > "$1/cells.spice"
}

# ----------------------------------------------------------------------
# A run folder with known curves
# ----------------------------------------------------------------------

run=$work/run
mkdir -p "$run/spec/linearity/tt" "$run/spec/noise/tt" "$run/spec/loop/tt_cdet_0" "$run/spec/loop/tt_cdet_10p"
for folder in "$run/spec/linearity/tt" "$run/spec/noise/tt" "$run"/spec/loop/tt_cdet_*; do cells "$folder"; done

# pulses of 2.5 mV and 0.5 V on a 0.7 V baseline, from 2 us
for charge in 10 2000; do
  awk -v height="$charge" 'BEGIN {
    print "time v(xdut.out)"
    for (step = 0; step <= 300; step++) {
      time = step * 1e-8
      print time, 0.7 + (time > 2e-6 ? height * 2.5e-4 : 0)
    }
  }' > "$run/spec/linearity/tt/pulse_${charge}fc.txt"
done

# flat noise densities, 1 kHz to 1 MHz
for name in noise_out noise_decision; do
  awk 'BEGIN {
    print "frequency onoise_spectrum"
    for (step = 0; step <= 60; step++) print 10^(3 + step / 20), 5e-8
  }' > "$run/spec/noise/tt/$name.txt"
done

# A loop gain of 60 dB falling 20 dB a decade from 1 kHz reaches 0 dB
# at 1 MHz, where the phase is -120 deg: a margin of 60 deg.
for folder in "$run"/spec/loop/tt_cdet_*; do
  awk 'BEGIN {
    print "frequency loop_db loop_phase"
    for (step = 0; step <= 120; step++) print 10^(3 + step / 20), 60 - step, -2 * step
  }' > "$folder/loop_gain.txt"
done

values() {
  {
    echo "row,where,value,unit,netlist"
    echo "enc,tt,1200,e rms,schematic"
    echo "enc_decision,tt,900,e rms,schematic"
    echo "stability,tt cdet=0,$1,deg,schematic"
    echo "stability,tt cdet=10p,$2,deg,schematic"
  } > "$run/spec/values.csv"
}
values 60 60

draws "pulses are drawn" csa_pulse.py "$run"
check "10 fC pulse height" "$(grep -qx '10 fC: peak 2.5 mV above baseline' "$work/output.txt" && echo 1)"
check "2 pC pulse height" "$(grep -qx '2 pC: peak 500 mV above baseline' "$work/output.txt" && echo 1)"
draws "noise is drawn" noise_spectrum.py "$run"
draws "loop gain is drawn" loop_gain.py "$run"
check "crossover and margin" "$(grep -cx 'Cdet [01]*0* pF, margin 60.0 deg, crossover 1e+06 Hz' "$work/output.txt" | grep -qx 2 && echo 1)"
draws "example thresholds are drawn" threshold_code.py "$cases/model_thresholds.csv"
check "example has no model values" "$(grep -qx 'no model thresholds in this file' "$work/output.txt" && echo 1)"

# the largest model error, whichever order the codes come in
for order in "60,9.5,9.7\n61,10.5,11.2" "61,10.5,11.2\n60,9.5,9.7"; do
  printf "code,model_fc,transistor_fc\n$order\n" > "$work/thresholds.csv"
  draws "thresholds in order ${order//\\n/ }" threshold_code.py "$work/thresholds.csv"
  check "largest model error in that order" "$(grep -qx 'largest model error 0.70 fC over 2 codes' "$work/output.txt" && echo 1)"
done

# ----------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------

# a margin that is not the curve's, in either run
values 30 60
refuses "margin of another run at cdet 0" loop_gain.py "$run"
values 60 30
refuses "margin of another run at cdet 10p" loop_gain.py "$run"
values 60 60

# a loop that never crosses 0 dB
cp "$run/spec/loop/tt_cdet_0/loop_gain.txt" "$work/loop_gain.txt"
awk 'NR == 1 {print; next} {print $1, 60, $3}' "$work/loop_gain.txt" > "$run/spec/loop/tt_cdet_0/loop_gain.txt"
refuses "loop with no crossover" loop_gain.py "$run"
cp "$work/loop_gain.txt" "$run/spec/loop/tt_cdet_0/loop_gain.txt"

# missing pieces
mv "$run/spec/linearity/tt/pulse_2000fc.txt" "$work/pulse.txt"
refuses "missing 2 pC pulse" csa_pulse.py "$run"
mv "$work/pulse.txt" "$run/spec/linearity/tt/pulse_2000fc.txt"
refuses "missing corner" csa_pulse.py "$run" --corner ss
refuses "missing run" noise_spectrum.py "$work/absent"
mv "$run/spec/values.csv" "$work/values.csv"
refuses "missing values.csv" noise_spectrum.py "$run"
mv "$work/values.csv" "$run/spec/values.csv"
rm -r "$run/spec/loop/tt_cdet_10p"
refuses "missing cdet run" loop_gain.py "$run"

# garbled data
sed -i '50s/.*/2e-7 garbage/' "$run/spec/linearity/tt/pulse_10fc.txt"
refuses "garbled pulse row" csa_pulse.py "$run"
sed -i '1s/.*/frequency inoise_spectrum/' "$run/spec/noise/tt/noise_out.txt"
refuses "wrong noise header" noise_spectrum.py "$run"
sed -i '1s/.*/frequency onoise_spectrum/' "$run/spec/noise/tt/noise_out.txt"
cp "$run/spec/noise/tt/noise_out.txt" "$work/noise.txt"
awk 'NR == 20 {$2 = -$2} {print}' "$work/noise.txt" > "$run/spec/noise/tt/noise_out.txt"
refuses "negative noise density" noise_spectrum.py "$run"
cp "$work/noise.txt" "$run/spec/noise/tt/noise_out.txt"
draws "restored noise is drawn" noise_spectrum.py "$run"
head -c 0 > "$run/spec/noise/tt/noise_decision.txt"
refuses "empty noise file" noise_spectrum.py "$run"
for content in "code,model_fc\n60,9.5\n61,10.5" "code,model_fc,transistor_fc\n60,9.5,\n60,10.5," \
               "code,model_fc,transistor_fc\n60,9.5,\n128,10.5," "code,model_fc,transistor_fc\n60,,\n61,10.5," \
               "code,model_fc,transistor_fc\n60,9.5,nan\n61,10.5," "code,model_fc,transistor_fc\n60,9.5,"; do
  printf "$content\n" > "$work/thresholds.csv"
  refuses "garbled thresholds: ${content//\\n/ }" threshold_code.py "$work/thresholds.csv"
done

echo "plots.failures = $failures"
[ "$failures" -eq 0 ]
