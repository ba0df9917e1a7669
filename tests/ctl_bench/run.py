#!/usr/bin/env python3
"""Compiles nowsar_ctrl in Icarus, runs the cocotb bench ctl_bench.py on it and prints its figures."""
import argparse
import json
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SHOWN_FAILURES = 20


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "nowsar_ctrl.sv")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "ctl_bench")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "ctl_bench.json"
    results.unlink(missing_ok=True)

    # The simulator finds the test module and the model through this sys.path. Drop pytest's
    # marker, because under it the runner exits on a failed test before the figures are printed.
    sys.path[:0] = [str(HERE), str(ROOT / "model")]
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[args.rtl.resolve()], hdl_toplevel="nowsar_ctrl", build_args=["-Wall"],
                     build_dir=work / "sim", always=True, log_file=work / "compile.log")
    except (RuntimeError, SystemExit) as error:
        print((work / "compile.log").read_text(errors="replace"), file=sys.stderr)
        print(f"ctl_bench: compile failed ({error})", file=sys.stderr)
        return 2
    try:
        runner.test(test_module="ctl_bench", hdl_toplevel="nowsar_ctrl", build_dir=work / "sim",
                    test_dir=work, seed=args.seed, log_file=work / "ctl_bench.log",
                    extra_env={"CTL_BENCH_SEED": str(args.seed), "CTL_BENCH_RESULTS": str(results)})
    except (RuntimeError, SystemExit) as error:
        print(f"ctl_bench: the simulation stopped ({error}); see {work / 'ctl_bench.log'}",
              file=sys.stderr)
        return 2
    if not results.exists():
        print(f"ctl_bench: the bench wrote no results; see {work / 'ctl_bench.log'}",
              file=sys.stderr)
        return 2

    figures = json.loads(results.read_text())
    for message in figures["messages"][:SHOWN_FAILURES]:
        print("FAIL " + message)
    kinds = figures["kinds"]
    print("compared: " + ", ".join(f"{kind} {count} ({bad} failed)"
                                   for kind, (count, bad) in kinds.items()))
    low, high = figures["s_range"]
    print(f"cases: {figures['wakes']} releases of pd, {figures['calibrations']} calibrations with S "
          f"from {low} to {high}: {figures['ties']} x.5 ties ({figures['ties_differing']} of them "
          f"from differing codes), {figures['saturated']} saturated")
    cycles = figures["valid_cycles"]
    if cycles:
        print(f"valid rose {min(cycles):.2f} to {max(cycles):.2f} cycles after the release of pd "
              f"(mean {sum(cycles) / len(cycles):.2f}, {len(cycles)} releases)")
    print(f"simulated {figures['simulated_us'] / 1000:.2f} ms in {figures['seconds']:.1f} s of CPU")
    print(f"checks = {figures['checks']}")
    print(f"failures = {figures['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
