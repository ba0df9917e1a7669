#!/bin/bash
# usage: tools/ctl_tb.sh [rtl file] [case file] [seed]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/tools/figures.sh"
rtl=${1:-$root/rtl/nowsar_ctrl.sv}
cases=${2:-$root/tests/cases/ctl_offset.txt}
seed=${3:-1}
work=${SIGNOFF_DIR:-$root/build/ctl_tb}
mkdir -p "$work"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "ctl_tb: $tool not found" >&2; exit 2; }
done
[ -r "$cases" ] || { echo "ctl_tb: can't read $cases" >&2; exit 2; }
iverilog -g2012 -Wall -o "$work/ctl_tb.vvp" "$rtl" "$root/tests/ctl_tb.sv" || {
    echo "ctl_tb: compile failed" >&2; exit 1; }
vvp -n "$work/ctl_tb.vvp" +cases="$cases" +seed="$seed" >"$work/ctl_tb.log" 2>&1 || {
    cat "$work/ctl_tb.log" >&2; echo "ctl_tb: simulation failed" >&2; exit 1; }
grep -E '^FAIL' "$work/ctl_tb.log" | head -20 || true
bench_figures ctl_tb "$work/ctl_tb.log" cases checks failures
