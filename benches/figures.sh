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
