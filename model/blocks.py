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
        notes["reservoirs"] = "msbstep (wake levels), model_caps (capacitance)"
    if with_sigma:
        p.unit_sigma = measured_sigma(env)
        notes["unit_sigma"] = f"model_units ({UNIT_DRAWS} units, the kit's mismatch model)"
    return p.check()


def reservoirs(env, c1, c2):
    """Wake levels of r1 and r2 from the stepping run: just before its first step."""
    _, work = run_deck(env, "bench/msbstep.sp", "msbstep")
    try:
        cols = read_wrdata(str(work / "msbstep.txt"))
    except FigureError as e:
        raise BlockError(f"msbstep: {e}") from e
    for name in ("time", "step", "r1", "r2"):
        if name not in cols:
            raise BlockError(f"msbstep: the record has no {name}")
    t = np.asarray(cols["time"], float)
    step = np.asarray(cols["step"], float)
    rises = np.nonzero((step[1:] > 0.5 * step.max()) & (step[:-1] <= 0.5 * step.max()))[0]
    if rises.size == 0:
        raise BlockError("msbstep: step never rises")
    at = rises[0]
    if t[at] < 100e-9:
        raise BlockError("msbstep: the first step comes before the reservoirs have woken")
    res = model.Reservoirs(v1=float(cols["r1"][at]), v2=float(cols["r2"][at]), c1=c1, c2=c2)
    # the levels that the run's two conversions leave, for the model's own prediction beside them
    res.measured_end = (float(cols["r1"][-1]), float(cols["r2"][-1]))
    return res
