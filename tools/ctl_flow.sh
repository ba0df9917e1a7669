#!/bin/bash
# ctl_flow: nowsar_ctrl through the kit's stock OpenROAD-flow-scripts flow (flow/ctl/config.mk,
# flow/ctl/constraint.sdc), then its figures from the routed design:
#   route_violations = N     DRC violations left by the detailed router (5_route_drc.rpt and the
#                            router's own count, the larger) plus nets with antenna violations
#   setup_slack_ns = X       worst setup slack (recovery included) over the slow and fast corners
#   hold_slack_ns = X        worst hold slack (removal included) over the slow and fast corners
#   leakage_nw = X           leakage of the routed netlist from the Liberty, the largest of the
#                            slow (1.08 V, 125 C), typical (1.2 V, 25 C) and fast (1.32 V, -40 C) views
# and, per corner, setup_slack_slow_ns, hold_slack_fast_ns, ..., leakage_typ_nw, ..., and
# drv_violations (max slew, capacitance, fanout at either corner).
#
# Timing: one OpenROAD session a corner, with that corner's Liberty alone, the SDC of
# flow/ctl/constraint.sdc (5% early and late derates on cells and nets), clocks propagated, and
# parasitics extracted afresh by OpenRCX from the kit's rules, scaled by 1.11 at the slow corner and
# 0.89 at the fast one (the rules have one nominal corner).
#
# Runs from anywhere; the flow works in build/ctl_flow under the project's root, emptied first
# (nothing is reused from an earlier run). Uses at most NUM_CORES (default 2) cores.
# Exits non-zero when a tool is missing, a step of the flow fails, or a figure can't be read.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/ctl_flow
: "${FLOW_HOME:?ctl_flow: FLOW_HOME is not set}"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "ctl_flow: $tool not found" >&2; exit 2; }
done
platform=$FLOW_HOME/platforms/ihp-sg13g2
[ -d "$platform" ] || { echo "ctl_flow: no platform ihp-sg13g2 in $FLOW_HOME" >&2; exit 2; }

rm -rf "$work"
mkdir -p "$work"
# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/ctl/config.mk" WORK_HOME="$work" \
        >"$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "ctl_flow: the flow failed; its log is $work/flow.log" >&2
    exit 1
fi

res=$work/results/ihp-sg13g2/nowsar_ctrl/base
logs=$work/logs/ihp-sg13g2/nowsar_ctrl/base
rpts=$work/reports/ihp-sg13g2/nowsar_ctrl/base
for f in "$res/6_final.odb" "$logs/5_2_route.json" "$rpts/5_route_drc.rpt"; do
    [ -f "$f" ] || { echo "ctl_flow: the flow left no $f" >&2; exit 1; }
done

# ---- routing: the router's count, the report's entries, and antenna violations
route=$(python3 - "$logs/5_2_route.json" "$rpts/5_route_drc.rpt" <<'EOF'
import json, re, sys
metrics = json.load(open(sys.argv[1]))
drc = metrics["detailedroute__route__drc_errors"]
ant = metrics["detailedroute__antenna__violating__nets"]
# each violation in the router's report starts with a "violation type:" line
rpt = sum(1 for line in open(sys.argv[2]) if re.match(r"\s*violation type:", line))
print(int(max(drc, rpt)), int(ant))
EOF
) || { echo "ctl_flow: can't read the routing figures" >&2; exit 1; }
read -r drc antenna <<<"$route"

# ---- timing and leakage, one session a corner
sta() {  # corner liberty rc_factor
    local corner=$1 lib=$2 rc=$3
    cat >"$work/sta_$corner.tcl" <<EOF
read_liberty $lib
read_db $res/6_final.odb
read_sdc $root/flow/ctl/constraint.sdc
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
write_spef $work/6_final_$corner.spef
read_spef $work/6_final_$corner.spef
set sta_recovery_removal_checks_enabled 1
puts "figure setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "figure hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
# (sta::max_fanout_violation_count crashes this OpenROAD: count the report's lines instead)
puts "figure drv begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure drv end"
report_worst_slack -max
report_worst_slack -min
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_power
EOF
    openroad -exit -no_init "$work/sta_$corner.tcl" >"$work/sta_$corner.log" 2>&1 || {
        tail -20 "$work/sta_$corner.log" >&2; echo "ctl_flow: STA at $corner failed" >&2; return 1; }
    grep -q '^\[ERROR' "$work/sta_$corner.log" && {
        grep '^\[ERROR' "$work/sta_$corner.log" >&2; echo "ctl_flow: STA at $corner reported errors" >&2; return 1; }
    python3 - "$work/sta_$corner.log" "$corner" <<'EOF'
import re, sys
text = open(sys.argv[1]).read()
corner = sys.argv[2]
def one(pattern):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        sys.exit("ctl_flow: no single match for %r in %s" % (pattern, sys.argv[1]))
    return found[0]
num = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
setup = float(one(r"^figure setup_ns " + num + r"$"))
hold = float(one(r"^figure hold_ns " + num + r"$"))
m = re.search(r"^figure drv begin$(.*?)^figure drv end$", text, re.M | re.S)
if not m:
    sys.exit("ctl_flow: no report of slew, capacitance and fanout in %s" % sys.argv[1])
drv = len(re.findall(r"\(VIOLATED\)", m.group(1)))
# report_power's Total row: internal, switching, leakage, total (W), share
leak = float(one(r"^Total\s+" + num + r"\s+" + num + r"\s+" + num + r"\s+" + num + r"\s+100\.0%$")[2])
# an unconstrained design reports an infinite slack: that is no figure
if not (abs(setup) < 1e3 and abs(hold) < 1e3):
    sys.exit("ctl_flow: slack at %s is not a number of the design: %g %g" % (corner, setup, hold))
print(setup, hold, drv, leak * 1e9)
EOF
}

read -r setup_slow hold_slow drv_slow leak_slow <<<"$(sta slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" 1.11)"
read -r setup_fast hold_fast drv_fast leak_fast <<<"$(sta fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" 0.89)"
read -r _ _ _ leak_typ <<<"$(sta typ "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" 1.0)"
for v in "$setup_slow" "$hold_slow" "$setup_fast" "$hold_fast" "$leak_slow" "$leak_fast" "$leak_typ"; do
    [ -n "$v" ] || { echo "ctl_flow: a timing or leakage figure is missing" >&2; exit 1; }
done

python3 - "$drc" "$antenna" "$setup_slow" "$hold_slow" "$drv_slow" "$leak_slow" \
    "$setup_fast" "$hold_fast" "$drv_fast" "$leak_fast" "$leak_typ" <<'EOF'
import sys
a = sys.argv[1:]
drc, ant = int(a[0]), int(a[1])
s_slow, h_slow, d_slow, l_slow = float(a[2]), float(a[3]), int(a[4]), float(a[5])
s_fast, h_fast, d_fast, l_fast = float(a[6]), float(a[7]), int(a[8]), float(a[9])
l_typ = float(a[10])
print("route_violations = %d" % (drc + ant))
print("route_drc_violations = %d" % drc)
print("route_antenna_violations = %d" % ant)
print("setup_slack_ns = %.3f" % min(s_slow, s_fast))
print("hold_slack_ns = %.3f" % min(h_slow, h_fast))
print("setup_slack_slow_ns = %.3f" % s_slow)
print("setup_slack_fast_ns = %.3f" % s_fast)
print("hold_slack_slow_ns = %.3f" % h_slow)
print("hold_slack_fast_ns = %.3f" % h_fast)
print("drv_violations = %d" % (d_slow + d_fast))
print("leakage_nw = %.1f" % max(l_slow, l_typ, l_fast))
print("leakage_slow_nw = %.1f" % l_slow)
print("leakage_typ_nw = %.1f" % l_typ)
print("leakage_fast_nw = %.1f" % l_fast)
EOF
