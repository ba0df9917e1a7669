#!/bin/bash
# usage: FLOW_HOME=<OpenROAD-flow-scripts> [NUM_CORES=2] tools/ctl_flow.sh
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/ctl_flow
: "${FLOW_HOME:?ctl_flow: FLOW_HOME is not set}"
for tool in make yosys openroad klayout iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "ctl_flow: $tool not found" >&2; exit 2; }
done
platform=$FLOW_HOME/platforms/ihp-sg13g2
[ -d "$platform" ] || { echo "ctl_flow: no platform ihp-sg13g2 in $FLOW_HOME" >&2; exit 2; }
: "${PDK_ROOT:?ctl_flow: PDK_ROOT is not set}"
cell_models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for f in sg13g2_stdcell.v sg13g2_udp.v; do
    [ -r "$cell_models/$f" ] || { echo "ctl_flow: no cell model $cell_models/$f" >&2; exit 2; }
done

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

# ROUTING
# route_violations: router DRC violations (larger of its count and its report) plus antenna nets
route=$(python3 - "$logs/5_2_route.json" "$rpts/5_route_drc.rpt" <<'EOF'
import json, re, sys
metrics = json.load(open(sys.argv[1]))
drc = metrics["detailedroute__route__drc_errors"]
ant = metrics["detailedroute__antenna__violating__nets"]
# a "violation type:" line for each violation
rpt = sum(1 for line in open(sys.argv[2]) if re.match(r"\s*violation type:", line))
print(int(max(drc, rpt)), int(ant))
EOF
) || { echo "ctl_flow: can't read the routing figures" >&2; exit 1; }
read -r drc antenna <<<"$route"

# TIMING AND LEAKAGE, ONE SESSION A CORNER
# slack includes recovery and removal
# drv_violations: max slew, capacitance and fanout violations at either corner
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
# pd has no input delay on purpose (a false path), so that check is left out
puts "figure checks begin"
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks -multiple_clock \\
    -no_output_delay
puts "figure checks end"
puts "figure setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "figure hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
# count the report's lines: sta::max_fanout_violation_count crashes this OpenROAD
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
m = re.search(r"^figure checks begin$(.*?)^figure checks end$", text, re.M | re.S)
if not m:
    sys.exit("ctl_flow: no timing checks in %s" % sys.argv[1])
if m.group(1).strip():
    sys.exit("ctl_flow: unclocked or unconstrained registers, loops or clock faults at %s:\n%s"
             % (corner, m.group(1).strip()))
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

# The RC rules have one nominal corner: scale them by 1.11 at slow and 0.89 at fast.
# leakage_nw is the largest of the three corners.
read -r setup_slow hold_slow drv_slow leak_slow <<<"$(sta slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" 1.11)"
read -r setup_fast hold_fast drv_fast leak_fast <<<"$(sta fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" 0.89)"
read -r _ _ _ leak_typ <<<"$(sta typ "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" 1.0)"
for v in "$setup_slow" "$hold_slow" "$setup_fast" "$hold_fast" "$leak_slow" "$leak_fast" "$leak_typ"; do
    [ -n "$v" ] || { echo "ctl_flow: a timing or leakage figure is missing" >&2; exit 1; }
done

# ACTIVITY OF THE ROUTED NETLIST
# The routed netlist runs in Icarus on the kit's cell models, with tests/ctl_power_tb.sv.
conversions=40
# The models' specify blocks give zero delays; -gspecify makes their delayed_* nets copies of the
# pins (without it they float).
iverilog -g2012 -gspecify -o "$work/ctl_power.vvp" "$res/6_final.v" \
        "$cell_models/sg13g2_stdcell.v" "$cell_models/sg13g2_udp.v" "$root/tests/ctl_power_tb.sv" \
        >"$work/ctl_power.compile.log" 2>&1 || {
    grep -v "Timing checks are not supported" "$work/ctl_power.compile.log" >&2
    echo "ctl_flow: the gate-level bench does not compile" >&2; exit 1; }
rm -f "$work/ctl_power.vcd"
vvp -n "$work/ctl_power.vvp" +seed=1 +conversions=$conversions +vcd="$work/ctl_power.vcd" \
        >"$work/ctl_power.sim.log" 2>&1 || {
    tail -20 "$work/ctl_power.sim.log" >&2; echo "ctl_flow: the gate-level run failed" >&2; exit 1; }
python3 - "$work/ctl_power.sim.log" "$conversions" <<'EOF' || exit 1
import re, sys
text = open(sys.argv[1]).read()
def figure(name):
    found = re.findall(r"^%s = (\d+)$" % name, text, re.M)
    if len(found) != 1:
        sys.exit("ctl_flow: the gate-level run printed no %s (%s)" % (name, sys.argv[1]))
    return int(found[0])
done, errors = figure("conversions"), figure("code_errors")
if done != int(sys.argv[2]):
    sys.exit("ctl_flow: the gate-level run took %d conversions, not %s" % (done, sys.argv[2]))
if errors:
    sys.exit("ctl_flow: the routed netlist gave %d wrong codes in the gate-level run" % errors)
EOF
[ -s "$work/ctl_power.vcd" ] || { echo "ctl_flow: the gate-level run left no VCD" >&2; exit 1; }

# POWER AT TYPICAL
# power_uw: total power at the typical Liberty with the gate-level activity
cat >"$work/power_typ.tcl" <<EOF
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $res/6_final.odb
read_sdc $root/flow/ctl/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $work/6_final_typ.spef
read_vcd -scope ctl_power_tb/dut $work/ctl_power.vcd
report_activity_annotation
report_power -digits 6
puts "figure cells [llength [get_cells *]]"
puts "figure instance power begin"
report_power -instances [get_cells *] -digits 6
puts "figure instance power end"
EOF
openroad -exit -no_init "$work/power_typ.tcl" >"$work/power_typ.log" 2>&1 || {
    tail -20 "$work/power_typ.log" >&2; echo "ctl_flow: the power session failed" >&2; exit 1; }
power=$(python3 - "$work/power_typ.log" <<'EOF'
import re, sys
text = open(sys.argv[1]).read()
if re.search(r"^\[ERROR", text, re.M):
    sys.exit("ctl_flow: the power session reported errors (%s)" % sys.argv[1])
num = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
def row(label):
    found = re.findall(r"^%s\s+%s\s+%s\s+%s\s+%s\s+%s%%$" % (label, num, num, num, num, num), text, re.M)
    if len(found) != 1:
        sys.exit("ctl_flow: no single %s row in the power report %s" % (label, sys.argv[1]))
    return [float(v) for v in found[0]]
vcd = re.findall(r"^vcd\s+(\d+)$", text, re.M)
unannotated = re.findall(r"^unannotated\s+(\d+)$", text, re.M)
if len(vcd) != 1 or len(unannotated) != 1 or int(vcd[0]) == 0:
    sys.exit("ctl_flow: the VCD annotated no pins (%s)" % sys.argv[1])
if int(unannotated[0]) != 0:
    sys.exit("ctl_flow: %s pins without activity from the VCD" % unannotated[0])
internal, switching, leakage, total, _ = row("Total")
clock = row("Clock")[3]
if not (total > 0 and abs(internal + switching + leakage - total) <= 1e-3 * total):
    sys.exit("ctl_flow: the power report does not add up: %g + %g + %g != %g"
             % (internal, switching, leakage, total))
for line in text.splitlines():
    if re.match(r"^(Group|\s+Power|-{20,}|Sequential|Combinational|Clock|Macro|Pad|Total|\s+\d+\.\d+%)", line):
        print("ctl_flow: " + line, file=sys.stderr)
print(total * 1e6, internal * 1e6, switching * 1e6, leakage * 1e6, clock * 1e6)
EOF
) || exit 1
read -r power_total power_internal power_switching power_leakage power_clock <<<"$power"

# POWER BY GROUP
# Cells are grouped by register or signal name, without bit index or Yosys suffix. A cell that
# synthesis left unnamed joins the nearest named cell or net in its fan-out, as "logic to" it.
python3 - "$work/power_typ.log" "$res/6_final.v" "$power_total" <<'EOF' || exit 1
import collections, re, sys
text = open(sys.argv[1]).read()
netlist = open(sys.argv[2]).read()
total = float(sys.argv[3]) * 1e-6

cells = re.findall(r"^figure cells (\d+)$", text, re.M)
block = re.search(r"^figure instance power begin$(.*?)^figure instance power end$", text, re.M | re.S)
if len(cells) != 1 or not block:
    sys.exit("ctl_flow: no power by instance in %s" % sys.argv[1])
num = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
power = {}
for line in block.group(1).splitlines():
    if not line.strip() or re.match(r"^\s*(Internal|Power|-+$)", line):
        continue
    m = re.match(r"^\s*%s\s+%s\s+%s\s+%s\s+(\S+)$" % (num, num, num, num), line)
    if not m:
        sys.exit("ctl_flow: unparsed line in the power by instance: %r" % line)
    power[m.group(5).replace("\\", "")] = float(m.group(4))
if len(power) != int(cells[0]):
    sys.exit("ctl_flow: %d instances in the power report, %s in the design" % (len(power), cells[0]))
if abs(sum(power.values()) - total) > 0.01 * total:
    sys.exit("ctl_flow: the instances sum to %g W, the total is %g W" % (sum(power.values()), total))

# connections of the routed netlist
outputs = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}
instances, drives, loads = set(), {}, collections.defaultdict(list)
for name, body in re.findall(r"^\s*sg13g2_\w+\s+(\S+)\s*\((.*?)\);", netlist, re.M | re.S):
    name = name.replace("\\", "")
    instances.add(name)
    for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body):
        net = net.replace("\\", "").strip()
        if pin in outputs:
            drives[name] = net
        elif net:
            loads[net].append(name)
missing = [name for name, watts in power.items() if watts > 0 and name not in instances]
if missing:
    sys.exit("ctl_flow: cells of the power report not in the netlist: %s" % " ".join(missing[:5]))

def unnamed(name):  # buffers that the flow inserted count as unnamed
    return re.match(r"^(_\d+_|net\d+|place\d+|hold\d+)$", name) is not None

def stem(name):
    name = re.sub(r"\$.*$", "", name)
    return re.sub(r"(\[\d+\]|_\d+$)", "", name)

def group(name):
    for pattern, label in ((r"FILLER_|TAP_", "fill and tap"), (r"place\d+$", "repair buffers"),
                           (r"hold\d+$", "hold buffers"), (r"clk(buf|load)", "clock tree")):
        if re.match(pattern, name):
            return label
    if not unnamed(name):
        return stem(name)
    level, seen = [name], {name}
    while level:
        found = []
        for cell in level:
            net = drives.get(cell)
            if net is None:
                continue
            if not unnamed(net):
                found.append(stem(net))
            found += [stem(load) for load in loads[net] if not unnamed(load)]
        if found:
            return "logic to " + sorted(collections.Counter(found).items(),
                                        key=lambda item: (-item[1], item[0]))[0][0]
        level = [load for cell in level for load in loads.get(drives.get(cell), [])
                 if unnamed(load) and load not in seen]
        seen.update(level)
    return "logic to no register"

groups = collections.Counter()
for name, watts in power.items():
    groups[group(name)] += watts
if len(groups) < 5:
    sys.exit("ctl_flow: fewer than five groups in the power by instance")
for label, watts in sorted(groups.items(), key=lambda item: -item[1])[:5]:
    print("ctl_flow: power of %s = %.3f uW" % (label, watts * 1e6), file=sys.stderr)
EOF

# MOVE-FLAG SKEW, SLOW CORNER
# mv_dac_skew_ns: worst arrival of mv less that of its dac bit (positive when mv is late)
cat >"$work/skew_slow.tcl" <<EOF
read_liberty $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_db $res/6_final.odb
read_sdc $root/flow/ctl/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $work/6_final_slow.spef
proc arrival {port rf} {
    set ends [find_timing_paths -fall_from [get_clocks clk] -\${rf}_to \$port -path_delay max]
    if {[llength \$ends] != 1} { return none }
    set points [get_property [lindex \$ends 0] points]
    return [get_property [lindex \$points end] arrival]
}
foreach port [get_ports {mv_* dac_*}] {
    foreach rf {rise fall} { puts "arrival [get_full_name \$port] \$rf [arrival \$port \$rf]" }
}
EOF
openroad -exit -no_init "$work/skew_slow.tcl" >"$work/skew_slow.log" 2>&1 || {
    tail -20 "$work/skew_slow.log" >&2; echo "ctl_flow: the skew session failed" >&2; exit 1; }
skew=$(python3 - "$work/skew_slow.log" <<'EOF'
import re, sys
text = open(sys.argv[1]).read()
arr = {}
for port, rf, value in re.findall(r"^arrival (\S+) (rise|fall) (\S+)$", text, re.M):
    arr[(port, rf)] = None if value == "none" else float(value)
worst = None
for side in "pn":
    for k in (6, 7, 8):
        mv, dac = "mv_%s[%d]" % (side, k), "dac_%s[%d]" % (side, k)
        # mv rises at the decision (dac bit rises) and at the return (dac bit falls)
        if None in (arr.get((mv, "rise")), arr.get((dac, "rise")), arr.get((dac, "fall"))):
            sys.exit("ctl_flow: no arrival at slow for %s or %s (%s)" % (mv, dac, sys.argv[1]))
        for rf in ("rise", "fall"):
            d = arr[(mv, "rise")] - arr[(dac, rf)]
            print("ctl_flow: %s rise - %s %s = %.3f ns" % (mv, dac, rf, d), file=sys.stderr)
            worst = d if worst is None else max(worst, d)
print(worst)
EOF
) || exit 1

python3 - "$drc" "$antenna" "$setup_slow" "$hold_slow" "$drv_slow" "$leak_slow" \
    "$setup_fast" "$hold_fast" "$drv_fast" "$leak_fast" "$leak_typ" \
    "$power_total" "$power_internal" "$power_switching" "$power_leakage" "$power_clock" "$skew" <<'EOF'
import sys
a = sys.argv[1:]
p_total, p_int, p_sw, p_leak, p_clk, skew = (float(v) for v in a[11:17])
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
print("power_uw = %.3f" % p_total)
print("power_internal_uw = %.3f" % p_int)
print("power_switching_uw = %.3f" % p_sw)
print("power_leakage_uw = %.3f" % p_leak)
print("power_clock_uw = %.3f" % p_clk)
print("mv_dac_skew_ns = %.3f" % skew)
EOF
