#!/usr/bin/env bash
# ----------------------------------------------------------------------
# recovery.sh    2 pC hit, then 20 fC at 50 us, reset currents
# ----------------------------------------------------------------------
# The code puts the threshold where a trim would at this corner
# (benches/trim_code.spice), so the 20 fC hit meets a trimmed threshold.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$root/benches/figures.sh"

# Mrst is three replicas wide, so it discharges at three times the
# replica's current
reset_width=120
replica_width=40

# ----------------------------------------------------------------------
# Reset devices, found by their nets
# ----------------------------------------------------------------------

# fingers NETLIST: Mrst (reset) and Mrep (replica) in subcircuit csa, a
# line for each finger as ROLE INSTANCE WIDTH, else fail. Both are lvt
# PMOS with the gate on vg, Mrst of W 120 um and Mrep of W 40 um. An extraction renumbers them into
# fingers whose source and drain alternate, so a finger is known by its
# nets alone: Mrst lies between in and fb, Mrep between vg and fb.
fingers() {
  [ -r "$1" ] || { echo "error: cannot read the netlist $1" >&2; return 1; }
  awk -v reset_width=$reset_width -v replica_width=$replica_width '
    function fail(message) {
      if (!failed) print "error: " message > "/dev/stderr"
      failed = 1
    }
    function number(text) {
      return text ~ /^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?$/
    }
    function device(line,    field, count, pair, role, i, setting, width, factor) {
      # quoted and braced expressions hold spaces and none of the sizes
      gsub(/'"'"'[^'"'"']*'"'"'/, "expression", line)
      gsub(/\{[^}]*\}/, "expression", line)
      count = split(line, field, /[ \t]+/)
      if (field[1] !~ /^x/ || count < 6 || field[6] != "sky130_fd_pr__pfet_01v8_lvt" || field[3] != "vg")
        return
      pair = field[2] " " field[4]
      if (pair == "in fb" || pair == "fb in") role = "reset"
      else if (pair == "vg fb" || pair == "fb vg") role = "replica"
      else return
      width = ""
      factor = 1
      for (i = 7; i <= count; i++) {
        if (split(field[i], setting, "=") != 2) continue
        if (setting[1] == "w") {
          if (!number(setting[2])) { fail("cannot read the width of " field[1] ": " field[i]); return }
          width = setting[2]
        } else if (setting[1] == "m" || setting[1] == "mult") {
          if (!number(setting[2])) { fail("cannot read the multiplier of " field[1] ": " field[i]); return }
          factor *= setting[2]
        }
      }
      if (width == "") { fail(field[1] " has no width"); return }
      rows[++rowcount] = role " " field[1] " " width * factor
      total[role] += width * factor
      fingercount[role]++
    }
    function flush() {
      if (pending != "") device(pending)
      pending = ""
    }
    { $0 = tolower($0); sub(/\r$/, "") }
    /^\.subckt[ \t]+csa([ \t]|$)/ { inside = 1; subckts++; next }
    !inside { next }
    /^\*/ || /^[ \t]*$/ { next }
    /^\+/ { pending = pending " " substr($0, 2); next }
    /^\.ends/ { flush(); inside = 0; next }
    { flush(); pending = $0 }
    END {
      if (inside) fail("subcircuit csa has no .ends")
      if (subckts != 1) fail("the netlist holds " subckts + 0 " subcircuits csa, not one")
      if (!fingercount["reset"]) fail("no finger of Mrst (lvt PMOS, gate vg, between in and fb) in subcircuit csa")
      if (!fingercount["replica"]) fail("no finger of Mrep (lvt PMOS, gate vg, between vg and fb) in subcircuit csa")
      if (!failed && (total["reset"] - reset_width)^2 > 1e-12)
        fail("the fingers of Mrst add up to W " total["reset"] " um, not " reset_width)
      if (!failed && (total["replica"] - replica_width)^2 > 1e-12)
        fail("the fingers of Mrep add up to W " total["replica"] " um, not " replica_width)
      if (failed) exit 1
      for (i = 1; i <= rowcount; i++) print rows[i]
    }
  ' "$1"
}

# probes ROLE FINGERS SEPARATOR: the drain current of each finger
probes() {
  awk -v role="$1" -v separator="$3" '
    $1 == role {
      printf "%s@m.xdut.xcore.xcsa.%s.msky130_fd_pr__pfet_01v8_lvt[id]", (count++ ? separator : ""), $2
    }' <<< "$2"
}

if [ "${1:-}" = --fingers ]; then
  fingers "${2:?usage: recovery.sh --fingers NETLIST}"
  exit
fi

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}

found=$(fingers "$netlist")
echo "reset fingers:$(awk '$1 == "reset" { printf " %s", $2 }' <<< "$found")"
echo "replica fingers:$(awk '$1 == "replica" { printf " %s", $2 }' <<< "$found")"

# Fingers alternate source and drain, so their drain currents alternate
# in sign and their magnitudes add.
reset_current="abs($(probes reset "$found" ") + abs("))"
replica_current="abs($(probes replica "$found" ") + abs("))"
saved="$(probes reset "$found" " ") $(probes replica "$found" " ")"

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

per_sign="base peak before second hit_before hit_after early late
  reset_rest replica_rest discharge replica_hit slope_discharge"

# transient SIGN LEAKAGE: the two hits with the detector's leakage, out
# of the input (pos) or into it (neg). What the worst of the two signs
# needs goes to the const plot, which every analysis can reach.
transient() {
  local sign=$1 leakage=$2 name
  cat <<EOF
alterparam ileak = $leakage
reset
save v(xdut.out) v(hit) v(vdd) $saved
tran 20n 56u 0 20n
let reset_current = $reset_current
let replica_current = $replica_current
meas tran base find v(xdut.out) at=1.9u
meas tran peak max v(xdut.out) from=2u to=6u
meas tran before find v(xdut.out) at=51.99u
meas tran second max v(xdut.out) from=52u to=55u
meas tran hit_before max v(hit) from=50u to=51.99u
meas tran hit_after max v(hit) from=52u to=55u
meas tran early find v(xdut.out) at=2.25u
meas tran late find v(xdut.out) at=2.35u
* At rest Mrst carries the detector's 1 nA leakage and Mrep the replica
* current. The discharge is Mrst's current 0.3 us into the hit, while
* the output ramps down at constant current.
meas tran reset_rest find reset_current at=1.9u
meas tran replica_rest find replica_current at=1.9u
meas tran discharge find reset_current at=2.3u
meas tran replica_hit find replica_current at=2.3u
let gain_v_per_fc = (second - before)/20
let residual = abs(before - base)/gain_v_per_fc
let edge = (hit_before lt v(vdd)[0]/2) * (hit_after gt v(vdd)[0]/2) * (\$trim_code_failed eq 0)
* the feedback capacitance, 2 pC over the swing, times the slope
let slope_discharge = 2e-12/(peak - base)*(early - late)/0.1e-6
let error = abs(discharge/($reset_width/$replica_width*replica_rest) - 1)
let const.residual_$sign = residual
let const.edge_$sign = edge
let const.error_$sign = error
EOF
  for name in $per_sign; do echo "let ${name}_$sign = $name"; done
  echo "print$(for name in $per_sign; do printf ' %s_%s' "$name" "$sign"; done)"
}

# One run for each leakage sign after the rest levels. Gear integration,
# since the trapezoidal rule rings on the monostable's logic. The guards
# on both hits hold the amplifier's rise, and 20 ns is the longest step:
# the figures read as with 5 ns steps at all four corners, within 4% for
# the residual and 0.5% for the discharge current.
cat > "$work/recovery.sp" <<EOF
* recovery bench
.include $header
.include $netlist
.include $root/benches/part.spice
.include $root/benches/trim_pins.spice

* second hit, 50 us after the first
.param qsecond=20f tsecond={tcharge+50u}
isecond 0 input pulse(0 {-qsecond/5n} {tsecond} 0.5n 0.5n 4.5n 1)
* time-step guard on the second hit, as the part's fixture has on the first
xguard_second step_guard at={tsecond}

.param qcharge=2p

.option method=gear

.control
set num_threads=1
setplot const
$(for name in residual edge error; do echo "let ${name}_pos = 0"; echo "let ${name}_neg = 0"; done)

* the code that puts the threshold where a trim would, so that the 20 fC
* hit meets the threshold of a trimmed part at this corner
.include $root/benches/trim_code.spice
alterparam qcharge = 2p
alterparam tcharge = 2u
reset

* rest levels, leakage out of the input
op
let vg_v = v(xdut.xcore.xcsa.vg)
* the sinks' drains over their degeneration resistors
let sink_vds_v = min(v(xdut.xcore.xcsa.foldl) - v(xdut.xcore.xcsa.s1), v(xdut.xcore.xcsa.foldr) - v(xdut.xcore.xcsa.s2))
let replica_sink_vds_v = v(xdut.xcore.xcsa.vg)
let csa_tail_vsd_v = v(vdd) - v(xdut.xcore.xcsa.tail)
let disc_tail_vsd_v = v(vdd) - v(xdut.xcore.xdisc.tail)
let tail_vsd_v = (csa_tail_vsd_v + disc_tail_vsd_v - abs(csa_tail_vsd_v - disc_tail_vsd_v))/2
let out_minus_vref_mv = 1000*(v(xdut.out) - v(xdut.xcore.vref))
let out_offset_mv = abs(out_minus_vref_mv)
let isat_na = 1e9*($replica_current)
print vg_v sink_vds_v replica_sink_vds_v csa_tail_vsd_v disc_tail_vsd_v tail_vsd_v out_minus_vref_mv out_offset_mv isat_na

$(transient pos 1n)

$(transient neg -1n)

* worst of the two signs
setplot const
let residual_fc = (residual_pos + residual_neg + abs(residual_pos - residual_neg))/2
let second_edge = (edge_pos + edge_neg - abs(edge_pos - edge_neg))/2
let discharge_error_pct = 100*(error_pos + error_neg + abs(error_pos - error_neg))/2
print residual_fc second_edge discharge_error_pct
.endc

.end
EOF

# notes apart from the figures, so that none lands inside a figure's line
log=$work/recovery.log
(cd "$work" && ngspice -b recovery.sp > "$log" 2> "$work/recovery.err") ||
  { echo "error: ngspice failed; see $log and $work/recovery.err" >&2; exit 1; }
check_log "$log"
check_log "$work/recovery.err"

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# show NAME FIGURE SCALE: a figure of the log, scaled
show() {
  local value
  value=$(figure "$2" "$log")
  echo "$1 = $(calc "$3*$value")"
}

for name in trim_code threshold_estimate_fc vg_v sink_vds_v replica_sink_vds_v csa_tail_vsd_v \
  disc_tail_vsd_v tail_vsd_v out_minus_vref_mv out_offset_mv isat_na; do
  show $name $name 1
done

# leakage out of the input, then into it
for sign in pos neg; do
  for name in base peak before second hit_before hit_after early late; do
    show $name ${name}_$sign 1
  done
  for name in reset_rest replica_rest discharge replica_hit slope_discharge; do
    show ${name}_na ${name}_$sign 1e9
  done
done

for name in residual_fc second_edge discharge_error_pct; do
  show $name $name 1
done
