#!/usr/bin/env bash
# ----------------------------------------------------------------------
# yield.sh    trim yield of virtual channels on the model
# ----------------------------------------------------------------------
#
# -v runs the vote bench (benches/vote_tb.sv) in place of the yield
# bench: 64 channels, seed 29, each threshold within one noise sigma of
# the test charge, searched with seven votes and with one. It needs no
# mismatch file and takes no -n, -s or -r.
set -euo pipefail

root=$(pwd)
channels=1000
seed=1
parameters=tests/cases/channel_model_tt.par
mismatch=benches/model_mismatch.par
folder=build/yield
markdown=0
vote=0
fixed=0

# -r prints a Markdown record in place of the figures
usage="usage: yield.sh [-n CHANNELS] [-s SEED] [-p PARAMETERS] [-m MISMATCH] [-o FOLDER] [-r] | -v [-p PARAMETERS] [-o FOLDER]"
while getopts "n:s:p:m:o:rv" option; do
  case $option in
    n) channels=$OPTARG; fixed=1 ;;
    s) seed=$OPTARG; fixed=1 ;;
    p) parameters=$OPTARG ;;
    m) mismatch=$OPTARG ;;
    o) folder=$OPTARG ;;
    r) markdown=1; fixed=1 ;;
    v) vote=1 ;;
    *) echo "$usage" >&2; exit 2 ;;
  esac
done
[ $vote = 0 ] || [ $fixed = 0 ] || { echo "$usage" >&2; exit 2; }
[[ $channels =~ ^[1-9][0-9]*$ && $seed =~ ^[1-9][0-9]*$ ]] ||
  { echo "error: channels and seed must be positive integers" >&2; exit 2; }
for tool in iverilog vvp; do
  command -v $tool >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
test -s "$parameters" || { echo "error: no file $parameters" >&2; exit 1; }

# ----------------------------------------------------------------------
# Vote bench
# ----------------------------------------------------------------------

if [ $vote = 1 ]; then
  mkdir -p "$folder"
  folder=$(cd "$folder" && pwd)
  cp "$parameters" "$folder/channel_model.par"
  iverilog -g2012 -Wall -I "$root/benches" -s vote_tb -o "$folder/vote_tb.vvp" "$root/rtl/sequencer.sv" \
    "$root/rtl/channel_model.sv" "$root/benches/model_probe.sv" "$root/benches/vote_tb.sv" \
    > "$folder/build_vote.log" 2>&1 ||
    { cat "$folder/build_vote.log" >&2; echo "error: the vote bench does not compile" >&2; exit 1; }
  status=0
  (cd "$folder" && vvp -n vote_tb.vvp +model_parameters=channel_model.par) > "$folder/vote.log" 2>&1 ||
    status=$?
  if [ $status -ne 0 ] || grep -qiE 'error|fatal' "$folder/vote.log" ||
     ! grep -qE '^unfinished = 0$' "$folder/vote.log"; then
    tail -n 5 "$folder/vote.log" >&2
    echo "error: the vote bench failed (log in $folder/vote.log)" >&2
    exit 1
  fi
  grep -E '^[a-z_0-9]+ = ' "$folder/vote.log"
  exit 0
fi

test -s "$mismatch" || { echo "error: no file $mismatch" >&2; exit 1; }

# The model keeps only the last 64 characters of its parameter path, so
# both files are copied beside the run.
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)
cp "$parameters" "$folder/channel_model.par"
cp "$mismatch" "$folder/model_mismatch.par"
image=$folder/yield_tb_$channels.vvp
log=$folder/yield_$channels.log

iverilog -g2012 -Wall -I "$root/benches" -s yield_tb -Pyield_tb.CHANNELS="$channels" -Pyield_tb.SEED="$seed" \
  -o "$image" "$root/rtl/sequencer.sv" "$root/rtl/channel_model.sv" "$root/benches/model_probe.sv" \
  "$root/benches/yield_tb.sv" \
  > "$folder/build_$channels.log" 2>&1 ||
  { cat "$folder/build_$channels.log" >&2; echo "error: the yield bench does not compile" >&2; exit 1; }
status=0
(cd "$folder" && vvp -n "$image" +model_parameters=channel_model.par +mismatch=model_mismatch.par) \
  > "$log" 2>&1 || status=$?

# A run that stops early lacks its last figure. Failing parts are
# figures, not errors, so they leave the exit status at zero.
if [ $status -ne 0 ] || grep -qiE 'error|fatal' "$log" || ! grep -qE '^failures = [0-9]+$' "$log"; then
  tail -n 5 "$log" >&2
  echo "error: the yield bench failed (log in $log)" >&2
  exit 1
fi

command="bash benches/yield.sh -n $channels -s $seed -p $parameters -m $mismatch"
if [ $markdown = 0 ]; then
  grep -E '^[a-z_0-9]+ = |^part [0-9]+ ' "$log"
  exit 0
fi

# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

echo "The figures of the run are listed below."
echo
echo "| Figure | Value |"
echo "|---|---|"
grep -E '^[a-z_0-9]+ = ' "$log" | awk '{ printf "| %s | %s |\n", $1, $3 }'
echo
if grep -qE '^part [0-9]+ ' "$log"; then
  echo "The parts that failed, or whose search did not finish, are listed below."
  echo
  echo "| Part | Outcome | Drawn offset (fC) | Code | Threshold (fC) |"
  echo "|---|---|---|---|---|"
  sed -nE 's/^part ([0-9]+) ([a-z]+): offset_fc ([-0-9.]+), code ([0-9]+), threshold_fc ([-0-9.]+)$/| \1 | \2 | \3 | \4 | \5 |/p' "$log"
else
  echo "No part failed."
fi
echo
echo "Command: \`$command\`."
echo
echo "Model parameters, $parameters (sha256 $(sha256sum "$parameters" | cut -c1-16)):"
echo
echo '```'
cat "$parameters"
echo '```'
echo
echo "Mismatch, $mismatch (sha256 $(sha256sum "$mismatch" | cut -c1-16)):"
echo
echo '```'
cat "$mismatch"
echo '```'
