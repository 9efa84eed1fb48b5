#!/usr/bin/env bash
# ----------------------------------------------------------------------
# trim_record_test.sh    trim record from known run folders
# ----------------------------------------------------------------------
set -uo pipefail
record="python3 $(dirname "$0")/../benches/trim_record.py"
cases=$(dirname "$0")/cases/trim_record
failures=0

check() {
  if [ "$2" = 1 ]; then echo "pass: $1"; else echo "FAIL: $1"; failures=$((failures + 1)); fi
}

# a search whose code's midpoint with the code below lies under the test
# charge, and the next code's above it, agrees
output=$($record "$cases/agrees")
check "agreeing sample is read" "$([ $? -eq 0 ] && echo 1)"
check "agreeing sample agrees" "$(grep -q '| 62 | 12.40 | 9.50 | 10.70 | 8.30 | -1.20 | 62 of 4 codes | yes |' <<< "$output" && echo 1)"

# half a step low, the search keeps the code whose threshold lies above
# the test charge by less than half a step: 63, where 9.5 and 10.3 fC
# have their midpoint at 9.9 fC, under the 9.95 fC injected
output=$($record "$cases/centred")
check "centred search keeps the code above" "$(grep -q '| 63 | 11.20 | 10.30 | 11.00 | 9.10 | -1.20 | 63 of 4 codes | yes |' <<< "$output" && echo 1)"

# a search that kept a code a whole step above the test charge does not
output=$($record "$cases/disagrees")
check "disagreeing sample is flagged" "$(grep -q '| 63 |.*| 62 of 4 codes | NO |' <<< "$output" && echo 1)"

# the largest drift, whichever order the samples come in
for order in "agrees drift_late" "drift_late agrees"; do
  set -- $order
  output=$($record "$cases/$1" "$cases/$2")
  check "largest drift with $order" "$(grep -q 'Largest drift from the 27 C trim: +1.50 fC over 2 samples' <<< "$output" && echo 1)"
done

# a garbled figure or a failed run is a failure, and fails the record
for name in garbled missing; do
  output=$($record "$cases/$name")
  status=$?
  check "$name sample fails the record" "$([ $status -ne 0 ] && grep -q "| $name | failed:" <<< "$output" && echo 1)"
done
output=$($record "$cases/absent" 2>&1)
check "absent folder fails" "$([ $? -ne 0 ] && echo 1)"

echo "trim_record.failures = $failures"
[ "$failures" -eq 0 ]
