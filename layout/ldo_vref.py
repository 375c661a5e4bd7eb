"""Layout of ldo_vref (reference, bias cell, start-up, RDY timer, headroom trip) on IHP SG13G2.

Run: $PYTHON_EXE layout/ldo_vref.py  ->  build/gds/ldo_vref.gds
Devices are IHP's nmosHV / pmosHV / cmim PCells placed one at a time, exactly as in
ip/ldo_vref.spice (each series composite as its separate units).  The wiring is drawn here by
hand-set rules, straight segments only:
  - a series string is one diffusion: its units abut on a shared source/drain contact column, so
    the string's inner nodes need no metal;
  - every other source/drain and every gate rises on Metal2 to its net's Metal3 track in the
    channel above its row; gates of one net side by side in a string share a Metal1 bar;
  - nets used in more than one row (and the ports) run on Metal4 trunks: at the left edge; at
    the right edge for the nets whose devices sit at the rows' right ends (VC, SL4, KH4); over
    their own devices for the headroom trip's nA nets (K, KB, TB, H).  Tracks lie 0.4 um apart,
    trunks 0.8 um;
  - VREF's track lies between VSS's and VDD's in every channel, its trunk between theirs;
  - each island of a row has its tap strip below the devices (ptap to VSS, ntap to the well's
    net); a source on the tap's net drops on Metal1 to the strip;
  - one ptap guard ring (VSS, the only substrate ground) around the block.
Floorplan (bottom to top): switches + bias cell; timer/headroom sinks + core; K's leak, KB's sink,
hysteresis sink + the VC limiter's end; logic PMOS, KB's PMOS and the headroom clamp beside it,
replica, VC injector's limiters; the VBN injector + the VC chain's well at VC; PMOS mirrors.  The logic sits at the rows' left ends, beside
the trunks, so the nA nets stay short (doc/failures.md); PMOS mirrors in two rows.  The two MIM capacitors sit over the
lower rows: their bottom plates (Metal5, VSS) shield the devices.
Matching: the bias cell's 8:1 pair as A B A B A strings (VBN diode, 8x device: one centroid in x
and y, rows centred on one line); VREF's diode on both sides of M1 (MD M1 MD); the PMOS
composites (VBP diode, its copy, the chain's source: 4 x 4 units) as A B C C B A over C A B B A C; the VC chain one string
in its own well at VC.
"""
import os
import sys

import pya

KL = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KL, KL + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

CELL = "ldo_vref"
PORTS = ["VDD", "VSS", "ENR", "VREF", "VBN", "VBP", "RDY"]

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(CELL)
L = {name: ly.layer(n, d) for name, (n, d) in dict(
    act=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0), tgo=(44, 0),
    m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0),
    m4pin=(50, 2), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0)).items()}


def um(v):
    return int(round(v * 200)) * 5  # um to nm on the 5 nm grid


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def via(layer, x, y, s=0.19):
    rect(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def pcell(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))


# ---- the circuit: strings of abutted units -------------------------------------------------
# (kind, w, [l of each unit], [nodes left to right], [gate of each unit]); None is a node of the
# string alone.  Unit names of ip/ldo_vref.spice in the comments.
def s(kind, w, ls, nodes, gates):
    return dict(kind=kind, w=w, ls=ls, nodes=nodes, gates=gates)


MNB = s("n", 1.0, [4] * 3, ["VSS", None, None, "VBN"], ["VBN"] * 3)         # xmnb_k0..k2: VBN diode row
MN2 = s("n", 8.0, [4] * 2, ["X", None, "XC"], ["VBN"] * 2)                  # xmn2_k0..k1: the 8x device
MN2R = s("n", 8.0, [4] * 2, ["XC", None, "X"], ["VBN"] * 2)                 # the same, mirrored
MD = s("n", 0.5, [4] * 2, ["VSS", None, "VREF"], ["VREF"] * 2)              # xmd_k0..k1: VREF diode
MDR = s("n", 0.5, [4] * 2, ["VREF", None, "VSS"], ["VREF"] * 2)
MPB = s("p", 2.0, [4] * 4, ["VDD", None, None, None, "VBP"], ["VBP"] * 4)    # xmpb_k0..k3: VBP diode
MPL = s("p", 2.0, [4] * 4, ["VDD", None, None, None, "PL"], ["VBP"] * 4)     # xmpl_k0..k3: its copy
MPC = s("p", 0.8, [4] * 4, ["VDD", None, None, None, "PC"], ["VBP"] * 4)     # xmpc_k0..k3: chain source
ROWS = [
    # bias cell: MN2's two strings between the VBN diode's three (A B A B A: one centroid); the
    # switches of the timer, start-up and power-down first, next to the trunks (short nA nets)
    [dict(kind="n", tap="VSS", strings=[
        s("n", 0.5, [0.5] * 3, ["RDY", "VSS", "RDY", "VSS"], ["KB", "ENB", "TB"]),  # xr_n3..n1
        s("n", 0.5, [0.5] * 4, ["ENB", "VSS", "T", "VSS", "S"], ["ENR", "KB", "ENB", "ENB"]),  # xie_n xt_h xt_c xsu_c
        s("n", 1.0, [1], ["VSS", "S"], ["VSS"]),                                # xsu_l
        s("n", 0.5, [0.5] * 2, ["KH", "VSS", "VBN"], ["KB", "ENB"]),            # xh_sw xpd_bn
        s("n", 0.5, [0.5], ["VSS", "VREF"], ["ENB"]),                           # xpd_r
        MNB, MN2, MNB, MN2R, MNB,
        s("n", 2.0, [1], ["XC", "VBP"], ["VC"]),                                # xmnc
        s("n", 0.5, [20, 20], ["X", None, "VSS"], ["VC", "VC"]),                # xmr0, xmr1
        s("n", 0.5, [0.5], ["VSS", "VC"], ["ENB"]),                             # xpd_c
    ])],
    # timer/headroom sinks; core: M1 between VREF's diode strings (MD M1 MD: one centroid)
    [dict(kind="n", tap="VSS", strings=[
        s("n", 0.3, [8, 8, 20, 20, 20, 20], ["TB", "VSS", "K", "KH1", "KH2", "KH3", "KH4"],
          ["VBN"] * 6),                                                         # xt_k xh_n xh_nh0..3
        MD, s("n", 6.5, [4], ["VREF", "VDD"], ["VC"]), MDR,                     # xm1
    ])],
    # rest of the hysteresis sink; the VC injector's last limiters and switches
    [dict(kind="n", tap="VSS", strings=[
        s("n", 0.5, [0.5], ["K", "VSS"], ["VSS"]),                              # xh_l
        s("n", 0.3, [4], ["VSS", "KB"], ["VBN"]),                               # xh_in (KB's sink)
        s("n", 0.3, [20] * 3, ["KH", "KH6", "KH5", "KH4"], ["VBN"] * 3),        # xh_nh6..4
    ]), dict(kind="p", tap="VDD", strings=[
        s("p", 0.5, [20] * 3 + [0.5, 0.5], ["SL4", "SL5", "SL6", "SC0", "SC1", "VC"],
          ["VSS"] * 3 + ["ENB", "S"]),                                          # xsu_l04..06 xsu_ec xsu_ic
    ])],
    # logic PMOS, timer source, headroom replica; the VBN injector; the VC injector's first limiters
    [dict(kind="p", tap="VDD", strings=[
        s("p", 1.5, [0.5] * 3, ["RDY", "RN2", "RN", "VDD"], ["KB", "ENB", "TB"]),  # xr_p3..p1
        s("p", 0.5, [2, 0.5], ["TB", "VDD", "KB"], ["T", "K"]),                 # xt_d xh_ip
        s("p", 0.4, [28], ["K", "H"], ["VREF"]),                                # xh_k: K's devices in one row
        s("p", 0.4, [4], ["T", "VDD"], ["VBP"]),                                # xt_s
        s("p", 4.0, [1], ["S", "VDD"], ["VBP"]),                                # xsu_s
        s("p", 0.5, [0.5] * 2, ["ENB", "VDD", "VBP"], ["ENR", "ENR"]),          # xie_p xpd_bp
        s("p", 8.0, [1], ["H", "H1"], ["VBP"]),                                 # xh_pc
        s("p", 0.8, [4], ["H1", "VDD"], ["VBP"]),                               # xh_p
        s("p", 0.5, [20] * 4, ["VDD", "SL1", "SL2", "SL3", "SL4"], ["VSS"] * 4),  # xsu_l00..03
    ])],
    # the VBN injector; the VC chain in its own well at VC
    [dict(kind="p", tap="VDD", strings=[
        s("p", 0.5, [0.5, 0.5, 20], ["VBN", "SN1", "SN0", "VDD"], ["S", "ENB", "VSS"]),  # xsu_in xsu_en xsu_ln
    ]), dict(kind="p", tap="VC", right=True, strings=[
        s("p", 0.5, [20] * 4, ["VSS", "C3", "C2", "C1", "VC"], ["VSS"] * 4),    # xmd3..0
    ])],
    # PMOS mirrors: VBP diode (A), its copy (B), the chain's source (C), four strings each in two
    # rows, A B C C B A over C A B B A C: each composite has one centroid with the others
    [dict(kind="p", tap="VDD", strings=[
        MPB, MPL, MPC, MPC, MPL, MPB,
        s("p", 8.0, [1], ["PL", "VBN"], ["VBP"]),                               # xmplc
    ])],
    [dict(kind="p", tap="VDD", strings=[
        MPC, MPB, MPL, MPL, MPB, MPC,
        s("p", 8.0, [1], ["PC", "VC"], ["VBP"]),                                # xmpcc
    ])],
]
# cap_cmim: (top plate, w = l); the bottom plates are VSS
CAPS = [("T", 15.0), ("S", 4.0)]                                               # xt_cap, xsu_cap

# ---- rules used (um) ----
PITCH = 0.6          # Metal3 track pitch: 0.4 um between tracks keeps the nA nets' coupling low
TRUNK = 1.0          # Metal4 trunk pitch, for the same reason
GAP = 0.8            # between strings of one island
ISLAND = 5.0         # between islands (wells of different nets: NW.b1 1.8 um)
X0 = 2.0             # ring's inner edge at 0; first trunk here

# which rows use each net, to choose the trunks
row_nets = [set() for _ in ROWS]
for r, row in enumerate(ROWS):
    for isl in row:
        for st in isl["strings"]:
            for n in st["nodes"] + st["gates"]:
                if n and n not in ("SL1", "SL2", "SL3", "SC0", "SC1", "SN0", "SN1", "RN", "RN2", "C1", "C2",
                                   "C3", "KH1", "KH2", "KH3", "KH5", "KH6"):
                    row_nets[r].add(n)
        row_nets[r].add(isl["tap"])
count = {}
for nets in row_nets:
    for n in nets:
        count[n] = count.get(n, 0) + 1
# VREF's trunk between VDD's and VSS's (shielded from the swinging nets); VSS's last, for the caps
LAST = ["T", "S", "VDD", "VREF", "VSS"]
# the headroom trip's nA nets rise over their own devices (the rows' left ends) on short trunks:
# each femtofarad on K slows RDY's fall by some 0.2 us (doc/failures.md)
LOCAL = {"KB": 4.0, "TB": 5.0, "K": 7.0}
trunk_nets = sorted({n for n, c in count.items() if c > 1} | set(PORTS) - set(LAST) - set(LOCAL)) + LAST
RIGHT = ["VC", "SL4", "KH4"]  # their devices sit at the rows' right ends: trunks on the right keep them short
trunk_nets = [n for n in trunk_nets if n not in RIGHT]
TX = {n: X0 + TRUNK * i for i, n in enumerate(trunk_nets)}
XROW = X0 + TRUNK * len(trunk_nets) + 2.0


def island_len(isl):
    return sum(sum(l + 0.38 for l in st["ls"]) + 0.3 for st in isl["strings"]) + GAP * (len(isl["strings"]) - 1)


ROWLEN = max(sum(island_len(isl) for isl in row) + ISLAND * (len(row) - 1) for row in ROWS)
TX.update({n: XROW + ROWLEN + 3.0 + TRUNK * i for i, n in enumerate(RIGHT)})
TX.update({n: XROW + dx for n, dx in LOCAL.items()})


def gate_contact(xg, ytop):
    """Poly neck, contact and Metal1 pad above the channel at x = xg."""
    rect("poly", xg - 0.25, ytop, xg + 0.25, ytop + 0.75)
    via("cont", xg, ytop + 0.6, 0.16)
    rect("m1", xg - 0.155, ytop + 0.445, xg + 0.155, ytop + 0.755)


def tap_strip(kind, x1, x2, yb):
    """Tap under an island: Activ, contacts every 0.5 um, Metal1; pSD for a ptap."""
    rect("act", x1, yb - 1.3, x2, yb - 0.9)
    rect("m1", x1, yb - 1.3, x2, yb - 0.9)
    if kind == "n":
        rect("psd", x1 - 0.18, yb - 1.48, x2 + 0.18, yb - 0.72)
    x = x1 + 0.2
    while x < x2 - 0.15:
        via("cont", x, yb - 1.1, 0.16)
        x += 0.5


y = 3.0                                     # bottom of the first row's tap region
tracks = {}                                 # (row, net) -> y of its Metal3 track
xmax = XROW
for r, row in enumerate(ROWS):
    wmax = max(st["w"] for isl in row for st in isl["strings"])
    yb = y + 2.0
    yc = yb + wmax / 2
    x = XROW
    pins = []                               # (net, x, y of the Metal2 stub's foot)
    for isl in row:
        xi = x
        for st in isl["strings"]:
            w, ytop = st["w"], yc + st["w"] / 2
            xs = [x]
            for l in st["ls"]:              # abut: the next unit's source column on this one's drain
                pcell("nmosHV" if st["kind"] == "n" else "pmosHV", xs[-1], yc - w / 2, w=f"{w}u", l=f"{l}u", ng="1")
                xs.append(xs[-1] + l + 0.38)
            for k, n in enumerate(st["nodes"]):
                xn = xs[k] + 0.15
                if n is None or n not in row_nets[r]:
                    rect("m1", xn - 0.105, ytop - 0.29, xn + 0.105, ytop + 0.16)  # M1.d on a bare column
                    continue
                if n == isl["tap"]:         # down to the island's tap strip on Metal1
                    rect("m1", xn - 0.08, yb - 1.0, xn + 0.08, yc - w / 2 + 0.1)
                    continue
                rect("m1", xn - 0.105, ytop - 0.29, xn + 0.105, ytop + 0.16)
                via("v1", xn, ytop - 0.145)
                pins.append((n, xn, ytop - 0.29))
            k = 0
            while k < len(st["gates"]):     # gates of one net side by side share one stub
                j = k
                while j + 1 < len(st["gates"]) and st["gates"][j + 1] == st["gates"][k]:
                    j += 1
                xg = [xs[i] + 0.34 + st["ls"][i] / 2 for i in range(k, j + 1)]
                for xx in xg:
                    gate_contact(xx, ytop)
                rect("m1", xg[0] - 0.155, ytop + 0.445, xg[-1] + 0.155, ytop + 0.755)
                via("v1", xg[0], ytop + 0.6)
                pins.append((st["gates"][k], xg[0], ytop + 0.455))
                k = j + 1
            x = xs[-1] + 0.3 + GAP
        x2 = x - GAP
        t1, t2 = (xi - 0.3, x2 + 0.9) if isl.get("right") else (xi - 0.9, x2 + 0.3)
        tap_strip(isl["kind"], t1, t2, yb)
        xv = t2 - 0.3 if isl.get("right") else t1 + 0.3
        via("v1", xv, yb - 1.1)             # the strip rises to its net's track beside the devices
        pins.append((isl["tap"], xv, yb - 1.245))
        if isl["kind"] == "p":
            rect("nwell", t1 - 0.7, yb - 2.0, t2 + 0.7, yb + wmax + 0.8)  # NW.e1: 0.62 around the tie
        x = x2 + ISLAND
    xmax = max(xmax, x - ISLAND)
    # the channel: one Metal3 track a net, Metal2 stubs up to it, Via2 on the track
    order = []
    for n, _, _ in sorted(pins, key=lambda p: p[1]):
        if n not in order:
            order.append(n)
    # VREF's track last, between VSS's and VDD's: a quiet neighbour on each side (the trip's
    # swinging nets K, KH4, H once coupled 19 fF onto it and moved VREF by more than 0.3 %)
    order = [n for n in order if n not in ("VSS", "VREF", "VDD")] + [n for n in ("VSS", "VREF", "VDD") if n in order]
    ych = yc + wmax / 2 + 1.1
    for i, n in enumerate(order):
        tracks[(r, n)] = ych + PITCH * i
    for n, xp, yp in pins:
        yt = tracks[(r, n)]
        rect("m2", xp - 0.1, yp, xp + 0.1, yt + 0.145)
        via("v2", xp, yt)
    for n in order:
        xs_ = [p[1] for p in pins if p[0] == n] + ([TX[n]] if n in TX else [])
        yt = tracks[(r, n)]
        x1, x2 = min(xs_) - 0.15, max(max(xs_) + 0.15, min(xs_) + 0.65)  # M3.d: at least 0.8 um long
        rect("m3", x1, yt - 0.1, x2, yt + 0.1)
        if n in TX:
            via("v3", TX[n], yt)
    y = ych + PITCH * len(order) + 1.4

# ---- MIM capacitors over the lower rows: their VSS bottom plates (Metal5) shield the devices.
# T's and S's top plates reach Metal5 pads over their trunks on TopMetal1 strips ----
cx, cy = XROW + 1.0, 3.0
caps_y = {}
for net, size in CAPS:
    pcell("cmim", cx, cy, w=f"{size}u", l=f"{size}u")
    yp = cy + size / 2
    rect("tm1", TX[net] - 0.85, yp - 0.85, cx + size / 2, yp + 0.85)
    rect("m5", TX[net] - 0.41, yp - 0.41, TX[net] + 0.41, yp + 0.41)
    via("tv1", TX[net], yp, 0.42)
    via("v4", TX[net], yp)
    caps_y[net] = yp
    rect("m5", cx - 0.6, cy - 0.6, cx + size + 0.6, cy + size + 2.0)  # bottom plates joined (VSS)
    cy += size + 2.0                          # TM1.b: 1.64 um between the top plates
# VSS under the bottom plates: a Metal4 branch from the VSS trunk and Via4s in the plate's margin
ybr = 3.0 - 0.4
rect("m4", TX["VSS"] - 0.1, ybr - 0.15, cx + 14.0, ybr + 0.15)
xv = cx + 1.0
while xv < cx + 14.0:
    via("v4", xv, ybr)
    xv += 1.0
ytop_all = y + 1.0

# ---- trunks: Metal4 from the lowest to the highest track of the net (VSS down to the ring) ----
for n, xt in TX.items():
    ys = [yt for (r, m), yt in tracks.items() if m == n]
    lo, hi = min(ys), max(ys)
    if n == "VSS":
        lo = 0.2
    if n in caps_y:
        lo, hi = min(lo, caps_y[n]), max(hi, caps_y[n])
    rect("m4", xt - 0.1, lo - 0.145, xt + 0.1, hi + 0.145)
    if n in PORTS:                            # the port: pin shape and text on Metal4's pin layer
        ym = (lo + hi) / 2
        rect("m4pin", xt - 0.1, ym - 0.5, xt + 0.1, ym + 0.5)
        top.shapes(L["m4pin"]).insert(pya.Text(n, pya.Trans(um(xt), um(ym))))

# ---- guard ring: ptap (VSS) around the block; the VSS trunk lands on its lower side ----
W_, H_ = max(xmax, max(TX.values())) + 2.5, ytop_all
for (x1, y1, x2, y2) in [(0, 0, W_, 0.4), (0, H_ - 0.4, W_, H_), (0, 0, 0.4, H_), (W_ - 0.4, 0, W_, H_)]:
    rect("act", x1, y1, x2, y2)
    rect("m1", x1, y1, x2, y2)
    rect("psd", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    horizontal = (x2 - x1) > (y2 - y1)
    t = 0.2 if horizontal else 0.7         # the sides leave the corners' contacts to the top and bottom
    while t < max(x2 - x1, y2 - y1) - (0.15 if horizontal else 0.65):
        via("cont", x1 + t, (y1 + y2) / 2, 0.16) if horizontal else via("cont", (x1 + x2) / 2, y1 + t, 0.16)
        t += 0.5
xv, yv = TX["VSS"], 0.2
via("v1", xv, yv)
rect("m2", xv - 0.2, yv - 0.2, xv + 0.2, yv + 0.2)
via("v2", xv, yv)
rect("m3", xv - 0.2, yv - 0.2, xv + 0.2, yv + 0.2)
via("v3", xv, yv)
rect("tgo", -0.6, -0.6, W_ + 0.6, H_ + 0.6)   # every device is thick-oxide (sg13_hv)

os.makedirs("build/gds", exist_ok=True)
ly.write(f"build/gds/{CELL}.gds")
print(f"{CELL}: {W_:.1f} x {H_:.1f} um = {W_ * H_:.0f} um2")
