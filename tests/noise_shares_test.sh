#!/usr/bin/env bash
# ----------------------------------------------------------------------
# noise_shares_test.sh    grouping of the noise bench's device shares
# ----------------------------------------------------------------------
set -uo pipefail
script="python3 $(dirname "$0")/../benches/noise_shares.py"
cases=$(cd "$(dirname "$0")/cases/noise_shares" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# run LOG: the script on one case's log and the common netlist
run() {
  rm -f "$work/run.log" "$work/cells.spice"
  [ -f "$cases/$1" ] && cp "$cases/$1" "$work/run.log"
  cp "$cases/cells.spice" "$work/cells.spice"
  $script "$work" 2>&1
}

expect() {
  if [ "$2" = "$3" ]; then echo "pass: $1"; else echo "FAIL: $1 (got '$2', expected '$3')"; failures=$((failures + 1)); fi
}

# One device of each group, known by its nets: the pair's 3 and 4 uV add
# to 5, its flicker part is not counted again, and the gains (0.01 and
# 0.02 uV/e) differ, so a swapped gain or run shows.
output=$(run two_runs.log)
expect "out, input pair" "$(grep '^share_pair_e' <<< "$output")" "share_pair_e = 500.0"
expect "out, sinks" "$(grep '^share_sinks_e' <<< "$output")" "share_sinks_e = 600.0"
expect "out, reset" "$(grep '^share_reset_e' <<< "$output")" "share_reset_e = 200.0"
expect "out, top mirror" "$(grep '^share_mirror_e' <<< "$output")" "share_mirror_e = 100.0"
expect "out, vref" "$(grep '^share_vref_e' <<< "$output")" "share_vref_e = 500.0"
expect "out, DAC" "$(grep '^share_dac_e' <<< "$output")" "share_dac_e = 1200.0"
expect "out, bias and cascodes" "$(grep '^share_bias_e' <<< "$output")" "share_bias_e = 282.8"
expect "out, resistors" "$(grep '^share_resistors_e' <<< "$output")" "share_resistors_e = 300.0"
expect "decision, DAC" "$(grep '^share_dac_decision_e' <<< "$output")" "share_dac_decision_e = 1200.0"
expect "decision, pair" "$(grep '^share_pair_decision_e' <<< "$output")" "share_pair_decision_e = 250.0"

# refused: one noise run, shares that miss the total, a device that the
# netlist does not hold, no gain, no log
refuse() {
  local output status
  output=$(run "$2")
  status=$?
  if [ $status -ne 0 ] && grep -q "$3" <<< "$output"; then
    echo "pass: $1 is refused"
  else
    echo "FAIL: $1 (status $status, '$output')"; failures=$((failures + 1))
  fi
}
refuse "one noise run" one_run.log "holds 1 noise runs"
refuse "shares short of the total" short_total.log "add up to"
refuse "unknown device" unknown_device.log "no instance x99"
refuse "no gain" no_gain.log "no positive gain_uv_per_e"
refuse "no log" absent.log "No such file"

echo "noise_shares.failures = $failures"
[ "$failures" -eq 0 ]
