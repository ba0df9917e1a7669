import json
import sys
from dataclasses import asdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import nowsar_model as model  # noqa: E402
import plots  # noqa: E402


def test_measure_lines(tmp_path):
    (tmp_path / "run.log").write_text("power_uw            =  7.352433e+00 from=  1.17e-05 to=  2.77e-05\n"
                                      "i_pd_na = 126.27\nnote: vn_mv = nan\n")
    found = plots.figures(tmp_path)
    assert found == {"power_uw": pytest.approx(7.352433), "i_pd_na": pytest.approx(126.27)}


def test_missing_run_folder(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.run_folder(tmp_path, "adc", "tt")


def test_params_round_trip(tmp_path):
    p = model.ideal()
    p.reservoirs = model.Reservoirs(v1=0.33, v2=0.66, c1=5.7e-12, c2=5.7e-12)
    (tmp_path / "model_params.json").write_text(json.dumps(asdict(p)))
    back = plots.model_params(tmp_path)
    assert back.p.groups == p.p.groups and back.reservoirs.v2 == 0.66


def test_params_garbled(tmp_path):
    (tmp_path / "model_params.json").write_text(json.dumps({"vref": 1.0}))
    with pytest.raises(plots.PlotError):
        plots.model_params(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.model_params(tmp_path / "none")


SHARES = {"stepgen_uw": 3.1926, "msb_vref_uw": 2.0516, "msb_logic_uw": 0.6814, "lsb_uw": 0.6067,
          "comparator_uw": 0.3611, "clkgen_uw": 0.2437, "trim_uw": 0.1563, "sampler_uw": 0.0671,
          "pdctl_uw": -0.0059, "reservoir_uw": 0.0054, "decoupling_uw": -0.0076, "share_sum_uw": 7.3524}


def test_measured_shares_known_answer():
    shares = plots.measured_shares(SHARES, 7.3524)
    assert shares["step timer"] == pytest.approx(3.1926)
    assert shares["pdctl, reservoir, decoupling"] == pytest.approx(-0.0081)
    assert sum(shares.values()) == pytest.approx(7.3524, abs=1e-3)


def test_measured_shares_missing_or_off():
    partial = dict(SHARES)
    del partial["share_sum_uw"]
    with pytest.raises(plots.PlotError):
        plots.measured_shares(partial, 7.3524)
    with pytest.raises(plots.PlotError):
        plots.measured_shares(SHARES, 8.0)
