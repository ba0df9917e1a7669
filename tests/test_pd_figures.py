import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pd_figures as pf  # noqa: E402
from adc_figures import FigureError  # noqa: E402

T = 153.8e-9


def record(path, t_rel2, ncal, valid_in_pd=False, vddl_pd=0.0):
    """pd high to 1 us, low to 3 us, high to t_rel2, then ncal calibrations and valid 10 T after.

    vddl is vddl_pd while pd is high and for T/4 after each release, else 1.2 V."""
    samples = [t_rel2 + 5 * T + n * 13 * T for n in range(ncal + 2)]
    t_valid = samples[ncal] + 10 * T
    rows, t = [], 0.0
    while t < samples[-1] + T:
        pd = 1.2 if t < 1e-6 or 3e-6 <= t < t_rel2 else 0.0
        trk = 1.2 if any(s - 3 * T <= t < s for s in samples) else 0.0
        cal = 1.2 if any(s - T <= t < s for s in samples[:ncal]) else 0.0
        valid = 1.2 if t >= t_valid or (valid_in_pd and 3e-6 <= t < t_rel2) else 0.0
        waking = 1e-6 <= t < 1e-6 + T / 4 or t_rel2 <= t < t_rel2 + T / 4
        vddl = vddl_pd if pd > 0.6 or waking else 1.2
        rows.append((t, pd, trk, cal, valid, vddl))
        t += T / 8
    with open(path, "w") as f:
        f.write("time pd trk cal valid vddl\n")
        f.writelines(" ".join(f"{x:.9e}" for x in r) + "\n" for r in rows)
    return t_valid - t_rel2


def test_known_answer(tmp_path):
    p = tmp_path / "pd.txt"
    want = record(p, 6e-6, 4)
    f = pf.figures(pf.read_wrdata(p))
    assert f["rewake_cal_convs"] == 4
    assert f["t_rewake_code_us"] == pytest.approx(want * 1e6, abs=0.05)
    assert f["vddl_end_mv"] == pytest.approx(0.0, abs=1e-9)


def test_rail_not_collapsed_fails(tmp_path):
    p = tmp_path / "pd.txt"
    record(p, 6e-6, 4, vddl_pd=0.3)
    with pytest.raises(FigureError, match="vddl"):
        pf.figures(pf.read_wrdata(p))
    record(p, 6e-6, 4, vddl_pd=0.04)
    assert pf.figures(pf.read_wrdata(p))["vddl_end_mv"] == pytest.approx(40.0, abs=1e-6)


def test_stale_wake_counts_no_calibration(tmp_path):
    p = tmp_path / "pd.txt"
    record(p, 6e-6, 0)
    assert pf.figures(pf.read_wrdata(p))["rewake_cal_convs"] == 0


def test_valid_in_power_down_fails(tmp_path):
    p = tmp_path / "pd.txt"
    record(p, 6e-6, 4, valid_in_pd=True)
    with pytest.raises(FigureError):
        pf.figures(pf.read_wrdata(p))


def test_missing_and_garbled(tmp_path):
    with pytest.raises(FigureError):
        pf.read_wrdata(tmp_path / "pd.txt")
    p = tmp_path / "pd.txt"
    p.write_text("time pd trk cal valid\n0 1 0 0\n")
    with pytest.raises(FigureError):
        pf.read_wrdata(p)
    assert pf.main(["x", str(tmp_path)]) == 1
