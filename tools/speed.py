#!/usr/bin/env python3
"""The adc deck's first 6 us at tt, with bench/pacer.inc and with the control it replaced."""
import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time

BASE = "e24f879"                       # the older pacer, a fixed comparator window
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


class SpeedError(Exception):
    pass


def old_control(run_sp, old_pacer):
    """run_sp with the older control put back: its pacer, the configuration's 5e-16 charge floor and
    trtol 1 (no xtrtol)."""
    start = run_sp.find(".option chgtol=1e-14\n")
    last = "xpacek pacek pace pp=2n\n"
    end = run_sp.find(last)
    if start < 0 or end < start:
        raise SpeedError("the run's deck has no pacer block of bench/pacer.inc")
    lines = [ln for ln in old_pacer.splitlines() if ln.strip() and not ln.startswith("*")]
    run_sp = run_sp[:start] + "\n".join(lines) + "\n" + run_sp[end + len(last):]
    if run_sp.count("set xtrtol=7\n") != 1:
        raise SpeedError("the run's deck does not set xtrtol once")
    return run_sp.replace("set xtrtol=7\n", "")


def figures(log_path):
    """(time points, analysis seconds) of a finished run. A stopped run is an error."""
    if not os.path.isfile(log_path):
        raise SpeedError(f"no run log {log_path}")
    text = open(log_path, errors="replace").read()
    if re.search(r"Timestep too small|aborted", text):
        raise SpeedError(f"the run stopped: {log_path}")
    rows = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", text)
    secs = re.findall(r"Total analysis time \(seconds\) = ([0-9.]+)", text)
    if len(rows) != 1 or len(secs) != 1:
        raise SpeedError(f"no single time-point count and analysis time in {log_path}")
    return int(rows[0]), float(secs[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "speed"))
    args = parser.parse_args()
    out = os.path.abspath(args.out)
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)

    old_pacer = subprocess.run(["git", "-C", ROOT, "show", f"{BASE}:bench/pacer.inc"],
                               capture_output=True, text=True)
    if old_pacer.returncode != 0:
        raise SpeedError(f"can't read bench/pacer.inc of {BASE}: {old_pacer.stderr.strip()}")

    new_out = os.path.join(out, "new")
    new_dir = os.path.join(new_out, "spec", "adc", "tt_tstop_6u")
    log = open(os.path.join(out, "signoff.log"), "w")
    sim = subprocess.Popen(["signoff", "sim", "signoff/nowsar.toml", "adc", "--corner", "tt",
                            "--samples", "0", "--at", "tstop=6u", "--out", new_out],
                           cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)

    # Run the older control beside the new run, one thread each, so that both see the same load.
    try:
        # the copy starts once ngspice has started on the new run's deck
        while not os.path.isfile(os.path.join(new_dir, "run.log")):
            if sim.poll() is not None:
                raise SpeedError(f"signoff sim ended before the run started: {out}/signoff.log")
            time.sleep(1)
        old_dir = os.path.join(out, "old")
        os.makedirs(old_dir)
        for name in os.listdir(new_dir):
            if name.startswith("cosim") or name == "cells.spice":
                shutil.copy(os.path.join(new_dir, name), old_dir)
        shutil.copy(os.path.join(new_out, "spice", ".spiceinit"), old_dir)
        with open(os.path.join(new_dir, "run.sp")) as f:
            deck = old_control(f.read(), old_pacer.stdout)
        with open(os.path.join(old_dir, "run.sp"), "w") as f:
            f.write(deck)
        with open(os.path.join(old_dir, "run.log"), "w") as old_log:
            old = subprocess.run(["ngspice", "-b", "run.sp"], cwd=old_dir, stdout=old_log,
                                 stderr=subprocess.STDOUT)
        sim.wait()
        if old.returncode != 0:
            raise SpeedError(f"ngspice failed on the older control: {old_dir}/run.log")
    finally:
        if sim.poll() is None:
            os.killpg(sim.pid, signal.SIGTERM)
            sim.wait()

    new_points, new_secs = figures(os.path.join(new_dir, "run.log"))
    old_points, old_secs = figures(os.path.join(old_dir, "run.log"))
    print(f"{'control':<38} {'time points':>12} {'seconds':>9}")
    print(f"{'before (pacer of ' + BASE + ', chgtol 5e-16)':<38} {old_points:>12} {old_secs:>9.1f}")
    print(f"{'bench/pacer.inc, xtrtol 7':<38} {new_points:>12} {new_secs:>9.1f}")
    print(f"{'ratio, new / before':<38} {new_points / old_points:>12.3f} {new_secs / old_secs:>9.3f}")


if __name__ == "__main__":
    try:
        main()
    except SpeedError as err:
        sys.exit(f"speed: {err}")
