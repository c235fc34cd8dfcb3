#!/usr/bin/env bash
# ==============================================================================
# run.sh: calibration logic through ORFS, slack, violations and power
# ==============================================================================
# Prints setup_slack_ns, hold_slack_ns, route_violations, and the logic's power
# at the fast corner from the routed netlist's own activity in a gate-level
# run, calibrating (calibrate_power_uw) and in amplify mode (amplify_power_uw).
# Works in $SIGNOFF_DIR/orfs under signoff, else in build/flow.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

fail() { echo "flow: $*" >&2; exit 1; }

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# fresh run: no step is taken from an earlier one
rm -rf "$work"
mkdir -p "$work"

# ---- stock flow, four threads -------------------------------------------------
# signoff starts this bench after the trim runs, when the cores are free.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=4 finish >"$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  fail "ORFS failed, log in $work/make.log"
fi

results=$work/results/sky130hd/calib_logic/base
reports=$work/reports/sky130hd/calib_logic/base
logs=$work/logs/sky130hd/calib_logic/base
for f in "$results/6_final.odb" "$reports/6_finish.rpt" "$logs/5_2_route.json"; do
  [[ -s $f ]] || fail "missing $f"
done

# ---- slack: one corner a session, each with its own extraction ----------------
# slow: ss 100C 1.60 V with max RC; fast: ff -40C 1.95 V with min RC
sta_corner() {
  local corner=$1 liberty=$2 rules=$3
  openroad -no_init -no_splash -threads 1 -exit /dev/stdin <<TCL 2>&1 | tee "$work/sta_$corner.log"
read_db $results/6_final.odb
read_liberty $liberty
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 4
TCL
}

slack() {  # corner min|max
  awk -v mm="$2" '$1 == "worst" && $2 == "slack" && $3 == mm { print $4 }' "$work/sta_$1.log"
}

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
sta_corner slow "$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" "$rcx.max.calibre" >/dev/null \
  || fail "OpenSTA failed at the slow corner, log in $work/sta_slow.log"
sta_corner fast "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" "$rcx.min.calibre" >/dev/null \
  || fail "OpenSTA failed at the fast corner, log in $work/sta_fast.log"
declare -A found
for corner in slow fast; do
  for mm in max min; do
    value=$(slack $corner $mm)
    [[ $value =~ $number ]] || fail "no $mm slack in $work/sta_$corner.log"
    found[$corner.$mm]=$value
  done
done
worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
setup=$(worst "${found[slow.max]}" "${found[fast.max]}")
hold=$(worst "${found[slow.min]}" "${found[fast.min]}")
echo "flow: setup slack slow ${found[slow.max]}, fast ${found[fast.max]} ns;" \
     "hold slack slow ${found[slow.min]}, fast ${found[fast.min]} ns" >&2

# ---- detailed-route violations, from the router's own metrics -----------------
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
PY
) || fail "no violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "violation count '$violations' unreadable"

# ---- power from the routed netlist's own activity, by mode ---------------------
# The routed netlist (the kit's cell models, unit delay) runs the typical
# calibration around the real-number model (flow/activity_tb.sv) and dumps one
# window: from the reset's release to DONE (calibrate), or 10 us after DONE
# (amplify). OpenSTA reads that activity at the fast corner (ff, -40 C, 1.95 V,
# min RC). Every pin must take its activity from the dump: an unannotated pin
# would take the tool's default activity, which is neither mode. The one
# exception is an antenna diode's DIODE pin, which has no power arc of its own
# (its net's switching power comes from the driver's activity).
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
[[ -s $results/6_final.v ]] || fail "missing $results/6_final.v"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s activity_tb -o "$work/activity_tb.vvp" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/6_final.v" \
    "$root/model/model_params_pkg.sv" "$root/model/ramp_timer_model.sv" \
    "$root/model/tank_model.sv" "$root/model/toplark_model.sv" "$root/flow/activity_tb.sv" \
    >"$work/activity_compile.log" 2>&1 || fail "gate-level compile failed, log in $work/activity_compile.log"

mode_power() {  # window: prints the power in uW
  local window=$1 log=$work/power_$1.log vcd=$work/activity_$1.vcd
  vvp -n "$work/activity_tb.vvp" +window="$window" +vcd="$vcd" >"$work/activity_$window.log" 2>&1 \
    || fail "gate-level run ($window) failed, log in $work/activity_$window.log"
  grep -q '^window_us = ' "$work/activity_$window.log" || fail "no $window window in $work/activity_$window.log"
  [[ -s $vcd ]] || fail "no activity dump $vcd"
  openroad -no_init -no_splash -threads 1 -exit /dev/stdin >"$log" 2>&1 <<TCL \
    || fail "OpenSTA failed on the $window power, log in $log"
read_db $results/6_final.odb
read_liberty $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx.min.calibre
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_vcd -scope activity_tb/dut $vcd
report_activity_annotation -report_unannotated
report_power -digits 6
TCL
  local unannotated listed others total
  unannotated=$(awk '$1 == "unannotated" { print $2 }' "$log")
  [[ $unannotated =~ ^[0-9]+$ ]] || fail "no annotation count in $log"
  listed=$(awk '/^Unannotated pins:/ { on = 1; next } on && NF == 1 { print $1; next } { on = 0 }' "$log")
  (( $(printf '%s' "$listed" | grep -c .) == unannotated )) \
    || fail "the unannotated pins are not all listed in $log"
  others=$(printf '%s\n' "$listed" | grep -v '^ANTENNA[A-Za-z0-9_]*/DIODE$' | grep -c . || true)
  (( others == 0 )) || fail "$others pins besides antenna diodes without activity from the dump, log in $log"
  total=$(awk '$1 == "Total" && NF >= 5 { print $5 * 1e6; exit }' "$log")
  [[ $total =~ $number ]] || fail "no power total in $log"
  awk -v w="$window" '$1 ~ /^(Sequential|Combinational|Clock)$/ { printf "flow: %s, %s %.2f uW\n", w, $1, $5 * 1e6 }' \
    "$log" >&2
  echo "$total"
}
calibrate=$(mode_power calibrate)
amplify=$(mode_power amplify)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "calibrate_power_uw = $calibrate"
echo "amplify_power_uw = $amplify"
