"""Layout of ldo_ota (ip/ldo_ota.spice): the folded-cascode error amplifier with its boost decay.

Run with $PYTHON_EXE layout/ldo_ota.py (klayout.db with IHP's PCell library); writes
build/gds/ldo_ota.gds. Each device is one of the kit's PCells (sg13_hv_pmos / sg13_hv_nmos as
pmosHV / nmosHV, cap_cmim as cmim), placed one at a time; the wires are straight segments and vias
drawn by coordinates.

Floor plan, bottom to top: NMOS rows N2 and N1, PMOS rows P3, P2 and P1; the tall devices share
the rows of the tall matched groups (the sinks, the mirror), so the other rows stay low. Sizes, and
the reasons for them, are those of ip/ldo_ota.spice. Every device stands with its gate contact below
it; each terminal drops a Metal2 stub into the channel under its row, where each net has its own
Metal3 track (the lists CH_* below, written by hand). A net that two channels share, and every
port, runs on a vertical Metal4 line at the right (SPINES, by hand). The decay capacitor's plates
lie over the device rows: its bottom plate (Metal5) reaches the VSS line through a Via4 in its rim,
its top plate (TopMetal1) steps down to the BLO line beside it.

Matching (ip/ldo_ota.spice):
- input pair xm1/xm2: four 5u/1u units each, A B B A A B B A, with a dummy at each end (gate, source
  and drain on VDD): the two sides share one centroid;
- folding sinks xm3/xm4 (two 4u/64u units each) with the local diode xnld between them, stacked
  A B N B A, one source line and one gate line;
- boost sinks xm3b/xm4b (two 3u/8u units each) stacked A B B A;
- cascode mirror xm7/xm8 (two 8u/16u units each) as a cross-quad: A over B beside B over A;
- cascodes xm5/xm6 and xm9/xm10 side by side.
A ptap ring on VSS closes the block; each NMOS row has a ptap line on VSS above it, each PMOS row
an ntap line on VDD above and below it in its well (LU.a): one substrate ground.
"""
import os
import sys

import klayout.db as db

KL = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KL, "python"))
sys.path.append(os.path.join(KL, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("ldo_ota")
LAY = {n: ly.layer(a, b) for n, (a, b) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "Via1": (19, 0),
    "M2": (10, 0), "Via2": (29, 0), "M3": (30, 0), "Via3": (49, 0), "M4": (50, 0),
    "M4pin": (50, 2), "M4txt": (50, 25), "pSD": (14, 0), "NWell": (31, 0), "Via4": (66, 0),
    "TGO": (44, 0)}.items()}

GAP = 1.0        # between neighbouring devices' diffusions
PITCH = 0.42     # Metal3 tracks in a channel (0.2 wide, 0.22 apart)
SPITCH = 0.5     # Metal4 lines at the right
STACK_GAP = 1.2  # between stacked units: room for the upper unit's gate contact


def box(layer, x1, y1, x2, y2):
    top.shapes(LAY[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, x, y, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def via1(x, y):
    """Via1 with a Metal1 pad (0.05 end enclosure up and down); the Metal2 stub covers its top."""
    box("M1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)            # 0.094 um2: M1.d
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def mos(kind, w, l, x, y, left, gate, right, strips=(True, True)):
    """One ng=1 unit, diffusion's lower left corner at (x, y); gate contacted below the diffusion.
    Returns its stubs (x, top of the Metal2 stub, net); strips: which of its two get a Via1."""
    pcell("pmosHV" if kind == "p" else "nmosHV", x, y, w=f"{w:g}u", l=f"{l:g}u", ng=1)
    xs, xd, xg = x + 0.15, x + l + 0.53, x + 0.34 + l / 2
    box("GatPoly", x + 0.34, y - 0.65, x + 0.34 + l, y - 0.18)      # gate extension to the pad
    box("GatPoly", xg - 0.15, y - 0.65, xg + 0.15, y - 0.35)
    box("Cont", xg - 0.08, y - 0.58, xg + 0.08, y - 0.42)
    via1(xg, y - 0.5)
    for xv, on in zip((xs, xd), strips):
        if on:
            via1(xv, y + 0.2)
    return [(xs, y + 0.345, left), (xg, y - 0.355, gate), (xd, y + 0.345, right)]


def stack(kind, w, l, x, y, src, gate, drains):
    """Units of w/l stacked upwards from y (drains listed bottom first): one source line (left
    strips, Metal1), one gate line (Metal2), each drain net its own Metal2 column at the right."""
    stubs, cols = [], []
    pitch = w + STACK_GAP
    for d in drains:
        if d not in cols:
            cols.append(d)
    colx = {d: x + l + 1.4 + 0.6 * i for i, d in enumerate(cols)}
    top_of = {}
    for k, d in enumerate(drains):
        yk = y + k * pitch
        mos_stubs = mos(kind, w, l, x, yk, src, gate, d, strips=(k == 0, False))
        xd = mos_stubs[2][0]
        box("M1", xd - 0.08, yk + 0.055, colx[d] + 0.105, yk + 0.345)   # drain jog to its column
        via1(colx[d], yk + 0.2)
        top_of[d] = yk + 0.345
    ytop = y + (len(drains) - 1) * pitch
    box("M1", x + 0.07, y, x + 0.23, ytop + w)                              # source line
    xg = x + 0.34 + l / 2
    box("M2", xg - 0.1, y - 0.6, xg + 0.1, ytop - 0.355)                    # gate line
    stubs.append((x + 0.15, y + 0.345, src))
    stubs.append((xg, y - 0.355, gate))
    for d in cols:
        box("M2", colx[d] - 0.1, y + 0.1, colx[d] + 0.1, top_of[d])
        stubs.append((colx[d], top_of[d], d))
    return stubs, colx[cols[-1]] + 0.3 - x, ytop + w - y


def row(y, items, x0=0.0):
    """Place a row's items left to right from x0, diffusions' bottoms at y. Returns stubs, right
    edge and height."""
    stubs, x, h = [], x0, 0.0
    for it in items:
        if it[0] == "stack":
            _, kind, w, l, src, gate, drains = it
            s, width, height = stack(kind, w, l, x, y, src, gate, drains)
            stubs += s
            x += width + GAP
            h = max(h, height)
        else:
            _, kind, w, l, left, gate, right = it
            stubs += mos(kind, w, l, x, y, left, gate, right)
            x += l + 0.68 + GAP
            h = max(h, w)
    return stubs, x - GAP, h


def channel(ytop, tracks, stubs, spine_x):
    """Metal3 tracks downwards from ytop, one net each; each stub steps down to its track.
    Returns the tracks' y by net."""
    ty = {n: ytop - PITCH * i for i, n in enumerate(tracks)}
    xs = {n: [] for n in tracks}
    for x, yst, net in stubs:
        assert net in ty, f"no track for {net}"
        yt = ty[net]
        box("M2", x - 0.1, yt - 0.15, x + 0.1, yst)
        box("Via2", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
        xs[net].append(x)
    for n in tracks:
        assert xs[n], f"track {n} has no stub"
        x1 = min(xs[n]) - 0.15
        x2 = max(xs[n]) + 0.15
        if n in spine_x:
            x1 = min(x1, spine_x[n] - 0.15)
            x2 = max(x2, spine_x[n] + 0.15)
            box("Via3", spine_x[n] - 0.095, ty[n] - 0.095, spine_x[n] + 0.095, ty[n] + 0.095)
        box("M3", x1, ty[n] - 0.1, x2, ty[n] + 0.1)
    return ty


def tap_line(x1, x2, y, ptap):
    """A tap line: diffusion 0.3 high with contacts every 0.5 um, Metal1 over it."""
    box("Activ", x1, y, x2, y + 0.3)
    if ptap:
        box("pSD", x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.4)
    box("M1", x1, y + 0.02, x2, y + 0.28)
    n = int((x2 - x1 - 0.3) / 0.5) + 1
    for i in range(n):
        cx = x1 + 0.15 + 0.5 * i
        box("Cont", cx - 0.08, y + 0.07, cx + 0.08, y + 0.23)


def via_m1_m4(x, y):
    pcell("via_stack", x, y, b_layer="Metal1", t_layer="Metal4", vn_columns=1, vn_rows=1,
          vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    for m in ("M2", "M3", "M4"):
        box(m, x - 0.15, y - 0.25, x + 0.15, y + 0.25)              # 0.15 um2: Mn.d


# ---- devices, by row (sizes as ip/ldo_ota.spice; ("mos", kind, w, l, left, gate, right)) ----
P1 = [("stack", "p", 8, 16, "VDD", "CL", ["P1", "P2"]),   # xm7 (P1) / xm8 (P2): A B over B A,
      ("stack", "p", 8, 16, "VDD", "CL", ["P2", "P1"]),   # a cross-quad of 8u/16u units
      ("mos", "p", 16, 1, "P1", "VCP", "CL"),        # xm9  cascodes side by side
      ("mos", "p", 16, 1, "P2", "VCP", "OUT"),       # xm10
      ("mos", "p", 1, 6, "VDD", "VCP", "VCP"),       # xmcp
      ("mos", "p", 1, 0.5, "VDD", "ENA", "VCP"),     # xmcpoff
      ("mos", "p", 1, 0.5, "VDD", "ENA", "CL"),      # xmcloff
      ("mos", "p", 1, 0.5, "VDD", "ENA", "OUT"),     # xmoff
      ("mos", "p", 2, 0.5, "VDD", "ENAB", "CNS"),    # xmcns
      ("mos", "p", 2, 4, "CNS", "VBP", "VCN"),       # xmcnp
      ("mos", "p", 2, 0.5, "VDD", "ENAB", "NLF"),    # xnlfs
      ("mos", "p", 2, 4, "NLF", "VBP", "VBNL"),      # xnlf
      ("mos", "p", 16, 4, "VDD", "VBPL", "VBPL"),    # xld
      ("mos", "p", 1, 0.5, "VDD", "BOOSTE", "VBPL"),  # xldup
      ("mos", "p", 2, 0.5, "VBPL", "BOOSTEB", "BLO"),  # xlsp
      ("mos", "p", 1, 0.5, "VDD", "ENA", "BLO"),     # xlup
      ("mos", "p", 12, 4, "VDD", "BLI", "TAIL"),     # xbt  (tall: stands with the mirror)
      ("mos", "p", 8, 4, "VDD", "BLI", "DT")]        # xdp
PAIR = [("mos", "p", 5, 1, "VDD", "VDD", "VDD")]     # dummy
for side in "ABBAABBA":
    PAIR.append(("mos", "p", 5, 1, "TAIL", "INP", "X1") if side == "A" else
                ("mos", "p", 5, 1, "TAIL", "INN", "X2"))
PAIR.append(("mos", "p", 5, 1, "VDD", "VDD", "VDD"))  # dummy
P2 = PAIR + [
      ("mos", "p", 4, 4, "VDD", "VBP", "TS"),        # xmt
      ("mos", "p", 2, 0.5, "TS", "ENAB", "TAIL"),    # xmte
      ("mos", "p", 4, 4, "VDD", "BLI", "VBB"),       # xbb
      ("mos", "p", 6, 4, "VDD", "BLI", "VCN"),       # xbc
      ("mos", "p", 4, 4, "VDD", "BLI", "BSTN"),      # xbs
      ("mos", "p", 0.5, 2, "VDD", "DT", "DTB"),      # xdi1
      ("mos", "p", 1, 0.5, "VDD", "DT", "FU"),       # xfu1
      ("mos", "p", 1, 0.5, "FU", "BOOSTE", "BLO"),   # xfu2
      ("mos", "p", 1, 0.5, "VDD", "ENA", "ENAB"),    # xien
      ("mos", "p", 1, 0.5, "VDD", "BOOST", "BOOSTB"),  # xibo
      ("mos", "p", 1, 0.5, "VDD", "ENAB", "BG"),     # xbg4
      ("mos", "p", 1, 0.5, "BG", "BOOSTB", "BOOSTE"),  # xbg3
      ("mos", "p", 1, 0.5, "VDD", "BOOSTE", "BOOSTEB")]  # xbg5
P3 = [("mos", "p", 0.5, 20, "VDD", "VBP", "IC1"),    # xic1..4: the decay current's series chain
      ("mos", "p", 0.5, 20, "IC1", "VBP", "IC2"),
      ("mos", "p", 0.5, 20, "IC2", "VBP", "IC3"),
      ("mos", "p", 0.5, 20, "IC3", "VBP", "BLO")]
N1 = [("stack", "n", 4, 64, "VSS", "VBNL", ["X1", "X2", "VBNL", "X2", "X1"]),  # xm3 / xm4 / xnld
      ("stack", "n", 3, 8, "VSS", "VBB", ["X1", "X2", "X2", "X1"]),            # xm3b / xm4b
      ("mos", "n", 8, 1, "X1", "VCN", "CL"),         # xm5  cascodes side by side
      ("mos", "n", 8, 1, "X2", "VCN", "OUT"),        # xm6
      ("mos", "n", 2, 8, "VSS", "VBB", "VBB"),       # xbbd
      ("mos", "n", 8, 4, "VSS", "VBN", "LF"),        # xlf  (tall: stands with the sinks)
      ("mos", "n", 2, 0.5, "LF", "BOOSTE", "VBPL")]  # xlfs
N2 = [("mos", "n", 2, 4, "VSS", "BSTN", "BSTN"),     # xbsd
      ("mos", "n", 0.5, 30, "VSS", "VCN", "VCN"),    # xmcn
      ("mos", "n", 0.5, 8, "VSS", "VBN", "DT"),      # xdn
      ("mos", "n", 3, 8, "VSS", "VBB", "VCP"),       # xmcpb
      ("mos", "n", 2, 0.5, "VBPL", "BOOSTE", "BLO"),  # xlsn
      ("mos", "n", 1, 4, "CPS", "VBN", "VCP"),       # xmcpn
      ("mos", "n", 2, 0.5, "VSS", "ENA", "CPS"),     # xmcps
      ("mos", "n", 0.5, 2, "VSS", "DT", "DTB"),      # xdi2
      ("mos", "n", 0.5, 0.5, "VSS", "ENAB", "DT"),   # xdoff
      ("mos", "n", 0.5, 0.5, "VSS", "DTB", "VBB"),   # xbbfin
      ("mos", "n", 0.5, 0.5, "VSS", "DTB", "BSTN"),  # xbsfin
      ("mos", "n", 0.5, 0.5, "VSS", "ENAB", "VBB"),  # xbboff
      ("mos", "n", 0.5, 0.5, "VSS", "ENAB", "BSTN"),  # xbsoff
      ("mos", "n", 0.5, 0.5, "VSS", "ENAB", "VBNL"),  # xnloff
      ("mos", "n", 1, 0.5, "VSS", "ENAB", "VCN"),    # xmcnoff
      ("mos", "n", 0.5, 0.5, "VSS", "ENA", "ENAB"),  # xien2
      ("mos", "n", 0.5, 0.5, "VSS", "BOOST", "BOOSTB"),  # xibo2
      ("mos", "n", 0.5, 0.5, "VSS", "BOOSTB", "BOOSTE"),  # xbg1
      ("mos", "n", 0.5, 0.5, "VSS", "ENAB", "BOOSTE"),  # xbg2
      ("mos", "n", 0.5, 0.5, "VSS", "BOOSTE", "BOOSTEB")]  # xbg6

# ---- channel tracks, top first (by hand) and the Metal4 lines at the right, left to right ----
CH_P1 = ["VDD", "CL", "P1", "P2", "VCP", "OUT", "ENA", "CNS", "ENAB", "VCN", "VBP", "NLF", "VBNL",
         "VBPL", "BOOSTE", "BOOSTEB", "BLO", "TAIL", "BLI", "DT"]
CH_P2 = ["INP", "VDD", "INN", "VBP", "X1", "TAIL", "X2", "TS", "ENAB", "BLI", "VBB", "VCN", "BSTN",
         "DT", "DTB", "FU", "BOOSTE", "BLO", "ENA", "BOOST", "BOOSTB", "BG", "BOOSTEB"]
CH_P3 = ["VDD", "VBP", "IC1", "IC2", "IC3", "BLO"]
CH_N1 = ["X1", "VSS", "X2", "VBNL", "VBB", "CL", "VCN", "OUT", "VBN", "LF", "BOOSTE", "VBPL"]
CH_N2 = ["VSS", "VCN", "VBN", "DT", "BOOSTE", "VBPL", "BLO", "VCP", "CPS", "ENA", "DTB", "ENAB",
         "VBB", "BSTN", "VBNL", "BOOST", "BOOSTB", "BOOSTEB"]
SPINES = ["ENA", "BOOST", "INP", "INN", "OUT", "VBN", "VBP", "BLI", "BSTN", "CL", "VCP", "VCN",
          "ENAB", "VBNL", "VBPL", "BOOSTE", "BOOSTEB", "BOOSTB", "X1", "X2", "VBB", "DT", "DTB",
          "TAIL"]
PORTS = ["VDD", "VSS", "ENA", "BOOST", "INP", "INN", "OUT", "VBN", "VBP", "BLO", "BLI", "BSTN"]

ROWS = [("N2", "n", N2, CH_N2), ("N1", "n", N1, CH_N1), ("P3", "p", P3, CH_P3),
        ("P2", "p", P2, CH_P2), ("P1", "p", P1, CH_P1)]
ROW_W = 101.6    # every row's devices end left of this
# The signal lines run over the rows' right ends (Metal4 over Metal1-3); VSS, BLO and VDD stand right
# of every row, where the tap lines' via stacks meet no stub; BLO 2 um right of VSS, whose line the
# capacitor's bottom plate rim covers, so that the top plate steps down beside the plate.
spine_x = {n: ROW_W - SPITCH * (len(SPINES) + 1) + SPITCH * i for i, n in enumerate(SPINES)}
spine_x.update(VSS=ROW_W + 0.5, BLO=ROW_W + 2.5, VDD=ROW_W + 3.0)
SPINES = SPINES + ["VSS", "BLO", "VDD"]

# ---- rows upwards: channel, devices, tap line ----
y = 0.0
spans = {n: [] for n in SPINES}
for name, kind, items, tracks in ROWS:
    ych = y + 0.6 + PITCH * (len(tracks) - 1)       # the channel's top track
    yrow = ych + (2.1 if kind == "p" else 1.1)      # diffusions' bottoms (gate pads reach 0.65 below;
    #                                                 a PMOS row has a second well tie under them: LU.a)
    stubs, xr, h = row(yrow, items)
    assert xr < ROW_W, (name, xr)
    ty = channel(ych, tracks, stubs, spine_x)
    for n, yt in ty.items():
        if n in spans:
            spans[n].append(yt)
    ytap = yrow + h + 1.0
    tap_line(0.0, spine_x["VDD" if kind == "p" else "VSS"] + 0.4, ytap, kind == "n")
    via_m1_m4(spine_x["VDD" if kind == "p" else "VSS"], ytap + 0.15)
    spans["VDD" if kind == "p" else "VSS"].append(ytap + 0.15)
    ybot = yrow - 1.0
    if kind == "p":                                 # the row's well, with its two tap lines
        ybot = yrow - 1.55
        tap_line(0.0, spine_x["VDD"] + 0.4, ybot, False)
        via_m1_m4(spine_x["VDD"], ybot + 0.15)
        spans["VDD"].append(ybot + 0.15)
        box("NWell", -0.8, ybot - 0.65, spine_x["VDD"] + 1.05, ytap + 0.95)  # 0.62 around the ties: NW.e1
    box("TGO", -1.0, ybot - 0.7, spine_x["VDD"] + 1.1, ytap + 1.0)  # one thick-oxide region a row: TGO.e
    y = ytap + 0.5

# ---- ptap ring on VSS around everything ----
X2 = max(spine_x.values()) + 2.0
Y1, Y2 = -2.0, y + 2.5
for (x1, y1, x2, y2) in [(-2.5, Y1, X2 + 0.5, Y1 + 0.5), (-2.5, Y2 - 0.5, X2 + 0.5, Y2),
                         (-2.5, Y1, -2.0, Y2), (X2, Y1, X2 + 0.5, Y2)]:
    box("Activ", x1, y1, x2, y2)
    box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    box("M1", x1, y1, x2, y2)
for cx in [-2.25 + 0.5 * i for i in range(int((X2 + 2.5) / 0.5))]:
    for cy in (Y1 + 0.25, Y2 - 0.25):
        box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
for cy in [Y1 + 0.75 + 0.5 * i for i in range(int((Y2 - Y1 - 1.5) / 0.5) + 1)]:
    for cx in (-2.25, X2 + 0.25):
        box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
via_m1_m4(spine_x["VSS"], Y1 + 0.25)
spans["VSS"].append(Y1 + 0.25)

# ---- decay capacitor xcf (BLO over VSS), 30.5 um square over the P rows ----
cx = spine_x["VSS"] - 30.8                          # its bottom plate's rim lies over the VSS line
cy = y - 33.0
pcell("cmim", cx, cy, w="30.5u", l="30.5u")
ymid = cy + 15.25
box("Via4", spine_x["VSS"] - 0.095, ymid - 0.095, spine_x["VSS"] + 0.095, ymid + 0.095)
spans["VSS"].append(ymid)
yb = ymid
pcell("via_stack", spine_x["BLO"], yb, b_layer="Metal4", t_layer="TopMetal1", vn_columns=1,
      vn_rows=1, vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
top.shapes(ly.layer(126, 0)).insert(db.DBox(cx + 28.0, yb - 0.82, spine_x["BLO"] + 0.82, yb + 0.82))
spans["BLO"].append(yb)

# ---- the Metal4 lines, and the ports' labels on them ----
for n in SPINES:
    ys = spans[n]
    assert len(ys) >= 1, n
    box("M4", spine_x[n] - 0.1, min(ys) - 0.4, spine_x[n] + 0.1, max(ys) + 0.4)
    if n in PORTS:
        yl = min(ys)
        box("M4pin", spine_x[n] - 0.1, yl - 0.15, spine_x[n] + 0.1, yl + 0.15)
        for lay in ("M4pin", "M4txt"):
            top.shapes(LAY[lay]).insert(db.DText(n, db.DTrans(spine_x[n], yl)))

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/ldo_ota.gds")
bb = top.dbbox()
print(f"ldo_ota: {bb.width():.1f} x {bb.height():.1f} um = {bb.width() * bb.height():.0f} um2")
