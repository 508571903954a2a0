"""Layout of the VCO core: subcircuit vco_core of ip/vco_core.sp, ip/core.sp and ip/tuning.sp.

Writes build/gds/vco_core.gds (top cell vco_core) from the IHP SG13G2 kit's PCells:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/vco_core.py [OUT.gds]

Floor plan, x = 0 on the axis of the pair, top to bottom:
  tail band      XMT over its cascode XMC, column by column, the tail line under them; the
                 decoupling MIMs on vbn (left) and vcn (right)
  pair band      ... XVP2 XVP1 | XM1/XM2 in one row, ABBA, tp bus above, tn bus below | XVN1 XVN2 ...
                 (the varactor group turned 180 degrees about the pair's centre); vctrl under it
  bank           4 x 8 slots of cells alike but for the MIM (trimmed by bit), each bit
                 point-symmetric about the centre; tp and tn straps on TopMetal1 over each row;
                 the plate dividers at the left, the switch lines at the right
  landing        tp and tn pads on TopMetal2 for the coil, XCF between them
The tank's two trunks run on TopMetal2 straight down from the pair's arms across the bank to the
landing, in the gaps between the pair and the varactor groups, so that the tank wiring is the
bank's straps, two short trunks and the arms over the buses.
Ports are labelled on metal in the top cell. Every size comes from SIZES: a change in the
schematic is one line there, and ROOM keeps space for the sizes planned.
"""
import math
import os
import sys

KIT = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

# SIZES: one line a schematic instance; um
SIZES = dict(
    pair=dict(w=75, l=0.13, ng=30),      # XM1, XM2 (core): the cross-coupled pair
    tail=dict(w=224, l=0.52, ng=56),     # XMT (core): the tail, drain on cas
    cascode=dict(w=224, l=0.13, ng=56),  # XMC (core): the tail's cascode, from cas to tail
    # XVP<k>, XVN<k> (tuning): the NMOS varactor slices, k = 1, 2, ..., drawn from the pair outwards;
    # fingers up to 3.95 um stay within the pair band's foot
    var=[dict(w=156, l=0.13, ng=52)],
    cf=2.0,                              # XCF (tuning): fixed MIM, w = l (its room holds up to 11)
    decap=18,                            # XCDB (vbn), XCDC (vcn) (core): decoupling MIMs to vss, w = l
    mim={0: 4.31, 1: 4.43, 2: 4.48, 3: 4.43, 4: 4.40},  # XCP, XCN (bank cells of bit b): MIMs trimmed by bit
    switch=dict(w=6, l=0.13, ng=2),      # XS (bank cells): bank switch
    bias=dict(w=0.5, l=38.2),            # XRP, XRN (bank_head<b>): plate bias resistors
    dummy=dict(w=0.5, l=18.5),           # XDP, XDN (bank_unit<b>): shorted dummy resistors
    divider={0: (0.5, 60), 1: (0.5, 60), 2: (0.5, 60), 3: (1, 30), 4: (1, 15)},  # XRA<b>, XRB<b>: (w, l)
)
# ROOM: the floor plan keeps space for sizes up to these (the tail has room to its left and right)
ROOM = dict(var_scale=1.5, cf=11, decap=20, mim=4.5)
# Drawing choices: fingers a pair unit, and a tail unit with its cascode unit above it (the pair is
# 12 units in ABBA order, the tail 7 columns)
PAIR_UNIT_NG, TAIL_UNIT_NG = 5, 8
# BANK SLOTS, bottom row first: each cell's bit, '*' the bit's bank_head, '-' the empty slot.
# Each bit but bit 0 is point-symmetric about the array's centre (slot r, c pairs with 3 - r, 7 - c),
# so that a linear gradient moves no bit's centroid, and each bit's cells lie in two runs, so that
# its plates join on short tracks; bit 0 and the empty slot sit beside the centre.
SLOTS = ["4* 4  4  4  4  4  4  4",
         "3* 3  3  3  1* 0* 2  2",
         "2* 2  -  1  3  3  3  3",
         "4  4  4  4  4  4  4  4"]

LAYERS = dict(act=(1, 0), nwell=(31, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0),
              v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0),
              tm1=(126, 0), tv2=(133, 0), tm2=(134, 0))
# cut: lower metal, upper metal, size, space, enclosure
CUTS = dict(v1=("m1", "m2", 0.19, 0.29, 0.05), v2=("m2", "m3", 0.19, 0.29, 0.05),
            v3=("m3", "m4", 0.19, 0.29, 0.05), v4=("m4", "m5", 0.19, 0.29, 0.05),
            tv1=("m5", "tm1", 0.42, 0.42, 0.42), tv2=("tm1", "tm2", 0.9, 1.06, 0.5))
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
GRID = 0.005

ly = db.Layout()
ly.dbu = 0.001
LY = {k: ly.layer(*v) for k, v in LAYERS.items()}


def nm(v):
    return int(round(v / GRID)) * 5


class Pen:
    """Draws boxes, via arrays, rings and labels into one cell (um)."""

    def __init__(self, name):
        self.cell = ly.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(LY[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def cuts(self, cut, x1, y1, x2, y2, size=None, space=None, enc=None):
        _, _, a, s, e = CUTS[cut] if cut in CUTS else (None, None, size, space, enc)
        nx = max(1, int((abs(x2 - x1) - 2 * e + s + 1e-6) // (a + s)))
        ny = max(1, int((abs(y2 - y1) - 2 * e + s + 1e-6) // (a + s)))
        ox = nm((x1 + x2) / 2 - (nx * a + (nx - 1) * s) / 2) / 1000
        oy = nm((y1 + y2) / 2 - (ny * a + (ny - 1) * s) / 2) / 1000
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * (a + s), oy + j * (a + s)
                self.box(cut, x, y, x + a, y + a)

    def contacts(self, x1, y1, x2, y2):
        self.cuts("cont", x1, y1, x2, y2, 0.16, 0.2, 0.07)

    def stack(self, lo, hi, x1, y1, x2, y2):
        """Metals lo..hi over the box, with every via array between them."""
        ms = METALS[METALS.index(lo):METALS.index(hi) + 1]
        for m in ms:
            self.box(m, x1, y1, x2, y2)
        for cut, (a, b, *_rest) in CUTS.items():
            if a in ms and b in ms:
                self.cuts(cut, x1, y1, x2, y2)

    def via1(self, cx, cy, pad=0.145):
        """Via1 with Metal1 and Metal2 pads; pad is the Metal2 pad's half height (a lone pad needs 0.3)."""
        self.box("m1", cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)
        self.box("v1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        self.box("m2", cx - 0.145, cy - pad, cx + 0.145, cy + pad)

    def tie(self, x1, y1, x2, y2):
        """A substrate tie bar: p+ Activ with contacts and Metal1."""
        self.box("act", x1, y1, x2, y2)
        self.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.box("m1", x1, y1, x2, y2)
        self.contacts(x1, y1, x2, y2)

    def ring(self, x1, y1, x2, y2, w=0.6):
        """A substrate ring whose inside is the box; contacts kept off the corners."""
        sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
                 (x1 - w, y1 - w, x1, y2 + w), (x2, y1 - w, x2 + w, y2 + w)]
        for (a, b, c, d) in sides:
            self.box("act", a, b, c, d)
            self.box("psd", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
            self.box("m1", a, b, c, d)
        self.contacts(x1 - w, y1 - w, x2 + w, y1)
        self.contacts(x1 - w, y2, x2 + w, y2 + w)
        self.contacts(x1 - w, y1 + 0.25, x1, y2 - 0.25)
        self.contacts(x2, y1 + 0.25, x2 + w, y2 - 0.25)

    def put(self, child, x, y, rot=0, mirror=False):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rot, mirror, nm(x), nm(y))))

    def label(self, metal, text, x, y):
        a, _ = LAYERS[metal]
        self.cell.shapes(ly.layer(a, 25)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def pcell(name, **params):
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    assert cell is not None, (name, params)
    return cell


def shapes(cell, layer):
    """Boxes of one layer of a PCell, in um, sorted by x."""
    out = [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
           for b in (s.bbox() for s in cell.shapes(LY[layer]).each())]
    return sorted(out)


def u(v):
    return f"{round(v / 0.01) * 0.01:.2f}u"


def fet(wf, l, ng, kind="nmos"):
    """An nmos (or pmos) PCell of ng fingers of wf; its S/D columns and gate fingers (x ranges, um)."""
    cell = pcell(kind, w=u(wf * ng), l=u(l), ng=ng)
    cols = [(b[0], b[2]) for b in shapes(cell, "m1") if abs(b[3] - b[1] - wf) < 1e-3]
    cols = sorted(set(cols))
    polys = sorted(set((b[0], b[2]) for b in shapes(cell, "poly")))
    width = max(b[2] for b in shapes(cell, "act"))
    return cell, cols, polys, width


def resistor_l(w, l, legs):
    """PCell leg length for a bent rppd that Magic extracts as length l (it counts w + 0.18 + w a bend)."""
    return (l - (legs - 1) * (2 * w + 0.18)) / legs


# ---------------------------------------------------------------- units with a gate bar
BAR = (0.12, 0.55)     # poly bar, distance from the active edge
BARM1 = (0.19, 0.48)   # Metal1 over the bar
BUS = (1.6, 2.8)       # buses (Metal3), distance from the active edge
TLINE = (0.75, 1.25)   # the pair's tail lines (Metal1), distance from the active edge
STRAP, TRUNK, ARM = 1.64, 3.0, 2.0  # TopMetal1 straps, TopMetal2 trunks and arms: widths
TM2_MIN = 2.0                        # TopMetal2's least width and space (TM2.a, TM2.b)
TL_GAP = 3.0                         # the tail line from the tp bus: space, against their coupling
LAND = 2.0                           # TopMetal1 under a TopVia2, and a stack's side


def gate_bar(pen, cols, polys, wf, top):
    """Poly bar joining the fingers on one side, with contacts and Metal1; returns the Metal1 y range."""
    s = 1 if top else -1
    y0 = wf if top else 0.0
    yb = sorted((y0 + s * BAR[0], y0 + s * BAR[1]))
    pen.box("poly", polys[0][0], yb[0], polys[-1][1], yb[1])
    for (a, b) in cols[1:-1]:
        cx = (a + b) / 2
        pen.box("cont", cx - 0.08, (yb[0] + yb[1]) / 2 - 0.08, cx + 0.08, (yb[0] + yb[1]) / 2 + 0.08)
    ym = sorted((y0 + s * BARM1[0], y0 + s * BARM1[1]))
    pen.box("m1", cols[0][0], ym[0], cols[-1][1], ym[1])
    return ym


def column_strap(pen, col, wf, y_end):
    """A drain column widened on Metal1 to hold Via1 along it, and a Metal2 strap to y_end; both as
    narrow as the vias allow, for the least drain capacitance."""
    cx = (col[0] + col[1]) / 2
    pen.box("m1", cx - 0.105, 0, cx + 0.105, wf)
    n = max(1, int((wf - 0.2) // 0.48))
    y = (wf - (n * 0.19 + (n - 1) * 0.29)) / 2
    for i in range(n):
        pen.box("v1", cx - 0.095, y + i * 0.48, cx + 0.095, y + i * 0.48 + 0.19)
    pen.box("m2", cx - 0.105, min(y - 0.05, y_end), cx + 0.105, max(wf - y + 0.05, y_end))
    return cx


def bus_via(pen, cx, y_lo, y_hi):
    pen.cuts("v2", cx - 0.105, y_lo, cx + 0.105, y_hi)


def pair_unit():
    """One unit of XM1 (or, turned 180 degrees, of XM2): gate bar below, drains up to the bus above,
    sources up to the tail line above, gates down to the bus below."""
    p = SIZES["pair"]
    wf = p["w"] / p["ng"]
    pen = Pen("pair_unit")
    cell, cols, polys, width = fet(wf, p["l"], PAIR_UNIT_NG)
    pen.put(cell, 0, 0)
    ym = gate_bar(pen, cols, polys, wf, top=False)
    for k, col in enumerate(cols):
        cx = (col[0] + col[1]) / 2
        if k % 2:   # drain: up to the bus
            column_strap(pen, col, wf, wf + BUS[1])
            bus_via(pen, cx, wf + BUS[0], wf + BUS[1])
        else:       # source: up into the tail line; gate strap down to the other bus
            pen.box("m1", col[0], wf, col[1], wf + (TLINE[0] + TLINE[1]) / 2)
            pen.via1(cx, (ym[0] + ym[1]) / 2)
            pen.box("m2", cx - 0.105, -BUS[1], cx + 0.105, ym[1])
            bus_via(pen, cx, -BUS[1], -BUS[0])
    return pen.cell, width, wf


CAS = (0.66, 0.96, 1.2)  # the cas line (Metal1) over XMT's gate bar, and the cascode's foot, from XMT's top


def tail_column():
    """One column of the tail: a unit of XMT with a unit of XMC centred above it, so that cas stays in the
    column. XMT: sources down to the ring, gate bar (vbn) above, drains up on Metal2 to the cas line
    over the bar. XMC: sources down on Metal1 into the cas line, gate bar (vcn) above, drains up to
    the tail line. Returns the cell, its width, the top of XMC from XMT's foot, XMC's drain straps."""
    t, c = SIZES["tail"], SIZES["cascode"]
    assert t["ng"] == c["ng"], "XMT and XMC share the columns finger for finger"
    wt, wc = t["w"] / t["ng"], c["w"] / c["ng"]
    pen = Pen("tail_column")
    cell, cols, polys, width = fet(wt, t["l"], TAIL_UNIT_NG)
    pen.put(cell, 0, 0)
    gate_bar(pen, cols, polys, wt, top=True)
    yl = wt + (CAS[0] + CAS[1]) / 2
    for k, col in enumerate(cols):
        if k % 2:       # drain: up over the bar into the cas line
            cx = column_strap(pen, col, wt, yl + 0.145)
            pen.box("v1", cx - 0.095, yl - 0.095, cx + 0.095, yl + 0.095)
        else:
            pen.box("m1", col[0], -1.1, col[1], 0)
    ccell, ccols, cpolys, cwidth = fet(wc, c["l"], TAIL_UNIT_NG)
    xc, yc = (width - cwidth) / 2, wt + CAS[2]
    pen.put(ccell, xc, yc)
    sub = Pen("cascode_unit")
    gate_bar(sub, ccols, cpolys, wc, top=True)
    straps = []
    for k, col in enumerate(ccols):
        if k % 2:       # drain: up to the tail line
            cx = column_strap(sub, col, wc, wc + BUS[1])
            bus_via(sub, cx, wc + BUS[0], wc + BUS[1])
            straps.append(xc + cx)
        else:           # source: down into the cas line
            sub.box("m1", col[0], wt + CAS[0] - yc, col[1], 0)
    pen.put(sub.cell, xc, yc)
    pen.box("m1", 0, wt + CAS[0], width, wt + CAS[1])
    return pen.cell, width, yc + wc, straps


def varactor(name, size, wmax):
    """One NMOS varactor slice: gate bar above with straps up to the bus, S/D columns down to the
    vctrl line, which lies under the tallest slice of the group (fingers wmax)."""
    wf = size["w"] / size["ng"]
    pen = Pen(name)
    cell, cols, polys, width = fet(wf, size["l"], size["ng"])
    pen.put(cell, 0, 0)
    ym = gate_bar(pen, cols, polys, wf, top=True)
    for k, col in enumerate(cols):
        cx = (col[0] + col[1]) / 2
        pen.box("m1", col[0], wf - wmax - (TLINE[0] + TLINE[1]) / 2, col[1], 0)
        if k % 2 == 0 and 0 < k < len(cols) - 1 or len(cols) == 2:
            pen.via1(cx, (ym[0] + ym[1]) / 2)
            pen.box("m2", cx - 0.105, ym[0], cx + 0.105, wf + BUS[1])
            bus_via(pen, cx, wf + BUS[0], wf + BUS[1])
    return pen.cell, width, wf


# ---------------------------------------------------------------- bank cells
def bank_resistor(head):
    """The bias resistor of a bank_head in 8 legs, or the dummy of a bank_unit in 4 of the same legs."""
    r = SIZES["bias"] if head else SIZES["dummy"]
    legs = 8 if head else 4
    return pcell("rppd", w=u(r["w"]), l=u(resistor_l(r["w"], r["l"], legs)), b=legs - 1)


def bank_half(head, bit):
    """The tp half of a bank cell of the bit (its tn half is the same turned 180 degrees): XCP at top left, the
    plate resistors at top right, the tp-side row of the switch. Origin at the cell's centre."""
    m, sw = SIZES["mim"][bit], SIZES["switch"]
    assert sw["ng"] == 2, "the switch is drawn as two slices of one finger"
    pen = Pen(f"bank_half_head{bit}" if head else f"bank_half_unit{bit}")
    wf = sw["w"] / sw["ng"]
    dev, cols, polys, width = fet(wf, sw["l"], 1)
    # switch slice a: fingers along x, this half's plate on its upper row; slice b is the image
    xa = -0.8 - wf
    pen.put(dev, xa, (width / 2), rot=3)
    # plate comb over both slices' upper rows, and the line joining them
    pen.box("m1", xa, width / 2 - cols[0][1], xa + wf, 0.95)
    pen.box("m1", 0.8, width / 2 - cols[0][1], 0.8 + wf, 0.95)
    pen.box("m1", xa, 0.55, 0.8 + wf, 0.95)
    # resistors above slice b: both ends at the bottom, on the comb (the bias resistor's far end is mid)
    res = bank_resistor(head)
    pen.put(res, 1.0, 1.3)
    if head:
        far = shapes(res, "m1")[-1]
        cx, cy = 1.0 + (far[0] + far[2]) / 2, 1.3 + (far[1] + far[3]) / 2
        pen.box("v1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        pen.box("m2", cx - 0.145, cy - 0.145, cx + 0.145, HALF_H)
    # XCP: top plate on TopMetal1 (strapped by the row), bottom plate on Metal5, down to the comb
    cap = pcell("cmim", w=u(m), l=u(m))
    xc = -XQ
    pen.put(cap, xc - m / 2, YC - m / 2)
    pen.box("m5", xc - 0.5, 0.55, xc + 0.5, YC)
    pen.stack("m1", "m5", xc - 0.5, 0.55, xc + 0.5, 0.95)
    pen.box("m4", xc - 0.15, 0.55, xc + 0.15, HALF_H)        # plate tap, up to the channel
    return pen.cell


def bank_cell(head, bit):
    """A bank_head<b> or bank_unit<b>: two halves and the switch gate, tapped up on Metal2 at x = 0."""
    half = bank_half(head, bit)
    pen = Pen(f"bank_head{bit}" if head else f"bank_unit{bit}")
    pen.put(half, 0, 0)
    pen.put(half, 0, 0, rot=2)
    ext = 0.8 - 0.18      # poly ends of the two slices
    pen.box("poly", -ext, -0.065, ext, 0.065)
    pen.box("poly", -0.15, -0.15, 0.15, 0.15)
    pen.box("cont", -0.08, -0.08, 0.08, 0.08)
    pen.box("m1", -0.2, -0.145, 0.2, 0.145)
    pen.box("v1", -0.095, -0.095, 0.095, 0.095)
    pen.box("m2", -0.145, -0.145, 0.145, HALF_H)
    return pen.cell


# bank cell geometry: quadrant centre (XQ, YC), half height; sized for ROOM's MIM
assert max(SIZES["mim"].values()) <= ROOM["mim"], "a bank MIM outgrows its room"
XQ = 0.6 + (ROOM["mim"] + 1.2) / 2 + 0.2
YC = 1.3 + 2.5
HALF_H = max(YC + ROOM["mim"] / 2 + 0.6, 1.3 + resistor_l(SIZES["bias"]["w"], SIZES["bias"]["l"], 8) + 1.3) + 0.3
HALF_W = XQ + (ROOM["mim"] + 1.2) / 2 + 0.2


def main(out):
    top = Pen("vco_core")
    t = top

    # ------------------------------------------------------------ bank array
    rows = [row.split() for row in SLOTS]
    nrow, ncol = len(rows), len(rows[0])
    cells = {s: bank_cell(s.endswith("*"), int(s[0])) for s in sorted({s for row in rows for s in row} - {"-"})}
    far = shapes(bank_resistor(True), "m1")[-1]
    mid_dx = 1.0 + (far[0] + far[2]) / 2     # the head's mid tap, from the cell's centre
    # Each cell taps its switch gate (at x = 0) and a head's tp-side mid (x = mid_dx) on Metal2, and
    # its tp-side plate (x = -XQ) on Metal4, up into the channel above its row; its tn-side plate and
    # mid (the same turned) go down into the channel below. Channel k lies under row k. In a channel,
    # sw and mid run on Metal3 tracks to buses at the sides (sw right, to the ports; mid left, to the
    # dividers); plates run on Metal5 tracks, wide apart, and a plate tapped in several channels joins
    # on a Metal4 riser in the column gap nearest the middle of its taps. Tracks are packed by extent.
    taps = {}
    for r, row in enumerate(rows):
        for c, s in enumerate(row):
            if s == "-":
                continue
            b, head = s[0], s.endswith("*")
            for k, net, dx in [(r + 1, "sw", 0.0), (r + 1, "bp", -XQ), (r, "bn", XQ)] + \
                    ([(r + 1, "mid", mid_dx), (r, "mid", -mid_dx)] if head else []):
                taps.setdefault(net + b, []).append((k, c, dx, k == r + 1))
    taps = {n: v for n, v in taps.items() if len(v) > 1 or n.startswith(("sw", "mid"))}
    px = 2 * HALF_W + 2.2                # a substrate tie column between cells
    x0 = -px * (ncol - 1) / 2
    xs = [x0 + c * px for c in range(ncol)]
    ax1, ax2 = xs[0] - px / 2, xs[-1] + px / 2
    sw_bus = {f"sw{b}": ax2 + 2.0 + 0.8 * b for b in range(5)}
    mid_bus = {f"mid{b}": ax1 - 2.0 - 0.8 * (4 - b) for b in range(5)}
    gaps = [xs[c] + px / 2 + d for c in range(ncol - 1) for d in (-0.7, 0.0, 0.7)]
    riser = {}
    for net in sorted(taps, key=lambda n: -len(taps[n])):
        if net.startswith("b") and len({k for k, *_ in taps[net]} ) > 1:
            xm = sum(xs[c] + dx for _, c, dx, _ in taps[net]) / len(taps[net])
            riser[net] = min((g for g in gaps if g not in riser.values()), key=lambda g: abs(g - xm))
    segs = {}                            # (channel, net) -> x extent of its track
    for net, tl_ in taps.items():
        for (k, c, dx, _) in tl_:
            x = xs[c] + dx
            lo, hi = segs.get((k, net), (x, x))
            segs[(k, net)] = (min(lo, x), max(hi, x))
    for (k, net), (lo, hi) in list(segs.items()):
        xe = sw_bus.get(net, mid_bus.get(net, riser.get(net, lo)))
        segs[(k, net)] = (min(lo, xe), max(hi, xe))
    PITCH = {"m3": 0.5, "m5": 1.2}
    track = {}
    for k in range(nrow + 1):
        for layer in PITCH:
            ends = []                          # last x of each track
            items = sorted((v, n) for (kk, n), v in segs.items() if kk == k and (layer == "m5") == n.startswith("b"))
            for (lo, hi), net in items:
                i = next((i for i, e in enumerate(ends) if e + 1.0 < lo), len(ends))
                ends[i:i + 1] = [hi]
                track[(k, net)] = (layer, i)
    chan_h = max(PITCH[m] * (i + 1) for (m, i) in track.values()) + 1.0
    py = 2 * HALF_H + chan_h
    y0 = chan_h + HALF_H
    ys = [y0 + r * py for r in range(nrow)]
    ay1, ay2 = 0.0, ys[-1] + HALF_H + chan_h
    for r in range(nrow):
        for c in range(ncol):
            s = rows[r][c]
            if s != "-":
                t.put(cells[s], xs[c], ys[r])
    # substrate ties between columns and round the array
    for c in range(1, ncol):
        t.tie(xs[c] - px / 2 - 0.3, ay1, xs[c] - px / 2 + 0.3, ay2)
    t.ring(ax1 + 0.3, ay1, ax2 - 0.3, ay2)
    bus_y = {}
    for (k, net), (layer, i) in track.items():
        yt = ((ys[k] - HALF_H) if k < nrow else ay2) - 0.75 - PITCH[layer] * i
        lo, hi = segs[(k, net)]
        hw = 0.12 if layer == "m3" else 0.15
        t.box(layer, lo - 0.3, yt - hw, hi + 0.3, yt + hw)
        for (kk, c, dx, from_below) in taps[net]:
            if kk != k:
                continue
            x, y = xs[c] + dx, (ys[k - 1] + HALF_H) if from_below else (ys[k] - HALF_H)
            tap, cut = ("m4", "v4") if layer == "m5" else ("m2", "v2")
            t.box(tap, x - 0.15, min(y, yt - 0.15), x + 0.15, max(y, yt + 0.15))
            t.cuts(cut, x - 0.15, yt - hw, x + 0.15, yt + hw)
        xb = sw_bus.get(net, mid_bus.get(net, riser.get(net)))
        if xb is not None:
            t.box("m4" if layer == "m5" else "m2", xb - 0.15, yt - 0.15, xb + 0.15, yt + 0.15)
            t.cuts("v4" if layer == "m5" else "v2", xb - 0.15, yt - hw, xb + 0.15, yt + hw)
            bus_y.setdefault(net, []).append(yt)
    for b in range(5):
        x = sw_bus[f"sw{b}"]
        t.box("m2", x - 0.15, min(bus_y[f"sw{b}"]) - 0.15, x + 0.15, ay2 + 2.0 + 0.8 * b)
        t.label("m2", f"sw{b}", x, ay2 + 1.5 + 0.8 * b)
    for net, x in riser.items():
        t.box("m4", x - 0.15, min(bus_y[net]) - 0.15, x + 0.15, max(bus_y[net]) + 0.15)
    mid_y = {int(n[-1]): v for n, v in bus_y.items() if n.startswith("mid")}
    mid_bus = {int(n[-1]): x for n, x in mid_bus.items()}
    # ------------------------------------------------------------ plate dividers (left of the array)
    # Each divider, XRA<b> (swb to mid) beside XRB<b> (mid to vss), stands inside one cell row, where
    # no channel track runs, so that its mid goes straight on Metal3 to the mid bus. Bits 0 to 3 in
    # the column next to the buses, bit 4 in a second one, mirrored (vss end outward, to the left).
    dx0 = min(mid_bus.values()) - 2.5          # right edge of the first column
    places = {0: (0, 0), 1: (1, 0), 2: (2, 0), 3: (3, 0), 4: (1, 1)}
    col_w = {}
    xlo = dx0
    for b in sorted(places, key=lambda b: places[b][1]):
        row, col = places[b]
        w, l = SIZES["divider"][b]
        legs = max(2, math.ceil(l / 10.0))     # legs of at most about 10 um, both ends at the bottom
        legs += legs % 2
        res = pcell("rppd", w=u(w), l=u(resistor_l(w, l, legs)), b=legs - 1)
        bb = res.bbox()
        rl, rw = bb.left / 1000, bb.width() / 1000
        e0, e1 = [((e[0] + e[2]) / 2, (e[1] + e[3]) / 2) for e in shapes(res, "m1")]
        right = dx0 if col == 0 else dx0 - col_w[0] - 3.0
        x_r = right - rw - rl                  # the right resistor, and the left one beside it
        x_l = x_r - rw - 1.5
        y = ys[row] - 4.5 + 1.0 * col
        t.put(res, x_l, y)
        t.put(res, x_r, y)
        lo = [(x_l + e0[0], y + e0[1]), (x_l + e1[0], y + e1[1])]
        hi = [(x_r + e0[0], y + e0[1]), (x_r + e1[0], y + e1[1])]
        if col == 0:                           # XRA left, XRB right: swb, mid | mid, vss
            sa, ma, mb, vb = lo[0], lo[1], hi[0], hi[1]
            xv = right + 1.8
        else:                                  # XRB left, XRA right: vss, mid | mid, swb
            vb, mb, ma, sa = lo[0], lo[1], hi[0], hi[1]
            xv = x_l + rl - 1.8
        col_w[col] = max(col_w.get(col, 0.0), right - (x_l + rl))
        xlo = min(xlo, x_l + rl)
        ym = mb[1]
        t.box("m1", min(ma[0], mb[0]) - 0.23, ym - 0.15, max(ma[0], mb[0]) + 0.23, ym + 0.15)
        t.via1(mb[0], ym, pad=0.3)
        t.cuts("v2", mb[0] - 0.145, ym - 0.12, mb[0] + 0.145, ym + 0.12)
        t.box("m3", mb[0] - 0.15, ym - 0.12, mid_bus[b] + 0.15, ym + 0.12)
        t.box("m2", mid_bus[b] - 0.15, ym - 0.15, mid_bus[b] + 0.15, ym + 0.15)
        t.cuts("v2", mid_bus[b] - 0.15, ym - 0.12, mid_bus[b] + 0.15, ym + 0.12)
        mid_y.setdefault(b, []).append(ym)
        t.via1(sa[0], sa[1], pad=0.3)
        t.label("m2", f"swb{b}", sa[0], sa[1])
        t.box("m1", min(vb[0], xv) - 0.23, vb[1] - 0.15, max(vb[0], xv) + 0.23, vb[1] + 0.15)
    for b, yl in mid_y.items():
        x = mid_bus[b]
        t.box("m2", x - 0.15, min(yl) - 0.15, x + 0.15, max(yl) + 0.15)
    t.ring(xlo - 1.8, ys[0] - HALF_H, dx0 + 1.8, ys[-1] + HALF_H)
    t.box("m1", dx0 + 1.8, ys[0] - 0.3, ax1, ys[0] + 0.3)       # divider ring to the array ring

    # ------------------------------------------------------------ pair band (above the bank)
    # The band's lowest shapes lie 3.9 um under the pair's foot (py0); the vctrl line runs under them
    pu, pw, pwf = pair_unit()
    n_pair = SIZES["pair"]["ng"] // PAIR_UNIT_NG * 2
    pattern = ("ABBA" * n_pair)[:n_pair]
    ppitch = pw + 0.6
    px0 = -(n_pair * ppitch - 0.6) / 2
    px1 = -px0
    py0 = ay2 + 0.6 + 1.0 + 0.6 + 1.0 + 3.9
    for i, kind in enumerate(pattern):
        x = px0 + i * ppitch
        if kind == "A":
            t.put(pu, x, py0)
        else:
            t.put(pu, x + pw, py0 + pwf, rot=2)
    bp_ = (py0 + pwf + BUS[0], py0 + pwf + BUS[1])                # tp bus above, tn bus below
    bn_ = (py0 - BUS[1], py0 - BUS[0])
    t.ring(px0 - 1.9, bn_[0] - 0.5, px1 + 1.9, bp_[1] + 0.5)     # outside the buses
    t.box("m1", -0.5, ay2, 0.5, bn_[0] - 0.5)                    # pair ring to the array ring
    tl = (bp_[1] + TL_GAP, bp_[1] + TL_GAP + BUS[1] - BUS[0])     # the tail line (Metal3) above

    # ------------------------------------------------------------ tail band (above the pair, turned upside down)
    # XMC's drains reach down to the tail line, XMT's sources up to the ring; a decap each side
    tc, tw, htop, tstraps = tail_column()
    wt = SIZES["tail"]["w"] / SIZES["tail"]["ng"]
    n_tail = SIZES["tail"]["ng"] // TAIL_UNIT_NG
    tpitch = tw + 0.6
    tx0 = -(n_tail * tpitch - 0.6) / 2
    tx1 = -tx0
    yT = tl[0] + htop + BUS[1]                 # XMT's foot; the column is mirrored, y down from here
    for i in range(n_tail):
        t.cell.insert(db.CellInstArray(tc.cell_index(), db.Trans(0, True, nm(tx0 + i * tpitch), nm(yT))))
    # gate lines along the bars, out on Metal2: vbn (XMT) to the left, vcn (XMC) to the right;
    # the cas line joins the columns
    vbn_y = yT - wt - (BARM1[0] + BARM1[1]) / 2
    vcn_y = yT - htop - (BARM1[0] + BARM1[1]) / 2
    t.box("m1", tx0 - 1.2, yT - wt - BARM1[0], tx1 - 0.07, yT - wt - BARM1[1])
    t.box("m1", tx0 + 0.07, yT - htop - BARM1[0], tx1 + 1.2, yT - htop - BARM1[1])
    t.box("m1", tx0, yT - wt - CAS[0], tx1, yT - wt - CAS[1])
    t.via1(tx0 - 0.9, vbn_y)
    t.via1(tx1 + 0.9, vcn_y)
    t.ring(tx0 - 1.8, yT - htop - 0.8, tx1 + 1.8, yT + 1.0)
    t.box("m1", -0.5, bp_[1] + 0.5, 0.5, yT - htop - 0.8)       # pair ring to tail ring
    # decoupling MIMs, XCDB (vbn) on the left and XCDC (vcn) on the right, each in its room beside the
    # ring: top plate on TopMetal1 to a riser at the side facing the band, down to the gate line on
    # Metal2; bottom plate tapped at the outer foot, along the MIM's foot on Metal1 to the ring (vss).
    # Drawn for the left, mirrored.
    d = SIZES["decap"]
    yd = yT - htop - 0.8                       # level with the ring's inner foot
    xr = tx0 - 2.4 - 1.0                       # right edge of the riser
    xd = xr - 3.0 - d                          # the MIM
    assert xr - 3.0 - ROOM["decap"] - 2.6 > ax1, "the tail band outgrows the bank's width"
    for sx, net, yn, xv in ((1, "vbn", vbn_y, tx0 - 0.9), (-1, "vcn", vcn_y, tx1 + 0.9)):
        def bx(layer, x1, y1, x2, y2, stack=None):
            if stack:
                t.stack(layer, stack, sx * x1, y1, sx * x2, y2)
            else:
                t.box(layer, sx * x1, y1, sx * x2, y2)
        yk = min(max(yn, yd + 2.0), yd + d - 2.0)  # the plate's link, level with the gate line if it can be
        t.put(pcell("cmim", w=u(d), l=u(d)), xd if sx > 0 else -xd - d, yd)
        bx("tm1", xd + d - 1.0, yk - 1.5, xr, yk + 1.5)
        bx("m2", xr - 2.0, yk - 1.5, xr, yk + 1.5, stack="tm1")
        bx("m2", xr - 2.0, min(yn - 0.145, yk - 1.5), xr, max(yn + 0.145, yk + 1.5))
        bx("m2", xr - 2.0, yn - 0.145, sx * xv, yn + 0.145)
        t.label("m2", net, sx * (xr - 1.0), yn)
        bx("m5", xd - 2.6, yd - 0.6, xd - 0.6, yd + 2.0)
        bx("m1", xd - 2.6, yd - 0.6, xd - 1.0, yd + 2.0, stack="m5")
        bx("m1", xd - 2.6, yd - 0.6, tx0 - 2.0, yd)

    # ------------------------------------------------------------ the pair's tail lines
    # above and below the row, joined at both ends, up to the tail line
    t1 = (py0 + pwf + TLINE[0], py0 + pwf + TLINE[1])
    t2 = (py0 - TLINE[1], py0 - TLINE[0])
    t.box("m1", px0 - 1.2, t1[0], px1 + 1.2, t1[1])
    t.box("m1", px0 - 1.2, t2[0], px1 + 1.2, t2[1])
    straps = [tx0 + i * tpitch + x for i in range(n_tail) for x in tstraps]
    for xe, out_ in ((px0 - 0.95, -1), (px1 + 0.95, 1)):
        t.box("m1", xe - 0.25, t2[0], xe + 0.25, t1[1])
        t.cuts("v1", xe - 0.25, t1[0], xe + 0.25, t1[1])
        xv = xe                              # up to the tail line clear of the tail's own straps
        while any(abs(xv - x) < 0.7 for x in straps):
            xv += 0.2 * out_
        t.box("m2", min(xe, xv) - 0.25, t1[0], max(xe, xv) + 0.25, t1[1])
        t.box("m2", xv - 0.25, t1[0], xv + 0.25, tl[1])
        t.cuts("v2", xv - 0.25, tl[0], xv + 0.25, tl[1])
    t.box("m3", min(tx0, px0 - 1.2), tl[0], max(tx1, px1 + 1.2), tl[1])

    # varactor groups: XVP left of the pair; XVN is the same group turned 180 degrees about the pair's centre
    pcx, pcy = 0.0, py0 + pwf / 2
    grp = Pen("varactors")
    wmax = max(v["w"] / v["ng"] for v in SIZES["var"])
    gx1 = px0 - 1.9 - 0.6 - 2.5 - pcx          # right end of the group, relative to the centre
    x, widths, wfs = gx1 + 1.5, [], []
    for k, size in enumerate(SIZES["var"], 1):
        cell, width, wf = varactor(f"varactor{k}", size, wmax)
        x -= 1.5 + width
        grp.put(cell, x, pwf / 2 - wf)          # tops level with the pair's
        widths.append(width)
        wfs.append(wf)
    xv = x                                     # the group's outer end
    vy = (pwf / 2 - max(wfs) - TLINE[1], pwf / 2 - max(wfs) - TLINE[0])
    grp.box("m1", xv - 0.2, vy[0], gx1 + 0.2, vy[1])
    gl = min(xv, gx1 - ROOM["var_scale"] * sum(widths) - 1.5)
    grp.stack("m1", "m4", gl - 1.2, vy[0], gl - 0.2, vy[1])
    grp.box("m1", gl - 1.2, vy[0], xv, vy[1])
    grp.ring(gl - 1.9, vy[0] - 0.6, gx1 + 1.0, pwf / 2 + BUS[1] + 0.5)
    assert pcy + vy[0] - 1.2 >= py0 - 3.9 - 1e-6, "the varactors reach under the pair band's foot"
    t.put(grp.cell, pcx, pcy)
    t.put(grp.cell, pcx, pcy, rot=2)
    t.box("m1", pcx + gx1 + 1.0, pcy - 0.3, px0 - 1.9, pcy + 0.3)    # group rings to the pair ring
    t.box("m1", px1 + 1.9, pcy - 0.3, pcx - gx1 - 1.0, pcy + 0.3)
    # vctrl on Metal4: from both groups' outer ends down to a line under the band
    yv = py0 - 3.9 - 1.0 - 0.6
    xl_v, xr_v = pcx + gl - 0.7, pcx - gl + 0.7
    t.box("m4", xl_v - 0.5, yv, xl_v + 0.5, pcy + vy[1])
    t.box("m4", xr_v - 0.5, yv, xr_v + 0.5, pcy - vy[0])
    t.box("m4", xl_v - 0.5, yv, xr_v + 0.5, yv + 0.6)
    t.label("m4", "vctrl", 0, yv + 0.3)

    # ------------------------------------------------------------ tank: buses, arms, trunks, straps, XCF, landing
    # The tp trunk comes down from the tp arm in the gap between the XVP group and the pair, the tn
    # trunk from the tn arm in the other gap, each clear of the other arm's end; both run on
    # TopMetal2 straight down across the bank to the coil landing under it. The buses (Metal3) run
    # from the varactors' straps across the pair, lifted every few um to their TopMetal2 arm.
    x_tp = px0 - 0.5 - TM2_MIN - TRUNK / 2 - 0.1
    x_tn = -x_tp
    for (yb, xa, xb) in ((bp_, pcx + xv - 0.5, px1 + 0.5), (bn_, px0 - 0.5, pcx - xv + 0.5)):
        yc = (yb[0] + yb[1]) / 2
        t.box("m3", xa, yb[0], xb, yb[1])
        t.box("tm2", xa, yc - ARM / 2, xb, yc + ARM / 2)
        n = max(2, int((xb - xa) // 9.0) + 1)
        for i in range(n):
            x = xa + 1.0 + i * (xb - xa - 2.0) / (n - 1)
            t.stack("m3", "tm2", x - LAND / 2, yc - LAND / 2, x + LAND / 2, yc + LAND / 2)
    assert pcx + xv - 0.5 < x_tp - TRUNK / 2, "the tp trunk misses its arm"
    # the trunks run over the bank's cells, clear of the plate risers in the column gaps and of the
    # other side's MIMs
    for xt, sgn in ((x_tp, -1), (x_tn, 1)):
        assert all(abs(xt - x) > TRUNK / 2 + 0.5 for x in riser.values()), "a trunk over a plate riser"
        assert all(abs(xt - (x - sgn * XQ)) > TRUNK / 2 + ROOM["mim"] / 2 + 0.6 for x in xs), \
            "a trunk over the other side's MIMs"
    # bank straps on TopMetal1 over each row, each from the first to the last MIM that it serves (it
    # ends over that MIM's inner part) and over the outer part of its MIMs' top plates, to keep the tp
    # and tn straps of a row apart; it widens to LAND under its trunk, under the TopVia2s
    m_least = min(SIZES["mim"].values())     # straps sit within the smallest MIM's top plate
    ystrap = YC + m_least / 2 - 0.3 - STRAP / 2
    for r in range(nrow):
        used = [xs[c] for c in range(ncol) if rows[r][c] != "-"]
        for (sgn, xt) in ((1, x_tp), (-1, x_tn)):       # tp: MIMs at -XQ, strap above the centre
            y = ys[r] + sgn * ystrap
            xm = sorted(x - sgn * XQ for x in used)
            assert xm[0] < xt < xm[-1], "a trunk outside its strap"
            t.box("tm1", xm[0] + m_least / 2 - 0.8, y - STRAP / 2, xm[-1] - m_least / 2 + 0.8, y + STRAP / 2)
            t.box("tm1", xt - TRUNK / 2, y - LAND / 2, xt + TRUNK / 2, y + LAND / 2)
            t.cuts("tv2", xt - TRUNK / 2, y - LAND / 2, xt + TRUNK / 2, y + LAND / 2)
    # XCF between the landing pads under the bank: its top plate left to the tp trunk on TopMetal1, its
    # bottom plate right on Metal5, up to TopMetal1 clear of the MIM, and on to the tn trunk
    cf = SIZES["cf"]
    assert cf <= ROOM["cf"] and ROOM["cf"] / 2 + 3.6 < x_tn - 4.0 - 1.0, "XCF outgrows its room"
    ycc = ay1 - 0.6 - 1.0 - 0.6 - ROOM["cf"] / 2
    xcf = pcell("cmim", w=u(cf), l=u(cf))
    t.put(xcf, -cf / 2, ycc - cf / 2)
    # the strap runs to the top plate's far edge: a small XCF's plate is under TopMetal1's least width
    t.box("tm1", x_tp, ycc - STRAP / 2, -cf / 2 + shapes(xcf, "tm1")[0][2], ycc + STRAP / 2)
    t.box("m5", 0, ycc - LAND / 2, cf / 2 + 3.6, ycc + LAND / 2)
    t.stack("m5", "tm1", cf / 2 + 1.8, ycc - LAND / 2, cf / 2 + 3.6, ycc + LAND / 2)
    t.box("tm1", cf / 2 + 1.8, ycc - STRAP / 2, x_tn, ycc + STRAP / 2)
    # the coil landing: a TopMetal2 pad at each trunk's foot, level with XCF
    for xt, name, yarm in ((x_tp, "tp", bp_), (x_tn, "tn", bn_)):
        t.box("tm1", xt - TRUNK / 2, ycc - LAND / 2, xt + TRUNK / 2, ycc + LAND / 2)
        t.cuts("tv2", xt - TRUNK / 2, ycc - LAND / 2, xt + TRUNK / 2, ycc + LAND / 2)
        # the trunk narrows to TopMetal2's least width where it crosses the other side's straps
        y0, y1 = ycc, (yarm[0] + yarm[1]) / 2 + ARM / 2
        cross = sorted(ys[r] + (ystrap if name == "tn" else -ystrap) for r in range(nrow))
        for yc in cross:
            lo, hi = yc - STRAP / 2 - 0.5, yc + STRAP / 2 + 0.5
            t.box("tm2", xt - TRUNK / 2, y0, xt + TRUNK / 2, lo)
            t.box("tm2", xt - TM2_MIN / 2, lo, xt + TM2_MIN / 2, hi)
            y0 = hi
        t.box("tm2", xt - TRUNK / 2, y0, xt + TRUNK / 2, y1)
        t.box("tm2", xt - 4.0, ycc - 4.0, xt + 4.0, ycc + 4.0)
        t.label("tm2", name, xt, ycc)
    t.label("m1", "vss", ax1, ay1 + 3.0)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_core.gds")
