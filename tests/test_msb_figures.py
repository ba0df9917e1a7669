import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import msb_figures as mf  # noqa: E402
from adc_figures import FigureError, read_wrdata  # noqa: E402

HALVES = [f"{b}{s}{h}" for b in "876" for s in "pn" for h in "ab"]


def record(path, overlap=None, extra=None, drop=None, inner=None, leak=0.0):
    """Each half takes 1 uA for 10 ns from r2, then gives 1 uA for 10 ns to r1, one path at a time.

    overlap = (half, amps) passes amps from vref to ground through that half for 5 ns, leak passes a
    standing current through every half, and inner = (half, amps) charges the r2 path's inner node
    at the rail end only while the ground path carries amps out."""
    t = np.linspace(0, 100e-9, 2001)
    step = np.where((t > 10e-9) & (t < 60e-9), 1.2, 0.0)
    cols = {"time": t, "step": step}
    for h in HALVES:
        i2 = np.where((t >= 20e-9) & (t < 30e-9), 1e-6, 0.0)
        i1 = np.where((t >= 40e-9) & (t < 50e-9), -1e-6, 0.0)
        iv = np.full_like(t, leak)
        i0 = np.full_like(t, -leak)
        if overlap and overlap[0] == h:
            pulse = (t >= 50e-9) & (t < 55e-9)
            iv = np.where(pulse, overlap[1], 0.0)
            i0 = np.where(pulse, -overlap[1], 0.0)
        i2r = i2.copy()
        if inner and inner[0] == h:
            pulse = (t >= 56e-9) & (t < 59e-9)
            i0 = np.where(pulse, -inner[1], i0)
            i2r = np.where(pulse, inner[1], i2r)
        for name, arr, arr_r in (("v", iv, iv), ("0", i0, i0), ("1", i1, i1), ("2", i2, i2r)):
            cols[f"i_{h}_{name}r"] = arr_r
            cols[f"i_{h}_{name}h"] = arr
    if extra:
        cols.update(extra)
    if drop:
        del cols[drop]
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.9e}" for x in r) + "\n")
    return path


def test_break_before_make_passes_nothing(tmp_path):
    f = mf.figures(read_wrdata(record(tmp_path / "m.txt")))
    assert f["shoot_fc"] == pytest.approx(0.0, abs=1e-9)
    # the table: 10 fC in from r2 and 10 fC out to r1 in the step window of each C8 half
    (t0, q), = f["_table"]["8pa"]
    assert t0 == pytest.approx(10e-9, abs=1e-10)
    assert q["2"] * 1e15 == pytest.approx(10.0, rel=0.02)
    assert q["1"] * 1e15 == pytest.approx(-10.0, rel=0.02)


def test_overlap_known_answer_and_worst_in_both_orders(tmp_path):
    # 2 uA for 5 ns straight through 7nb: 10 fC; then the same half last in the list, then first
    f = mf.figures(read_wrdata(record(tmp_path / "a.txt", overlap=("7nb", 2e-6))))
    assert f["shoot_fc"] == pytest.approx(10.0, rel=0.02)
    assert f["_worst"] == "7nb"
    f = mf.figures(read_wrdata(record(tmp_path / "b.txt", overlap=("6nb", 4e-6))))
    assert f["shoot_fc"] == pytest.approx(20.0, rel=0.02) and f["_worst"] == "6nb"
    f = mf.figures(read_wrdata(record(tmp_path / "c.txt", overlap=("8pa", 1e-6))))
    assert f["shoot_fc"] == pytest.approx(5.0, rel=0.02) and f["_worst"] == "8pa"


def test_inner_node_charge_is_not_through(tmp_path):
    # 3 uA into r2's inner node (rail end only) while 3 uA leave by the ground path: 0 through
    f = mf.figures(read_wrdata(record(tmp_path / "m.txt", inner=("8na", 3e-6))))
    assert f["shoot_fc"] == pytest.approx(0.0, abs=1e-9)


def test_carried_takes_the_smaller_end_same_sign_only():
    a = np.array([2.0, -2.0, 1.0, -1.0, 3.0])
    b = np.array([1.0, -3.0, -1.0, 0.0, 3.0])
    assert list(mf.carried(a, b)) == [1.0, -2.0, 0.0, 0.0, 3.0]
    assert list(mf.carried(b, a)) == [1.0, -2.0, 0.0, 0.0, 3.0]


def test_missing_path_fails(tmp_path):
    with pytest.raises(FigureError, match="8nb lacks"):
        mf.figures(read_wrdata(record(tmp_path / "m.txt", drop="i_8nb_1h")))


def test_missing_step_fails(tmp_path):
    with pytest.raises(FigureError, match="step"):
        mf.figures(read_wrdata(record(tmp_path / "m.txt", drop="step")))


def test_no_half_fails(tmp_path):
    p = tmp_path / "m.txt"
    p.write_text("time step\n0 0\n1e-9 1.2\n2e-9 0\n")
    with pytest.raises(FigureError, match="no path current"):
        mf.figures(read_wrdata(p))


def test_garbled_and_missing_file(tmp_path):
    p = record(tmp_path / "m.txt")
    lines = p.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError):
        mf.figures(read_wrdata(p))
    assert mf.main(["msb_figures", str(tmp_path / "nowhere")]) == 1


def test_standing_leakage_counts_only_inside_the_window(tmp_path):
    # 1 nA through every half for 100 ns: the window (10 ns to 5 ns after step's fall at 60 ns)
    # holds 55 ns of it: 0.055 fC, not the record's 0.1 fC
    f = mf.figures(read_wrdata(record(tmp_path / "m.txt", leak=1e-9)))
    assert f["shoot_fc"] == pytest.approx(0.055, rel=0.03)
