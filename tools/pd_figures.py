#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from adc_figures import FigureError, _col, crossings, read_wrdata, value_at  # noqa: E402

VDDL_MAX_MV = 50.0                     # below it the cut rail has collapsed


def figures(cols):
    t = _col(cols, "time")
    pd, trk, cal, valid = (_col(cols, n) for n in ("pd", "trk", "cal", "valid"))
    half = 0.5 * max(pd)
    if half < 0.3:
        raise FigureError("pd never rises")
    releases = crossings(t, pd, half, falling=True)
    entries = crossings(t, pd, half, falling=False)
    if len(releases) < 2 or not entries:
        raise FigureError("the record does not hold a power-down entry and a second release")
    # t_rewake_code_us: last release of pd to the next rise of valid
    t_rel = releases[-1]
    rises = [r for r in crossings(t, valid, half, falling=False) if r > t_rel]
    if not rises:
        raise FigureError("valid never rises after the last release")
    # rewake_cal_convs: calibration conversions between them, four for a fresh calibration
    samples = [s for s in crossings(t, trk, half, falling=True) if t_rel < s < rises[0]]
    ncal = sum(1 for s in samples if value_at(t, cal, s - 1e-9) > half)
    if value_at(t, valid, t_rel - 1e-9) > half:
        raise FigureError("valid is high in power-down")
    # vddl_end_mv: vddl 1 ns before the release, the end of the window of i_pd_na
    vddl_mv = value_at(t, _col(cols, "vddl"), t_rel - 1e-9) * 1e3
    if vddl_mv > VDDL_MAX_MV:
        raise FigureError(f"vddl is still at {vddl_mv:.1f} mV at the end of the power-down window "
                          f"(at most {VDDL_MAX_MV:g} mV): the cut rail has not collapsed, so the "
                          "window's current is not the steady power-down current")
    return {"t_rewake_code_us": (rises[0] - t_rel) * 1e6, "rewake_cal_convs": ncal,
            "vddl_end_mv": vddl_mv}


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        f = figures(read_wrdata(os.path.join(run_dir, "pd.txt")))
    except FigureError as e:
        print(f"pd_figures: error: {e}", file=sys.stderr)
        return 1
    for name, v in f.items():
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
