#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from adc_figures import FigureError, _col, crossings, read_wrdata  # noqa: E402

# i_<bit><side><half>_<path><end>: path v, 0, 1, 2 (vref, ground, r1, r2), end r or h (rail, half)
PATHS = ("v", "0", "1", "2")
HALF = re.compile(r"^i_([876][pn][ab])_([v012])([rh])$")


def carried(rail_end, half_end):
    """What a path carries from its rail to its half: the smaller of its two end currents where
    they flow the same way, else 0."""
    same = np.sign(rail_end) == np.sign(half_end)
    return np.where(same, np.sign(rail_end) * np.minimum(np.abs(rail_end), np.abs(half_end)), 0.0)


def halves(cols):
    """{half: {path: carried current}}, every half with both ends of all four paths."""
    ends = {}
    for name in cols:
        m = HALF.match(name)
        if m:
            ends.setdefault(m.group(1), {})[m.group(2) + m.group(3)] = np.asarray(cols[name])
    if not ends:
        raise FigureError("no path current (i_<bit><side><half>_<path><end>) in the record")
    found = {}
    for half, got in ends.items():
        missing = [p + e for p in PATHS for e in "rh" if p + e not in got]
        if missing:
            raise FigureError(f"half {half} lacks the current(s) {', '.join(missing)}")
        for name, arr in got.items():
            if not np.all(np.isfinite(arr)):
                raise FigureError(f"i_{half}_{name}: not a finite number in the record")
        found[half] = {p: carried(got[p + "r"], got[p + "h"]) for p in PATHS}
    return found


def shoot_through(t, paths, windows):
    """Largest charge (C) passed straight through a half in one window: the integral of the smaller
    of what its paths carry in and what they carry out."""
    cur = np.vstack([paths[p] for p in PATHS])
    through = np.minimum(np.clip(cur, 0, None).sum(axis=0), np.clip(-cur, 0, None).sum(axis=0))
    return max(windowed(t, through, t0, t1) for t0, t1 in windows)


def windowed(t, y, t0, t1):
    """Integral of y over [t0, t1] (trapezoids on the record's own points inside it)."""
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(y[m], t[m])) if m.sum() > 1 else 0.0


def window_charges(t, paths, windows):
    """[(t0, {path: charge in C})] for each window (t0, t1)."""
    return [(t0, {p: windowed(t, paths[p], t0, t1) for p in PATHS}) for t0, t1 in windows]


def figures(cols):
    t = np.asarray(_col(cols, "time"))
    step = np.asarray(_col(cols, "step"))
    hs = halves(cols)
    for name, arr in (("time", t), ("step", step)):
        if not np.all(np.isfinite(arr)):
            raise FigureError(f"{name}: not a finite number in the record")
    half_level = 0.5 * float(step.max())
    rises = crossings(list(t), list(step), half_level, falling=False)
    falls = crossings(list(t), list(step), half_level, falling=True)
    if step.max() < 0.3 or not rises:
        raise FigureError("step never rises: no step window in the record")
    # A window runs to 5 ns after the fall of step, so the standing leakage of a half at rest
    # adds under 1 fC however long the record.
    windows = []
    for r in rises:
        after = [f for f in falls if f > r]
        windows.append((r, min(after[0] + 5e-9, float(t[-1])) if after else float(t[-1])))
    # shoot_fc: largest charge passed straight through one half, rail to rail, in one window
    shoot = {h: shoot_through(t, p, windows) for h, p in hs.items()}
    worst = max(shoot, key=lambda h: shoot[h])
    table = {h: window_charges(t, hs[h], windows) for h in sorted(hs) if h.startswith("8")}
    return {"shoot_fc": shoot[worst] * 1e15, "_worst": worst, "_table": table}


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        f = figures(read_wrdata(os.path.join(run_dir, "msbstep.txt")))
    except FigureError as e:
        print(f"msb_figures: error: {e}", file=sys.stderr)
        return 1
    print("charge through each path of the C8 halves per step window, fC (vref, 0, r1, r2):")
    for half, rows in f["_table"].items():
        for t0, q in rows:
            vals = "  ".join(f"{q[p] * 1e15:9.2f}" for p in PATHS)
            print(f"  {half}  window at {t0 * 1e9:8.1f} ns: {vals}")
    print(f"worst half {f['_worst']}")
    print(f"shoot_fc = {f['shoot_fc']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
