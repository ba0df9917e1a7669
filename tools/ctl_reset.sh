#!/bin/bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/ctl_reset}
mkdir -p "$work"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "ctl_reset: $tool not found" >&2; exit 2; }
done
iverilog -g2012 -Wall -o "$work/ctl_reset_tb.vvp" \
    "$root/rtl/nowsar_ctrl.sv" "$root/tests/ctl_reset_tb.sv" 2>"$work/ctl_reset.compile.log" || {
    cat "$work/ctl_reset.compile.log" >&2; echo "ctl_reset: compile failed" >&2; exit 1; }
if [ -s "$work/ctl_reset.compile.log" ]; then
    cat "$work/ctl_reset.compile.log" >&2
fi
vvp -n "$work/ctl_reset_tb.vvp" +seed=1 >"$work/ctl_reset.log" 2>&1 || {
    cat "$work/ctl_reset.log" >&2; echo "ctl_reset: simulation failed" >&2; exit 1; }
grep -q '^ctl_reset_tb done$' "$work/ctl_reset.log" || {
    cat "$work/ctl_reset.log" >&2; echo "ctl_reset: simulation did not finish" >&2; exit 1; }
for fig in unknown_outputs reset_value_errors reset_checks; do
    line=$(grep -E "^$fig = [0-9]+$" "$work/ctl_reset.log" | tail -1) || true
    [ -n "$line" ] || { echo "ctl_reset: no figure $fig in $work/ctl_reset.log" >&2; exit 1; }
    echo "$line"
done
# unknown or wrong outputs
grep -E '^(unknown output bits|not in power-down state)' "$work/ctl_reset.log" | head -20 >&2 || true
