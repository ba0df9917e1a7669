#!/bin/bash
# usage: tools/ctl_bench.sh [--report] [rtl file] [seed]
# --report: exit 0 once the figures are printed, since signoff judges them
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/tools/figures.sh"
report=0
if [ "${1:-}" = "--report" ]; then report=1; shift; fi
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
status=0
bench_figures ctl_bench "$work/ctl_bench.out" checks failures || status=$?
[ "$status" -eq 1 ] && [ "$report" -eq 1 ] && status=0
exit "$status"
