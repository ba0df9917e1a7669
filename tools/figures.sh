# bench_figures TOOL LOG NAME...: returns 2 on a missing figure or no check made, 1 on any failure
bench_figures() {
    local tool=$1 log=$2 fig line
    shift 2
    for fig in "$@"; do
        line=$(grep -E "^$fig = [0-9]+$" "$log" | tail -1) || true
        [ -n "$line" ] || { echo "$tool: no figure $fig in $log" >&2; return 2; }
        echo "$line"
    done
    local checks failures
    checks=$(sed -n 's/^checks = \([0-9]*\)$/\1/p' "$log" | tail -1)
    failures=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log" | tail -1)
    [ "$checks" -gt 0 ] || { echo "$tool: no check was made" >&2; return 2; }
    [ "$failures" -eq 0 ] || return 1
}
