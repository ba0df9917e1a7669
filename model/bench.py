#!/usr/bin/env python3
"""Command benches of the model: its SNDR near Nyquist (model) and its codes against the transistors' (agree)."""
import argparse
import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import blocks  # noqa: E402
import nowsar_model as model  # noqa: E402
from adc_figures import DC_CODES, FigureError, figures, read_wrdata  # noqa: E402

# TEST CONDITIONS
SAMPLES = 4096
CYCLES = 2039                  # 248.9 kHz at 500 kS/s
AMPLITUDE_DBFS = -0.5
NOISE_SEED = 1
MISMATCH_SEEDS = range(1, 11)
SOURCE_OHM = 1e3               # each input, as in the adc deck
STEPPED = 256                  # conversions of the sine through the reservoirs' steps
VCM = 0.6


def describe(p):
    side = p.p
    cu = sum(side.groups.values()) / 511
    print("model parameters (" + p.source + "): "
          + "; ".join(f"{k} from {v}" for k, v in p.notes.items()))
    print("  C8a..C0 (fF): " + " ".join(f"{side.groups[g] * 1e15:.2f}" for g in model.GROUPS))
    print(f"  dummy {side.dummy * 1e15:.2f} fF, parasitic {side.parasitic * 1e15:.2f} fF, "
          f"top plate {side.total * 1e15:.1f} fF")
    print("  Ron (ohm) at 0.1..1.1 V: " + " ".join(f"{r:.0f}" for r in p.ron_ohm))
    gain = (side.total - side.groups[model.TRIM]) / (512 * cu)
    print(f"  sampled on {gain:.5f} x 512 mean units (exact gain at 1)")


def run_model(env):
    p = model.replace(blocks.params(env, with_reservoirs=True, with_sigma=True), rs=SOURCE_OHM)
    describe(p)
    print(f"  comparator offset {p.vos * 1e3:.3f} mV, noise {p.vn * 1e3:.4f} mV rms (.noise "
          f"estimate), unit sigma {p.unit_sigma * 100:.4f} %")

    # the run's parameters, for make plots
    (Path(env["SIGNOFF_DIR"]) / "model_params.json").write_text(json.dumps(asdict(p), indent=1))

    codes, f_in = model.sine_codes(p, SAMPLES, CYCLES, AMPLITUDE_DBFS, NOISE_SEED, VCM)
    nominal = model.sndr_db(codes, CYCLES)
    raw, inputs = raw_of(p, f_in)
    stepwise, direct, history = model.msb_energy(p, raw[:STEPPED], inputs[:, :STEPPED])
    droop = 1e3 * np.max(np.abs(history - [p.reservoirs.v1, p.reservoirs.v2]))
    # msbstep's two conversions: decisions (1, 0, 1) then (0, 1, 0) on b9, b8, b7
    _, _, stepped = model.msb_energy(p, [0b101 << 7, 0b010 << 7], p.reservoirs.measured_inputs)
    measured = np.array(p.reservoirs.measured_end)
    res = p.reservoirs
    print(f"  reservoirs: r1 {res.v1 * 1e3:.1f} mV and r2 {res.v2 * 1e3:.1f} mV at wake, "
          f"{res.c1 * 1e12:.3f} and {res.c2 * 1e12:.3f} pF, of which {res.driven[0][0] * 1e12:.3f} "
          f"and {res.driven[1][0] * 1e12:.3f} pF on vref through {res.driven[0][1]:.0f} and "
          f"{res.driven[1][1]:.0f} ohm; phases on {res.phases[0] * 1e9:.2f} and "
          f"{res.phases[1] * 1e9:.2f} ns")
    print(f"  C8 half's bottom: {p.p.groups['8a'] * 1e15:.1f} fF to the top and "
          f"{res.bottoms['8a']['rest'] * 1e15:.1f} fF to the rest (other bottoms, substrate)")
    print(f"  after msbstep's two conversions: transistors r1 {measured[0] * 1e3:.1f} and r2 "
          f"{measured[1] * 1e3:.1f} mV, the model {stepped[-1][0] * 1e3:.1f} and "
          f"{stepped[-1][1] * 1e3:.1f} mV")

    worst = None
    for seed in MISMATCH_SEEDS:
        drawn = model.with_mismatch(p, seed)
        codes, _ = model.sine_codes(drawn, SAMPLES, CYCLES, AMPLITUDE_DBFS, NOISE_SEED, VCM)
        sndr = model.sndr_db(codes, CYCLES)
        dnl, inl = model.dnl_inl(model.transitions(drawn, per_lsb=64))
        print(f"  mismatch draw {seed}: SNDR {sndr:.3f} dB, DNL {np.abs(dnl).max():.3f} LSB, "
              f"INL {np.abs(inl).max():.3f} LSB")
        row = (sndr, np.abs(dnl).max(), np.abs(inl).max(), seed)
        worst = row if worst is None else (min(worst[0], row[0]), max(worst[1], row[1]),
                                           max(worst[2], row[2]), worst[3] if worst[0] <= row[0]
                                           else seed)

    print(f"model: Python model at {env['SIGNOFF_CORNER']}, a coherent sine of {SAMPLES} samples at "
          f"{f_in / 1e3:.1f} kHz, {AMPLITUDE_DBFS} dBFS, noise seed {NOISE_SEED}; sndr_db is the worst "
          f"of mismatch draws {MISMATCH_SEEDS.start}..{MISMATCH_SEEDS.stop - 1} (draw {worst[3]})")
    print(f"sndr_db = {worst[0]:.4f}")
    print(f"enob_bits = {model.enob(worst[0]):.4f}")
    print(f"sndr_nominal_db = {nominal:.4f}")
    print(f"dnl_max_lsb = {worst[1]:.4f}")
    print(f"inl_max_lsb = {worst[2]:.4f}")
    print(f"  msb_vref_energy_ratio and reservoir_droop_mv over the sine's first {STEPPED} conversions")
    print(f"msb_vref_energy_ratio = {stepwise / direct:.4f}")
    print(f"reservoir_droop_mv = {droop:.4f}")
    print(f"model_reservoir_mv = {1e3 * np.max(np.abs(stepped[-1] - measured)):.4f}")


def raw_of(p, f_in):
    """Raw codes of the sine, noise-free (the decisions that move the MSB halves), and the inputs
    (vinp, vinn) that they sample."""
    quiet = model.replace(p, vn=0.0, ktc=False)
    converter = model.Converter(quiet)
    amplitude = 10 ** (AMPLITUDE_DBFS / 20) * model.CODES / 2 * model.LSB
    vin = amplitude * np.sin(2 * np.pi * f_in * np.arange(SAMPLES) / 500e3)
    return converter.convert(vin, VCM), np.array([VCM + vin / 2, VCM - vin / 2])


def run_agree(env):
    _, work = blocks.run_deck(env, "bench/adc.sp", "adc")
    try:
        transistor = figures(read_wrdata(str(work / "adc.txt")))
    except FigureError as e:
        raise blocks.BlockError(f"adc: {e}") from e
    measured = transistor["_codes"]
    if len(measured) != 1 + len(DC_CODES):
        raise blocks.BlockError(f"adc: {len(measured)} codes, expected {1 + len(DC_CODES)}")

    p = model.replace(blocks.params(env, with_reservoirs=False), rs=SOURCE_OHM)
    describe(p)
    vin = (np.array([512] + DC_CODES) - 511.5) * model.LSB
    converter = model.Converter(p, NOISE_SEED)
    calibration = converter.calibration_codes(VCM)
    offset = model.offset_from(calibration)
    predicted = model.calibrated(converter.convert(vin, VCM), offset)

    print("agree: the adc deck on transistors (extracted DAC, no mismatch) against the Python model "
          f"with this corner's block parameters ({env['SIGNOFF_CORNER']})")
    print(f"  calibration raw codes: transistors {' '.join(map(str, transistor['_cal_raw']))}, "
          f"model {' '.join(map(str, calibration))} (offset {offset})")
    print("  input   transistor  model")
    for k, t, m in zip([512] + DC_CODES, measured, predicted):
        print(f"  {k:5d}   {t:10d}  {m:5d}")
    diff = np.abs(np.array(measured[1:]) - predicted[1:])
    print(f"max_diff_lsb = {int(diff.max())}")
    print(f"residual_diff_lsb = {int(abs(measured[0] - predicted[0]))}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "agree"])
    args = parser.parse_args(argv)
    try:
        env = blocks.environment()
        (run_model if args.bench == "model" else run_agree)(env)
    except (blocks.BlockError, model.ModelError) as e:
        print(f"{args.bench}: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
