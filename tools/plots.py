#!/usr/bin/env python3
"""The datasheet's plots and its event energy, from the run folders of a sign-off run."""
import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import bench  # noqa: E402
import nowsar_model as model  # noqa: E402
from blocks import FIGURE  # noqa: E402
from adc_figures import FigureError, read_wrdata  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100
EVENT_RATES = (1, 3, 10)          # wake-measure-sleep events a millisecond


class PlotError(RuntimeError):
    pass


# RUN FOLDERS
def figures(folder, names=("run.log", "post.log", "command.log")):
    found = {}
    for name in names:
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                m = FIGURE.match(line)
                if m:
                    found[m.group(1)] = float(m.group(2))
    return found


def run_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}: run `make test` (or signoff sim) first")
    return folder


def need(found, name, where):
    if name not in found:
        raise PlotError(f"{where}: no figure {name}")
    return found[name]


def model_params(folder):
    path = folder / "model_params.json"
    if not path.is_file():
        raise PlotError(f"{path}: no model parameters (the model bench writes them)")
    data = json.loads(path.read_text())
    try:
        sides = [model.Side(groups=data[s]["groups"], dummy=data[s]["dummy"],
                            parasitic=data[s]["parasitic"]) for s in ("p", "n")]
        res = data["reservoirs"]
        return model.Params(
            vref=data["vref"], temp_c=data["temp_c"], p=sides[0], n=sides[1], vos=data["vos"],
            vn=data["vn"], ktc=data["ktc"], rs=data["rs"], ron_v=tuple(data["ron_v"]),
            ron_ohm=tuple(data["ron_ohm"]), unit_sigma=data["unit_sigma"],
            reservoirs=model.Reservoirs(**res) if res else None, source=data["source"]).check()
    except (KeyError, TypeError) as e:
        raise PlotError(f"{path}: garbled ({e})") from e


# MODEL PLOTS
def worst_draw(params, seeds, settings):
    worst = None
    for seed in seeds:
        drawn = model.with_mismatch(params, seed)
        codes, f_in = model.sine_codes(drawn, *settings)
        sndr = model.sndr_db(codes, settings[1])
        if worst is None or sndr < worst[0]:
            worst = (sndr, seed, drawn, codes, f_in)
    return worst


def plot_spectrum(params, settings, seeds, out):
    sndr, seed, _, codes, f_in = worst_draw(params, seeds, settings)
    samples = settings[0]
    spectrum = np.abs(np.fft.rfft((codes - codes.mean()) / (model.CODES / 2))) ** 2 / (samples / 2) ** 2
    freq = np.arange(spectrum.size) * 500e3 / samples
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(freq / 1e3, 10 * np.log10(np.maximum(spectrum, 1e-20)), lw=0.6)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("power (dBFS)")
    ax.set_ylim(-140, 5)
    ax.set_title(f"Model at slow, {f_in / 1e3:.1f} kHz, {settings[2]} dBFS: SNDR {sndr:.2f} dB "
                 f"(draw {seed})", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return sndr, seed


def plot_dnl_inl(params, seeds, out):
    rows = []
    for seed in seeds:
        dnl, inl = model.dnl_inl(model.transitions(model.with_mismatch(params, seed), per_lsb=64))
        rows.append((np.abs(inl).max(), seed, dnl, inl))
    worst = max(rows, key=lambda r: r[0])
    _, seed, dnl, inl = worst
    codes = np.arange(1, model.CODES - 1)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    top.plot(codes, dnl, lw=0.5)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(np.arange(model.CODES - 1), inl, lw=0.5)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Model at slow, mismatch draw {seed} of {len(seeds)} (largest INL): DNL "
                  f"{np.abs(dnl).max():.2f}, INL {np.abs(inl).max():.2f} LSB", fontsize=9)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return seed, float(np.abs(dnl).max()), float(np.abs(inl).max())


# WAKE-UP
def plot_wakeup(adc_folder, out):
    try:
        cols = read_wrdata(str(adc_folder / "adc.txt"))
    except FigureError as e:
        raise PlotError(str(e)) from e
    t = np.asarray(cols["time"]) * 1e6
    half = 0.5 * float(np.max(cols["pd"]))
    signals = [s for s in ("pd", "wake", "trk", "cal", "valid") if s in cols]
    code = np.zeros_like(t)
    for k in range(10):
        code += (np.asarray(cols[f"c{k}"]) > half) * (1 << k)
    fig, axes = plt.subplots(len(signals) + 1, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for ax, name in zip(axes, signals):
        ax.plot(t, cols[name], lw=0.7)
        ax.set_ylabel(name, rotation=0, ha="right", va="center")
        ax.set_yticks([])
    axes[-1].step(t, code, where="post", lw=0.7)
    axes[-1].set_ylabel("code", rotation=0, ha="right", va="center")
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("adc bench at tt: release, four calibrations, first code, then the DC inputs",
                      fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return signals


# POWER BY BLOCK
# labels of the power_shares bench's figures, largest first at tt
SHARE_LABELS = [("stepgen_uw", "step timer"), ("msb_vref_uw", "MSB pairs from vref"),
                ("msb_logic_uw", "MSB pair logic"), ("lsb_uw", "LSB drivers"),
                ("comparator_uw", "comparator"), ("clkgen_uw", "clkgen"),
                ("trim_uw", "trim drivers"), ("sampler_uw", "sampler")]
SHARE_REST = ("pdctl_uw", "reservoir_uw", "decoupling_uw")


def measured_shares(found, total):
    """Named shares from the power_shares figures; they must add up to the adc total within 1 %."""
    where = "power_shares tt"
    need(found, "share_sum_uw", where)
    shares = {label: need(found, name, where) for name, label in SHARE_LABELS}
    shares["pdctl, reservoir, decoupling"] = sum(need(found, name, where) for name in SHARE_REST)
    if abs(sum(shares.values()) - total) > 0.01 * abs(total):
        raise PlotError(f"{where}: the shares sum to {sum(shares.values()):.3f} uW, "
                        f"the adc bench gave {total:.3f} uW")
    return shares


def power_shares(spec):
    total = need(figures(run_folder(spec, "adc", "tt")), "power_uw", "adc tt")
    shares = measured_shares(figures(run_folder(spec, "power_shares", "tt")), total)
    flow = [figures(f) for f in (spec / "ctl_flow").glob("*") if f.is_dir()]
    flow = [f for f in flow if "power_uw" in f]
    if not flow:
        raise PlotError("no ctl_flow run with power_uw")
    return shares, total, flow[0]


def plot_power(shares, total, flow, out):
    fig, ax = plt.subplots(figsize=SIZE)
    names = list(shares) + ["controller (routed)"]
    values = list(shares.values()) + [flow["power_uw"]]
    colors = ["C0"] * len(shares) + ["C3"]
    ax.barh(names[::-1], values[::-1], color=colors[::-1])
    for y, v in enumerate(values[::-1]):
        ax.text(v, y, f" {v:.2f}", va="center", fontsize=8)
    ax.set_xlabel("power at 500 kS/s, tt (uW)")
    ax.set_title(f"Analog {total:.2f} uW (adc bench) and controller {flow['power_uw']:.2f} uW "
                 f"(flow): {total + flow['power_uw']:.2f} uW", fontsize=9)
    ax.set_xlim(0, max(values) * 1.25)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


# ENERGY OF ONE EVENT
def event_energy(spec, total, flow):
    adc = figures(run_folder(spec, "adc", "tt"))
    first = need(adc, "t_first_code_us", "adc tt") * 1e-6
    pd = figures(run_folder(spec, "pd", "fast"))
    q_vref = need(pd, "q_vref_entry_pc", "pd fast") * 1e-12
    q_vdd = need(pd, "q_vdd_entry_pc", "pd fast") * 1e-12
    i_pd = need(pd, "i_pd_na", "pd fast") * 1e-9
    leakage = need(flow, "leakage_nw", "ctl_flow") * 1e-9
    converting = (total + flow["power_uw"]) * 1e-6
    energy = converting * first + q_vref * 1.0 + q_vdd * 1.32
    floor = i_pd * 1.32 + leakage
    rows = [(rate, rate * 1e3 * energy + floor * (1 - rate * 1e3 * first)) for rate in EVENT_RATES]
    return energy, floor, first, rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=ROOT / "build" / "signoff" / "nowsar" / "spec",
                        help="the spec folder of a signoff run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        params = model_params(run_folder(args.spec, "model", "slow"))
        settings = (bench.SAMPLES, bench.CYCLES, bench.AMPLITUDE_DBFS, bench.NOISE_SEED, bench.VCM)
        seeds = bench.MISMATCH_SEEDS
        sndr, seed = plot_spectrum(params, settings, seeds, args.out / "spectrum.png")
        print(f"spectrum.png: model at slow, worst SNDR {sndr:.3f} dB (draw {seed})")
        seed, dnl, inl = plot_dnl_inl(params, seeds, args.out / "dnl_inl.png")
        print(f"dnl_inl.png: draw {seed}, DNL {dnl:.3f} LSB, INL {inl:.3f} LSB")
        signals = plot_wakeup(run_folder(args.spec, "adc", "tt"), args.out / "wakeup.png")
        print("wakeup.png: adc at tt, " + ", ".join(signals) + " and code")
        shares, total, flow = power_shares(args.spec)
        plot_power(shares, total, flow, args.out / "power.png")
        print("power.png: " + ", ".join(f"{k} {v:.3f} uW" for k, v in shares.items())
              + f", controller {flow['power_uw']:.3f} uW")
        energy, floor, first, rows = event_energy(args.spec, total, flow)
        print(f"event: {energy * 1e12:.1f} pJ (release to first code {first * 1e6:.2f} us, then pd "
              f"entry); power-down floor {floor * 1e9:.0f} nW")
        for rate, power in rows:
            print(f"  {rate} events/ms: {power * 1e6:.3f} uW")
    except PlotError as e:
        print(f"plots: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
