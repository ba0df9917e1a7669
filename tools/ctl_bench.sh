#!/bin/bash
# ctl_bench: the controller's cocotb bench in Icarus, with the Python model as the converter's analog
# part (tests/ctl_bench). Prints the first failures, "checks = N" and "failures = N"; exits 1 when any
# check failed, and non-zero when a tool is missing, the compile or the run fails, or a figure is not
# printed. Works in $SIGNOFF_DIR if set, else build/ctl_bench.
#   tools/ctl_bench.sh [RTL file, default rtl/nowsar_ctrl.sv] [seed, default 1]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${1:-$root/rtl/nowsar_ctrl.sv}
seed=${2:-1}
work=${SIGNOFF_DIR:-$root/build/ctl_bench}
mkdir -p "$work"
export TMPDIR=/tmp
for tool in iverilog vvp python3; do
    command -v "$tool" >/dev/null || { echo "ctl_bench: $tool not found" >&2; exit 2; }
done
python3 -c "import cocotb, cocotb_tools.runner" 2>/dev/null || {
    echo "ctl_bench: cocotb is not installed (python3 -m pip install -r requirements.txt)" >&2; exit 2; }
[ -r "$rtl" ] || { echo "ctl_bench: can't read $rtl" >&2; exit 2; }
status=0
python3 "$root/tests/ctl_bench/run.py" --rtl "$rtl" --work "$work" --seed "$seed" \
    >"$work/ctl_bench.out" || status=$?
grep -v -E '^(checks|failures) = ' "$work/ctl_bench.out" || true
[ "$status" -eq 0 ] || { echo "ctl_bench: the bench did not run to its end" >&2; exit "$status"; }
for fig in checks failures; do
    line=$(grep -E "^$fig = [0-9]+$" "$work/ctl_bench.out" | tail -1) || true
    [ -n "$line" ] || { echo "ctl_bench: no figure $fig" >&2; exit 1; }
    echo "$line"
done
checks=$(sed -n 's/^checks = \([0-9]*\)$/\1/p' "$work/ctl_bench.out" | tail -1)
failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$work/ctl_bench.out" | tail -1)
[ "$checks" -gt 0 ] || { echo "ctl_bench: no check was made" >&2; exit 1; }
[ "$failures" -eq 0 ] || exit 1
