import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "gmid"))
import gmid  # noqa: E402


def square_law(vt=0.4, k=1e-4, lam=0.1, cgg=1e-15, vgs=None):
    """Raw columns of an ideal square-law device: ids = k vov^2, gm = 2 k vov, gds = lam ids."""
    vgs = vgs or [0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
    vov = [v - vt for v in vgs]
    ids = [k * x * x for x in vov]
    return {
        "vgs": list(vgs),
        "ids": ids,
        "gm": [2 * k * x for x in vov],
        "gds": [lam * i for i in ids],
        "cgg": [cgg] * len(vgs),
        "cgsol": [0.25 * cgg] * len(vgs),
        "cgdol": [0.5 * cgg] * len(vgs),
        "vth": [vt] * len(vgs),
    }


def wrdata_text(cols):
    names = ["v-sweep"] + list(gmid.RAW_COLUMNS)
    lines = [" ".join(names)]
    for i in range(len(cols["vgs"])):
        lines.append(" ".join(f"{x:.8e}" for x in
                              [cols["vgs"][i]] + [cols[c][i] for c in gmid.RAW_COLUMNS]))
    return "\n".join(lines) + "\n"


def test_square_law_known_answer():
    rows = gmid.compute_table(square_law(), w_um=2.0)
    assert len(rows) == 6
    r = rows[1]                                # vgs 0.6, vov 0.2
    assert r["gm_id_per_v"] == pytest.approx(2 / 0.2)          # 2/vov: 10 1/V
    assert r["id_w_a_per_um"] == pytest.approx(1e-4 * 0.04 / 2.0)
    assert r["gm_gds"] == pytest.approx(2 / (0.1 * 0.2))       # gm/(lam ids) = 2/(lam vov)
    # Cgg adds both overlaps: 1.75 fF; ft = gm / (2 pi Cgg)
    assert r["cgg_f"] == pytest.approx(1.75e-15)
    assert r["ft_hz"] == pytest.approx(2 * 1e-4 * 0.2 / (2 * math.pi * 1.75e-15))


def test_gm_id_falls_with_overdrive():
    rows = gmid.compute_table(square_law(), w_um=1.0)
    g = [r["gm_id_per_v"] for r in rows]
    assert all(a > b for a, b in zip(g, g[1:]))


def test_off_points_dropped_and_all_off_raises():
    cols = square_law(vgs=[0.3, 0.4, 0.6])     # 0.3 V: negative ids of the formula; 0.4: zero
    cols["ids"][0] = -1e-12
    rows = gmid.compute_table(cols, w_um=1.0)
    assert [r["vgs_v"] for r in rows] == [0.6]
    cols = square_law(vgs=[0.4])
    with pytest.raises(gmid.GmidError):
        gmid.compute_table(cols, w_um=1.0)


def test_unequal_column_lengths_raise():
    cols = square_law()
    cols["gm"] = cols["gm"][:-1]
    with pytest.raises(gmid.GmidError):
        gmid.compute_table(cols, w_um=1.0)


def test_parse_round_trip():
    cols = square_law()
    parsed = gmid.parse_wrdata(wrdata_text(cols))
    for c in gmid.RAW_COLUMNS:
        assert parsed[c] == pytest.approx(cols[c])


@pytest.mark.parametrize("text", [
    "",                                                         # missing output
    "\n\n",
    "v-sweep vgs ids gm\n0 0 1 2\n0.1 0.1 1 2\n",               # columns missing
])
def test_parse_empty_or_short_header_raises(text):
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(text)


def test_parse_garbled_rows_raise():
    good = wrdata_text(square_law()).splitlines()
    short = "\n".join(good[:3] + [" ".join(good[3].split()[:-1])] + good[4:])
    nonnum = "\n".join(good[:3] + [good[3].replace("e-", "x-", 1)] + good[4:])
    nan = "\n".join(good[:3] + [" ".join(good[3].split()[:-1] + ["nan"])] + good[4:])
    for text in (short, nonnum, nan):
        with pytest.raises(gmid.GmidError):
            gmid.parse_wrdata(text)
    with pytest.raises(gmid.GmidError):                          # a single point is no sweep
        gmid.parse_wrdata("\n".join(good[:2]))


def test_lookup_known_answer():
    rows = gmid.compute_table(square_law(), w_um=1.0)
    r = gmid.lookup(rows, 2 / 0.25)                              # halfway between vov 0.2 and 0.3
    assert r["gm_id_per_v"] == 8.0
    # gm/ID is 10 and 6.667 at the neighbours: t = (10 - 8)/(10 - 6.667) = 0.6
    assert r["vgs_v"] == pytest.approx(0.6 + 0.6 * 0.1)
    with pytest.raises(ValueError):
        gmid.lookup(rows, 50.0)


def test_deck_fills_every_field():
    tpl = gmid.TEMPLATE.read_text()
    text = gmid.deck_text("lv_pmos", "slow", 0.2, "x.dat", template=tpl)
    assert "$" not in text.replace("$&", "")
    assert ".lib cornerMOSlv.lib mos_ss" in text
    assert ".temp -40" in text
    assert "l=0.2u" in text and "as=0.3p" in text and "ps=2.6u" in text
    # PMOS: source at vdd 1.08 V, gate swept down from vdd to 0
    assert "VS s 0 1.08" in text and "dc VG 1.08 0 -0.01" in text
    text = gmid.deck_text("hv_nmos", "fast", 0.45, "y.dat", template=tpl)
    assert ".lib cornerMOShv.lib mos_ff" in text and "dc VG 0 2.64 0.01" in text


def test_deck_rejects_bad_names():
    with pytest.raises(ValueError):
        gmid.deck_text("lv_nfet", "tt", 0.13, "x.dat", template="")
    with pytest.raises(ValueError):
        gmid.deck_text("lv_nmos", "typ", 0.13, "x.dat", template="")


def test_missing_ngspice_output_raises(tmp_path):
    fake = tmp_path / "fake-ngspice"
    fake.write_text("#!/bin/sh\necho 'ran, wrote nothing'\nexit 0\n")
    fake.chmod(0o755)
    with pytest.raises(gmid.GmidError, match="no output"):
        gmid.run_sweep("lv_nmos", "tt", 0.13, tmp_path, ngspice=str(fake))


def test_ngspice_error_raises(tmp_path):
    fake = tmp_path / "fake-ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt'\nexit 0\n")
    fake.chmod(0o755)
    with pytest.raises(gmid.GmidError, match="error"):
        gmid.run_sweep("lv_nmos", "tt", 0.13, tmp_path, ngspice=str(fake))


def test_cli_bad_arguments():
    with pytest.raises(SystemExit) as exc:
        gmid.main(["--corners", "tt,typ"])
    assert exc.value.code == 2
    with pytest.raises(SystemExit) as exc:
        gmid.main(["--at", "lv_nmos", "tt", "short", "15"])
    assert exc.value.code == 2


def test_cli_missing_table_fails(tmp_path, capsys):
    assert gmid.main(["--out", str(tmp_path), "--at", "lv_nmos", "tt", "0.13", "15"]) == 1
    assert "no table" in capsys.readouterr().err
