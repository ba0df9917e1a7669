import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import speed  # noqa: E402

DECK = """title
.option seed=1 method=gear reltol=2e-4 chgtol=5e-16
r1 a 0 1k
.option chgtol=1e-14
.subckt pace w params: pp=2n
.ends pace
bpacek pacek 0 v = 0
xpacek pacek pace pp=2n
.tran 2n 1u
.control
set xtrtol=7
run
.endc
.end
"""
OLD = """* a comment
.param pace_pp = 5.5n
vpacew pacew 0 pulse(0 1 2.5n 1n 1n 12n {tclk})
"""


def test_old_control_puts_back_pacer_floor_and_trtol():
    deck = speed.old_control(DECK, OLD)
    assert "vpacew pacew 0 pulse" in deck
    assert "pacek" not in deck and ".subckt pace" not in deck
    assert "chgtol=1e-14" not in deck and "chgtol=5e-16" in deck
    assert "xtrtol" not in deck
    assert "r1 a 0 1k" in deck and ".tran 2n 1u" in deck and "* a comment" not in deck


def test_old_control_refuses_a_deck_without_the_pacer():
    with pytest.raises(speed.SpeedError):
        speed.old_control(DECK.replace("xpacek pacek pace pp=2n\n", ""), OLD)
    with pytest.raises(speed.SpeedError):
        speed.old_control(DECK.replace("set xtrtol=7\n", ""), OLD)


def test_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 17320\nTotal analysis time (seconds) = 224.431\n")
    assert speed.figures(str(log)) == (17320, 224.431)


@pytest.mark.parametrize("text", [
    "No. of Data Rows : 100\ndoAnalyses: TRAN:  Timestep too small; time = 1e-6\n"
    "Total analysis time (seconds) = 3.0\n",
    "Total analysis time (seconds) = 3.0\n",
    "No. of Data Rows : 100\n",
    "garbled",
])
def test_figures_refuse_stopped_or_garbled(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(speed.SpeedError):
        speed.figures(str(log))


def test_figures_refuse_missing(tmp_path):
    with pytest.raises(speed.SpeedError):
        speed.figures(str(tmp_path / "none.log"))
