#!/usr/bin/env bash
# ----------------------------------------------------------------------
# flow.sh    sequencer through the stock OpenROAD flow, then its timing
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$root/benches/flow_figures.sh"

design=$root/flow/sequencer
work=$root/build/flow
logs=${SIGNOFF_DIR:-$work}
lib=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=${PDK_ROOT:-}/sky130A/libs.tech/openlane

fail() { echo "error: $*" >&2; exit 1; }

# ----------------------------------------------------------------------
# Tools and kit
# ----------------------------------------------------------------------

[ -n "${FLOW_HOME:-}" ] && [ -r "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME names no OpenROAD flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$lib" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"
for tool in make openroad yosys klayout; do
  command -v $tool > /dev/null || fail "$tool is not installed"
done

# ----------------------------------------------------------------------
# Stock flow, synthesis to the final routed design
# ----------------------------------------------------------------------

# The flow's own lvs target fails as installed, so the run stops at
# the final report and GDS. A fresh work folder and two threads at most
# keep it repeatable.
rm -rf "$work"
mkdir -p "$work" "$logs"
( cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish ) > "$logs/flow.log" 2>&1 ||
  { tail -n 40 "$logs/flow.log" >&2; fail "the flow failed (log in $logs/flow.log)"; }

results=$work/results/sky130hd/sequencer/base
[ -s "$results/6_final.odb" ] || fail "the flow wrote no final design"

violations=$(route_violations "$work/reports/sky130hd/sequencer/base/5_route_drc.rpt" \
  "$work/logs/sky130hd/sequencer/base/5_2_route.log")

# ----------------------------------------------------------------------
# Timing at the slow and the fast corner, one session each
# ----------------------------------------------------------------------

cat > "$logs/timing.tcl" <<'TCL'
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_DESIGN)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# wires extracted at the corner's own RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)

# every register clocked, no loop, and a setup bound at every endpoint
if {![check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks]} {
  puts "error: clocks or loops to mend"
  exit 1
}
set endpoints [concat [all_registers -data_pins] [all_registers -async_pins] [all_outputs]]
foreach endpoint $endpoints {
  if {![llength [find_timing_paths -to $endpoint -path_delay max]]} {
    puts "error: [get_full_name $endpoint] has no setup bound"
    exit 1
  }
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
puts "endpoints [llength $endpoints]"
puts "slack setup [worst_slack -max] hold [worst_slack -min]"
TCL

# the kit's corners, named here apart from the flow's own settings
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib; rules=$rcx/rules.openrcx.sky130A.max.calibre ;;
    fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib; rules=$rcx/rules.openrcx.sky130A.min.calibre ;;
  esac
  [ -r "$liberty" ] && [ -r "$rules" ] || fail "no Liberty or extraction rules for the $corner corner"
  ( cd "$logs" && TIMING_LIBERTY=$liberty TIMING_RCX=$rules TIMING_DESIGN=$results/6_final.odb \
      TIMING_SDC=$design/constraint.sdc openroad -no_init -no_splash -threads 2 -exit timing.tcl ) \
    > "$logs/timing_$corner.log" 2>&1 ||
    fail "timing at the $corner corner failed (log in $logs/timing_$corner.log)"
done

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

slacks=$(worst_slacks "$logs/timing_slow.log" "$logs/timing_fast.log")
echo "route_violations = $violations"
echo "$slacks"
