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


# CALIBRATED RANGE
# The offset is subtracted after the DAC's range, so the side of the offset loses codes: the
# calibrated output covers max(0, -offset) to 1023 - max(0, offset), and the clamp holds it there.
@pytest.mark.parametrize("raw_offset", [31, -31])
def test_calibrated_range_with_offset(raw_offset):
    # a quarter LSB past the whole number, so the four calibration codes give it exactly
    vos = -(raw_offset + np.sign(raw_offset) * 0.25) * 512 / 520 * model.LSB
    converter, offset = model.calibrated_converter(model.ideal(vos=vos))
    assert offset == raw_offset
    low, high = max(0, -offset), 1023 - max(0, offset)
    codes = model.calibrated(converter.convert(CENTRES), offset)
    assert np.array_equal(np.unique(codes), np.arange(low, high + 1))
    ends = model.calibrated(converter.convert(CENTRES[[0, 1023]]), offset)
    assert list(ends) == [low, high]
    beyond = model.calibrated(converter.convert([-1.2, -1.05, 1.05, 1.2]), offset)
    assert list(beyond) == [low, low, high, high]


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


# STEP-WISE CHARGING
def stepping(phases=(20e-9, 20e-9), ohm=1e3):
    """The ideal converter with linear paths of ohm, reservoirs of 5 pF at vref/3 and 2vref/3."""
    p = replace(model.ideal(), rs=1e3)
    grid = np.linspace(0.0, 1.0, 11)
    table = ((grid[:, None] - grid[None, :]) / ohm).tolist()
    halves = [g for g in model.GROUPS if g[0] in "876"]
    bottoms = {h: {"rest": 0.1e-12, **{o: 0.0 for o in halves if o != h}} for h in halves}
    p.reservoirs = model.Reservoirs(
        v1=1 / 3, v2=2 / 3, c1=5e-12, c2=5e-12, driven=((1e-12, 1e3), (2e-12, 1e3)),
        bottoms=bottoms, grid=grid.tolist(), paths={f"{h}{r}": table for h in halves for r in (1, 2)},
        phases=phases)
    return p


def test_one_settled_step_shares_charge():
    p = stepping()
    levels = {"r1": 1 / 3, "r2": 2 / 3, "topp": 0.6, "topn": 0.6, ("p", "8a"): 1.0, ("n", "8b"): 0.0}
    half = p.p.groups["8a"] * (1 - p.p.groups["8a"] / p.p.total) + 0.1e-12
    model.step_sequence(p, levels, [("p", "8a", -1), ("n", "8b", 1)])
    # phase 1: 8a from vref onto r2 and 8b from 0 onto r1, then phase 2 the other way
    r2 = (5e-12 * 2 / 3 + half * 1.0) / (5e-12 + half)
    r1 = 5e-12 * (1 / 3) / (5e-12 + half)
    a, b = r2, r1
    r1, a = [(5e-12 * r1 + half * a) / (5e-12 + half)] * 2
    r2, b = [(5e-12 * r2 + half * b) / (5e-12 + half)] * 2
    assert levels["r1"] == pytest.approx(r1, abs=1e-5)
    assert levels["r2"] == pytest.approx(r2, abs=1e-5)


def test_short_phases_leave_the_steps_unsettled():
    settled = model.msb_energy(stepping(), [0b101 << 7])[2][-1]
    cut = model.msb_energy(stepping(phases=(1e-9, 1e-9)), [0b101 << 7])[2][-1]
    assert np.abs(cut - settled).max() > 5e-3


def test_stepping_needs_its_parameters():
    p = stepping()
    p.reservoirs.paths = {}
    with pytest.raises(model.ModelError):
        model.msb_energy(p, [0])


def test_segments_behind_drivers():
    # Cg 2 pF, Cv 3 pF through 2 kohm, read at 10 kHz and 10 MHz
    cg, cv, r, f = 2e-12, 3e-12, 2e3, 10e6
    fig = {"f_high_hz": f}
    for name, (g_, v_, o_) in (("r1", (cg, cv, r)), ("r2", (cv, cg, 3 * r))):
        for label, freq in (("low", 1e4), ("high", f)):
            w = 2 * np.pi * freq
            y = 1j * w * g_ + 1j * w * v_ / (1 + 1j * w * o_ * v_)
            fig[f"c_{name}_{label}_ff"] = y.imag / w * 1e15
            if label == "high":
                fig[f"g_{name}_high_us"] = y.real * 1e6
    (c1, r1), (c2, r2) = blocks.segments(fig)
    assert c1 == pytest.approx(cv, rel=1e-3) and r1 == pytest.approx(r, rel=1e-3)
    assert c2 == pytest.approx(cg, rel=1e-3) and r2 == pytest.approx(3 * r, rel=1e-3)
    fig["g_r1_high_us"] = 0.0
    with pytest.raises(blocks.BlockError):
        blocks.segments(fig)


def test_phase_times_in_either_order():
    t = np.arange(0, 400e-9, 0.1e-9)
    step = ((t > 10e-9) & (t < 60e-9)) | ((t > 200e-9) & (t < 250e-9))
    # after the first step ga2 then ga1 (7 then 9 ns); after the second ga1 then ga2 (7 then 9 ns)
    ga2 = ((t > 12e-9) & (t < 19e-9)) | ((t > 209e-9) & (t < 218e-9))
    ga1 = ((t > 19.5e-9) & (t < 28.5e-9)) | ((t > 202e-9) & (t < 209e-9))
    starts = blocks.rising_edges(t, step.astype(float))
    first, second = blocks.phase_times(t, starts, ga1 * 1.2, ga2 * 1.2)
    assert first == pytest.approx(7e-9, abs=0.2e-9) and second == pytest.approx(9e-9, abs=0.2e-9)
    with pytest.raises(blocks.BlockError):
        blocks.phase_times(t, starts, ga1 * 1.2, np.zeros_like(t))


def test_paths_parsed_bottom_inner():
    count = int(round(1.0 / blocks.PATH_STEP)) + 1
    grid = np.arange(count) * blocks.PATH_STEP
    bottom, reservoir = np.meshgrid(grid, grid)      # bottom runs fastest
    cols = {"v(bs)": bottom.ravel(), "v(rs)": reservoir.ravel()}
    for phase in (1, 2):
        for bit in blocks.PAIR_K:
            for half in "ab":
                cols[f"i(vm{half}{phase}{bit})"] = (bottom - 2 * reservoir).ravel()
    _, paths = blocks.parse_paths(cols, 1.0)
    table = np.array(paths["8a1"])
    assert table[count - 1, 0] == pytest.approx(1.0) and table[0, count - 1] == pytest.approx(-2.0)
    del cols["i(vmb26)"]
    with pytest.raises(blocks.BlockError):
        blocks.parse_paths(cols, 1.0)
    with pytest.raises(blocks.BlockError):
        blocks.parse_paths({"v(bs)": grid, "v(rs)": grid}, 1.0)


def test_deck_inputs():
    assert blocks.deck_inputs("x\nvinps inps 0 0.75\nvinns inns 0 0.45\n") == (0.75, 0.45)
    with pytest.raises(blocks.BlockError):
        blocks.deck_inputs("vinps inps 0 0.75\n")
