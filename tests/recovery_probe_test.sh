#!/usr/bin/env bash
# ----------------------------------------------------------------------
# recovery_probe_test.sh    search for the reset's fingers in netlists
# ----------------------------------------------------------------------
set -uo pipefail
search="bash $(dirname "$0")/../benches/recovery.sh --fingers"
cases=$(dirname "$0")/cases/recovery_probe
failures=0

expect() {
  if [ "$2" = "$3" ]; then echo "pass: $1"; else echo "FAIL: $1 (got '$2', expected '$3')"; failures=$((failures + 1)); fi
}

# schematic: one device each, by name in any case
expect "schematic devices" "$($search "$cases/schematic.spice" 2>&1)" "reset xmrst 120
replica xmrep 40"

# Extraction: fingers in both source-drain orders, one width on a
# continuation line. Dummies (one beside Mrst's drain), a PMOS to out,
# an NMOS on the same nets and a device in another subcircuit are left
# out.
expect "extracted fingers" "$($search "$cases/extracted.spice" 2>&1)" "replica x14 10
reset x54 36
reset x61 24
reset x63 33
reset x105 27
replica x110 10
replica x159 10
replica x165 10"

# no Mrst, a missing finger, a width that is no number, no amplifier,
# no file
refuse() {
  local output status
  output=$($search "$2" 2>&1)
  status=$?
  if [ $status -ne 0 ] && grep -q "$3" <<< "$output"; then
    echo "pass: $1 is refused"
  else
    echo "FAIL: $1 (status $status, '$output')"; failures=$((failures + 1))
  fi
}
refuse "no Mrst" "$cases/no_reset.spice" "no finger of Mrst"
refuse "wrong width" "$cases/wrong_width.spice" "Mrst add up to W 29 um, not 120"
refuse "garbled width" "$cases/garbled_width.spice" "cannot read the width of x159"
refuse "no amplifier" "$cases/no_subcircuit.spice" "holds 0 subcircuits csa"
refuse "missing netlist" "$cases/absent.spice" "cannot read the netlist"

echo "recovery_probe.failures = $failures"
[ "$failures" -eq 0 ]
