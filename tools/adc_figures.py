#!/usr/bin/env python3
import math
import os
import sys

LSB = 2.0 / 1024                       # V, differential, code k centred at (k - 511.5) LSB
DC_CODES = [64, 192, 320, 448, 576, 704, 832, 960]
BITS = 10


class FigureError(Exception):
    """The recorded run does not give the figure."""


def read_wrdata(path):
    """Read a single-scale wrdata file with a header of vector names; returns {name: list}."""
    if not os.path.exists(path):
        raise FigureError(f"{path}: no such file (did the deck run and write it?)")
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise FigureError(f"{path}: empty file")
        cols = {name: [] for name in header}
        for lineno, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise FigureError(f"{path}:{lineno}: {len(parts)} fields, header has {len(header)}")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise FigureError(f"{path}:{lineno}: not a number: {line.strip()}")
            for name, v in zip(header, vals):
                cols[name].append(v)
    if len(cols[header[0]]) < 2:
        raise FigureError(f"{path}: fewer than two rows")
    return cols


def _col(cols, name):
    for key in (name, f"v({name})"):
        if key in cols:
            return cols[key]
    raise FigureError(f"vector {name} is missing from the recorded run")


def crossings(t, v, level, falling):
    """Times at which v crosses level (linear interpolation), falling or rising."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if falling and a >= level > b or (not falling) and a < level <= b:
            out.append(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    return out


def value_at(t, v, when):
    """v at time when (linear interpolation); when must lie inside the record."""
    if when < t[0] or when > t[-1]:
        raise FigureError(f"time {when:.4g} s lies outside the record")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def word_at(t, bits, when, half):
    """The unsigned word whose bit vectors (MSB first) are bits, read at time when."""
    w = 0
    for b in bits:
        w = (w << 1) | (1 if value_at(t, b, when) > half else 0)
    return w


def nearest_code(vin):
    """The code whose centre is nearest vin, and how far vin is from it in LSB."""
    k = round(vin / LSB + 511.5)
    return k, vin / LSB + 511.5 - k


def figures(cols):
    t = _col(cols, "time")
    pd, trk, cal, valid, vin = (_col(cols, n) for n in ("pd", "trk", "cal", "valid", "vin"))
    code_bits = [_col(cols, f"c{i}") for i in range(BITS - 1, -1, -1)]
    raw_bits = [_col(cols, f"r{i}") for i in range(BITS - 1, -1, -1)]
    half = 0.5 * max(max(pd), max(trk))
    if half < 0.3:
        raise FigureError("logic levels never rise: pd and trk stay low")

    releases = crossings(t, pd, half, falling=True)
    if not releases:
        raise FigureError("pd is never released")
    t_rel = releases[0]
    samples = [s for s in crossings(t, trk, half, falling=True) if s > t_rel]
    if len(samples) < 2:
        raise FigureError("fewer than two sampling instants after the release")
    # A conversion samples at a fall of trk. Its code, registered at f9, is read just before the
    # next fall, and it is a calibration when cal is high just before its own.
    dt = 1e-9  # read just before the next sampling instant
    convs = []
    for n in range(len(samples) - 1):
        s, nxt = samples[n], samples[n + 1]
        convs.append({
            "t": s,
            "vin": value_at(t, vin, s),
            "cal": value_at(t, cal, s - dt) > half,
            "code": word_at(t, code_bits, nxt - dt, half),
            "raw": word_at(t, raw_bits, nxt - dt, half),
            "valid": value_at(t, valid, nxt - dt) > half,
        })
    cal_convs = [c for c in convs if c["cal"]]
    if len(cal_convs) != 4:
        raise FigureError(f"{len(cal_convs)} calibration conversions after the release, not 4")
    after = convs[convs.index(cal_convs[-1]) + 1:]
    if len(after) < 1 + len(DC_CODES):
        raise FigureError(f"{len(after)} conversions after calibration, need {1 + len(DC_CODES)}")
    valid_rises = [r for r in crossings(t, valid, half, falling=False) if r > t_rel]
    if not valid_rises:
        raise FigureError("valid never rises after the release")

    cmp = _col(cols, "cmp")
    v_cmp = value_at(t, cmp, t_rel - 1e-9)
    vhigh = max(pd)
    out = {}
    # cmp 1 ns before the release, from the nearer rail
    out["cmp_pd_mv"] = 1e3 * min(abs(v_cmp), abs(vhigh - v_cmp))
    # mean calibration raw code - 511.5
    out["raw_offset_lsb"] = sum(c["raw"] for c in cal_convs) / 4.0 - 511.5
    # release of pd to the first rise of valid
    out["t_first_code_us"] = (valid_rises[0] - t_rel) * 1e6
    first = after[0]
    if not first["valid"]:
        raise FigureError("the first conversion after calibration is not marked valid")
    k, off = nearest_code(first["vin"])
    if k != 512 or abs(off) > 0.05:
        raise FigureError(f"first calibrated input is {first['vin'] * 1e3:.4f} mV, not the centre of code 512")
    # first calibrated code less 512, its input at code 512's centre
    out["residual_offset_lsb"] = first["code"] - 512
    errors = []
    for c, want in zip(after[1:1 + len(DC_CODES)], DC_CODES):
        k, off = nearest_code(c["vin"])
        if k != want or abs(off) > 0.05:
            raise FigureError(f"input {c['vin'] * 1e3:.3f} mV is not the centre of code {want}")
        if not c["valid"]:
            raise FigureError(f"the conversion of code {want}'s centre is not marked valid")
        errors.append(abs(c["code"] - want))
    # largest |code - k| over the eight DC inputs
    out["code_error_lsb"] = max(errors)
    out["_codes"] = [c["code"] for c in after[:1 + len(DC_CODES)]]
    out["_cal_raw"] = [c["raw"] for c in cal_convs]
    return out


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        f = figures(read_wrdata(os.path.join(run_dir, "adc.txt")))
    except FigureError as e:
        print(f"adc_figures: error: {e}", file=sys.stderr)
        return 1
    print("adc codes (first calibrated, then the 8 DC inputs): " + " ".join(map(str, f["_codes"])))
    print("adc calibration raw codes: " + " ".join(map(str, f["_cal_raw"])))
    for name in ("code_error_lsb", "residual_offset_lsb", "raw_offset_lsb", "t_first_code_us", "cmp_pd_mv"):
        print(f"{name} = {f[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
