#!/usr/bin/env bash
# ----------------------------------------------------------------------
# figures_test.sh    reading of bench figures from ngspice logs
# ----------------------------------------------------------------------
set -uo pipefail
source "$(dirname "$0")/../benches/figures.sh"
cases=$(dirname "$0")/cases
failures=0

expect() {
  if [ "$2" = "$3" ]; then echo "pass: $1"; else echo "FAIL: $1 (got '$2', expected '$3')"; failures=$((failures + 1)); fi
}

# known values, in plain and exponent form
expect "plain value" "$(figure threshold_fc "$cases/figures_good.log")" "9.65"
expect "exponent value" "$(figure code_trim "$cases/figures_good.log")" "63"
expect "negative exponent" "$(figure inj_error_fc "$cases/figures_good.log")" "-0.0123"

# a name that is absent, printed twice, or not a number must fail
for name in absent twice garbled; do
  if figure "$name" "$cases/figures_bad.log" > /dev/null 2>&1; then
    echo "FAIL: $name was read"; failures=$((failures + 1))
  else
    echo "pass: $name is refused"
  fi
done

# a log with an ngspice error or a failed measure must fail
for log in figures_error.log figures_failed.log; do
  if check_log "$cases/$log" 2> /dev/null; then
    echo "FAIL: $log passed"; failures=$((failures + 1))
  else
    echo "pass: $log is refused"
  fi
done
check_log "$cases/figures_good.log" && echo "pass: clean log accepted" || { echo "FAIL: clean log refused"; failures=$((failures + 1)); }

echo "figures.failures = $failures"
[ "$failures" -eq 0 ]
