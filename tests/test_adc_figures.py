import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import adc_figures as af  # noqa: E402

T = 153.8e-9
VDD = 1.2


def synth(codes, raws, cal_flags, vins, t_rel=1e-6, valid_from=None, path=None, cmp_pd=0.0):
    """Conversion n samples vins[n] at trk's fall, and its code and raw word show 10 cycles later.

    cmp sits at cmp_pd until a cycle after the release, then at VDD / 2."""
    names = ["time", "vin", "pd", "trk", "cal", "valid", "cmp"] + [f"c{i}" for i in range(9, -1, -1)] + \
            [f"r{i}" for i in range(9, -1, -1)]
    rows = []
    t0 = t_rel + 5 * T
    samples = [t0 + n * 13 * T for n in range(len(codes) + 1)]
    if valid_from is None:
        valid_from = cal_flags.count(True)
    step = T / 4
    t = 0.0
    end = samples[-1] + 2 * T
    while t <= end:
        pd = VDD if t < t_rel else 0.0
        n = max([i for i, s in enumerate(samples) if s <= t], default=-1)
        # trk high for the three cycles before each sampling instant
        trk = VDD if any(s - 3 * T <= t < s for s in samples) else 0.0
        cal = VDD if any(s - T <= t < s and i < len(cal_flags) and cal_flags[i]
                         for i, s in enumerate(samples)) else 0.0
        # the result of conversion m shows from its sampling instant + 10 T
        m = max([i for i, s in enumerate(samples[:-1]) if s + 10 * T <= t], default=-1)
        code = codes[m] if m >= 0 else 0
        raw = raws[m] if m >= 0 else 0
        valid = VDD if m >= valid_from else 0.0
        # the bench moves its input five cycles after each sampling instant
        j = sum(1 for s in samples if s + 5 * T <= t)
        vin = vins[min(j, len(vins) - 1)]
        bits_c = [VDD if (code >> i) & 1 else 0.0 for i in range(9, -1, -1)]
        bits_r = [VDD if (raw >> i) & 1 else 0.0 for i in range(9, -1, -1)]
        cmp = cmp_pd if t < t_rel + T else VDD / 2
        rows.append([t, vin, pd, trk, cal, valid, cmp] + bits_c + bits_r)
        t += step
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows) + "\n"
    with open(path, "w") as f:
        f.write(text)
    return samples


def centre(k):
    return (k - 511.5) * af.LSB


def good_run(tmp_path, residual=0, errors=None, raws=(510, 511, 511, 512), cmp_pd=0.0):
    errors = errors or [0] * 8
    codes = list(raws) + [512 + residual] + [k + e for k, e in zip(af.DC_CODES, errors)]
    vins = [0.3] * 4 + [centre(512)] + [centre(k) for k in af.DC_CODES]
    p = tmp_path / "adc.txt"
    synth(codes, list(raws) + codes[4:], [True] * 4 + [False] * 9, vins, path=p, cmp_pd=cmp_pd)
    return p


def test_known_answer(tmp_path):
    p = good_run(tmp_path, residual=1, errors=[0, 0, -2, 0, 1, 0, 0, 0])
    f = af.figures(af.read_wrdata(p))
    assert f["residual_offset_lsb"] == 1
    assert f["code_error_lsb"] == 2
    assert f["raw_offset_lsb"] == pytest.approx((510 + 511 + 511 + 512) / 4 - 511.5)
    # valid rises 10 cycles after the fifth sampling instant, which is 5 + 4*13 cycles after release
    assert f["t_first_code_us"] == pytest.approx((5 + 4 * 13 + 10) * T * 1e6, abs=T * 1e6 / 3)


def test_worst_error_either_order(tmp_path):
    a = af.figures(af.read_wrdata(good_run(tmp_path, errors=[3, 0, 0, 0, 0, 0, 0, -1])))
    b = af.figures(af.read_wrdata(good_run(tmp_path, errors=[1, 0, 0, 0, 0, 0, 0, -3])))
    assert a["code_error_lsb"] == 3 and b["code_error_lsb"] == 3


def test_negative_residual_sign(tmp_path):
    f = af.figures(af.read_wrdata(good_run(tmp_path, residual=-1)))
    assert f["residual_offset_lsb"] == -1


def test_raw_offset_sign(tmp_path):
    f = af.figures(af.read_wrdata(good_run(tmp_path, raws=(520, 520, 521, 521))))
    assert f["raw_offset_lsb"] == pytest.approx(9.0)


def test_missing_file(tmp_path):
    with pytest.raises(af.FigureError):
        af.read_wrdata(tmp_path / "nothing.txt")


def test_garbled_row(tmp_path):
    p = good_run(tmp_path)
    lines = p.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(af.FigureError):
        af.read_wrdata(p)


def test_missing_vector(tmp_path):
    p = good_run(tmp_path)
    lines = p.read_text().splitlines()
    lines = [" ".join(l.split()[:-1]) for l in lines]  # drop r0
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(af.FigureError):
        af.figures(af.read_wrdata(p))


def test_wrong_input_schedule_fails(tmp_path):
    codes = [511] * 4 + [512] + list(af.DC_CODES)
    vins = [0.3] * 4 + [centre(512) + 0.3 * af.LSB] + [centre(k) for k in af.DC_CODES]
    p = tmp_path / "adc.txt"
    synth(codes, codes, [True] * 4 + [False] * 9, vins, path=p)
    with pytest.raises(af.FigureError):
        af.figures(af.read_wrdata(p))


def test_three_calibrations_fail(tmp_path):
    codes = [511] * 3 + [512] + list(af.DC_CODES)
    vins = [0.3] * 3 + [centre(512)] + [centre(k) for k in af.DC_CODES]
    p = tmp_path / "adc.txt"
    synth(codes, codes, [True] * 3 + [False] * 9, vins, path=p)
    with pytest.raises(af.FigureError):
        af.figures(af.read_wrdata(p))


def test_main_exit_code(tmp_path, capsys):
    assert af.main(["x", str(tmp_path)]) == 1
    good_run(tmp_path)
    assert af.main(["x", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "code_error_lsb = 0" in out


def test_cmp_rail_known_answers(tmp_path):
    # distance from the nearer rail before the release: 0 V, near the top, mid-rail (both sides)
    for v, want in ((0.0, 0.0), (1.19, 10.0), (0.58, 580.0), (0.62, 580.0), (0.03, 30.0)):
        f = af.figures(af.read_wrdata(good_run(tmp_path, cmp_pd=v)))
        assert f["cmp_pd_mv"] == pytest.approx(want, abs=1e-6)


def test_cmp_missing_fails(tmp_path):
    p = good_run(tmp_path)
    lines = p.read_text().splitlines()
    cut = [" ".join(w for i, w in enumerate(line.split()) if i != 6) for line in lines]
    p.write_text("\n".join(cut) + "\n")
    with pytest.raises(af.FigureError, match="cmp"):
        af.figures(af.read_wrdata(p))
