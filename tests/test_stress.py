import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import stress  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "stress.py")


def write_raw(path, waves, npoints=None):
    """An ngspice binary rawfile (real transient) with `waves`: dict name -> array."""
    names = list(waves)
    n = len(next(iter(waves.values()))) if npoints is None else npoints
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    for k, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        head.append(f"\t{k}\t{name}\t{kind}")
    data = np.column_stack([waves[name] for name in names]).astype("<f8")
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(data.tobytes())


def write_listing(path, devices):
    """Lines as ngspice `listing e` prints them: (name, d, g, s, b, model)."""
    with open(path, "w") as f:
        f.write("\tdeck\n\n     1 : deck\n")
        for k, (name, d, g, s, b, model) in enumerate(devices):
            f.write(f"   {k + 10} : {name} {d} {g} {s} {b} {model} w= 1e-06 l= 1.3e-07\n")
        f.write("   99 : r.xs.r1 a b 1k\n   100 : .end\n")


LV = "xs.xm1:sg13g2_lv_nmos_psp"
HV = "xs.xm2:sg13g2_hv_nmos_psp"


def run(tmp_path):
    out = subprocess.run([sys.executable, SCRIPT, "--dir", str(tmp_path)],
                         capture_output=True, text=True)
    figs = {}
    for line in out.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ")
            figs[k.strip()] = float(v)
    return out.returncode, figs, out.stdout + out.stderr


def case(tmp_path, a_peak, b_peak, b_kind="vgd"):
    """Device A (lv) has a peak Vds of a_peak; device B (hv) a peak of b_peak on b_kind."""
    t = np.linspace(0, 1e-6, 101)
    bump = np.exp(-((t - 0.5e-6) / 0.05e-6) ** 2)
    waves = {"time": t,
             "v(a)": a_peak * bump, "v(g1)": np.zeros_like(t),
             "v(xs.d2)": np.full_like(t, 0.2), "v(xs.g2)": np.full_like(t, 0.2),
             "v(xs.s2)": np.full_like(t, 0.2)}
    if b_kind == "vgd":          # gate goes negative, drain stays: Vgd = -b_peak
        waves["v(xs.g2)"] = 0.2 - b_peak * bump
        waves["v(xs.s2)"] = 0.2 - b_peak * bump
    else:                        # drain goes up from the source: Vds = +b_peak
        waves["v(xs.d2)"] = 0.2 + b_peak * bump
        waves["v(xs.g2)"] = 0.2 + b_peak * bump
    write_raw(tmp_path / "stress.raw", waves)
    write_listing(tmp_path / "stress_devices.txt",
                  [("n.xs.xm1.nsg13_lv_nmos", "a", "g1", "0", "0", LV),
                   ("n.xs.xm2.nsg13_hv_nmos", "xs.d2", "xs.g2", "xs.s2", "0", HV),
                   ("n.xb.xm9.nsg13_lv_nmos", "a", "g1", "0", "0", "xb.xm9:sg13g2_lv_nmos_psp")])


def test_known_answer_lv(tmp_path):
    case(tmp_path, 1.2, 1.0)
    rc, figs, log = run(tmp_path)
    assert rc == 0, log
    assert figs["stress_ratio"] == pytest.approx(1.2 / 1.65, abs=2e-4)
    assert figs["stress_lv_v"] == pytest.approx(1.2, abs=1e-4)
    assert figs["stress_hv_v"] == pytest.approx(1.0, abs=1e-4)
    assert "xs.xm1" in log


def test_rating_not_swapped(tmp_path):
    # 2.0 V on the hv device is 0.61 of its rating, 1.2 V on the lv one is 0.73: lv is worst
    case(tmp_path, 1.2, 2.0)
    rc, figs, log = run(tmp_path)
    assert rc == 0, log
    assert figs["stress_ratio"] == pytest.approx(1.2 / 1.65, abs=2e-4)


def test_worst_in_both_orders(tmp_path):
    case(tmp_path, 0.5, 3.0)                     # hv worst, found on a negative Vgd
    rc, figs, log = run(tmp_path)
    assert rc == 0, log
    assert figs["stress_ratio"] == pytest.approx(3.0 / 3.3, abs=2e-4)
    assert "xs.xm2: vgd -3.0" in log
    case(tmp_path, 1.6, 3.0, b_kind="vds")       # lv worst, hv on a positive Vds
    rc, figs, log = run(tmp_path)
    assert rc == 0, log
    assert figs["stress_ratio"] == pytest.approx(1.6 / 1.65, abs=2e-4)
    assert figs["stress_hv_v"] == pytest.approx(3.0, abs=1e-4)


def test_other_instance_ignored(tmp_path):
    # xb.xm9 shares device A's nodes; only xs devices are counted (2 of 3)
    case(tmp_path, 1.0, 0.1)
    rc, _, log = run(tmp_path)
    assert rc == 0 and "2 devices judged" in log, log


def test_missing_raw_fails(tmp_path):
    case(tmp_path, 1.0, 1.0)
    os.remove(tmp_path / "stress.raw")
    rc, figs, log = run(tmp_path)
    assert rc != 0 and "stress_ratio" not in figs and "missing" in log


def test_missing_listing_fails(tmp_path):
    case(tmp_path, 1.0, 1.0)
    os.remove(tmp_path / "stress_devices.txt")
    rc, figs, log = run(tmp_path)
    assert rc != 0 and "stress_ratio" not in figs


def test_truncated_raw_fails(tmp_path):
    case(tmp_path, 1.0, 1.0)
    data = (tmp_path / "stress.raw").read_bytes()
    (tmp_path / "stress.raw").write_bytes(data[:-800])
    rc, figs, log = run(tmp_path)
    assert rc != 0 and "bytes of data" in log


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "stress.raw").write_bytes(b"not a rawfile at all\n")
    write_listing(tmp_path / "stress_devices.txt",
                  [("n.xs.xm1.nsg13_lv_nmos", "a", "g1", "0", "0", LV)])
    rc, figs, log = run(tmp_path)
    assert rc != 0 and "stress_ratio" not in figs


def test_unsaved_node_fails(tmp_path):
    case(tmp_path, 1.0, 1.0)
    write_listing(tmp_path / "stress_devices.txt",
                  [("n.xs.xm1.nsg13_lv_nmos", "a", "xs.nowhere", "0", "0", LV)])
    rc, figs, log = run(tmp_path)
    assert rc != 0 and "xs.nowhere" in log


def test_unknown_model_fails(tmp_path):
    case(tmp_path, 1.0, 1.0)
    write_listing(tmp_path / "stress_devices.txt",
                  [("n.xs.xm1.nsg13_lv_nmos", "a", "g1", "0", "0", "xs.xm1:mystery_psp")])
    rc, figs, log = run(tmp_path)
    assert rc != 0 and "rating" in log


def test_no_device_fails(tmp_path):
    case(tmp_path, 1.0, 1.0)
    write_listing(tmp_path / "stress_devices.txt",
                  [("n.xb.xm9.nsg13_lv_nmos", "a", "g1", "0", "0", LV)])
    rc, figs, log = run(tmp_path)
    assert rc != 0 and "no device" in log


def test_rating_table():
    assert stress.rating_of("xs.a:sg13g2_lv_pmos_psp") == 1.65
    assert stress.rating_of("xs.a:sg13g2_hv_pmos_psp_rf") == 3.3


def test_several_instances(tmp_path):
    # xs holds a 1.0 V lv device, xb one of 1.5 V: judged together the worst is xb's, in both orders
    t = np.linspace(0, 1e-6, 101)
    bump = np.exp(-((t - 0.5e-6) / 0.05e-6) ** 2)
    write_raw(tmp_path / "stress.raw", {"time": t, "v(a)": 1.0 * bump, "v(b)": 1.5 * bump,
                                        "v(g1)": np.zeros_like(t)})
    write_listing(tmp_path / "stress_devices.txt",
                  [("n.xs.xm1.nsg13_lv_nmos", "a", "g1", "0", "0", LV),
                   ("n.xb.xm9.nsg13_lv_nmos", "b", "g1", "0", "0", "xb.xm9:sg13g2_lv_nmos_psp")])
    for order in (["xs", "xb"], ["xb", "xs"]):
        args = [a for inst in order for a in ("--instance", inst)]
        out = subprocess.run([sys.executable, SCRIPT, "--dir", str(tmp_path)] + args,
                             capture_output=True, text=True)
        assert out.returncode == 0, out.stderr
        assert "stress_ratio = 0.9091" in out.stdout and "2 devices judged" in out.stdout
    out = subprocess.run([sys.executable, SCRIPT, "--dir", str(tmp_path), "--instance", "xs"],
                         capture_output=True, text=True)
    assert "stress_ratio = 0.6061" in out.stdout
    # an instance with no device fails, even beside one that has devices
    out = subprocess.run([sys.executable, SCRIPT, "--dir", str(tmp_path), "--instance", "xs",
                          "--instance", "xq"], capture_output=True, text=True)
    assert out.returncode == 1 and "xq" in out.stderr
