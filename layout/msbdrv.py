#!/usr/bin/env python3
"""Usage: python3 layout/msbdrv.py [OUT.gds], build/layout/msbdrv.gds by default."""
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PCELLS = os.path.join(ROOT, "build", "layout", "pcells")

ACT, POLY, CONT, NW, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
TXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}

G = 0.005                      # drawing grid


def s(v):
    return round(round(v / G) * G, 4)


# PCELLS
# One finger a device, since every finger extracts as its own PSP device (design note 29).
_MAKE = r"""
import sys, os
K = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[:0] = [K, K + '/pycell4klayout-api/source/python']
import pya, sg13g2_pycell_lib
kind, w, l, out = sys.argv[1:5]
ly = pya.Layout(); ly.dbu = 0.001
top = ly.create_cell('t')
pc = ly.create_cell(kind, 'SG13_dev', {'w': w + 'u', 'l': l + 'u', 'ng': '1'})
top.insert(pya.CellInstArray(pc.cell_index(), pya.Trans()))
ly.write(out)
"""
_cells = {}


def pcell(kind, w, l):
    """The kit's one-finger device as a gdstk cell, made afresh each run by the kit's PCell."""
    key = f"{kind}_w{w:g}_l{l:g}".replace(".", "p")
    if key in _cells:
        return _cells[key]
    os.makedirs(PCELLS, exist_ok=True)
    path = os.path.join(PCELLS, key + ".gds")
    key = "msbdrv_" + key            # apart from other blocks' cells in a shared library
    if os.path.exists(path):
        os.remove(path)
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        sys.exit("msbdrv.py: PYTHON_EXE (the Python with the klayout module) is not set")
    subprocess.run([exe, "-c", _MAKE, kind, f"{w:g}", f"{l:g}", path], check=True)
    lib = gdstk.read_gds(path)
    src = next(c for c in lib.cells if c.name == kind)
    cell = gdstk.Cell(key)
    for p in src.polygons:          # shapes only, the PCell's text is no port
        cell.add(p.copy())
    _cells[key[len("msbdrv_"):]] = cell
    return cell


# PAIR DEVICES
def devices(k, mx=1):
    """One msbpair's devices by row (A stage, decode, B stage), left to right as placed.

    fx = +1 puts the source left, the drain right and the gate contact right of the drain.
    The local phase gate whose line comes from this side's strap stands at the decode's
    outer end, so each phase line runs only from its strap to its nearest gate. The output
    devices stand outermost, which keeps the bottom-plate tracks short, and each data gate
    stands beside the stage it drives rather than in the decode, which narrows the decode
    that the window and phase-gate outputs cross.
    """
    wl = 0.15 * k + 0.3                                  # xga, xgb NMOS and PMOS, xhb NMOS
    wph = 0.3 * k + 0.3                                  # xhb PMOS
    wh = 0.15 * k + 0.3                                  # xh and the local phase gates
    left, right = ("1", "2") if mx > 0 else ("2", "1")
    P_A = [("XPA3", 1.2 * k, "bota", "s2b", "r2", +1), ("XPA2", 3 * k, "bota", "hb", "xa", -1),
           ("XPA1", 3 * k, "xa", "ga", "vref", -1),
           ("xga.XMPA", wl, "ga", "gobd", "vdd", +1), ("xga.XMPB", wl, "ga", "pdb", "vdd", +1)]
    P_B = [("XPB3", 1.2 * k, "botb", "s1b", "r2", -1), ("XPB2", 3 * k, "botb", "hb", "xb", +1),
           ("XPB1", 3 * k, "xb", "gb", "vref", +1),
           ("xgb.XMPA", wl, "gb", "god", "vdd", -1), ("xgb.XMPB", wl, "gb", "pdb", "vdd", -1)]
    N_A = [("XNA3", 0.6 * k, "bota", "s1", "r1", +1), ("XNA2", k, "bota", "h", "ya", -1),
           ("XNA1", k, "ya", "ga", "vss", -1),
           ("xga.XMNB", wl, "n1a", "pdb", "vss", +1), ("xga.XMNA", wl, "ga", "gobd", "n1a", +1)]
    N_B = [("XNB3", 0.6 * k, "botb", "s2", "r1", -1), ("XNB2", k, "botb", "h", "yb", +1),
           ("XNB1", k, "yb", "gb", "vss", +1),
           ("xgb.XMNB", wl, "n1b", "pdb", "vss", -1), ("xgb.XMNA", wl, "gb", "god", "n1b", -1)]
    L, R = left, right
    P_D = [(f"xs{L}.XMPB", wh, f"s{L}b", f"ga{L}", "vdd", +1), (f"xs{L}.XMPA", wh, f"s{L}b", "hb", "vdd", +1),
           (f"xs{L}i.XMP", 0.6, f"s{L}", f"s{L}b", "vdd", +1),
           ("xh.XMPA", wh, "h", "mv", "vdd", +1), ("xh.XMPB", wh, "h", "nf", "vdd", +1),
           ("XGOP", 0.6, "gob", "go", "vddl", +1), ("XGO2P", 0.6, "god", "gob", "vddl", +1, 0.4),
           ("XGO3P", 0.6, "gobd", "god", "vddl", +1, 0.4),
           ("xhb.XMP", wph, "hb", "h", "vdd", +1),
           (f"xs{R}i.XMP", 0.6, f"s{R}", f"s{R}b", "vdd", +1),
           (f"xs{R}.XMPA", wh, f"s{R}b", "hb", "vdd", +1), (f"xs{R}.XMPB", wh, f"s{R}b", f"ga{R}", "vdd", +1)]
    N_D = [(f"xs{L}.XMNB", wh, f"n{L}s", f"ga{L}", "vss", +1), (f"xs{L}.XMNA", wh, f"s{L}b", "hb", f"n{L}s", +1),
           (f"xs{L}i.XMN", 0.3, f"s{L}", f"s{L}b", "vss", +1),
           ("xh.XMNB", wh, "n1h", "nf", "vss", +1), ("xh.XMNA", wh, "h", "mv", "n1h", +1),
           ("XGON", 0.3, "gob", "go", "vss", +1), ("XGO2N", 0.3, "god", "gob", "vss", +1, 0.4),
           ("XGO3N", 0.3, "gobd", "god", "vss", +1, 0.4),
           ("xhb.XMN", wl, "hb", "h", "vss", +1),
           (f"xs{R}i.XMN", 0.3, f"s{R}", f"s{R}b", "vss", +1),
           (f"xs{R}.XMNA", wh, f"s{R}b", "hb", f"n{R}s", -1), (f"xs{R}.XMNB", wh, f"n{R}s", f"ga{R}", "vss", -1)]

    def norm(lst):
        out = []
        for d in lst:
            name, w, dn, gn, sn, fx = d[:6]
            out.append(dict(name=name, w=round(w, 3), l=d[6] if len(d) > 6 else 0.13, d=dn, g=gn, s=sn, fx=fx))
        return out
    return dict(P=(norm(P_A), norm(P_D), norm(P_B)), N=(norm(N_A), norm(N_D), norm(N_B)))


LOCAL = {"xa", "xb", "ya", "yb", "n1a", "n1b", "n1h", "n1s", "n2s"}                   # Metal1 bridges
TIED = {"P": "vdd", "N": "vss"}                                                      # to the tap strip

# DEVICE FRAME
# gate centre at x = 0, diffusion at y > 0, channel side at y < 0
GY = -0.40          # gate contact centre (Cnt.e: 0.32 um from the diffusion)
VY = 0.15           # source/drain via, near the channel end of the diffusion
PAD = 0.145         # half of a 0.29 um Metal1/2/3 landing pad (via 0.19 + 0.05 all round)


def sd_off(l):
    return l / 2 + 0.19      # source/drain contact column from the gate centre (PCell: 0.11 + 0.08)


def extent(dev):
    """left and right reach (Metal1 pads, poly pad) about the gate centre, in the device's fx."""
    sd = sd_off(dev["l"])
    left, right = sd + PAD, sd + 0.51 + 0.15
    return (-left, right) if dev["fx"] > 0 else (-right, left)


def row_geometry(groups):
    """The A group's x from 0 and its width, the decode's x about 0 and its half width.

    Devices sit 0.22 um apart pad to pad.
    """
    a, dec, _ = groups
    gap = 0.22
    xa, x = [], 0.0
    for dev in a:
        lo, hi = extent(dev)
        xa.append(x - lo)
        x = x - lo + hi + gap
    a_width = x - gap
    xs, prev = [], None
    for dev in dec:
        lo, hi = extent(dev)
        if prev is None:
            x = -lo
        else:
            pdev, px = prev
            x = px + extent(pdev)[1] + gap - lo
        xs.append(x)
        prev = (dev, x)
    left = xs[0] + extent(dec[0])[0]
    right = xs[-1] + extent(prev[0])[1]
    mid = (left + right) / 2
    return xa, a_width, [v - mid for v in xs], (right - left) / 2


def place_row(groups, xd):
    """x of every device: the A group from -xd rightwards, the B group its mirror, the decode centred."""
    xa, a_width, xdec, half = row_geometry(groups)
    assert a_width + 0.3 + half <= xd + 1e-6
    return [s(v - xd) for v in xa], [s(v) for v in xdec], [s(xd - v) for v in xa]


def half_width(k):
    """The smallest xd that fits both rows of a band (0.3 um between the output group and the decode)."""
    need = 0
    for mx in (1, -1):
        g = devices(k, mx)
        for row in "PN":
            _, a_width, _, half = row_geometry(g[row])
            need = max(need, a_width + 0.3 + half)
    return s(need + 0.0025)


# STRAPS AND TRACKS
SIG_W, PWR_W, STRAP_GAP = 0.3, 1.0, 0.3
LEFT = ["dp8", "mp8", "dp7", "mp7", "dp6", "mp6", "nf", "ga1", ("vss", PWR_W), ("vref", PWR_W), ("r1", PWR_W)]
RIGHT = ["dn8", "mn8", "dn7", "mn7", "dn6", "mn6", "pdb", "ga2", ("vdd", PWR_W), ("vddl", PWR_W), ("r2", PWR_W)]
GLOBAL = ["nf", "ga1", "vref", "r1", "pdb", "ga2", "vddl", "r2"]     # channel tracks to straps

# The timer's lines switch at every step of every pair, so their straps and tracks keep
# wider gaps (coupling at 0.25 to 0.3 um was most of their 90 to 147 fF).
PHASE = {"nf", "ga1", "ga2"}
PHASE_GAP = 1.0
PHASE_TRACK_GAP = 0.45

# channel tracks from the PMOS side down; a|b shares one y, one segment each
# h and hb swing apart at every step of their pair, so they lie apart (9.4 fF side by side), one
# on each side of the outputs.
TRACKS = [("vddl", 0.2), ("vref", 1.0), ("r2", 1.0), ("s1b", 0.2), ("s2b", 0.2), ("go", 0.2), ("gob", 0.2),
          ("god", 0.2), ("gobd", 0.2), ("ga|gb", 0.2), ("ga1|ga2", 0.2), ("mv", 0.2), ("nf", 0.2),
          ("s1", 0.2), ("s2", 0.2), ("pdb", 0.2), ("hb", 0.2), ("bota|botb", 1.0), ("h", 0.2), ("r1", 1.0)]
TRACK_GAP = 0.25
_io = [t[0] for t in TRACKS].index("bota|botb")
NEAR_OUT = {t[0] for t in TRACKS[_io - 2:_io + 3]} - {"bota|botb"}     # output track's neighbours


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.mx, self.y0 = 1, 0.0

    def box(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((self.mx * x0, self.mx * x1))
        self.cell.add(gdstk.rectangle((s(xa), s(self.y0 + min(y0, y1))), (s(xb), s(self.y0 + max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y, n_y=1):
        """n_y vias of 0.19 um, 0.42 um apart in y, centred on (x, y)."""
        for i in range(n_y):
            yc = y + (i - (n_y - 1) / 2) * 0.42
            self.box(layer, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)

    def device(self, cell, l, xc, yb, fx, fy):
        """the PCell with its gate centre at xc and its diffusion edge at yb, mirrored by fx, fy."""
        g = l / 2 + 0.34
        fx = fx * self.mx
        xc = self.mx * xc
        if fx > 0:
            ref = gdstk.Reference(cell, (s(xc - g), s(self.y0 + yb)), x_reflection=fy < 0)
        elif fy > 0:
            ref = gdstk.Reference(cell, (s(xc + g), s(self.y0 + yb)), rotation=3.141592653589793, x_reflection=True)
        else:
            ref = gdstk.Reference(cell, (s(xc + g), s(self.y0 + yb)), rotation=3.141592653589793)
        self.cell.add(ref)


def band(dr, k, y0, mx, xd, xc, strap_x, go_name, mv_name):
    """Draw one pair at height y0, mirrored about the centre line for mx = -1.

    The A stage is at the left end and the B stage mirrors it at the right, so the two
    outputs leave on one shared track with mirror-image wires. Returns (height, outputs).
    """
    dr.mx, dr.y0 = mx, y0
    g = devices(k, mx)
    placed = {}
    for row in "PN":
        xa, xdec, xb = place_row(g[row], xd)
        a, dec, b = g[row]
        lst = list(zip(a, xa)) + list(zip(dec, xdec)) + list(zip(b, xb))
        placed[row] = sorted(lst, key=lambda t: t[1])
    wmax = {r: max(d["w"] for d, _ in placed[r]) for r in "PN"}

    # VERTICAL PLAN (band-local y)
    y_ptap = 0.0                               # substrate tie strip, Metal1 0.6 um
    y_n = 0.6 + 0.75 + wmax["N"]               # NMOS diffusion edge on the channel side
    y = y_n + 0.755 + 0.25                      # above the NMOS gate and via-stack pads
    ty = {}
    for name, w in reversed(TRACKS):
        extra = PHASE_TRACK_GAP if set(name.split("|")) & PHASE else 0.0
        y += extra
        ty[name] = (y + w / 2, w)
        y += w + TRACK_GAP + extra
    y_p = y - TRACK_GAP + 0.8                  # PMOS diffusion edge on the channel side
    y_ntap = y_p + wmax["P"] + 0.75            # NWell tie strip, Metal1 0.6 um
    y_nw_top = y_ntap + 0.6 + 0.2
    height = y_nw_top + 0.65

    def track_of(net):
        for name, (yc, w) in ty.items():
            if net in name.split("|"):
                return yc, w
        raise KeyError(net)

    stubs = {}                                 # net -> list of x of the stubs landing on its track
    # DEVICES, CONTACTS, STUBS AND BRIDGES
    # PMOS stubs are Metal2 and NMOS stubs Metal4, so the two rows never collide.
    for row in "PN":
        fy = 1 if row == "P" else -1
        yb = y_p if row == "P" else y_n
        for i, (dev, x) in enumerate(placed[row]):
            kind = "pmos" if row == "P" else "nmos"
            l, w, fx = dev["l"], dev["w"], dev["fx"]
            dr.device(pcell(kind, w, l), l, x, yb, fx, fy)
            sd = sd_off(l)

            def Y(v):            # device frame to band
                return yb + fy * v

            def X(v):
                return x + fx * v
            # gate: poly down from the gate, across to a contact beside the drain
            gx = sd + 0.51
            dr.box(POLY, X(-l / 2), Y(-0.18), X(l / 2), Y(GY - 0.065))
            dr.box(POLY, X(-l / 2), Y(GY - 0.065), X(gx), Y(GY + 0.065))
            dr.box(POLY, X(gx - 0.15), Y(GY - 0.15), X(gx + 0.15), Y(GY + 0.15))
            dr.box(CONT, X(gx - 0.08), Y(GY - 0.08), X(gx + 0.08), Y(GY + 0.08))
            dr.box(M1, X(gx - 0.15), Y(GY - 0.17), X(gx + 0.15), Y(GY + 0.15))   # 0.096 um2 (M1.d)
            terms = [(gx, GY, dev["g"])]
            vy = min(VY, w / 2)
            for side, net in ((-sd, dev["s"]), (sd, dev["d"])):
                if net == TIED[row]:
                    # straight out to the tap strip on the far side
                    y_end = (y_ntap + 0.1) if row == "P" else (y_ptap + 0.5)
                    dr.box(M1, X(side - 0.08), Y(w - 0.1), X(side + 0.08), y_end)
                    continue
                if net in LOCAL:
                    # Metal1 bridge to the neighbour's facing contact column, beyond the diffusion
                    nb = [(d2, x2) for d2, x2 in placed[row] if d2 is not dev and net in (d2["d"], d2["s"])]
                    assert len(nb) == 1, (dev["name"], net)
                    d2, x2 = nb[0]
                    assert abs(x2 - x) < 3.0 and d2["w"] == w, (dev["name"], d2["name"])
                    col2 = x2 + d2["fx"] * sd_off(d2["l"]) * (1 if d2["d"] == net else -1)
                    assert (col2 - x2) * (X(side) - x) < 0, ("bridge columns do not face", dev["name"], d2["name"])
                    xl, xr = sorted((X(side), col2))
                    dr.box(M1, X(side - 0.08), Y(w - 0.1), X(side + 0.08), Y(w + 0.45))
                    dr.box(M1, xl - 0.08, Y(w + 0.15), xr + 0.08, Y(w + 0.45))
                    continue
                terms.append((side, vy, net))
            for tx, tyy, net in terms:
                xx = X(tx)
                yt, wt = track_of(net)
                nv = 2 if wt >= 1.0 else 1
                dr.box(M1, xx - PAD, Y(tyy - PAD - 0.03), xx + PAD, Y(tyy + PAD))   # 0.093 um2 (M1.d)
                dr.via(V1, xx, Y(tyy))
                if row == "P":
                    dr.box(M2, xx - 0.1, yt - 0.21 * (nv - 1) - PAD, xx + 0.1, Y(tyy) + PAD)
                    dr.via(V2, xx, yt, nv)
                else:
                    # via stack to Metal4; pads long enough for the minimum Metal2/3 area
                    for lay, vl in ((M2, V2), (M3, V3)):
                        dr.box(lay, xx - PAD, Y(tyy) - PAD, xx + PAD, Y(tyy) + PAD + 0.21)
                        dr.via(vl, xx, Y(tyy))
                    top = yt + 0.21 * (nv - 1) + PAD
                    dr.box(M4, xx - 0.1, Y(tyy) - PAD, xx + 0.1, top)
                    dr.via(V3, xx, yt, nv)
                stubs.setdefault(net, []).append(xx)

    # TRACKS
    outputs = {}
    for name, (yc, w) in ty.items():
        nets = name.split("|")
        segs = []
        for net in nets:
            xs = list(stubs.get(net, []))
            if net in GLOBAL:                   # from the strap to the farthest stub, no further
                xs += [strap_x[net] * mx - 0.5, strap_x[net] * mx + 0.5]   # past the strap's vias
            if net == "go":
                xs += [strap_x[go_name] * mx - 0.5, strap_x[go_name] * mx + 0.5]
            if net == "mv":
                xs += [strap_x[mv_name] * mx - 0.5, strap_x[mv_name] * mx + 0.5]
            if net == "bota":
                xs.append(-xc)
                outputs["bota"] = (-xc * mx, y0 + yc)
            if net == "botb":
                xs.append(xc)
                outputs["botb"] = (xc * mx, y0 + yc)
            if not xs:
                continue
            x0, x1 = min(xs), max(xs)
            if name in NEAR_OUT:
                # symmetric, so both outputs see the same neighbours
                x1 = max(-x0, x1)
                x0 = -x1
            lo, hi = (x0 - 0.15 if x0 > -xc else -xc), (x1 + 0.15 if x1 < xc else xc)
            segs.append((lo, hi))
            dr.box(M3, lo, yc - w / 2, hi, yc + w / 2)
        if len(segs) == 2:
            segs.sort()
            assert segs[0][1] + 0.25 <= segs[1][0], (name, segs)
        outputs[("track",) + tuple(nets)] = (y0 + yc, w)

    # WELLS AND TAPS
    # every diffusion within 13 um of a tie (LU.a, LU.b ask for 20 um)
    for row, (lst, ytap) in (("P", (placed["P"], y_ntap)), ("N", (placed["N"], y_ptap))):
        if row == "N":
            dr.box(M1, -xc, ytap, xc, ytap + 0.6)
            dr.box(M2, -xc, ytap, xc, ytap + 0.6)          # vss rail doubled in Metal2 (NA1's pulls)
            for i in range(int((2 * xc - 1.2) / 1.0) + 1):
                dr.via(V1, -xc + 0.6 + i * 1.0, ytap + 0.3)
            dr.box(ACT, -xd, ytap + 0.09, xd, ytap + 0.51)
            dr.box(PSD, -xd - 0.03, ytap + 0.06, xd + 0.03, ytap + 0.54)
            n = int((2 * xd - 0.3) / 0.36)
            for i in range(n):
                cx = s(-xd + 0.15 + i * 0.36 + ((2 * xd - 0.3) - (n - 1) * 0.36) / 2)
                dr.box(CONT, cx - 0.08, ytap + 0.22, cx + 0.08, ytap + 0.38)
            continue
        # NWell
        # One well on vdd holds every PMOS, the go chain's too, whose sources are on vddl.
        xl = min(min(x - (d["l"] / 2 + 0.34) for d, x in lst) - 0.31, -xd)
        xr = max(max(x + (d["l"] / 2 + 0.34) for d, x in lst) + 0.31, xd)
        dr.box(NW, xl, y_p - 0.8, xr, y_nw_top)
        a0, a1 = xl + 0.24, xr - 0.24
        dr.box(ACT, a0, ytap + 0.09, a1, ytap + 0.51)
        dr.box(M1, a0, ytap, a1, ytap + 0.6)
        n = int((a1 - a0 - 0.3) / 0.36) + 1
        for i in range(n):
            cx = s(a0 + 0.15 + i * 0.36 + ((a1 - a0 - 0.3) - (n - 1) * 0.36) / 2)
            dr.box(CONT, cx - 0.08, ytap + 0.22, cx + 0.08, ytap + 0.38)
        for i in range(int((a1 - a0 - 0.6) / 1.0) + 1):       # the tie strip on the Metal2 vdd rail
            dr.via(V1, a0 + 0.3 + i * 1.0, ytap + 0.3)
    dr.box(M2, -xc, y_ntap, xc, y_ntap + 0.6)
    outputs["y_vdd"] = y0 + y_ntap + 0.3
    outputs["y_vss"] = y0 + y_ptap + 0.3
    return height, outputs


def msbdrv_cell():
    top = gdstk.Cell("msbdrv")
    dr = Drawing(top)
    xd = max(half_width(k) for k in (4, 2, 1))
    # STRAP FIELDS
    # mirror images, so both outputs cross the same straps
    strap_x, x = {}, xd + 0.8
    widths = {}
    names = [(l[0] if isinstance(l, tuple) else l, r[0] if isinstance(r, tuple) else r) for l, r in zip(LEFT, RIGHT)]
    for i, (lname, rname) in enumerate(zip(LEFT, RIGHT)):
        lw = lname[1] if isinstance(lname, tuple) else SIG_W
        rw = rname[1] if isinstance(rname, tuple) else SIG_W
        w = max(lw, rw)
        ln, rn = names[i]
        strap_x[ln], strap_x[rn] = s(-(x + w / 2)), s(x + w / 2)
        widths[ln] = widths[rn] = w
        beside = set(names[i]) | (set(names[i + 1]) if i + 1 < len(names) else set())
        x += w + (PHASE_GAP if beside & PHASE else STRAP_GAP)
    xc = s(x + 0.5)
    # BANDS, BOTTOM TO TOP
    order = [(1, "6n", -1), (1, "6p", 1), (2, "7n", -1), (2, "7p", 1), (4, "8n", -1), (4, "8p", 1)]
    y = 0.0
    bands = []
    for k, tag, mx in order:
        K, side = tag[0], tag[1]
        h, out = band(dr, k, y, mx, xd, xc, strap_x, f"d{side}{K}", f"m{side}{K}")
        bands.append((k, tag, mx, y, out))
        y += h
    height = s(y)
    dr.mx, dr.y0 = 1, 0.0
    # STRAPS AND THEIR VIAS
    # a pair's own go and mv run to the nearer edge only, shared lines the full height
    span = {}
    for i, (k, tag, mx, yb, out) in enumerate(bands):
        K, side = tag[0], tag[1]
        for net, nm in (("go", f"d{side}{K}"), ("mv", f"m{side}{K}")):
            yc, w = out[("track", net)]
            span[nm] = (0.0, yc + 0.5) if i < len(bands) // 2 else (yc - 0.5, height)
    for name, x in strap_x.items():
        w = widths[name]
        y_lo, y_hi = span.get(name, (0.0, height))
        dr.box(M4, x - w / 2, y_lo, x + w / 2, y_hi)
        y_label = 0.3 if y_lo == 0.0 and y_hi < height else height - 0.3
        top.add(gdstk.Label(name, (x, y_label), layer=TXT[M4][0], texttype=TXT[M4][1]))
    for k, tag, mx, yb, out in bands:
        K, side = tag[0], tag[1]
        for key, val in out.items():
            if not (isinstance(key, tuple) and key[0] == "track"):
                continue
            nets = key[1:]
            yc, w = val
            names = []
            for net in nets:
                if net in GLOBAL:
                    names.append(net)
                if net == "go":
                    names.append(f"d{side}{K}")
                if net == "mv":
                    names.append(f"m{side}{K}")
            for nm in names:
                x = strap_x[nm]
                nvy = 2 if w >= 1.0 else 1
                for dx in ([-0.21, 0.21] if widths[nm] >= 1.0 else [0.0]):
                    dr.via(V3, x + dx, yc, nvy)
        # vdd: Metal2 rail to the vdd strap; vss: substrate strip to the vss strap
        for nm, yy, stack in (("vdd", out["y_vdd"], (V2, M3, V3)), ("vss", out["y_vss"], (V2, M3, V3))):
            x = strap_x[nm]
            for lay in stack:
                if lay in (M2, M3):
                    dr.box(lay, x - 0.5, yy - 0.3, x + 0.5, yy + 0.3)
                else:
                    for dx in (-0.21, 0.21):
                        dr.via(lay, x + dx, yy)
        # output labels at the edges
        names = {"p": ("b%sap" % K, "b%sbn" % K), "n": ("b%san" % K, "b%sbp" % K)}[side]
        for net, label in zip(("bota", "botb"), names):
            xx, yy = out[net]
            xx = xx - 0.3 if xx > 0 else xx + 0.3
            top.add(gdstk.Label(label, (xx, yy), layer=TXT[M3][0], texttype=TXT[M3][1]))
    return top


def main(out):
    top = msbdrv_cell()
    lib = gdstk.Library("msbdrv", unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)
    bb = top.bounding_box()
    print(f"msbdrv: {bb[1][0] - bb[0][0]:.2f} x {bb[1][1] - bb[0][1]:.2f} um -> {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "msbdrv.gds"))
