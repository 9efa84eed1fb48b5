#!/usr/bin/env bash
# ----------------------------------------------------------------------
# sequencer.sh    sequencer bench and reset test around the model
# ----------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=$(cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}" && pwd)
parameters=$root/tests/cases/channel_model_tt.par
for tool in iverilog vvp; do
  command -v $tool >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
test -s "$parameters" || { echo "error: no model parameters in $parameters" >&2; exit 1; }

# the model reads its parameters from a copy beside the run
cp "$parameters" "$work/channel_model.par"

# run TESTBENCH FIGURE: compile, run, and print its checks and its figure
run() {
  local testbench=$1 figure=$2 status=0 last value
  iverilog -g2012 -Wall -s "$testbench" -o "$work/$testbench.vvp" \
    "$root/rtl/sequencer.sv" "$root/rtl/channel_model.sv" "$root/tests/$testbench.sv" \
    > "$work/$testbench.build.log" 2>&1 ||
    { cat "$work/$testbench.build.log" >&2; echo "error: $testbench does not compile" >&2; exit 1; }
  (cd "$work" && vvp -n "$testbench.vvp" +model_parameters=channel_model.par > "$testbench.log" 2>&1) ||
    status=$?
  grep '^check ' "$work/$testbench.log" || true

  # the count must be the last line; a run that stops early has none
  last=$(tail -n 1 "$work/$testbench.log")
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" <<< "$last")
  if [ -z "$value" ]; then
    tail -n 5 "$work/$testbench.log" >&2
    echo "error: $testbench printed no $figure (log in $work/$testbench.log)" >&2
    exit 1
  fi
  # the testbench exits non-zero exactly when its count is not zero
  if [ $((status != 0)) -ne $((value != 0)) ]; then
    echo "error: $testbench exited with $status but counted $value (log in $work/$testbench.log)" >&2
    exit 1
  fi
  echo "$figure = $value"
}

run sequencer_model_tb failures
run sequencer_reset_tb unknown_outputs
