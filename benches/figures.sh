# ----------------------------------------------------------------------
# figures.sh    reading figures from ngspice logs, for bench scripts
# ----------------------------------------------------------------------

# figure NAME LOG: the one value printed as "NAME = number", else fail
figure() {
  local values
  values=$(sed -n -E "s/^$1 *= *([-+]?[0-9.]+(e[-+]?[0-9]+)?) *$/\1/p" "$2")
  if [ "$(printf '%s\n' "$values" | grep -c .)" != 1 ]; then
    echo "error: $2 prints $1 $(printf '%s\n' "$values" | grep -c .) times as a number" >&2
    return 1
  fi
  printf '%s\n' "$values" | awk '{ printf "%.10g\n", $1 }'
}

# check_log LOG: fail on an ngspice error or a failed measure
check_log() {
  if grep -q -E '^(Error|ERROR)|[Ff]ailed!|Timestep too small|simulation\(s\) aborted|Unable to open' "$1"; then
    echo "error: $(grep -m 1 -E '^(Error|ERROR)|[Ff]ailed!|Timestep too small|simulation\(s\) aborted|Unable to open' "$1") in $1" >&2
    return 1
  fi
}

# calc EXPRESSION: arithmetic in awk, ten significant digits
calc() {
  awk "BEGIN { printf \"%.10g\n\", ($1) }"
}

# deck WORK NAME PARAMETERS CONTROL LINE...: write WORK/NAME.sp on this
# corner's models and cells, with the given lines (includes, sources),
# parameters and control lines, run it in WORK, and fail on an ngspice
# error or a failed measure. The figures go to NAME.log and ngspice's
# notes to NAME.err: written to one file, a note can land inside a
# figure's line.
deck() {
  local work=$1 name=$2 parameters=$3 control=$4 line
  shift 4
  {
    echo "* $name"
    echo ".include ${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
    echo ".include ${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
    for line in "$@"; do echo "$line"; done
    echo ".param $parameters"
    echo ".option klu method=gear"
    echo ".control"
    echo "set num_threads=1"
    echo "$control"
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2> "$name.err") ||
    { echo "error: ngspice failed in $name; see $work/$name.log and $name.err" >&2; return 1; }
  check_log "$work/$name.log" && check_log "$work/$name.err"
}
