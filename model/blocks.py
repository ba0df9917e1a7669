import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import nowsar_model as model  # noqa: E402
from adc_figures import FigureError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# "name = value", and ngspice's measures with their window after it
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+from=.*)?\s*$")
FAILED = re.compile(r"^\s*(error|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|"
                    r".*doAnalyses|.*measure .* failed|.*unable to open|.*mismatched xspice)",
                    re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
UNIT_DRAWS = 256


class BlockError(RuntimeError):
    pass


def environment():
    """The corner's files and settings that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD",
             "SIGNOFF_VREF", "SIGNOFF_CORNER")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} not set")
    env = {n: os.environ[n] for n in names}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[n]):
            raise BlockError(f"{n}: no file {env[n]}")
    return env


def spiceinit(work):
    """ngspice's start-up file for a run folder: one thread and the kit's compiled models."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for osdi in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = pdk / "osdi" / f"{osdi}.osdi"
        if not path.is_file():
            raise BlockError(f"kit model {path} not found")
        lines.append(f"osdi {path}")
    (Path(work) / ".spiceinit").write_text("\n".join(lines) + "\n")


def inline(text, depth=0):
    """The project's own includes written out with $ROOT replaced (design note 46)."""
    if depth > 8:
        raise BlockError("includes nested too deep")
    out = []
    for line in text.splitlines():
        m = INCLUDE.match(line)
        if m:
            path = ROOT / m.group(1)
            if not path.is_file():
                raise BlockError(f"include {path}: no such file")
            out.append(inline(path.read_text(), depth + 1))
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out)


def run_deck(env, deck, name, header=None, text=None):
    """Run a deck of bench/ (or the text given) after the corner's header and cells.

    Returns the printed figures, {name: value}, and the run folder. Any ngspice error fails."""
    work = Path(env["SIGNOFF_DIR"]) / name
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)
    if text is None:
        text = (ROOT / deck).read_text()
    title, _, body = text.partition("\n")
    body = inline(body)
    header = header or env["SIGNOFF_HEADER"]
    (work / "run.sp").write_text(
        f"{title}\n.include {header}\n.include {env['SIGNOFF_NETLIST']}\n{body}")
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                              stderr=subprocess.STDOUT)
    lines = (work / "run.log").read_text(errors="replace").splitlines()
    bad = [ln for ln in lines if FAILED.match(ln)]
    if done.returncode != 0 or bad:
        raise BlockError(f"{name}: ngspice failed (exit {done.returncode}): "
                         + ("; ".join(bad[:3]) or "see " + str(work / "run.log")))
    figures = {}
    for ln in lines:
        m = FIGURE.match(ln)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures, work


def need(figures, names, deck):
    missing = [n for n in names if n not in figures]
    if missing:
        raise BlockError(f"{deck}: no figure {', '.join(missing)}")
    values = [figures[n] for n in names]
    if not all(np.isfinite(values)):
        raise BlockError(f"{deck}: a figure is not a number")
    return values


# UNIT CAPACITOR
def unit_size(netlist):
    """The drawn array's unit: the most common cap_cmim w and l in the extracted cdac."""
    text = Path(netlist).read_text()
    m = re.search(r"^\.subckt cdac\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise BlockError("the cells hold no cdac")
    sizes = Counter()
    for line in re.findall(r"^\S+\s+\S+\s+\S+\s+cap_cmim\b(.*)$", m.group(0), re.MULTILINE | re.IGNORECASE):
        size = dict(re.findall(r"\b([wl])=(\S+)", line, re.IGNORECASE))
        if "w" in size and "l" in size:
            sizes[(size["w"], size["l"])] += 1
    if not sizes:
        raise BlockError("the cdac holds no cap_cmim with w and l")
    return sizes.most_common(1)[0][0]


def measured_sigma(env):
    """Relative sigma of one unit, from UNIT_DRAWS units in one run of the kit's mismatch model."""
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    cap = re.findall(r"^(\.lib\s+\S*cornerCAP\.lib\s+)(cap_\w+)\s*$", header, re.MULTILINE)
    if len(cap) != 1 or cap[0][1].endswith("_mismatch"):
        raise BlockError("the header has no single cornerCAP.lib section without mismatch")
    # the same corner with the kit's per-instance mismatch draw
    mismatched = Path(env["SIGNOFF_DIR"]) / "header_mismatch.spice"
    mismatched.write_text(header.replace(cap[0][0] + cap[0][1], cap[0][0] + cap[0][1] + "_mismatch"))
    w, l = unit_size(env["SIGNOFF_NETLIST"])
    lines = ["nowsar model_units: one drawn unit, many draws of the kit's mismatch",
             f"vn n 0 dc 0 ac 1\nxn n 0 cap_cmim w={w} l={l} mm_ok=0"]
    for k in range(UNIT_DRAWS):
        lines.append(f"v{k} u{k} 0 dc 0 ac 1\nx{k} u{k} 0 cap_cmim w={w} l={l}")
    lines.append(".ac lin 1 1meg 1meg\n.control\nrun\nset wr_singlescale\nset wr_vecnames\n"
                 "wrdata units.txt i(vn) " + " ".join(f"i(v{k})" for k in range(UNIT_DRAWS))
                 + "\nquit\n.endc\n.end")
    _, work = run_deck(env, None, "units", header=mismatched, text="\n".join(lines) + "\n")
    currents = parse_units(work / "units.txt")
    nominal, draws = currents[0], currents[1:]
    if nominal <= 0:
        raise BlockError("units: the nominal unit carries no current")
    return float(np.std(draws / nominal - 1, ddof=1))


def parse_units(path):
    """|Im(I)| of every unit in units.txt (frequency, then re and im of each), nominal first."""
    if not Path(path).is_file():
        raise BlockError(f"{path}: no such file")
    with open(path) as f:
        f.readline()
        row = f.readline().split()
    if len(row) != 1 + 2 * (UNIT_DRAWS + 1):
        raise BlockError(f"{path}: expected {1 + 2 * (UNIT_DRAWS + 1)} fields, got {len(row)}")
    try:
        values = np.array([float(x) for x in row[1:]]).reshape(-1, 2)
    except ValueError as e:
        raise BlockError(f"{path}: {e}") from e
    return np.abs(values[:, 1])


# PARAMETERS
def params(env, with_reservoirs=True, with_sigma=False):
    """Every parameter of the model at this corner, with the run that gave it."""
    notes = {}

    caps, _ = run_deck(env, "bench/model_caps.sp", "caps")
    names = [f"c_{g}_ff" for g in model.GROUPS]
    groups = dict(zip(model.GROUPS, (c * 1e-15 for c in need(caps, names, "model_caps"))))
    top, c_r1, c_r2 = need(caps, ["c_top_ff", "c_r1_ff", "c_r2_ff"], "model_caps")
    dummy = top * 1e-15 - sum(groups.values())
    if dummy < 0:
        raise BlockError(f"model_caps: the groups ({sum(groups.values()) * 1e15:.1f} fF) exceed "
                         f"the whole top plate ({top:.1f} fF)")
    notes["array"] = "model_caps (extracted cdac)"

    cpar, _ = run_deck(env, "bench/cpar.sp", "cpar")
    (parasitic,) = need(cpar, ["cpar_ff"], "cpar")
    notes["parasitic"] = "cpar (sampler, comparator in reset)"

    offset, _ = run_deck(env, "bench/comp_offset.sp", "comp_offset")
    (vos,) = need(offset, ["vos_mv"], "comp_offset")
    noise, _ = run_deck(env, "bench/comp_noise.sp", "comp_noise")
    (vn,) = need(noise, ["vn_mv"], "comp_noise")
    notes["comparator"] = "comp_offset, comp_noise (.noise estimate)"

    ron, _ = run_deck(env, "bench/model_ron.sp", "ron")
    ron_names = [f"ron_{k:02d}" for k in range(1, 12)]
    ron_ohm = need(ron, ron_names, "model_ron")
    ron_v = [0.1 * k for k in range(1, 12)]
    notes["switch"] = "model_ron"

    side = model.Side(groups=groups, dummy=dummy, parasitic=parasitic * 1e-15)
    p = model.Params(vref=float(env["SIGNOFF_VREF"]), temp_c=float(env["SIGNOFF_TEMP"]),
                     p=side, n=model.Side(dict(groups), dummy, parasitic * 1e-15),
                     vos=vos * 1e-3, vn=vn * 1e-3, ron_v=tuple(ron_v), ron_ohm=tuple(ron_ohm),
                     source=f"blocks at {env['SIGNOFF_CORNER']}", notes=notes)

    if with_reservoirs:
        p.reservoirs = reservoirs(env, c_r1 * 1e-15, c_r2 * 1e-15)
        notes["reservoirs"] = ("msbstep (wake levels, phase on-times), model_caps (capacitance), "
                               "model_reservoir, model_bottoms, model_paths")
    if with_sigma:
        p.unit_sigma = measured_sigma(env)
        notes["unit_sigma"] = f"model_units ({UNIT_DRAWS} units, the kit's mismatch model)"
    return p.check()


def reservoirs(env, c1, c2):
    """The reservoirs and the step-wise charging of the MSB halves at this corner.

    Wake levels and phase on-times from the stepping run (msbstep), the segments behind the wake
    drivers from model_reservoir, the bottom plates from model_bottoms, the paths from model_paths."""
    _, work = run_deck(env, "bench/msbstep.sp", "msbstep")
    try:
        cols = read_wrdata(str(work / "msbstep.txt"))
    except FigureError as e:
        raise BlockError(f"msbstep: {e}") from e
    for name in ("time", "step", "r1", "r2", "ga1", "ga2"):
        if name not in cols:
            raise BlockError(f"msbstep: the record has no {name}")
    t = np.asarray(cols["time"], float)
    step = np.asarray(cols["step"], float)
    starts = rising_edges(t, step)
    if starts.size == 0:
        raise BlockError("msbstep: step never rises")
    at = np.searchsorted(t, starts[0])
    if t[at] < 100e-9:
        raise BlockError("msbstep: the first step comes before the reservoirs have woken")
    res = model.Reservoirs(v1=float(cols["r1"][at]), v2=float(cols["r2"][at]), c1=c1, c2=c2)
    res.phases = phase_times(t, starts, np.asarray(cols["ga1"], float),
                             np.asarray(cols["ga2"], float))
    res.driven = driven_segments(env)
    res.bottoms = bottom_plates(env)
    res.grid, res.paths = path_tables(env)
    # the levels that the run's two conversions leave, and its inputs, for the model beside them
    res.measured_end = (float(cols["r1"][-1]), float(cols["r2"][-1]))
    res.measured_inputs = deck_inputs((ROOT / "bench/msbstep.sp").read_text())
    return res


def rising_edges(t, x, level=None):
    """Times where x rises through level (half its peak unless given), interpolated."""
    level = 0.5 * x.max() if level is None else level
    k = np.nonzero((x[1:] > level) & (x[:-1] <= level))[0]
    return t[k] + (level - x[k]) / (x[k + 1] - x[k]) * (t[k + 1] - t[k])


def falling_edges(t, x, level=None):
    return rising_edges(t, -x, None if level is None else -level)


def phase_times(t, starts, ga1, ga2):
    """Mean on-times (s) of the first and the second phase after each rise of step.

    ga1 and ga2 take turns, the order set by the direction, so each step's first phase is the
    phase line that rises first after it. A phase is on from its line's rise through half the
    rail to its fall."""
    level = 0.5 * max(ga1.max(), ga2.max())
    pulses = []
    for line in (ga1, ga2):
        rises, falls = rising_edges(t, line, level), falling_edges(t, line, level)
        for r in rises:
            after = falls[falls > r]
            if after.size:
                pulses.append((r, after[0] - r))
    pulses.sort()
    first, second = [], []
    for k, start in enumerate(starts):
        end = starts[k + 1] if k + 1 < len(starts) else np.inf
        inside = [p for p in pulses if start <= p[0] < end]
        if len(inside) != 2:
            raise BlockError(f"msbstep: {len(inside)} phase pulses after the step at "
                             f"{start * 1e9:.1f} ns, expected 2")
        first.append(inside[0][1])
        second.append(inside[1][1])
    return (float(np.mean(first)), float(np.mean(second)))


def driven_segments(env):
    """Each reservoir's segments on vref through a wake driver: (F, ohm), r1 then r2.

    Y = jwCg + jwCv / (1 + jwRCv): the low frequency gives Cg + Cv, and at the high frequency
    x = wRCv = (C_low - C_high) / (G / w), then Cv = (G / w)(1 + x^2) / x."""
    fig, _ = run_deck(env, "bench/model_reservoir.sp", "reservoir")
    return segments(fig)


def segments(fig):
    (f_high,) = need(fig, ["f_high_hz"], "model_reservoir")
    w = 2 * np.pi * f_high
    driven = []
    for r in ("r1", "r2"):
        low, high, g = need(fig, [f"c_{r}_low_ff", f"c_{r}_high_ff", f"g_{r}_high_us"],
                            "model_reservoir")
        low, high, g = low * 1e-15, high * 1e-15, g * 1e-6 / w
        if not (g > 0 and low > high):
            raise BlockError(f"model_reservoir: {r} shows no segment behind a driver")
        x = (low - high) / g
        c = g * (1 + x * x) / x
        driven.append((c, x / w / c))
    return tuple(driven)


def bottom_plates(env):
    """Each MSB half's bottom plate: its capacitance to all but the top, and to each other half."""
    fig, _ = run_deck(env, "bench/model_bottoms.sp", "bottoms")
    halves = [g for g in model.GROUPS if g[0] in "876"]
    bottoms = {}
    for h in halves:
        whole, top = need(fig, [f"c_{h}_self_ff", f"c_{h}_top_ff"], "model_bottoms")
        others = [o for o in halves if o != h]
        shares = need(fig, [f"c_{h}_{o}_ff" for o in others], "model_bottoms")
        bottoms[h] = {"rest": (whole - top) * 1e-15}
        bottoms[h].update({o: c * 1e-15 for o, c in zip(others, shares)})
    return bottoms


# the pair's ports as the paths deck drives them: a path on, the output stage off
PAIR_PORTS = {"go": "0", "mv": "vdd", "nf": "vdd", "pdb": "vdd", "r1": "rs", "r2": "rs",
              "vref": "vref", "vddl": "vdd", "vdd": "vdd", "vss": "0"}
PHASE_PORTS = {1: {"ga1": "vdd", "ga1b": "0", "ga2": "0", "ga2b": "vdd"},
               2: {"ga1": "0", "ga1b": "vdd", "ga2": "vdd", "ga2b": "0"}}
PAIR_K = {8: 4, 7: 2, 6: 1}
PATH_STEP = 0.025                      # V, the tables' grid


def path_tables(env):
    """Current from each half's bottom into r1 and r2 through its closed path, on a grid of both.

    The deck is written from msbpair's own port list, so it follows the pair's ports by name.
    Phase 1 (ga1) puts A on r1 and B on r2, phase 2 (ga2) the other way."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    m = re.search(r"^\.subckt\s+msbpair\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise BlockError("the cells hold no msbpair")
    ports = [p.lower() for p in m.group(1).split() if "=" not in p]
    known = set(PAIR_PORTS) | set(PHASE_PORTS[1]) | {"bota", "botb"}
    unknown = [p for p in ports if p not in known]
    if unknown:
        raise BlockError(f"model_paths: msbpair has port(s) {', '.join(unknown)} that the deck "
                         "does not drive")
    lines = ["nowsar model_paths: the reservoir paths of the MSB pairs",
             "vdd vdd 0 {vdd}", "vvr vref 0 {vref}", "vb bs 0 0", "vr rs 0 0"]
    saved = []
    for phase in (1, 2):
        for bit, k in PAIR_K.items():
            nodes = {**PAIR_PORTS, **PHASE_PORTS[phase], "bota": f"a{phase}{bit}",
                     "botb": f"b{phase}{bit}"}
            lines += [f"vma{phase}{bit} bs a{phase}{bit} 0", f"vmb{phase}{bit} bs b{phase}{bit} 0",
                      f"x{phase}{bit} {' '.join(nodes[p] for p in ports)} msbpair k={k}"]
            saved += [f"i(vma{phase}{bit})", f"i(vmb{phase}{bit})"]
    lines += [f".dc vb 0 {{vref}} {PATH_STEP} vr 0 {{vref}} {PATH_STEP}", ".control",
              "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata paths.txt v(bs) v(rs) " + " ".join(saved), "quit", ".endc", ".end"]
    _, work = run_deck(env, None, "paths", text="\n".join(lines) + "\n")
    try:
        cols = read_wrdata(str(work / "paths.txt"))
    except FigureError as e:
        raise BlockError(f"model_paths: {e}") from e
    return parse_paths(cols, float(env["SIGNOFF_VREF"]))


def parse_paths(cols, vref):
    """The grid and {"8a1": table[bottom][reservoir]} from the sweep (bottom inner, reservoir outer)."""
    count = int(round(vref / PATH_STEP)) + 1
    for name in ("v(bs)", "v(rs)"):
        if name not in cols or len(cols[name]) != count * count:
            raise BlockError(f"model_paths: {name} does not hold the {count} x {count} sweep")
    grid = np.asarray(cols["v(bs)"][:count], float)
    if not np.allclose(np.diff(grid), PATH_STEP, atol=1e-9):
        raise BlockError("model_paths: the bottom sweep is not the grid")
    paths = {}
    for phase in (1, 2):
        for bit in PAIR_K:
            for half, column in (("a", f"i(vma{phase}{bit})"), ("b", f"i(vmb{phase}{bit})")):
                if column not in cols:
                    raise BlockError(f"model_paths: no {column}")
                values = np.asarray(cols[column], float)
                if values.size != count * count or not np.all(np.isfinite(values)):
                    raise BlockError(f"model_paths: {column} is not the whole sweep")
                reservoir = (1 if half == "a" else 2) if phase == 1 else (2 if half == "a" else 1)
                paths[f"{bit}{half}{reservoir}"] = values.reshape(count, count).T.tolist()
    return grid.tolist(), paths


def deck_inputs(text):
    """The levels (vinp, vinn) of a deck's input sources vinps and vinns."""
    levels = []
    for name in ("vinps", "vinns"):
        m = re.search(rf"^{name}\s+\S+\s+0\s+([-+\d.eE]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if not m:
            raise BlockError(f"the deck has no DC source {name}")
        levels.append(float(m.group(1)))
    return tuple(levels)
