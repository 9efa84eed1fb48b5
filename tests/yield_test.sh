#!/usr/bin/env bash
# ----------------------------------------------------------------------
# yield_test.sh    trim yield bench on known populations
# ----------------------------------------------------------------------
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cases=tests/cases/yield
work=$root/build/tests/yield
failures=0
cd "$root"

check() {
  if [ "$2" = 1 ]; then echo "pass: $1"; else echo "FAIL: $1"; failures=$((failures + 1)); fi
}

figure() { sed -n "s/^$2 = //p" <<< "$1"; }

run() { bash benches/yield.sh -p $cases/channel_model.par "$@" 2>&1; }

# Parts equal to the nominal one: its threshold at code 64 is 11.38 fC
# and a step is 0.185 mV over 0.223 mV/fC, 0.83 fC, so code 62 lies at
# 9.71 fC and code 63 at 10.57 fC. The centred search keeps 62, whose
# threshold lies within half a step of 10 fC. Code 63's threshold in the
# search, half a step lower, lies only 0.8 noise sigma above the test
# charge, so a part keeps 63 now and then by noise (one of the six with
# seed 1), and at least half of them keep 62.
output=$(run -n 6 -m $cases/narrow_mismatch.par -o "$work/narrow")
check "narrow population runs" "$([ $? -eq 0 ] && echo 1)"
check "nominal slope" "$(awk -v value="$(figure "$output" mv_per_fc)" 'BEGIN { exit !(value > 0.21 && value < 0.235) }' && echo 1)"
check "narrow codes are 62, or 63 by noise" "$([ "$(figure "$output" code_min)" = 62 ] && [ "$(figure "$output" code_max)" -le 63 ] \
  && echo 1)"
check "narrow thresholds at code 62, or 63 by noise" "$(awk -v low="$(figure "$output" trimmed_min_fc)" \
  -v high="$(figure "$output" trimmed_max_fc)" -v mean="$(figure "$output" trimmed_mean_fc)" \
  'BEGIN { exit !(low > 9.5 && low < 9.9 && high < 10.7 && mean < 10.14) }' && echo 1)"
check "narrow yield is whole" "$([ "$(figure "$output" yield_pct)" = 100.00 ] && [ "$(figure "$output" failures)" = 0 ] \
  && [ "$(figure "$output" stretch_failures)" = 0 ] && echo 1)"

# Offsets far beyond the DAC's reach: a high offset keeps code 0 and a
# threshold above 12 fC, a low one code 127 and one below 8 fC.
output=$(run -n 12 -m $cases/wide_mismatch.par -o "$work/wide")
check "wide population runs" "$([ $? -eq 0 ] && echo 1)"
lines=$(grep -E '^part [0-9]+ failed: ' <<< "$output")
check "wide population has failing parts" "$([ -n "$lines" ] && echo 1)"
check "failing parts point the right way" "$(awk -F'[ ,]+' '
  { offset = $5; code = $7; threshold = $9
    if (offset > 0 && !(code == 0 && threshold > 12)) bad++
    if (offset < 0 && !(code == 127 && threshold < 8)) bad++ }
  END { exit !(NR > 0 && bad == 0) }' <<< "$lines" && echo 1)"
check "wide population counts its failures" "$([ "$(figure "$output" failures)" = "$(wc -l <<< "$lines")" ] \
  && [ "$(figure "$output" stretch_failures)" -ge "$(figure "$output" failures)" ] && echo 1)"
check "wide codes reach both ends" "$([ "$(figure "$output" code_min)" = 0 ] && [ "$(figure "$output" code_max)" = 127 ] && echo 1)"
check "wide yield" "$(awk -v value="$(figure "$output" yield_pct)" -v failed="$(figure "$output" failures)" \
  'BEGIN { exit !(value + 0 == int(10000*(12 - failed)/12 + 0.5)/100) }' && echo 1)"

# the record lists the same failing parts in its table
record=$(run -n 12 -m $cases/wide_mismatch.par -o "$work/record" -r)
check "record lists the failing parts" "$([ $? -eq 0 ] && [ "$(grep -c '^| [0-9]* | failed | ' <<< "$record")" = "$(wc -l <<< "$lines")" ] \
  && grep -q '^| failures | [1-9]' <<< "$record" && echo 1)"

# direct PARAMETERS MISMATCH NAME: the bench with its parameters overridden
direct() {
  mkdir -p "$work/$3"
  iverilog -g2012 -Wall -I benches -s yield_tb $1 -o "$work/$3/yield_tb.vvp" \
    rtl/sequencer.sv rtl/channel_model.sv benches/model_probe.sv benches/yield_tb.sv &&
    cp $cases/channel_model.par "$cases/$2" "$work/$3/" &&
    (cd "$work/$3" && vvp -n yield_tb.vvp +model_parameters=channel_model.par +mismatch="$2")
}

# Groups of 5, the last one short, give what one group gives.
grouped=$(direct "-Pyield_tb.CHANNELS=12 -Pyield_tb.GROUP=5" wide_mismatch.par grouped | grep -E '^[a-z_]+ = |^part ')
check "groups change no figure" "$([ -n "$grouped" ] && [ "$grouped" = "$(grep -E '^[a-z_]+ = |^part ' <<< "$output")" ] && echo 1)"

# A search cut short leaves every part unfinished, and failing.
output=$(direct "-Pyield_tb.CHANNELS=3 -Pyield_tb.SEARCH_CYCLES=5000" narrow_mismatch.par short)
check "short search leaves parts unfinished" "$([ "$(figure "$output" unfinished)" = 3 ] && [ "$(figure "$output" failures)" = 3 ] \
  && [ "$(grep -c '^part [0-9]* unfinished: ' <<< "$output")" = 3 ] && [ "$(figure "$output" yield_pct)" = 0.00 ] && echo 1)"

# a garbled, partial or absent mismatch file fails the run
for name in garbled partial absent; do
  run -n 2 -m $cases/${name}_mismatch.par -o "$work/$name" > /dev/null
  check "$name mismatch file fails" "$([ $? -ne 0 ] && echo 1)"
done

# the vote bench runs a fixed count of channels with a fixed seed
run -v -n 3 > /dev/null
check "vote bench takes no channel count" "$([ $? -eq 2 ] && echo 1)"

echo "yield.failures = $failures"
[ "$failures" -eq 0 ]
