#!/usr/bin/env bash
# ==============================================================================
# run.sh
# Stock ORFS flow of adc_logic into build/flow
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# Inputs are hashed before the run, so an edit during it leaves the results stale
inputs=$(cd "$root" && LC_ALL=C sha256sum rtl/*.sv flow/*)

rm -rf "$work"
mkdir -p "$work/hooks"

# ------------------------------------------------------------------------------
# Flow hooks
# ------------------------------------------------------------------------------

# Yosys keeps one ABC process for all its scripts, and on some netlists it
# waits forever for the end of a script that ABC has finished. A named ABC
# executable turns that reuse off, so synthesis runs ABC through a wrapper.
abc=$(command -v yosys-abc) || { echo "flow: yosys-abc is not installed" >&2; exit 1; }
printf '#!/bin/sh\nexec %s "$@"\n' "$abc" > "$work/hooks/abc"
chmod +x "$work/hooks/abc"
cat > "$work/hooks/synth.tcl" <<TCL
yosys scratchpad -set abc.exe $work/hooks/abc
source \$::env(SCRIPTS_DIR)/synth.tcl
TCL

# Repair after the tree, with the SDC read again so that the port budgets
# count from the built tree
cat > "$work/hooks/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(FLOW_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

# Slack of each corner on the routed, extracted design
cat > "$work/hooks/corner_report.tcl" <<'TCL'
set report $::env(REPORTS_DIR)/6_corners.rpt
proc heading {report text} {
  set channel [open $report a]
  puts $channel "\n== $text"
  close $channel
}
close [open $report w]
heading $report "clocks"
report_clock_properties >> $report
foreach corner $::env(CORNERS) {
  heading $report "$corner setup"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 3 >> $report
  heading $report "$corner hold"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 3 >> $report
}
foreach corner $::env(CORNERS) {
  heading $report "$corner paths"
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded \
    -fields {slew cap fanout} >> $report
}
TCL

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

start=$(date +%s)
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }

test -s "$work/reports/sky130hd/adc_logic/base/6_corners.rpt" \
  || { echo "flow: no corner report" >&2; exit 1; }
printf '%s\n' "$inputs" > "$work/inputs.sha256"
echo "flow: done in $(( $(date +%s) - start )) s, results in $work"
