# ==============================================================================
# sb_core.py  Drawn core of semper-bias: pair, replicas, shifts and squarer
# ==============================================================================
# Places IHP's PCells one at a time and writes the core as GDS:
#
#     $PYTHON_EXE layout/sb_core.py [build/layout/sb_core.gds]
#
# The core is drawn as rows of devices stacked bottom to top, with a bus of
# horizontal Metal3 tracks between each two rows. Every gate leaves its device
# at the top and every source and drain at the bottom, so a row sends its gates
# up into the bus above on Metal2 and its sources and drains down into the bus
# below on Metal4. Since the two rows around a bus use different metals, and
# the pins of one row lie at distinct places, no two stubs can touch. A net that
# appears in more than one bus is joined by a vertical Metal2 spine left of the
# rows, where the ports are labelled. The rows, their order and the order of
# the tracks are written for this core below; nothing is searched.
#
# Rows, bottom to top:
#   shifts    rhigh level shifts of the pair and the replicas, 8 segments
#   res       Ry and Rs
#   sinks     thin-oxide shift sinks and their master
#   pair_a-e  the pair's 5 x 7 array with its dummy ring (M2 at the centre)
#   misc      thin-oxide cascodes, the PTAT copy's cascode and the g3 leak match
#   loop      hv translinear loop, each pair interdigitated ABBA, and the x
#             and reference sink mirrors
#   pmos_a-b  PTAT copies, squarer output mirror, reference copy and shift
#             sources, in NWell
# ==============================================================================
import os
import sys

PDK_PY = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                      "klayout", "python")
sys.path.insert(0, PDK_PY)
sys.path.insert(0, os.path.join(PDK_PY, "pycell4klayout-api", "source", "python"))

import klayout.db as db            # noqa: E402
import sg13g2_pycell_lib           # noqa: E402,F401  registers the SG13_dev library

# ------------------------------------------------------------------------------
# Rules of the kit's rule table (um), by their names
# ------------------------------------------------------------------------------
CNT_A = 0.16     # Cnt.a   contact size
CNT_B = 0.18     # Cnt.b   contact space
CNT_C = 0.07     # Cnt.c   Activ enclosure of a contact
CNT_D = 0.07     # Cnt.d   GatPoly enclosure of a contact
V1_A = 0.19      # V1.a    Via1 size
VN_A = 0.19      # Vn.a    Via2 and Via3 size
VN_B = 0.22      # Vn.b    Via2 and Via3 space
MN_B = 0.21      # Mn.b    Metal2 to Metal4 space
M1_E = 0.22      # M1.e    Metal1 space where one line is wider than M1_E_W
M1_E_W = 0.30
MN_E = 0.24      # Mn.e    Metaln space where one line is wider than MN_E_W
MN_E_W = 0.39
MN_F = 0.60      # Mn.f    Metaln space where one line is wider than MN_F_W
MN_F_W = 10.0
MN_D = 0.144     # Mn.d    Metaln area
LU_B = 20.0      # LU.b    N+ Activ to the nearest pSD substrate tie
PSD_C = 0.18     # pSD around a substrate tie, over pSD.c1's 0.03
NSD_C = 0.18     # nSD around a well tie, which LU.a counts only so
NW_E = 0.62      # NW.e1   NWell enclosure of a well tie (0.24 by NW.e outside
                 #         ThickGateOx; the larger is taken)
TGO_E = 0.86     # TGO.e   ThickGateOx space, taken as its margin beyond an hv
                 #         row, well over TGO.c's 0.34 past a gate

# ------------------------------------------------------------------------------
# Construction sizes (um)
# ------------------------------------------------------------------------------
PAD = 0.40       # via landing, square; its 0.16 um2 clears MN_D
STUB = 0.30      # width of stubs and tracks
TRACK_GAP = 0.50 # between tracks, over twice MN_B against coupling
SUPPLY_W = 0.80  # VDD and VSS tracks, wide by Mn.e
SUPPLY_NETS = ("VDD", "VSS")
GATE_PIN = 0.60  # gate contact above the Activ's top edge
SD_PIN = 0.60    # source and drain pads below the Activ's bottom edge
DEV_GAP = 1.00   # between devices in a row
BUS_MARGIN = 0.60
SPINE_GAP = 1.50 # from the rows to the first spine, left of them
SPINE_SPACE = 0.90  # between spines, three times MN_B against coupling
TRACK_MIN = 1.00 # shortest track, well above MN_D
TIE_W = 0.78     # tie Activ width
TIE_PITCH = 2 * (LU_B - 2.0)  # ties this far apart leave every N+ within LU_B
RHI_PS = 0.18    # space between the segments of a bent rhigh, the PCell's own

# A tie's Metal1 is wider than M1_E_W; the nearest other Metal1 is a pad that
# reaches PAD / 2 - 0.15 beyond its device.
assert DEV_GAP - (PAD / 2 - 0.15) >= M1_E

# GDS layers (layer, datatype)
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
    "SalBlock": (28, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "EXTBlock": (111, 0), "PolyRes": (128, 0),
}

# Ports in the schematic's order (cells/sb_core.sp)
PORTS = ["VDD", "VSS", "vg", "b", "d1", "r4", "r5", "pp", "p4", "gin", "nr",
         "g3", "ref", "s"]

# Track order in every bus, from VSS at the bottom to VDD at the top.
NET_ORDER = ["VSS", "s", "g1", "g2", "g6", "g7", "b", "d1", "r4", "r5", "np",
             "nk", "nx", "x", "y", "nr",
             "gin", "g3", "cf", "c4", "ref", "pp", "p4", "vg", "VDD"]


# ------------------------------------------------------------------------------
# Devices of the rows
# ------------------------------------------------------------------------------
def mos(cell, w, l, d, g, s, name):
    """One MOS instance; S and D leave at the bottom, G at the top."""
    return {"t": "mos", "cell": cell, "w": w, "l": l, "d": d, "g": g, "s": s,
            "name": name}


def tie(kind):
    """A substrate (p) or well (n) tie, to VSS or VDD."""
    return {"t": "tie", "kind": kind}


def res(w, seg, n, a, b, name, pins="down"):
    """An rhigh bent into n segments of length seg, n even, so that both
    heads lie on one side."""
    return {"t": "res", "w": w, "seg": seg, "n": n, "a": a, "b": b,
            "name": name, "pins": pins}


def lv(w, l, d, g, s, name):
    return mos("nmos", w, l, d, g, s, name)


def hv(w, l, d, g, s, name):
    return mos("nmosHV", w, l, d, g, s, name)


def pm(w, l, d, g, s, name):
    return mos("pmos", w, l, d, g, s, name)


def pair_unit(d, g, name):
    """The pair's unit, 12.6u/3u: M2 stays in weak inversion."""
    return lv(12.6, 3.0, d, g, "s", name)


def dummy(i):
    return lv(12.6, 3.0, "VSS", "VSS", "VSS", "md%d" % i)


# Resistors are bent rhigh PCells of n straight segments of l each, so the
# kit's model gives leff = n l + (b)(2 weff / kappa + ps), b = n - 1 bends,
# and each l below keeps leff at the length of the design (cells/sb_core.sp).
# Shifts: 2u wide in 8 segments. The pair's two sit in the middle, the
# replicas' outside them.
SHIFTS = [res(2.0, 83.9, 8, "r4", "g6", "rl6", pins="up"),
          res(2.0, 83.9, 8, "d1", "g1", "rl1", pins="up"),
          res(2.0, 83.9, 8, "b", "g2", "rl2", pins="up"),
          res(2.0, 83.9, 8, "r5", "g7", "rl7", pins="up")]

# Ry 250 um in 6 segments; Rs 2u/76u in 4.
RES = [res(1.0, 40.65, 6, "y", "VSS", "ry"),
       res(2.0, 17.25, 4, "s", "VSS", "rs")]

# Shift sinks, master in the middle; each 20 um long, so a tie sits between
# every two of them.
SINKS = [tie("p"),
         lv(6, 20, "g6", "nk", "VSS", "mk6"), tie("p"),
         lv(6, 20, "g1", "nk", "VSS", "mk1"), tie("p"),
         lv(6, 20, "nk", "nk", "VSS", "mkm"), tie("p"),
         lv(6, 20, "g2", "nk", "VSS", "mk2"), tie("p"),
         lv(6, 20, "g7", "nk", "VSS", "mk7"), tie("p")]


# Translinear loop: each device as four fingers, the pairs that share a
# source interdigitated ABBA ABBA (Min with M4 on y, MF with M3 on x). The x
# and reference sink mirrors follow, each 16u as two 8u fingers in ABBA; they
# sit here beside the loop and under the PTAT copies that feed them.
def _abba(a, b):
    return [a, b, b, a, a, b, b, a]


LOOP = ([tie("p")]
        + _abba(hv(5, 2, "gin", "gin", "y", "min"), hv(6, 2, "c4", "g3", "y", "m4"))
        + [tie("p")]
        + _abba(hv(11, 2, "cf", "gin", "x", "mf"), hv(6, 2, "g3", "g3", "x", "m3"))
        + [tie("p"),
           hv(8, 2, "nx", "nx", "VSS", "mnxd"), hv(8, 2, "x", "nx", "VSS", "mnx"),
           hv(8, 2, "x", "nx", "VSS", "mnx"), hv(8, 2, "nx", "nx", "VSS", "mnxd"),
           tie("p"),
           hv(8, 2, "nr", "nr", "VSS", "mnr"), hv(8, 2, "x", "nr", "VSS", "mnrc"),
           hv(8, 2, "x", "nr", "VSS", "mnrc"), hv(8, 2, "nr", "nr", "VSS", "mnr"),
           tie("p")])

# The pair: M2 at the centre of the 3 x 3 with the eight M1 units around it,
# the replicas M6 and M7 beside it in its row and orientation, the PTAT copy
# MNP in the row above, and a full ring of dummies.
M1 = pair_unit("d1", "g1", "m1")
PAIR_ROWS = [
    [dummy(1), dummy(2), dummy(3), dummy(4), dummy(5), dummy(6), dummy(7)],
    [dummy(8), dummy(9), M1, M1, M1, dummy(10), dummy(11)],
    [dummy(12), pair_unit("r4", "g6", "m6"), M1, pair_unit("b", "g2", "m2"), M1,
     pair_unit("r5", "g7", "m7"), dummy(13)],
    [dummy(14), lv(7.0, 3.0, "np", "g2", "s", "mnp"), M1, M1, M1, dummy(15),
     dummy(16)],
    [dummy(17), dummy(18), dummy(19), dummy(20), dummy(21), dummy(22), dummy(23)],
]
PAIR_ROWS = [[tie("p")] + r + [tie("p")] for r in PAIR_ROWS]

MISC = [tie("p"),
        lv(2, 2, "pp", "ref", "np", "mnpc"),
        lv(4, 1, "VDD", "ref", "cf", "mcf"), lv(4, 1, "p4", "ref", "c4", "mc4"),
        lv(1, 0.5, "nx", "VSS", "VSS", "lnx"),
        tie("p")]


# PTAT copies, 1u/4u units, two of each output in each row, mirrored.
def _units():
    order = ["pp", "gin", "g3", "nx"]
    half = [pm(1, 4, d, "pp", "VDD", "mp_" + d) for d in order]
    return half + [tie("n")] + half[::-1]


# The PTAT shares of the shift sources, one unit of each node on either side
# of the squarer's output mirror.
SHIFT_UNITS = [("r4", "mt6"), ("d1", "mt1"), ("nk", "mtm"), ("b", "mt2"), ("r5", "mt7")]


def _shift_units(order):
    return [pm(1, 4, d, "pp", "VDD", name) for d, name in order]


PMOS_A = ([tie("n")] + _units() + [tie("n")] + _shift_units(SHIFT_UNITS) + [tie("n")]
          + [pm(2.47, 8, "r4", "p4", "VDD", "mp6"), pm(2, 8, "p4", "p4", "VDD", "mp4"),
             pm(2.47, 8, "r5", "p4", "VDD", "mp7"), tie("n")]
          + _shift_units(SHIFT_UNITS[::-1]) + [tie("n")])
# Shift sources, 25 um long, each followed by a well tie.
SOURCES = [("r4", "ms6"), ("d1", "ms1"), ("nk", "msm"), ("b", "ms2"), ("r5", "ms7")]
PMOS_B = ([tie("n")] + _units() + [tie("n")]
          + [pm(1, 20, "nr", "vg", "VDD", "mpr"), tie("n")]
          + [e for d, name in SOURCES
             for e in (pm(2.3, 25, d, "vg", "VDD", name), tie("n"))])

# Rows in the order that keeps each net's spine short: the shifts under their
# sinks and the pair, the cascodes between the pair and the loop, and the loop
# under the PTAT copies that feed it.
ROWS = [("shifts", SHIFTS), ("res", RES), ("sinks", SINKS)]
ROWS += [("pair_%s" % "abcde"[i], r) for i, r in enumerate(PAIR_ROWS)]
ROWS += [("misc", MISC), ("loop", LOOP), ("pmos_a", PMOS_A), ("pmos_b", PMOS_B)]
PAIR = {"pair_%s" % c for c in "abcde"}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def track_width(net):
    """Width of a net's tracks and spine: the supplies wide, by Mn.e."""
    return SUPPLY_W if net in SUPPLY_NETS else STUB


class Core:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("sb_core")
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.variants = {}
        self.centres = {}

    # -- primitives ------------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.li[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def sq(self, layer, x, y, a):
        self.box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            c = self.ly.create_cell(name, "SG13_dev", params)
            if c is None:
                raise SystemExit("sb_core.py: no PCell %s in SG13_dev" % name)
            self.variants[key] = c
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def shapes_of(self, cell, layer):
        out = []
        for s in cell.each_shape(self.li[layer]):
            if s.is_box():
                out.append(s.dbox)
        return out

    # -- element sizes -----------------------------------------------------------
    def mos_cell(self, e):
        return self.pcell(e["cell"], {"w": "%gu" % e["w"], "l": "%gu" % e["l"],
                                      "ng": 1})

    def width(self, e):
        if e["t"] == "mos":
            return max(b.right for b in self.shapes_of(self.mos_cell(e), "Activ"))
        if e["t"] == "tie":
            return TIE_W
        return self.res_geometry(e)[1].right

    # -- pins ------------------------------------------------------------------
    def up_pin(self, x, y):
        """A gate pad: Metal1 and Via1; the Metal2 stub starts here."""
        self.sq("Metal1", x, y, PAD)
        self.sq("Via1", x, y, V1_A)

    def down_pin(self, x, y):
        """A source, drain or tie pad: Metal1 up through Via3; Metal4 leaves."""
        self.sq("Metal1", x, y, PAD)
        self.sq("Via1", x, y, V1_A)
        self.sq("Metal2", x, y, PAD)
        self.sq("Via2", x, y, VN_A)
        self.sq("Metal3", x, y, PAD)
        self.sq("Via3", x, y, VN_A)

    # -- elements ----------------------------------------------------------------
    def draw_mos(self, e, x, y, pins):
        c = self.mos_cell(e)
        self.place(c, x, y)
        self.centres.setdefault(e["name"], []).append(
            (x + self.width(e) / 2, y + e["w"] / 2))
        poly = max(self.shapes_of(c, "GatPoly"), key=lambda b: b.width())
        # gate contact above the Activ
        gx = x + poly.center().x
        gy = y + e["w"] + GATE_PIN
        self.box("GatPoly", x + poly.left, y + e["w"], x + poly.right,
                 gy + CNT_A / 2 + CNT_D + 0.05)
        self.sq("Cont", gx, gy, CNT_A)
        self.up_pin(gx, gy)
        pins.append(("up", gx, gy, e["g"]))
        # source and drain strips run down to their pads
        m1 = self.shapes_of(c, "Metal1")
        left = min(m1, key=lambda b: b.left).center().x
        right = max(m1, key=lambda b: b.right).center().x
        for m1x, net in ((left, e["s"]), (right, e["d"])):
            sx = x + m1x
            sy = y - SD_PIN
            self.box("Metal1", sx - 0.08, sy, sx + 0.08, y + 0.1)
            self.down_pin(sx, sy)
            pins.append(("down", sx, sy, net))

    def draw_tie(self, e, x, y, h, pins):
        """A tie as tall as the row's devices, contacts every 0.36 um."""
        top = y + h
        self.box("Activ", x, y, x + TIE_W, top)
        self.box("Metal1", x + 0.09, y - SD_PIN, x + TIE_W - 0.09, top - 0.05)
        n = int((h - 2 * CNT_C - CNT_A) // (CNT_A + CNT_B)) + 1
        for i in range(n):
            cy = y + CNT_C + CNT_A / 2 + i * (CNT_A + CNT_B)
            self.sq("Cont", x + TIE_W / 2, cy, CNT_A)
        cx = x + TIE_W / 2
        if e["kind"] == "p":
            self.box("pSD", x - PSD_C, y - PSD_C, x + TIE_W + PSD_C, top + PSD_C)
            net = "VSS"
        else:
            self.box("nSD", x - NSD_C, y - NSD_C, x + TIE_W + NSD_C, top + NSD_C)
            net = "VDD"
        self.down_pin(cx, y - SD_PIN)
        pins.append(("down", cx, y - SD_PIN, net))

    def res_cell(self, e):
        return self.pcell("rhigh", {"w": "%gu" % e["w"], "l": "%gu" % e["seg"],
                                    "b": e["n"] - 1, "ps": "%gu" % RHI_PS})

    def res_geometry(self, e):
        """The cell, its poly's box, its two heads, the top of its body and
        the depth of its heads below the body."""
        c = self.res_cell(e)
        body = db.DBox()
        for b in self.shapes_of(c, "GatPoly"):
            body += b
        heads = sorted(self.shapes_of(c, "Metal1"), key=lambda b: b.left)
        heads = [heads[0], heads[-1]]
        top = max(b.top for b in self.shapes_of(c, "PolyRes"))
        depth = -min(h.bottom for h in heads)
        return c, body, heads, top, depth

    def draw_res(self, e, x, y, pins):
        """One bent rhigh PCell; both heads on the side of the pins."""
        c, body, heads, top, depth = self.res_geometry(e)
        up = e["pins"] == "up"
        if up:
            # mirrored, so that the heads lie at the top
            self.top.insert(db.DCellInstArray(
                c.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, y + top))))
        else:
            self.place(c, x, y)
        for head, net in zip(heads, (e["a"], e["b"])):
            cx = x + head.center().x
            if up:
                py = y + top + depth + 0.6
                self.box("Metal1", cx - 0.2, y + top - head.top + 0.1, cx + 0.2, py)
                self.up_pin(cx, py)
                pins.append(("up", cx, py, net))
            else:
                py = y - depth - 0.6
                self.box("Metal1", cx - 0.2, py, cx + 0.2, y + head.top - 0.1)
                self.down_pin(cx, py)
                pins.append(("down", cx, py, net))

    # -- rows --------------------------------------------------------------------
    def positions(self, elems):
        """Each element of a row with its left edge, DEV_GAP apart."""
        x = 0.0
        for e in elems:
            yield x, e
            x += self.width(e) + DEV_GAP

    def draw_row(self, name, elems, y):
        """Draws one row with its devices' bottom edge at y; returns its pins."""
        pins = []
        h = max((e["w"] for e in elems if e["t"] == "mos"), default=0.0)
        right = 0.0
        for x, e in self.positions(elems):
            if e["t"] == "mos":
                self.draw_mos(e, x, y, pins)
            elif e["t"] == "tie":
                self.draw_tie(e, x, y, h, pins)
            else:
                self.draw_res(e, x, y, pins)
            right = x + self.width(e)
        if any(e["t"] == "mos" and e["cell"] == "nmosHV" for e in elems):
            self.box("ThickGateOx", -TGO_E, y - SD_PIN - PAD, right + TGO_E,
                     y + h + GATE_PIN + PAD)
        if any(e["t"] == "mos" and e["cell"] == "pmos" for e in elems):
            self.box("NWell", -NW_E, y - SD_PIN - PAD, right + NW_E,
                     y + h + GATE_PIN + PAD)
        return pins, right

    def row_extent(self, elems):
        """Depth below a row's base and height above it, pads included."""
        lo, h = SD_PIN + PAD / 2, 0.0
        for e in elems:
            if e["t"] == "mos":
                h = max(h, e["w"] + GATE_PIN + PAD / 2)
            elif e["t"] == "res":
                c, body, heads, top, depth = self.res_geometry(e)
                depth += 0.6 + PAD / 2
                if e["pins"] == "up":
                    h = max(h, top + depth)
                    lo = max(lo, c.dbbox().top - top)
                else:
                    h = max(h, c.dbbox().top)
                    lo = max(lo, depth)
        return lo, h

    # -- the whole core ----------------------------------------------------------
    def build(self):
        n = len(ROWS)
        ext = [self.row_extent(r) for _, r in ROWS]
        # nets per bus: bus k lies below row k; row k sends down into bus k and
        # up into bus k + 1
        nets = [[] for _ in range(n + 1)]

        def need(k, net):
            if net not in nets[k]:
                nets[k].append(net)

        for k, (_, elems) in enumerate(ROWS):
            for e in elems:
                if e["t"] == "mos":
                    need(k + 1, e["g"])
                    need(k, e["s"])
                    need(k, e["d"])
                elif e["t"] == "tie":
                    need(k, "VSS" if e["kind"] == "p" else "VDD")
                else:
                    kk = k + 1 if e["pins"] == "up" else k
                    need(kk, e["a"])
                    need(kk, e["b"])
        for k in range(n + 1):
            nets[k].sort(key=NET_ORDER.index)
        # the pair's inner buses get one height, so that its rows keep one
        # pitch and M1's centroid stays on M2
        heights = [self.track_stack(nets[k])[1] for k in range(n + 1)]
        pair_idx = [k for k, (name, _) in enumerate(ROWS) if name in PAIR]
        inner = list(range(pair_idx[0] + 1, pair_idx[-1] + 1))
        hmax = max(heights[k] for k in inner)
        for k in inner:
            heights[k] = hmax
        # stack
        y = 0.0
        bus_y = []
        row_y = []
        for k in range(n + 1):
            bus_y.append(y)
            y += heights[k]
            if k < n:
                lo, hi = ext[k]
                row_y.append(y + lo)
                y += lo + hi
        all_pins = []
        right = 0.0
        for k, (name, elems) in enumerate(ROWS):
            pins, r = self.draw_row(name, elems, row_y[k])
            right = max(right, r)
            all_pins.append(pins)
        # tracks
        track_y = {}
        for k in range(n + 1):
            for net, centre, w in self.track_stack(nets[k])[0]:
                track_y[(k, net)] = (bus_y[k] + centre, w)
        # spines for nets in more than one bus
        multi = [net for net in NET_ORDER
                 if sum(net in nets[k] for k in range(n + 1)) > 1]
        spine_x = {}
        sx = -SPINE_GAP
        for net in multi:
            w = track_width(net)
            spine_x[net] = (sx - w / 2, w)
            sx -= w + SPINE_SPACE
        # stubs
        span = {}
        for k, pins in enumerate(all_pins):
            for d, px, py, net in pins:
                kb = k + 1 if d == "up" else k
                ty, tw = track_y[(kb, net)]
                if d == "up":
                    self.box("Metal2", px - STUB / 2, py - PAD / 2, px + STUB / 2,
                             ty + tw / 2)
                    self.sq("Via2", px, ty, VN_A)
                else:
                    self.box("Metal4", px - STUB / 2, ty - tw / 2, px + STUB / 2,
                             py + PAD / 2)
                    self.sq("Via3", px, ty, VN_A)
                lo, hi = span.get((kb, net), (px, px))
                span[(kb, net)] = (min(lo, px), max(hi, px))
        # tracks drawn from the spine, or the first stub, to the last stub
        for (k, net), (ty, tw) in track_y.items():
            lo, hi = span[(k, net)]
            if net in spine_x:
                lo = spine_x[net][0]
                if tw < SUPPLY_W:
                    self.sq("Via2", lo, ty, VN_A)
                else:
                    self.via_array("Via2", lo, ty, tw)
            hi = max(hi, lo + TRACK_MIN)
            span[(k, net)] = (lo, hi)
            self.box("Metal3", lo - max(tw, STUB) / 2 - 0.05, ty - tw / 2,
                     hi + STUB / 2 + 0.05, ty + tw / 2)
        for net, (x, w) in spine_x.items():
            ys = [track_y[(k, net)] for k in range(n + 1) if (k, net) in track_y]
            y1 = min(t - tw / 2 for t, tw in ys)
            y2 = max(t + tw / 2 for t, tw in ys)
            self.box("Metal2", x - w / 2, y1, x + w / 2, y2)
        # port labels on each port's first track, at its left end, where the
        # other blocks join
        for net in PORTS:
            k = min(k for k in range(n + 1) if (k, net) in track_y)
            ty, tw = track_y[(k, net)]
            x = span[(k, net)][0] + 0.2
            self.box("Metal3.pin", x - 0.2, ty - tw / 2, x + 0.2, ty + tw / 2)
            self.top.shapes(self.li["Metal3.pin"]).insert(
                db.DText(net, db.DTrans(x, ty)))
        self.check_ties()
        self.check_centroid()

    def check_centroid(self):
        """M1's eight units share M2's centre, within one database unit."""
        def centroid(name):
            pts = self.centres[name]
            return (sum(p[0] for p in pts) / len(pts),
                    sum(p[1] for p in pts) / len(pts))
        (x1, y1), (x2, y2) = centroid("m1"), centroid("m2")
        if len(self.centres["m1"]) != 8 or max(abs(x1 - x2), abs(y1 - y2)) > 0.001:
            raise SystemExit("sb_core.py: M1's centroid (%.3f, %.3f) is not M2's "
                             "(%.3f, %.3f)" % (x1, y1, x2, y2))

    def via_array(self, layer, x, y, w):
        """Two vias across a wide track."""
        for dy in (-(VN_A + VN_B) / 2, (VN_A + VN_B) / 2):
            self.sq(layer, x, y + dy, VN_A)

    @staticmethod
    def space(w1, w2):
        """Space between two parallel lines of Metal2 to Metal4."""
        wide = max(w1, w2)
        if wide > MN_F_W:
            return max(TRACK_GAP, MN_F)
        if wide > MN_E_W:
            return max(TRACK_GAP, MN_E)
        return max(TRACK_GAP, MN_B)

    @staticmethod
    def track_stack(nets):
        """The tracks of one bus, bottom to top, as (net, centre above the
        bus's bottom edge, width), and the bus's height."""
        tracks = []
        t = BUS_MARGIN
        prev = None
        for net in nets:
            w = track_width(net)
            if prev is not None:
                t += Core.space(prev, w)
            tracks.append((net, t + w / 2, w))
            t += w
            prev = w
        return tracks, t + BUS_MARGIN

    def check_ties(self):
        """Every MOS row holds its ties at most TIE_PITCH apart, which keeps
        LU.a and LU.b by construction."""
        for (name, elems) in ROWS:
            if not any(e["t"] == "mos" for e in elems):
                continue
            kind = "n" if any(e["t"] == "mos" and e["cell"] == "pmos"
                              for e in elems) else "p"
            xs = [x for x, e in self.positions(elems)
                  if e["t"] == "tie" and e["kind"] == kind]
            gaps = [b - a for a, b in zip(xs, xs[1:])]
            ends = elems[0]["t"] == "tie" and elems[-1]["t"] == "tie"
            if not ends or max(gaps, default=0.0) > TIE_PITCH:
                raise SystemExit("sb_core.py: row %s has ties %s apart" %
                                 (name, gaps))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.ly.write(path)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sb_core.gds"
    core = Core()
    core.build()
    core.write(out)
    bb = core.top.dbbox()
    print("sb_core.py: wrote %s, %.1f x %.1f um" % (out, bb.width(), bb.height()))


if __name__ == "__main__":
    main()
