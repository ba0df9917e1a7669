#!/usr/bin/env python3
"""Draw nowsar's DAC core: the unit array (cdac) and the MSB driver bank (msbdrv)."""
import argparse
import os
import sys

import gdstk

# SG13G2 LAYERS
ACTIV, PSD, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5 = (
    (1, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0))
MIM, VMIM, TV1, TM1 = (36, 0), (129, 0), (125, 0), (126, 0)
TEXT = {M1: (8, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}      # label purpose 25

# UNIT AND GRID (um)
CU = 3.0            # unit cap_cmim side
PITCH = 4.8         # MIM 3.0, 2 x 0.6 Metal5 enclosure, 0.6 between plates
MIM_OFF = 0.9       # MIM's corner in its site
PLATE = 0.6         # Metal5 enclosure of MIM (SG13G2 layout rules, MIM.c)
NX, NY = 32, 16     # active sites
TRACK = 0.7         # Metal3 0.2 wide, 0.5 apart against group coupling (design note 34)
TRACK_SPAN = 2.0    # first to last track of a row of few groups; 3.5 um moved midscale DNL by -0.14 LSB (design note 61)
TRACK0 = 0.45       # first track's lower edge above its site's lower edge
BUS = 1.0           # collector bus pitch, Metal4 0.4 wide

# DUMMY CD
# 9 Cu - Cpar from bench cpar on the extracted array (design note 32), as xd in netlist/cdac.sp
CD_W = 5.61
CD_L = 5.61
CD_X = NX * PITCH + PITCH + 6.0     # its left edge, right of the ring, under the top-plate strap

# bottom-plate nets in port and bus order
GROUPS = ["b8a", "b8b", "b7a", "b7b", "b6a", "b6b", "b5", "b4", "b3", "b2", "b1", "b0"]
NETS = ["vss"] + GROUPS
PORTS = ["top", "b8a", "b8b", "b7a", "b7b", "b6a", "b6b", "b5", "b4", "b3", "b2", "b1", "b0", "vss"]


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    lay, typ = TEXT[layer]
    cell.add(gdstk.Label(text, (x, y), layer=lay, texttype=typ))


def trailing_ones(m):
    n = 0
    while m & 1:
        n += 1
        m >>= 1
    return n


def assignment():
    """{(x, y): net} of the 32 x 16 active sites, in common centroid by point symmetry.

    Mirrored pair m deals its bits to x and y finest first, and its group is its number of
    trailing ones, so every group is a sub-lattice spread over the whole array.
    """
    sites = {}
    for m in range(256):
        b = [(m >> k) & 1 for k in range(8)]
        x = b[0] | b[2] << 1 | b[4] << 2 | b[6] << 3 | b[7] << 4
        y = b[1] | b[3] << 1 | b[5] << 2
        t = trailing_ones(m)
        # t = 0: C8, halves by bit 1; 1: C7, by bit 2; 2: C6, by bit 3; 3..7: C5..C1; 8: C0 + spare
        if t <= 2:
            half = "ab"[b[t + 1]]
            net = f"b{8 - t}{half}"
            mirror = net
        elif t < 8:
            net = mirror = f"b{8 - t}"
        else:
            net, mirror = "b0", "vss"
        sites[(x, y)] = net
        sites[(NX - 1 - x, NY - 1 - y)] = mirror
    assert len(sites) == NX * NY
    return sites


def unit_count(sites):
    counts = {}
    for net in sites.values():
        counts[net] = counts.get(net, 0) + 1
    return counts


def ring_sites():
    """The dummy ring's sites; the two on the right at rows 7 and 8 let the top plate out."""
    ring = [(x, -1) for x in range(-1, NX + 1)] + [(x, NY) for x in range(-1, NX + 1)]
    return ring + [(-1, y) for y in range(NY)] + [(NX, y) for y in range(NY) if y not in (7, 8)]


def vmim(cell, x1, y1, w, l):
    """Vmim array of a w x l MIM at (x1, y1), placed as the kit's cmim PCell places it:
    0.42 um vias, 0.84 um apart, 0.36 um inside the MIM, centred."""
    size, dist, over = 0.42, 0.84, 0.36
    nx = int((w - 2 * over + dist) / (size + dist) + 1e-6)
    ny = int((l - 2 * over + dist) / (size + dist) + 1e-6)
    ox = (w - (nx * (size + dist) - dist + 2 * over)) / 2
    oy = (l - (ny * (size + dist) - dist + 2 * over)) / 2
    for i in range(nx):
        for j in range(ny):
            vx = x1 + ox + over + i * (size + dist)
            vy = y1 + oy + over + j * (size + dist)
            rect(cell, VMIM, vx, vy, vx + size, vy + size)


def mim(cell, x1, y1, w, l, plate=True):
    """A cap_cmim: MIM, its Vmim, and (unless the plate is drawn by the caller) its Metal5 plate."""
    rect(cell, MIM, x1, y1, x1 + w, y1 + l)
    vmim(cell, x1, y1, w, l)
    if plate:
        rect(cell, M5, x1 - PLATE, y1 - PLATE, x1 + w + PLATE, y1 + l + PLATE)


def cdac_cell(sites=None):
    sites = sites or assignment()
    c = gdstk.Cell("cdac")
    right = NX * PITCH

    # ACTIVE UNITS, STUBS AND ROW TRACKS
    # Every unit has the same Metal4 stub under its plate, so its wiring to the top plate is alike.
    rows = {}
    for (x, y), net in sites.items():
        rows.setdefault(y, set()).add(net)
    # vss's bus runs under the ring's Metal5 band, which it joins; the groups' buses lie left of it
    xbus = {"vss": -6.8}
    xbus.update({net: -7.8 - k * BUS for k, net in enumerate(GROUPS)})
    xleft = min(xbus.values()) - 0.5
    for y in range(NY):
        y0 = y * PITCH
        order = [n for n in NETS if n in rows[y]]
        pitch = max(TRACK, int(TRACK_SPAN / max(len(order) - 1, 1) / 0.01) * 0.01)
        for t, net in enumerate(order):
            ty = y0 + TRACK0 + t * pitch
            rect(c, M3, xleft, ty, right, ty + 0.2)
            xb = xbus[net]
            rect(c, V3, xb - 0.095, ty + 0.005, xb + 0.095, ty + 0.195)
        for x in range(NX):
            x0 = x * PITCH
            mim(c, x0 + MIM_OFF, y0 + MIM_OFF, CU, CU)
            # Metal4 stub, 0.2 um wide at the plate's left margin, over every track slot
            sx = x0 + 0.45
            rect(c, M4, sx, y0 + 0.39, sx + 0.2, y0 + 4.35)
            for vy in (3.62, 4.07):
                rect(c, V4, sx + 0.005, y0 + vy, sx + 0.195, y0 + vy + 0.19)
            t = order.index(sites[(x, y)])
            ty = y0 + TRACK0 + t * pitch
            rect(c, V3, sx + 0.005, ty + 0.005, sx + 0.195, ty + 0.195)

    # COLLECTOR BUSES AND PORTS
    ybot = -9.0
    ytop = (NY - 1) * PITCH + TRACK0 + 6 * TRACK + 0.3
    for net, xb in xbus.items():
        rect(c, M4, xb - 0.2, ybot, xb + 0.2, ytop)
        label(c, M4, net, xb, ybot + 0.3)

    # TOP-PLATE SHEET AND STRAP
    # sheet edge 0.2 um inside the outer MIMs, over 1.64 um from the ring's TopMetal1
    e = MIM_OFF + 0.2
    rect(c, TM1, e, e, right - PITCH + MIM_OFF + CU - 0.2, (NY - 1) * PITCH + MIM_OFF + CU - 0.2)
    gy1, gy2 = 8 * PITCH - 1.5, 8 * PITCH + 1.5
    rect(c, TM1, right - 2.0, gy1, right + PITCH + 6.0, gy2)
    label(c, TM1, "top", right + PITCH + 3.0, (gy1 + gy2) / 2)
    # Cd under the widened end of the strap
    cx = CD_X
    cy = (gy1 + gy2) / 2 - CD_L / 2
    mim(c, cx, cy, CD_W, CD_L)
    rect(c, TM1, cx - 0.5, cy + 0.24, cx + CD_W + 0.5, cy + CD_L - 0.24)
    rect(c, TM1, right + PITCH + 2.0, gy1, cx, gy2)
    rect(c, M5, right + PITCH - 1.0, cy - PLATE, cx, cy + CD_L + PLATE)

    # DUMMY RING
    # Both plates on vss, so every active unit has the same neighbours; LVS drops them as shorted.
    ring = ring_sites()
    lo, hi = -PITCH - 2.2, right + PITCH + 2.2
    blo, bhi = -PITCH - 2.2, NY * PITCH + PITCH + 2.2
    # Metal5 band: the ring's sites and 2.2 um outside; inner edge 0.6 um from the active plates
    rect(c, M5, lo, blo, hi, -0.3)
    rect(c, M5, lo, NY * PITCH + 0.3, hi, bhi)
    rect(c, M5, lo, -0.3, -0.3, NY * PITCH + 0.3)
    rect(c, M5, right + 0.3, -0.3, hi, NY * PITCH + 0.3)
    for x, y in ring:
        mim(c, x * PITCH + MIM_OFF, y * PITCH + MIM_OFF, CU, CU, plate=False)
    # TopMetal1 band: 0.2 um inside the ring MIMs' inner edges, out to the band's outer edge
    ti = 0.2
    rect(c, TM1, lo, blo, hi, -PITCH + MIM_OFF + CU - ti)
    rect(c, TM1, lo, NY * PITCH + MIM_OFF + ti, hi, bhi)
    rect(c, TM1, lo, blo, -PITCH + MIM_OFF + CU - ti, bhi)
    rect(c, TM1, right + MIM_OFF + ti, blo, hi, 7 * PITCH - 1.1)
    rect(c, TM1, right + MIM_OFF + ti, 9 * PITCH + 1.1, hi, bhi)
    # TopVia1 along the band's outer edge (0.42 um, 0.1 um inside Metal5, 0.42 inside TopMetal1)
    for k in range(int((hi - lo - 2.0) / 3.0)):
        vx = lo + 0.8 + 3.0 * k
        for vy in (blo + 0.6, bhi - 1.02):
            rect(c, TV1, vx, vy, vx + 0.42, vy + 0.42)
    for k in range(int((bhi - blo - 4.0) / 3.0)):
        vy = blo + 2.0 + 3.0 * k
        for vx in (lo + 0.6, hi - 1.02):
            if vx > 0 and 7 * PITCH - 3.0 < vy < 9 * PITCH + 2.5:
                continue
            rect(c, TV1, vx, vy, vx + 0.42, vy + 0.42)
    # the vss collector bus joins the band through Via4
    xv = xbus["vss"]
    for k in range(int(ytop)):
        rect(c, V4, xv - 0.095, k * 1.0, xv + 0.095, k * 1.0 + 0.19)
    label(c, M5, "vss", lo + 0.5, blo + 1.5)

    # SUBSTRATE TIE
    sx, sy = xv - 0.5, ybot - 1.6
    rect(c, PSD, sx - 0.1, sy - 0.1, sx + 1.1, sy + 1.1)
    rect(c, ACTIV, sx, sy, sx + 1.0, sy + 1.0)
    for i in range(2):
        for j in range(2):
            rect(c, CONT, sx + 0.25 + 0.36 * i, sy + 0.25 + 0.36 * j, sx + 0.41 + 0.36 * i, sy + 0.41 + 0.36 * j)
    for lay in (M1, M2, M3):
        rect(c, lay, sx + 0.1, sy + 0.1, sx + 0.9, sy + 0.9)
    for via in (V1, V2, V3):
        rect(c, via, xv - 0.095, sy + 0.405, xv + 0.095, sy + 0.595)
    rect(c, M4, xv - 0.2, sy + 0.1, xv + 0.2, ybot + 0.1)
    return c


def plot(path, cells):
    """PNG of the P array (mirrored), the driver bank and the N array side by side, with areas."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    sites = assignment()
    colours = dict(zip(GROUPS + ["vss"], plt.cm.tab20(range(13))))
    cdac, bank = cells["cdac"], cells.get("msbdrv")
    (ax1, ay1), (ax2, ay2) = cdac.bounding_box()
    aw = ax2 - ax1
    fig, ax = plt.subplots(figsize=(9, 3.2), dpi=100)
    gap = 10.0
    bw = 0.0
    if bank is not None:
        (bx1, by1), (bx2, by2) = bank.bounding_box()
        bw = bx2 - bx1
    def array(x0, mirror):
        def square(x, y, w, h, fc):
            px = x - ax1
            ax.add_patch(Rectangle((x0 + (aw - px - w if mirror else px), y), w, h, lw=0, fc=fc))
        ax.add_patch(Rectangle((x0, ay1), aw, ay2 - ay1, fill=False, lw=0.6, ec="k"))
        for (x, y), net in sites.items():
            square(x * PITCH + MIM_OFF, y * PITCH + MIM_OFF, CU, CU, colours[net])
        for x, y in ring_sites():
            square(x * PITCH + MIM_OFF, y * PITCH + MIM_OFF, CU, CU, "0.7")
        square(CD_X, 8 * PITCH - CD_L / 2, CD_W, CD_L, "0.3")
    array(0.0, True)
    if bank is not None:
        x0 = aw + gap
        ax.add_patch(Rectangle((x0, by1), bw, by2 - by1, fill=False, lw=0.6, ec="k"))
        for poly in bank.get_polygons():
            if (poly.layer, poly.datatype) in (M1, M2, M3, (5, 0), ACTIV):
                pts = poly.points
                ax.fill(x0 + pts[:, 0] - bx1, pts[:, 1], lw=0, fc="0.55", alpha=0.5)
    array(aw + 2 * gap + bw, False)
    for net in GROUPS + ["vss"]:
        ax.plot([], [], "s", color=colours[net], label=net if net != "vss" else "spare (vss)")
    ax.plot([], [], "s", color="0.7", label="dummy ring")
    ax.plot([], [], "s", color="0.3", label="Cd")
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    area = f"cdac {aw:.0f} x {ay2 - ay1:.0f} um ({aw * (ay2 - ay1):.0f} um2) each side"
    if bank is not None:
        area += f"; msbdrv {bw:.0f} x {by2 - by1:.0f} um ({bw * (by2 - by1):.0f} um2)"
    ax.set_title("nowsar DAC core: P array (mirrored), MSB driver bank, N array\n" + area, fontsize=8)
    ax.set_aspect("equal")
    ax.autoscale()
    ax.set_xlabel("um", fontsize=7)
    ax.tick_params(labelsize=6)
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {path}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", help="folder for cdac.gds and msbdrv.gds")
    ap.add_argument("--only", choices=["cdac", "msbdrv"], help="draw one cell")
    ap.add_argument("--plot", help="also write a PNG of the core (groups coloured)")
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    cells = []
    if a.only in (None, "cdac"):
        cells.append(cdac_cell())
    if a.only in (None, "msbdrv"):
        sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
        from msbdrv import msbdrv_cell
        cells.append(msbdrv_cell())
    if a.plot:
        if a.only == "msbdrv":
            sys.exit("dac_core.py: --plot draws the array, so it cannot go with --only msbdrv")
        plot(a.plot, {cell.name: cell for cell in cells})
    for cell in cells:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(cell, *cell.dependencies(True))
        path = os.path.join(a.out, cell.name + ".gds")
        lib.write_gds(path)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
