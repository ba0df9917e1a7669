#!/usr/bin/env python3
"""gm/ID tables of the kit's MOS devices from ngspice DC sweeps, the sizing data of every block."""

import argparse
import csv
import math
import os
import re
import shutil
import string
import subprocess
import sys
from pathlib import Path

TEMPLATE = Path(__file__).resolve().parent / "gmid.sp"

# LOCKED CORNERS
# name -> (kit MOS section, temperature in C, vdd in V), as in signoff/nowsar.limits.toml
CORNERS = {
    "tt": ("mos_tt", 27.0, 1.2),
    "slow": ("mos_ss", -40.0, 1.08),
    "fast": ("mos_ff", 85.0, 1.32),
}

# DEVICES
# key -> (kit subcircuit, corner library, polarity, lengths in um, |Vgs| sweep end in vdd)
# hv lengths start at the NFET minimum, 0.45 um, for both (PFET 0.40 um; SG13G2 layout
# rules Gat.a3 and Gat.a4), and hv is swept to 2 vdd, where a bootstrapped gate goes
DEVICES = {
    "lv_nmos": ("sg13_lv_nmos", "cornerMOSlv.lib", "n", (0.13, 0.2, 0.5, 1.0), 1.0),
    "lv_pmos": ("sg13_lv_pmos", "cornerMOSlv.lib", "p", (0.13, 0.2, 0.5, 1.0), 1.0),
    "hv_nmos": ("sg13_hv_nmos", "cornerMOShv.lib", "n", (0.45, 0.5, 1.0), 2.0),
    "hv_pmos": ("sg13_hv_pmos", "cornerMOShv.lib", "p", (0.45, 0.5, 1.0), 2.0),
}

# SWEEP AND TABLE
WIDTH_UM = 1.0
DIFF_UM = 0.30          # the project's diffusion length beside the gate
VGS_STEP = 0.01         # V
RAW_COLUMNS = ("vgs", "ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")
TABLE_COLUMNS = ("device", "corner", "process", "temp_c", "vdd_v", "vds_v", "l_um", "w_um",
                 "vgs_v", "id_a", "id_w_a_per_um", "gm_s", "gds_s", "cgg_f", "gm_id_per_v",
                 "gm_gds", "ft_hz", "vth_v")


class GmidError(RuntimeError):
    """A sweep that did not run, or whose output can't be read."""


# DECK AND OUTPUT
def deck_text(device_key, corner, l_um, outfile, template=None):
    """gmid.sp with its fields filled for one device, corner and length."""
    if device_key not in DEVICES:
        raise ValueError(f"unknown device {device_key!r}; known: {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    if not l_um > 0:
        raise ValueError(f"channel length must be positive, got {l_um}")
    subckt, lib, pol, _, span = DEVICES[device_key]
    section, temp, vdd = CORNERS[corner]
    w = WIDTH_UM
    area = f"{w * DIFF_UM:.4g}p"
    perim = f"{2 * (w + DIFF_UM):.4g}u"
    vstop = span * vdd
    if pol == "n":
        vsrc, vdrain, vg0, vg1 = 0.0, vdd / 2, 0.0, vstop
    else:  # PMOS: source and bulk at vdd, gate swept down from vdd
        vsrc, vdrain, vg0, vg1 = vdd, vdd / 2, vdd, vdd - vstop
    step = VGS_STEP if vg1 > vg0 else -VGS_STEP
    text = template if template is not None else TEMPLATE.read_text()
    return string.Template(text).substitute(
        lib=lib, section=section, temp=f"{temp:g}", device=subckt, w=f"{w:g}", l=f"{l_um:g}",
        ad=area, ps=perim, pd=perim, vsrc=f"{vsrc:g}", vdrain=f"{vdrain:g}",
        vg_start=f"{vg0:g}", vg_stop=f"{vg1:g}", vg_step=f"{step:g}", outfile=outfile,
        **{"as": area})


def parse_wrdata(text):
    """{name: [floats]} of a wrdata file written with wr_singlescale and wr_vecnames.

    Raises GmidError on an empty file, a missing column of RAW_COLUMNS, or a short, long or
    non-numeric row.
    """
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise GmidError("ngspice output is empty")
    names = lines[0].split()
    missing = [c for c in RAW_COLUMNS if c not in names]
    if missing:
        raise GmidError(f"ngspice output lacks column(s) {', '.join(missing)}; header: {lines[0]!r}")
    cols = {n: [] for n in names}
    for i, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise GmidError(f"line {i} has {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(f) for f in fields]
        except ValueError as exc:
            raise GmidError(f"line {i} is not numeric: {ln.strip()!r}") from exc
        if not all(math.isfinite(v) for v in values):
            raise GmidError(f"line {i} holds a non-finite value: {ln.strip()!r}")
        for n, v in zip(names, values):
            cols[n].append(v)
    if len(cols[names[0]]) < 2:
        raise GmidError("ngspice output has fewer than two sweep points")
    return cols


def compute_table(cols, w_um):
    """One dict a sweep point, with Cgg = cgg + cgsol + cgdol and ft = gm / (2 pi Cgg).

    Points with ids <= 0 or gm <= 0 (below the model's floor) are left out, and a sweep with
    no point left raises GmidError.
    """
    if not w_um > 0:
        raise ValueError(f"width must be positive, got {w_um}")
    n = len(cols["vgs"])
    for c in RAW_COLUMNS:
        if len(cols[c]) != n:
            raise GmidError(f"column {c} has {len(cols[c])} points, vgs has {n}")
    rows = []
    for i in range(n):
        ids, gm, gds = cols["ids"][i], cols["gm"][i], cols["gds"][i]
        if ids <= 0 or gm <= 0:
            continue
        cgg = cols["cgg"][i] + cols["cgsol"][i] + cols["cgdol"][i]
        rows.append({
            "vgs_v": cols["vgs"][i],
            "id_a": ids,
            "id_w_a_per_um": ids / w_um,
            "gm_s": gm,
            "gds_s": gds,
            "cgg_f": cgg,
            "gm_id_per_v": gm / ids,
            "gm_gds": gm / gds if gds > 0 else math.inf,
            "ft_hz": gm / (2 * math.pi * cgg) if cgg > 0 else math.nan,
            "vth_v": cols["vth"][i],
        })
    if not rows:
        raise GmidError("no sweep point conducts (ids > 0 and gm > 0)")
    return rows


def lookup(rows, gm_id):
    """Rows of one device, corner and length interpolated at a gm/ID value.

    The first crossing on the strong-inversion side of the peak is used, linear in gm/ID and
    log-linear in ID/W. Raises ValueError outside the table's range.
    """
    if not rows:
        raise ValueError("empty table")
    rows = sorted(rows, key=lambda r: r["vgs_v"])
    peak = max(range(len(rows)), key=lambda k: rows[k]["gm_id_per_v"])
    tail = rows[peak:]
    for a, b in zip(tail, tail[1:]):
        ga, gb = a["gm_id_per_v"], b["gm_id_per_v"]
        if (ga - gm_id) * (gb - gm_id) <= 0 and ga != gb:
            t = (ga - gm_id) / (ga - gb)
            out = {}
            for k in a:
                va, vb = a[k], b[k]
                if k == "id_w_a_per_um" or k == "id_a":
                    out[k] = math.exp(math.log(va) + t * (math.log(vb) - math.log(va)))
                else:
                    out[k] = va + t * (vb - va)
            out["gm_id_per_v"] = gm_id
            return out
    lo, hi = tail[-1]["gm_id_per_v"], tail[0]["gm_id_per_v"]
    raise ValueError(f"gm/ID {gm_id} is outside the table's range {lo:.3g} to {hi:.3g} 1/V")


# RUNS AND TABLES
def run_sweep(device_key, corner, l_um, rundir, ngspice="ngspice"):
    rundir = Path(rundir)
    tag = f"{DEVICES[device_key][0]}_{corner}_l{l_um:g}"
    deck = rundir / f"{tag}.sp"
    out = rundir / f"{tag}.dat"
    log = rundir / f"{tag}.log"
    if out.exists():
        out.unlink()
    deck.write_text(deck_text(device_key, corner, l_um, out.name))
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as fh:
        proc = subprocess.run([ngspice, "-b", deck.name], cwd=rundir, env=env, stdout=fh,
                              stderr=subprocess.STDOUT, check=False)
    logtext = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise GmidError(f"ngspice exited {proc.returncode} on {deck}; see {log}")
    for ln in logtext.splitlines():
        if re.match(r"\s*error\b", ln, re.IGNORECASE) or "error:" in ln.lower():
            raise GmidError(f"ngspice reported an error on {deck}: {ln.strip()}; see {log}")
    if not out.exists():
        raise GmidError(f"ngspice wrote no output for {deck}; see {log}")
    return compute_table(parse_wrdata(out.read_text()), WIDTH_UM)


def prepare_rundir(rundir):
    """A run folder holding the kit's .spiceinit (the OSDI models)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init = kit / ".spiceinit"
    if not init.is_file():
        raise GmidError(f"the kit's ngspice start-up file is missing: {init}")
    for lib in {d[1] for d in DEVICES.values()}:
        if not (kit / "models" / lib).is_file():
            raise GmidError(f"the kit's corner library is missing: {kit / 'models' / lib}")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, rundir / ".spiceinit")
    return rundir


def write_tables(outdir, devices, corners, ngspice="ngspice"):
    """One CSV a device in outdir; returns the paths written."""
    outdir = Path(outdir)
    rundir = prepare_rundir(outdir / "run")
    paths = []
    for dev in devices:
        subckt, _, _, lengths, _ = DEVICES[dev]
        path = outdir / f"{subckt}.csv"
        tmp = path.with_suffix(".csv.part")
        try:
            _write_device(tmp, dev, subckt, lengths, corners, rundir, ngspice)
        except BaseException:
            tmp.unlink(missing_ok=True)
            raise
        tmp.replace(path)
        paths.append(path)
    return paths


def _write_device(tmp, dev, subckt, lengths, corners, rundir, ngspice):
    with open(tmp, "w", newline="") as fh:
        wr = csv.DictWriter(fh, fieldnames=TABLE_COLUMNS)
        wr.writeheader()
        for corner in corners:
            section, temp, vdd = CORNERS[corner]
            for l_um in lengths:
                for row in run_sweep(dev, corner, l_um, rundir, ngspice):
                    wr.writerow({"device": subckt, "corner": corner,
                                 "process": section.split("_")[1], "temp_c": f"{temp:g}",
                                 "vdd_v": f"{vdd:g}", "vds_v": f"{vdd / 2:g}",
                                 "l_um": f"{l_um:g}", "w_um": f"{WIDTH_UM:g}",
                                 **{k: f"{v:.6g}" for k, v in row.items()}})


def read_table(path, corner, l_um):
    """Rows of one corner and length from a device CSV, as floats."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no table at {path}; run: python3 gmid/gmid.py --out {path.parent}")
    rows = []
    with open(path, newline="") as fh:
        for rec in csv.DictReader(fh):
            if rec["corner"] == corner and math.isclose(float(rec["l_um"]), l_um):
                rows.append({k: float(rec[k]) for k in TABLE_COLUMNS[8:]})
    if not rows:
        raise GmidError(f"{path} has no rows at corner {corner}, L = {l_um:g} um")
    return rows


# PLOT AND COMMAND LINE
def plot(outdir, png):
    """gm/ID against ID/W of the lv devices at the three corners, L = 0.13 and 0.5 um."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
    styles = {0.13: "-", 0.5: "--"}
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), sharey=True)
    for ax, dev in zip(axes, ("lv_nmos", "lv_pmos")):
        subckt = DEVICES[dev][0]
        for corner, (section, temp, vdd) in CORNERS.items():
            for l_um, ls in styles.items():
                rows = read_table(Path(outdir) / f"{subckt}.csv", corner, l_um)
                rows = [r for r in rows if r["id_w_a_per_um"] > 1e-10]
                ax.semilogx([r["id_w_a_per_um"] for r in rows], [r["gm_id_per_v"] for r in rows],
                            ls, color=colours[corner], lw=1.2,
                            label=f"{section.split('_')[1]} {temp:g} C {vdd:g} V, L {l_um:g} um")
        ax.set_title(f"{subckt}, |Vds| = vdd/2, Vsb = 0", fontsize=9)
        ax.set_xlabel("ID/W (A/um)")
        ax.grid(True, which="major", lw=0.4)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[1].legend(fontsize=6.5, loc="upper right")
    fig.suptitle("gm/ID from ngspice DC sweeps of the kit's PSP models, W = 1 um, no mismatch",
                 fontsize=9)
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=90)
    plt.close(fig)
    return png


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default="build/gmid",
                    help="folder of the CSV tables (default build/gmid)")
    ap.add_argument("--plot", metavar="PNG",
                    help="draw gm/ID against ID/W of the lv devices from the tables in --out "
                         "(made first if missing)")
    ap.add_argument("--at", nargs=4, metavar=("DEVICE", "CORNER", "L_UM", "GM_ID"),
                    help="print one interpolated operating point from the tables in --out")
    ap.add_argument("--devices", default=",".join(DEVICES),
                    help=f"comma-separated subset of {','.join(DEVICES)}")
    ap.add_argument("--corners", default=",".join(CORNERS),
                    help=f"comma-separated subset of {','.join(CORNERS)}")
    ap.add_argument("--ngspice", default="ngspice", help="the ngspice binary")
    args = ap.parse_args(argv)

    devices = [d for d in args.devices.split(",") if d]
    corners = [c for c in args.corners.split(",") if c]
    for d in devices:
        if d not in DEVICES:
            ap.error(f"unknown device {d!r}; choose from {', '.join(DEVICES)}")
    for c in corners:
        if c not in CORNERS:
            ap.error(f"unknown corner {c!r}; choose from {', '.join(CORNERS)}")
    if not devices or not corners:
        ap.error("--devices and --corners need at least one name each")

    out = Path(args.out)
    try:
        if args.at:
            dev, corner, l_txt, g_txt = args.at
            if dev not in DEVICES:
                ap.error(f"--at: unknown device {dev!r}; choose from {', '.join(DEVICES)}")
            if corner not in CORNERS:
                ap.error(f"--at: unknown corner {corner!r}; choose from {', '.join(CORNERS)}")
            try:
                l_um, gm_id = float(l_txt), float(g_txt)
            except ValueError:
                ap.error(f"--at: L_UM and GM_ID must be numbers, got {l_txt!r} {g_txt!r}")
            row = lookup(read_table(out / f"{DEVICES[dev][0]}.csv", corner, l_um), gm_id)
            print(f"{DEVICES[dev][0]} {corner} L = {l_um:g} um at gm/ID = {gm_id:g} 1/V:")
            print(f"  ID/W = {row['id_w_a_per_um'] * 1e6:.4g} uA/um, |Vgs| = {row['vgs_v']:.3f} V,"
                  f" Vth = {row['vth_v']:.3f} V, ft = {row['ft_hz'] / 1e9:.3g} GHz,"
                  f" gm/gds = {row['gm_gds']:.3g}, Cgg = {row['cgg_f'] * 1e15:.3g} fF/um")
            return 0
        if args.plot:
            needed = [out / f"{DEVICES[d][0]}.csv" for d in ("lv_nmos", "lv_pmos")]
            if not all(p.is_file() for p in needed):
                write_tables(out, ["lv_nmos", "lv_pmos"], list(CORNERS), args.ngspice)
            print(f"wrote {plot(out, args.plot)}")
            return 0
        for p in write_tables(out, devices, corners, args.ngspice):
            print(f"wrote {p}")
        return 0
    except (GmidError, ValueError) as exc:
        print(f"gmid: error: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
