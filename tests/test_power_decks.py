import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
RAIL = re.compile(r"^(vdd|vddl|vref)_\w+$")


def subckt(path, name):
    """Instances of subcircuit name in path as {instance: (nets, cell)}, continuation lines joined."""
    lines, inside = [], False
    with open(path) as f:
        for raw in f:
            line = "" if raw.lstrip().startswith("*") else raw.strip().lower()
            if line.startswith(".subckt") and line.split()[1] == name:
                inside = True
                continue
            if inside and line.startswith(".ends"):
                break
            if not inside or not line:
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    assert inside, f"{path}: no subcircuit {name}"
    out = {}
    for line in lines:
        words = [w for w in line.split() if "=" not in w]
        if words[0].startswith("x"):
            out[words[0]] = (words[1:-1], words[-1])
    return out


def test_share_copy_follows_the_top():
    top = subckt(os.path.join(ROOT, "netlist", "nowsar_analog.sp"), "nowsar_analog")
    copy = subckt(os.path.join(ROOT, "bench", "power_shares.sp"), "nowsar_analog_shares")
    assert sorted(copy) == sorted(top)
    for name, (nets, cell) in top.items():
        copy_nets, copy_cell = copy[name]
        assert copy_cell == cell, name
        assert [RAIL.sub(r"\1", n) for n in copy_nets] == nets, name


def bare_rails(copy):
    """Instances of the copy with a pin straight on vdd, vddl or vref, so read by no ammeter."""
    return sorted(name for name, (nets, _) in copy.items() if {"vdd", "vddl", "vref"} & set(nets))


def test_share_copy_reads_every_supply_pin():
    copy = subckt(os.path.join(ROOT, "bench", "power_shares.sp"), "nowsar_analog_shares")
    assert bare_rails(copy) == []


def test_pin_left_on_a_rail_is_caught(tmp_path):
    with open(os.path.join(ROOT, "bench", "power_shares.sp")) as f:
        deck = f.read()
    bad = tmp_path / "bad.sp"
    bad.write_text(deck.replace("vddl_stp vss stepgen", "vddl vss stepgen"))
    assert bare_rails(subckt(str(bad), "nowsar_analog_shares")) == ["xstp"]


def test_missing_copy_fails(tmp_path):
    bad = tmp_path / "empty.sp"
    bad.write_text("title\n.end\n")
    with pytest.raises(AssertionError):
        subckt(str(bad), "nowsar_analog_shares")


def test_dac_energy_deck_is_generated():
    made = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gen_dac_energy.py")],
                          capture_output=True, text=True, check=True).stdout
    with open(os.path.join(ROOT, "bench", "dac_energy.sp")) as f:
        assert f.read() == made
    assert ".meas tran ratio_whole param=" in made
