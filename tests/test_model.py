import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import nowsar_model as model  # noqa: E402

CENTRES = (np.arange(1024) - 511.5) * model.LSB


# IDEAL CONVERTER
def test_ideal_codes_every_centre():
    codes, offset = model.dc_codes(model.ideal(), CENTRES)
    assert offset == 0
    assert np.array_equal(codes, np.arange(1024))


def test_ideal_edges():
    converter = model.Converter(model.ideal())
    below = converter.convert((np.arange(1, 1024) - 512 - 0.01) * model.LSB)
    above = converter.convert((np.arange(1, 1024) - 512 + 0.01) * model.LSB)
    assert np.array_equal(below, np.arange(0, 1023))
    assert np.array_equal(above, np.arange(1, 1024))


def test_ideal_sndr_full_scale():
    codes, _ = model.sine_codes(model.ideal(), amplitude_dbfs=0.0)
    assert model.sndr_db(codes, 2039) == pytest.approx(61.96, abs=0.05)


def test_sndr_falls_with_noise():
    quiet, _ = model.sine_codes(model.ideal(), amplitude_dbfs=-0.5)
    noisy, _ = model.sine_codes(model.ideal(vn=2 * model.LSB), amplitude_dbfs=-0.5)
    # 2 LSB rms at the comparator against 0.289 LSB of quantization: 17.0 dB lower were the code
    # noise 2 LSB, but a wrong decision leaves only its own residue, so the model gives 14.9; 1 LSB
    # gives 10.0 and 4 LSB 20.4
    drop = model.sndr_db(quiet, 2039) - model.sndr_db(noisy, 2039)
    assert 13.5 < drop < 16.5


def test_sndr_needs_coherent_sine():
    with pytest.raises(model.ModelError):
        model.sine_codes(model.ideal(), cycles=2048)


# WEIGHTS
def test_one_lsb_error_at_midscale():
    p = model.ideal()
    cu = p.p.groups["0"]
    for side in (p.p, p.n):
        side.groups["8a"] += cu / 2
        side.groups["8b"] += cu / 2
    dnl, inl = model.dnl_inl(model.transitions(p))
    # dnl[i] is code i + 1: codes 511 and 512 each one LSB wide too much
    assert dnl[510] == pytest.approx(1.0, abs=0.1)
    assert dnl[511] == pytest.approx(1.0, abs=0.1)
    others = np.delete(np.abs(dnl), [510, 511])
    assert others.max() < 0.1


def test_ideal_dnl_zero():
    dnl, inl = model.dnl_inl(model.transitions(model.ideal()))
    assert np.abs(dnl).max() < 0.07
    assert np.abs(inl).max() < 0.07


def test_gain_from_parasitic():
    # 20 fF more on each top plate than the dummy allows: sampled on more than 512 C0, codes spread
    p = model.ideal()
    p.p.parasitic += 20e-15
    p.n.parasitic += 20e-15
    codes, _ = model.dc_codes(p, (np.array([64, 960]) - 511.5) * model.LSB)
    assert codes[0] < 64 and codes[1] > 960


def test_mismatch_draw_fixed_seed():
    p = replace(model.ideal(), unit_sigma=0.01)
    a = model.with_mismatch(p, 3)
    b = model.with_mismatch(p, 3)
    c = model.with_mismatch(p, 4)
    assert a.p.groups == b.p.groups
    assert a.p.groups != c.p.groups


# OFFSET ARITHMETIC
def cases():
    rows = []
    for line in (ROOT / "tests" / "cases" / "ctl_offset.txt").read_text().splitlines():
        line = line.split("#")[0].split()
        if line:
            rows.append((list(map(int, line[:4])), int(line[4])))
    return rows


@pytest.mark.parametrize("codes,expected", cases())
def test_offset_as_controller(codes, expected):
    assert model.offset_from(codes) == expected


def test_offset_rejects_bad_codes():
    with pytest.raises(model.ModelError):
        model.offset_from([512, 512, 512])
    with pytest.raises(model.ModelError):
        model.offset_from([512, 512, 512, 1024])
    with pytest.raises(model.ModelError):
        model.offset_from([512, 512, 512, 511.5])


def test_calibration_removes_offset():
    vos = 7.3 * model.LSB
    codes, offset = model.dc_codes(model.ideal(vos=vos), CENTRES[64:960:128])
    assert offset == -7
    assert np.abs(codes - np.arange(64, 960, 128)).max() <= 1


def test_offset_beyond_range_saturates():
    # the top plates carry the input at 512/520 of its size: 40 LSB at the input
    codes, offset = model.dc_codes(model.ideal(vos=40 * 512 / 520 * model.LSB), CENTRES[[512]])
    assert offset == -31
    assert codes[0] == 512 - 9


def test_clamp_both_ends():
    assert list(model.calibrated([0, 5, 1023, 1000], -31)) == [31, 36, 1023, 1023]
    assert list(model.calibrated([0, 20, 1023], 31)) == [0, 0, 992]


# TRACKING
def test_tracking_lag_first_order():
    p = replace(model.ideal(), rs=1e3, ron_v=(0.0, 1.2), ron_ohm=(0.0, 0.0))
    side = p.p
    slope = 1e6                                          # V/s
    v = model.track(p, side, lambda t: 0.6 + slope * t, model.T_TRACK, np.array([0.6]))
    tau = 1e3 * side.tracking
    assert v[0] == pytest.approx(0.6 - slope * tau, rel=0.02, abs=1e-6)


def test_tracking_settles_dc():
    p = replace(model.ideal(), rs=1e3, ron_v=(0.1, 1.1), ron_ohm=(150.0, 250.0))
    v = model.track(p, p.p, lambda t: np.full(3, 0.8), model.T_TRACK, np.array([0.1, 0.6, 1.1]))
    assert np.allclose(v, 0.8, atol=1e-9)


# BAD PARAMETERS
def test_params_reject_missing_group():
    p = model.ideal()
    del p.p.groups["5"]
    with pytest.raises(model.ModelError):
        p.check()


def test_params_reject_nan():
    p = model.ideal()
    p.n.groups["0"] = float("nan")
    with pytest.raises(model.ModelError):
        p.check()
    with pytest.raises(model.ModelError):
        replace(model.ideal(), vn=-1e-3).check()


def test_need_missing_figure():
    with pytest.raises(blocks.BlockError):
        blocks.need({"a": 1.0}, ["a", "b"], "deck")
    with pytest.raises(blocks.BlockError):
        blocks.need({"a": float("nan")}, ["a"], "deck")


def test_units_garbled(tmp_path):
    path = tmp_path / "units.txt"
    path.write_text("frequency i(vn)\n1e6 0 x\n")
    with pytest.raises(blocks.BlockError):
        blocks.parse_units(path)
    with pytest.raises(blocks.BlockError):
        blocks.parse_units(tmp_path / "missing.txt")


def test_units_parsed(tmp_path):
    row = [1e6] + [v for k in range(blocks.UNIT_DRAWS + 1) for v in (0.0, -(1 + k) * 1e-9)]
    path = tmp_path / "units.txt"
    path.write_text("names\n" + " ".join(map(str, row)) + "\n")
    got = blocks.parse_units(path)
    assert got[0] == pytest.approx(1e-9) and got[-1] == pytest.approx((blocks.UNIT_DRAWS + 1) * 1e-9)


def test_environment_outside_signoff(monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    with pytest.raises(blocks.BlockError):
        blocks.environment()


def test_figure_lines():
    assert blocks.FIGURE.match("vos_mv = -1.25e-1").groups() == ("vos_mv", "-1.25e-1")
    assert blocks.FIGURE.match("cpar_ff             =  2.31e+01").group(2) == "2.31e+01"
    assert blocks.FIGURE.match("vos_mv = nan") is None


def test_inline_writes_out_includes():
    text = blocks.inline(".include $ROOT/bench/ctrl_cosim.inc\nx1 a b $ROOT")
    assert "$ROOT" not in text and "d_cosim" in text
    assert str(blocks.ROOT / "build" / "rtl" / "nowsar_ctrl_cosim.vvp") in text
    with pytest.raises(blocks.BlockError):
        blocks.inline(".include $ROOT/bench/no_such.inc")


def test_failed_lines():
    for line in ("Error: incomplete or empty netlist",
                 "/x/build/rtl/nowsar_ctrl_cosim.vvp: Unable to open input file.",
                 "Instance: a.xctl.actl   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.",
                 "doAnalyses: TRAN:  Timestep too small"):
        assert blocks.FAILED.match(line), line
    assert not blocks.FAILED.match("Warning: redefinition of .subckt inv, ignored")
