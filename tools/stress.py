#!/usr/bin/env python3
"""Voltage stress of every MOS device of one or more instances over a transient run."""
import argparse
import os
import re
import sys

import numpy as np

RATINGS = (("sg13g2_lv_", 1.65), ("sg13g2_hv_", 3.3))   # SG13G2 Process Specification, 2.1 to 2.5
GROUND = ("0", "gnd")


class StressError(Exception):
    pass


def rating_of(model):
    name = model.split(":")[-1].lower()
    for key, volts in RATINGS:
        if name.startswith(key):
            return volts
    raise StressError(f"device model '{model}' has no known voltage rating")


def read_devices(path, instance):
    """MOS devices (OSDI 'n' instances) under `instance` in ngspice's `listing e`.

    Returns a list of (name, d, g, s, model)."""
    if not os.path.isfile(path):
        raise StressError(f"device listing {path} is missing")
    prefix = f"n.{instance.lower()}."
    line_re = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
    devices = []
    with open(path, errors="replace") as f:
        for line in f:
            m = line_re.match(line)
            if not m or not m.group(1).lower().startswith(prefix):
                continue
            name, d, g, s, _b, model = (x.lower() for x in m.groups())
            devices.append((name, d, g, s, model))
    if not devices:
        raise StressError(f"no device of instance '{instance}' in {path}")
    return devices


def read_raw(path):
    """ngspice binary rawfile, real data: (dict name -> index, array points x variables)."""
    if not os.path.isfile(path):
        raise StressError(f"rawfile {path} is missing")
    with open(path, "rb") as f:
        data = f.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"rawfile {path} has no binary data section")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    var_lines = []
    in_vars = False
    for line in header:
        if in_vars and line.startswith(("\t", " ")):
            var_lines.append(line.split())
            continue
        in_vars = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_vars = True
    try:
        nvars = int(fields["no. variables"])
        npoints = int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"rawfile {path}: header lacks its variable or point count")
    if "complex" in fields.get("flags", "").lower():
        raise StressError(f"rawfile {path}: complex data, a transient is expected")
    if len(var_lines) != nvars:
        raise StressError(f"rawfile {path}: {len(var_lines)} variables listed, {nvars} announced")
    names = {}
    for k, parts in enumerate(var_lines):
        if len(parts) < 3 or int(parts[0]) != k:
            raise StressError(f"rawfile {path}: garbled variable line {' '.join(parts)}")
        names[parts[1].lower()] = k
    body = data[marker + len(b"Binary:\n"):]
    need = nvars * npoints * 8
    if len(body) < need or npoints < 2:
        raise StressError(f"rawfile {path}: {len(body)} bytes of data, {need} expected")
    values = np.frombuffer(body[:need], dtype="<f8").reshape(npoints, nvars)
    if not np.all(np.isfinite(values)):
        raise StressError(f"rawfile {path}: data holds NaN or infinity")
    return names, values


def node_wave(node, names, values, device):
    if node in GROUND:
        return np.zeros(values.shape[0])
    key = f"v({node})"
    if key not in names:
        raise StressError(f"node '{node}' of device {device} is not in the rawfile: save it")
    return values[:, names[key]]


def stress(devices, names, values):
    """Worst ratio over devices: (ratio, device, kind, volts, time, per-rating worst volts).

    stress_ratio: the largest |Vgs|, |Vgd| or |Vds| over the run, over the device's rating."""
    if "time" not in names:
        raise StressError("rawfile has no time vector")
    time = values[:, names["time"]]
    worst = None
    by_rating = {}
    for name, d, g, s, model in devices:
        rating = rating_of(model)
        vd, vg, vs = (node_wave(n, names, values, name) for n in (d, g, s))
        for kind, wave in (("vgs", vg - vs), ("vgd", vg - vd), ("vds", vd - vs)):
            k = int(np.argmax(np.abs(wave)))
            volts = float(wave[k])
            ratio = abs(volts) / rating
            by_rating[rating] = max(by_rating.get(rating, 0.0), abs(volts))
            if worst is None or ratio > worst[0]:
                worst = (ratio, name, kind, volts, float(time[k]))
    return worst + (by_rating,)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--instance", action="append",
                    help="instance whose devices are judged (repeat for several; default xs)")
    ap.add_argument("--raw", default="stress.raw")
    ap.add_argument("--devices", default="stress_devices.txt")
    args = ap.parse_args(argv)
    try:
        devices = []
        for inst in args.instance or ["xs"]:
            devices += read_devices(os.path.join(args.dir, args.devices), inst)
        names, values = read_raw(os.path.join(args.dir, args.raw))
        ratio, name, kind, volts, t, by_rating = stress(devices, names, values)
    except StressError as e:
        print(f"stress.py: error: {e}", file=sys.stderr)
        return 1
    dev = name[2:].rsplit(".", 1)[0]
    print(f"worst device {dev}: {kind} {volts:.4f} V at {t * 1e6:.4f} us, "
          f"{len(devices)} devices judged")
    print(f"stress_ratio = {ratio:.4f}")
    if 1.65 in by_rating:
        print(f"stress_lv_v = {by_rating[1.65]:.4f}")
    if 3.3 in by_rating:
        print(f"stress_hv_v = {by_rating[3.3]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
