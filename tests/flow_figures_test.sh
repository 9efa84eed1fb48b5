#!/usr/bin/env bash
# ----------------------------------------------------------------------
# flow_figures_test.sh    reading of routing violations and slack
# ----------------------------------------------------------------------
set -uo pipefail
source "$(dirname "$0")/../benches/flow_figures.sh"
cases=$(dirname "$0")/cases/flow
failures=0

expect() {
  if [ "$2" = "$3" ]; then echo "pass: $1"; else echo "FAIL: $1 (got '$2', expected '$3')"; failures=$((failures + 1)); fi
}

refused() {
  local name=$1
  shift
  if "$@" > /dev/null 2>&1; then
    echo "FAIL: $name was read"; failures=$((failures + 1))
  else
    echo "pass: $name is refused"
  fi
}

# routing: a clean run and one with two violations
expect "clean routing" "$(route_violations "$cases/route_clean.rpt" "$cases/route_clean.log")" "0"
expect "two violations" "$(route_violations "$cases/route_two.rpt" "$cases/route_two.log")" "2"

# a missing report, a log with no count, or a disagreement must fail
refused "missing report" route_violations "$cases/absent.rpt" "$cases/route_clean.log"
refused "missing log" route_violations "$cases/route_clean.rpt" "$cases/absent.log"
refused "log with no count" route_violations "$cases/route_clean.rpt" "$cases/route_no_count.log"
refused "report against log" route_violations "$cases/route_two.rpt" "$cases/route_clean.log"

# slack: the worst of each side, whichever corner holds it
both="setup_slack_ns = 4.390892662635743
hold_slack_ns = 0.1533231224268499"
expect "slow then fast" "$(worst_slacks "$cases/timing_slow.log" "$cases/timing_fast.log")" "$both"
expect "fast then slow" "$(worst_slacks "$cases/timing_fast.log" "$cases/timing_slow.log")" "$both"
expect "negative slack" "$(worst_slacks "$cases/timing_slow.log" "$cases/timing_negative.log")" \
  "setup_slack_ns = -0.25
hold_slack_ns = -1.5e-02"

# an unconstrained, garbled, doubled, absent or missing slack must fail
refused "infinite slack" worst_slacks "$cases/timing_slow.log" "$cases/timing_unconstrained.log"
refused "garbled slack" worst_slacks "$cases/timing_garbled.log" "$cases/timing_fast.log"
refused "two slack lines" worst_slacks "$cases/timing_slow.log" "$cases/timing_twice.log"
refused "no slack line" worst_slacks "$cases/timing_slow.log" "$cases/timing_none.log"
refused "missing timing log" worst_slacks "$cases/timing_slow.log" "$cases/absent.log"

echo "flow_figures.failures = $failures"
[ "$failures" -eq 0 ]
