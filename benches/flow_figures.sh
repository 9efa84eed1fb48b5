# ----------------------------------------------------------------------
# flow_figures.sh    routing violations and worst slack from flow reports
# ----------------------------------------------------------------------

# route_violations REPORT LOG: the detailed router's violation count.
# Its report lists one "violation type" a violation and is empty when
# the routing is clean, so the last count in its log must agree.
route_violations() {
  local listed logged
  [ -f "$1" ] && [ -r "$1" ] || { echo "error: no detailed routing report $1" >&2; return 1; }
  [ -r "$2" ] || { echo "error: cannot read the router's log $2" >&2; return 1; }
  listed=$(grep -c 'violation type' "$1" || true)
  logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$2" | tail -n 1)
  [ -n "$logged" ] || { echo "error: the router's log $2 gives no violation count" >&2; return 1; }
  [ "$listed" -eq "$logged" ] || { echo "error: the router's report lists $listed violations, its log $logged" >&2; return 1; }
  echo "$logged"
}

# worst_slacks LOG...: "setup_slack_ns = X" and "hold_slack_ns = Y", the
# worst over the timing logs, each of which holds exactly one line
# "slack setup X hold Y". An infinite slack means an unconstrained
# design and fails, as does any other value that is not a number.
worst_slacks() {
  local log
  for log in "$@"; do
    [ -r "$log" ] || { echo "error: cannot read the timing log $log" >&2; return 1; }
    [ "$(grep -c '^slack setup ' "$log")" -eq 1 ] || { echo "error: $log holds no single slack line" >&2; return 1; }
  done
  grep -h '^slack setup ' "$@" | awk '
    function finite(text) {
      return text ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ && text + 0 > -1e6 && text + 0 < 1e6
    }
    {
      if (NF != 5 || $4 != "hold" || !finite($3) || !finite($5)) {
        print "error: unreadable slack line: " $0 > "/dev/stderr"
        bad = 1
        exit 1
      }
      if (NR == 1 || $3 + 0 < setup + 0) setup = $3
      if (NR == 1 || $5 + 0 < hold + 0) hold = $5
    }
    END {
      if (bad || NR == 0) exit 1
      print "setup_slack_ns = " setup
      print "hold_slack_ns = " hold
    }'
}
