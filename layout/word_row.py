#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# word_row.py  apacam word unit drawn from the kit's cells
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api/source/python")]

import klayout.db as db

# the kit's PCell library imports its API as pya
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ----------------------------------------------------------------------------
# layers and rules
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}

CONT = 0.16
VIA = 0.19
ENDCAP = 0.05


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.texts = {name: self.layout.layer(*number) for name, number in TEXT.items()}
        self.variants = {}

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, cell, layer, name, x, y):
        cell.shapes(self.texts[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def device(self, cell, kind, w, l, x, y, ng=1):
        """One kit PCell with its Activ's origin at (x, y)."""
        key = (kind, w, l, ng)
        if key not in self.variants:
            params = {"w": f"{w:.3f}u", "l": f"{l:.2f}u", "ng": ng}
            if kind in ("ptap1", "ntap1"):
                params = {"w": f"{w:.2f}u", "l": f"{l:.2f}u"}
            self.variants[key] = self.layout.create_cell(kind, "SG13_dev", params)
        variant = self.variants[key]
        trans = db.DTrans(db.DVector(x, y))
        cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        return Placed(self, variant, trans)

    # contacts and vias, centred on (x, y)
    def poly_contact(self, cell, x, y, along="y"):
        h = CONT / 2
        self.box(cell, "Cont", x - h, y - h, x + h, y + h)
        self.box(cell, "GatPoly", x - h - 0.07, y - h - 0.07, x + h + 0.07, y + h + 0.07)
        self.metal_around(cell, "Metal1", x, y, CONT, along)

    def diff_contact(self, cell, x, y, along="y"):
        h = CONT / 2
        self.box(cell, "Cont", x - h, y - h, x + h, y + h)
        self.metal_around(cell, "Metal1", x, y, CONT, along)

    def via(self, cell, number, x, y, along="y", below=True, above=True):
        h = VIA / 2
        self.box(cell, f"Via{number}", x - h, y - h, x + h, y + h)
        if below:
            self.metal_around(cell, f"Metal{number}", x, y, VIA, along, side=0.01)
        if above:
            self.metal_around(cell, f"Metal{number + 1}", x, y, VIA, along, side=0.005)

    def metal_around(self, cell, layer, x, y, size, along, side=0.0):
        h = size / 2
        ex, ey = (side, ENDCAP) if along == "y" else (ENDCAP, side)
        self.box(cell, layer, x - h - ex, y - h - ey, x + h + ex, y + h + ey)


class Placed:
    """Where a placed PCell's contacts and gates fall, in its parent's um."""

    def __init__(self, drawing, variant, trans):
        self.contacts = self._columns(self._boxes(drawing, variant, trans, "Cont"))
        self.gates = self._boxes(drawing, variant, trans, "GatPoly")
        self.activ = self._boxes(drawing, variant, trans, "Activ")

    @staticmethod
    def _boxes(drawing, variant, trans, layer):
        region = db.Region(variant.begin_shapes_rec(drawing.layers[layer])).merged()
        found = [trans * poly.bbox().to_dtype(drawing.layout.dbu) for poly in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    @staticmethod
    def _columns(boxes):
        """Contacts stacked in one source or drain merge into one box."""
        found = []
        for box in boxes:
            if found and abs(found[-1].center().x - box.center().x) < 0.01:
                found[-1] = found[-1] + box
            else:
                found.append(box)
        return found

    def contact(self, n):
        return self.contacts[n].center()


# ----------------------------------------------------------------------------
# cam_cell
# ----------------------------------------------------------------------------
# Bottom to top: search-line gate contacts, compare strip, VSS rail, WL, store
# n strip (access and pull-down), cross-coupling, pull-up strip, VDD rail.
CELL_W = 2.70
CELL_H = 4.51
CELL_X0 = -0.12

# vertical Metal2 tracks
TRACK = {"BL": 0.15, "SL": 0.69, "SLB": 1.77, "BLB": 2.31}

Y_COMPARE = 0.55
Y_VSS = (1.21, 1.51)
Y_WL = (1.74, 1.90)
Y_STORE = 2.13
Y_CROSS = (2.74, 3.18)
Y_PULLUP = 3.49
Y_VDD = (3.95, 4.25)
Y_ML = (0.65, 0.85)
Y_NWELL = 3.18


def draw_cam_cell(d):
    c = d.cell("cam_cell")
    width = CELL_W

    # VSS |SL| CB |QB| ML |Q| CA |SLB| VSS, 0.40/0.13 each
    xc = 0.06
    compare = [d.device(c, "nmos", 0.40, 0.13, xc + 0.51 * k, Y_COMPARE) for k in range(4)]
    # store n strip: BL |WL| Q |QB| VSS |Q| QB |WL| BLB
    ax1 = d.device(c, "nmos", 0.30, 0.13, 0.00, Y_STORE)
    pd1 = d.device(c, "nmos", 0.20, 0.13, 0.51, Y_STORE)
    pd2 = d.device(c, "nmos", 0.20, 0.13, 1.08, Y_STORE)
    ax2 = d.device(c, "nmos", 0.30, 0.13, 1.65, Y_STORE)

    # pull-ups: Q |QB| VDD |Q| QB
    pu1 = d.device(c, "pmos", 0.15, 0.13, 0.51, Y_PULLUP)
    pu2 = d.device(c, "pmos", 0.15, 0.13, 1.08, Y_PULLUP)

    # gate columns QB and Q, compare to pull-up
    for k, pd, pu in ((1, pd1, pu1), (2, pd2, pu2)):
        top, bottom = compare[k].gates[0], pu.gates[0]
        left, right = min(top.left, pd.gates[0].left), max(top.right, pd.gates[0].right)
        d.box(c, "GatPoly", left, compare[k].activ[0].top + 0.07, right, pd.activ[0].bottom - 0.13)
        d.box(c, "GatPoly", pd.gates[0].left, pd.activ[0].top, pd.gates[0].right, bottom.bottom + 0.01)

    # cross-coupling: QB gate to the QB node, Q gate to the Q node
    q_x, qb_x = pd1.contact(0).x, pd2.contact(1).x
    y1, y2 = Y_CROSS
    d.poly_contact(c, 1.00, y1)
    d.box(c, "Metal1", 0.92, y1 - 0.13, qb_x + 0.08, y1 + 0.13)
    d.poly_contact(c, 1.46, y2)
    d.box(c, "Metal1", q_x - 0.08, y2 - 0.13, 1.54, y2 + 0.13)
    d.box(c, "Metal1", q_x - 0.08, ax1.contact(1).y - 0.13, q_x + 0.08, pu1.contact(0).y + 0.13)
    d.box(c, "Metal1", qb_x - 0.08, ax2.contact(0).y - 0.13, qb_x + 0.08, pu2.contact(1).y + 0.13)

    # word line on Metal1 through both access gates
    wl_y = sum(Y_WL) / 2
    for ax in (ax1, ax2):
        g = ax.gates[0]
        gx = g.center().x
        d.box(c, "GatPoly", g.left, wl_y, g.right, g.bottom + 0.01)
        d.poly_contact(c, gx, wl_y, along="x")
    d.box(c, "Metal1", CELL_X0, Y_WL[0], CELL_X0 + width, Y_WL[1])

    # rails
    d.box(c, "Metal1", CELL_X0, Y_VSS[0], CELL_X0 + width, Y_VSS[1])
    d.box(c, "Metal1", CELL_X0, Y_VDD[0], CELL_X0 + width, Y_VDD[1])

    # compare ends to VSS, pull-up source to VDD
    for x in (compare[0].contact(0).x, compare[-1].contact(1).x):
        d.box(c, "Metal1", x - 0.08, Y_COMPARE + 0.2, x + 0.08, Y_VSS[1])
    vdd_x = pu1.contact(1).x
    d.box(c, "Metal1", vdd_x - 0.08, Y_PULLUP + 0.1, vdd_x + 0.08, Y_VDD[1])

    # store's VSS over WL on Metal2
    sx, sy = pd1.contact(1).x, pd1.contact(1).y
    d.via(c, 1, sx, sy)
    d.via(c, 1, sx, sum(Y_VSS) / 2)
    d.box(c, "Metal2", sx - 0.1, sum(Y_VSS) / 2 - 0.145, sx + 0.1, sy + 0.145)

    # ML: compare middle up to Metal3
    mx, my = compare[1].contact(1).x, compare[1].contact(1).y
    d.via(c, 1, mx, my)
    d.via(c, 2, mx, my, below=False, along="x")
    d.box(c, "Metal2", mx - 0.2, my - 0.2, mx + 0.2, my + 0.2)
    d.box(c, "Metal3", CELL_X0, Y_ML[0], CELL_X0 + width, Y_ML[1])

    # bit lines
    for name, node in (("BL", ax1.contact(0)), ("BLB", ax2.contact(1))):
        d.via(c, 1, node.x, node.y)

    # Metal1 pads grown to the minimum area
    for node in (ax1.contact(0), ax2.contact(1), pd1.contact(1)):
        d.box(c, "Metal1", node.x - 0.16, node.y - 0.15, node.x + 0.16, node.y + 0.15)
    draw_search_gates(d, c, compare)

    # ties on the cell's edges, shared with the mirrored neighbour
    # pSD grown to its minimum area, 0.24 um from the compare gates
    tap = 0.30
    d.device(c, "ptap1", 0.50, tap, CELL_X0 - 0.25, Y_VSS[0])
    d.box(c, "pSD", CELL_X0 - 0.28, Y_VSS[0] - 0.06, CELL_X0 + 0.28, Y_VSS[0] + 0.41)
    x_right = CELL_X0 + width
    d.box(c, "Activ", x_right - 0.21, Y_VDD[0], x_right + 0.21, Y_VDD[1])
    d.diff_contact(c, x_right, sum(Y_VDD) / 2)
    d.box(c, "NWell", CELL_X0, Y_NWELL, x_right + 0.45, CELL_H)

    return c


def draw_search_gates(d, c, compare):
    for node in (compare[0].contact(1), compare[1].contact(1), compare[2].contact(1)):
        d.box(c, "Metal1", node.x - 0.12, Y_COMPARE, node.x + 0.12, Y_COMPARE + 0.40)
    # search-line gates, contacted below the strip
    sl_y = Y_COMPARE - 0.31
    for name, k in (("SL", 0), ("SLB", 3)):
        g = compare[k].gates[0]
        gx = g.center().x
        d.box(c, "GatPoly", g.left, sl_y, g.right, g.bottom + 0.01)
        d.poly_contact(c, gx, sl_y)
        tx = TRACK[name]
        d.box(c, "Metal1", min(gx - 0.08, tx - 0.145), sl_y - 0.13, max(gx + 0.08, tx + 0.145), sl_y + 0.13)
        d.via(c, 1, tx, sl_y, along="x", below=False)
    for name in ("BL", "SL", "SLB", "BLB"):
        x = TRACK[name]
        d.box(c, "Metal2", x - 0.1, 0.0, x + 0.1, CELL_H)


# ----------------------------------------------------------------------------
# device sizes, read from the blocks' subcircuits
# ----------------------------------------------------------------------------
SPICE = Path(__file__).resolve().parent.parent / "spice"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def devices(block):
    """Each MOS of spice/BLOCK.sp: name -> (drain, gate, source, kind, w, l)."""
    found = {}
    for line in (SPICE / f"{block}.sp").read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in MODELS:
            size = dict(word.split("=") for word in words[6:])
            found[words[0]] = (*words[1:4], MODELS[words[5]],
                               float(size["w"].rstrip("u")), float(size["l"].rstrip("u")))
    return found


DRAWN = {}


def drawn(devs, block):
    """Stop if the drawing left out a device of the block's subcircuit."""
    missing = sorted(set(devs) - DRAWN.get(id(devs), set()))
    if missing:
        raise SystemExit(f"{block}: not drawn: {' '.join(missing)}")


SENSE_AMP = devices("sense_amp")
PRECHARGE = devices("ml_precharge")
ROW = devices("word_row")
FULL = devices("replica_full")
REF = devices("replica_ref")


# ----------------------------------------------------------------------------
# periphery blocks: an n row, a channel of Metal3 tracks, a p row
# ----------------------------------------------------------------------------
# Every net but the rails has one horizontal Metal3 track, on the row that the
# block's plan gives it, drawn between its outermost taps. n terminals reach
# their track on a Metal2 stub, p terminals on a Metal4 stub, so the two rows
# never meet. Terminals on a row's own rail drop to it on Metal1.
PITCH = 0.42
N_ACTIV = 0.65      # n Activ above the VSS rail's bottom: pSD 0.30 from the gates
LINK = 0.33         # gate link's centre beyond the tallest Activ
N_FINGER = 0.65
P_FINGER = 0.80
NWELL_SPACE = 0.62
# the amplifier's halves, whose tracks are drawn equally long
MIRRORED = (("x1", "x2"), ("oa", "ob"), ("hit", "miss"))


class Block:
    def __init__(self, d, cell, x0, y0, rows, n_finger=N_FINGER, local=()):
        self.d, self.c, self.x0, self.y0 = d, cell, x0, y0
        self.row_of = {net: k for k, row in enumerate(rows) for net in row.split()}
        if os.environ.get("SPANS"):
            # unplanned: each net on a row of its own, in the order met
            self.row_of, rows = {}, range(24)
        self.n_finger, self.local = n_finger, set(local)
        self.rail_n = (y0, y0 + 0.30)
        self.yn = y0 + N_ACTIV
        self.n_link = self.yn + n_finger + LINK
        self.track_y0 = self.n_link + 0.45
        self.track_top = self.track_y0 + PITCH * (len(rows) - 1)
        self.p_link = self.track_top + 0.50
        self.yp = self.p_link + LINK
        self.yp_top = self.yp + P_FINGER
        self.rail_p = (self.yp_top + 0.36, self.yp_top + 0.66)
        self.taps = {}
        self.islands = []
        self.well_net = None
        self.x = {"n": x0, "p": x0}
        self.last = {"n": None, "p": None}
        self.columns = {"n": [], "p": []}
        self.ports, self.metal4, self.metal5, self.placed = [], [], [], {}

    def track(self, net):
        if net not in self.row_of and os.environ.get("SPANS"):
            self.row_of[net] = len(self.row_of)
        if net not in self.row_of:
            raise SystemExit(f"{net} has no track row in the block's plan")
        return self.track_y0 + PITCH * self.row_of[net]

    def align(self):
        self.x["n"] = self.x["p"] = max(self.x.values())

    def tap(self, net, x):
        self.taps.setdefault(net, []).append(x)

    # terminals
    def stub(self, side, net, x, y, pad=True, down=False):
        d, c = self.d, self.c
        ty = self.track(net)
        if side == "n":
            d.via(c, 1, x, y)
            if pad:
                d.box(c, "Metal1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
            low = min(y, ty) - 0.145
            d.box(c, "Metal2", x - 0.1, low, x + 0.1, max(max(y, ty) + 0.145, low + 0.74))
            d.via(c, 2, x, ty, along="x", below=False)
        else:
            d.via(c, 1, x, y)
            d.via(c, 2, x, y, below=False)
            d.via(c, 3, x, y, below=False)
            if pad:
                d.box(c, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.305)
            for layer in ("Metal2", "Metal3"):
                if down:
                    d.box(c, layer, x - 0.1, y - 0.60, x + 0.1, y + 0.145)
                else:
                    d.box(c, layer, x - 0.1, y - 0.145, x + 0.1, y + 0.60)
            d.box(c, "Metal4", x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
            d.via(c, 3, x, ty, along="x", above=False)
            self.metal4.append((x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145))
        self.tap(net, x)
        self.columns[side].append(x)

    def put(self, dev, flip=False, net=None, **options):
        """A device of a parsed subcircuit, its source on the left unless
        flipped; net maps the subcircuit's nets to the block's."""
        drain, gate, source, kind, w, l = dev
        drain, gate, source = ((net or {}).get(name, name) for name in (drain, gate, source))
        if flip:
            source, drain = drain, source
        return self.mos("n" if kind == "nmos" else "p", w, l, source, gate, drain, **options)

    def place(self, devs, order, side, net=None, **options):
        """The devices of devs named in order that stand in the side's row, left
        to right; a name ends in - where its drain is on the left, in < where its
        gate leaves before it. Each device is drawn once (see drawn)."""
        for word in order.split():
            name = word.rstrip("-<")
            if name in devs and devs[name][3][0] == side:
                self.placed[name] = self.put(devs[name], "-" in word, net, left="<" in word, **options)
                DRAWN.setdefault(id(devs), set()).add(name)

    def mos(self, side, w, l, s, g, dr, left=False, tie=False):
        """One PCell after the row's last device, in fingers no taller than the
        row, with its gate link and stubs. A terminal or gate on the same net
        as the last device's beside it is met on Metal1 and takes no stub of its
        own, and a local net takes none at all. With left, the gate's stub
        stands before the device, as in its mirror image; with tie, every
        terminal meets the gate link."""
        d, c = self.d, self.c
        rail = "VSS" if side == "n" else self.well_net
        ng = 1
        while w / ng > (self.n_finger if side == "n" else P_FINGER) + 1e-9 or round(w / ng * 200, 6) % 1:
            ng += 1
        x = self.x[side]
        if self.columns[side]:
            x = max(x, self.columns[side][-1] + 0.50 - 0.15 + (0.51 if left else 0.0))
        y = self.yn if side == "n" else self.yp
        dev = d.device(c, side + "mos", w, l, x, y, ng=ng)
        nets = [s if k % 2 == 0 else dr for k in range(len(dev.contacts))]
        last = self.last[side]
        ly = self.n_link if side == "n" else self.p_link
        for k, (box, net) in enumerate(zip(dev.contacts, nets)):
            cx, cy = box.center().x, box.center().y
            if tie:
                d.box(c, "Metal1", cx - 0.08, min(cy, ly), cx + 0.08, max(cy, ly))
                d.box(c, "Metal1", dev.contacts[0].center().x - 0.08, ly - 0.1, cx + 0.08, ly + 0.1)
            elif k == 0 and last and last[0] == net and net != rail:
                lx, ly0 = last[1], last[2]
                d.box(c, "Metal1", lx - 0.105, min(ly0, cy) - 0.1, cx + 0.105, max(ly0, cy) + 0.1)
            elif net == rail:
                y1, y2 = (self.rail_n[1] - 0.01, cy) if side == "n" else (cy, self.rail_p[0] + 0.01)
                d.box(c, "Metal1", cx - 0.08, y1, cx + 0.08, y2)
            elif net not in self.local:
                self.stub(side, net, cx, cy)
        link = self.gate(side, dev, g, nets, rail, last, left)
        end = dev.contacts[-1].center()
        self.last[side] = (nets[-1], end.x, end.y, g, link)
        self.x[side] = max(box.right for box in dev.activ) + 0.25
        return dev

    def gate(self, side, dev, net, nets, rail, last=None, left=False):
        d, c = self.d, self.c
        ly = self.n_link if side == "n" else self.p_link
        activ = dev.activ[0]
        xs = []
        for g in dev.gates:
            gx = g.center().x
            if side == "n":
                d.box(c, "GatPoly", g.left, activ.top, g.right, ly)
            else:
                d.box(c, "GatPoly", g.left, ly, g.right, activ.bottom)
            d.poly_contact(c, gx, ly, along="x")
            xs.append(gx)
        if last and last[3] == net and last[4] is not None:
            # the gate link runs on from the last device's
            d.box(c, "Metal1", last[4] - 0.145, ly - 0.1, max(xs) + 0.145, ly + 0.1)
            return max(xs)
        contacts = [box.center().x for box in dev.contacts]
        if nets[0] == rail:
            sx = contacts[0]
        elif nets[-1] == rail:
            sx = contacts[-1]
        elif left:
            sx = contacts[0] - 0.51
        else:
            sx = contacts[-1] + 0.51
        lo, hi = min(xs + [sx]), max(xs + [sx])
        d.box(c, "Metal1", lo - 0.145, ly - 0.1, hi + 0.145, ly + 0.1)
        self.stub(side, net, sx, ly, pad=False)
        return max(xs)

    def pair(self, a, b, net):
        """The input pair on one n strip between two dummies: each device in
        units of two fingers about its drain, A B B A, so that both halves sit
        about one centre; every source and the dummies on the tail. A's gate
        leaves on the left, B's on the right."""
        d, c = self.d, self.c
        (drain_a, gate_a, tail, _, w, l), (drain_b, gate_b) = a, b[:2]
        drain_a, gate_a, tail, drain_b, gate_b = (net.get(n, n) for n in (drain_a, gate_a, tail, drain_b, gate_b))
        fingers = 2
        while w / fingers > self.n_finger + 1e-9 or round(w / fingers * 200, 6) % 1:
            fingers += 2
        units = ("ABBA" * fingers)[:fingers]
        gates = ["D"] + [u for u in units for _ in (0, 1)] + ["D"]
        nodes = [tail, tail] + [n for u in units for n in ((drain_a if u == "A" else drain_b), tail)]
        x = self.x["n"]
        if self.columns["n"]:
            x = max(x, self.columns["n"][-1] + 0.50 - 0.15)
        x += 0.51
        first = d.device(c, "nmos", w / fingers, l, x, self.yn)
        pitch = first.contacts[1].left - first.contacts[0].left
        devs = [first] + [d.device(c, "nmos", w / fingers, l, x + k * pitch, self.yn) for k in range(1, len(gates))]
        at = [dev.contacts[0].center() for dev in devs] + [devs[-1].contacts[1].center()]
        gx = [dev.gates[0].center().x for dev in devs]
        top = devs[0].activ[0].top
        row1, row2 = self.n_link, self.n_link + 0.42
        x_a, x_b = at[0].x - 0.51, at[-1].x + 0.51
        self.tap(gate_a, x_a)
        for k in range(1, len(at) - 1):
            self.stub("n", nodes[k], at[k].x, at[k].y)
        # dummies: outer ends onto the tail beside them
        for k0, k1 in ((0, 1), (-1, -2)):
            d.box(c, "Metal1", min(at[k0].x, at[k1].x) - 0.08, at[k0].y - 0.08,
                  max(at[k0].x, at[k1].x) + 0.08, at[k0].y + 0.08)
        for k, name in enumerate(gates):
            row = row2 if name == "B" or k == 0 else row1
            g = devs[k].gates[0]
            d.box(c, "GatPoly", g.left, top, g.right, row)
            d.poly_contact(c, gx[k], row, along="x")
        # the left dummy's gate onto the tail's first stub, the right one's to the end
        d.box(c, "Metal1", gx[0] - 0.145, row2 - 0.08, at[1].x + 0.145, row2 + 0.08)
        d.via(c, 1, at[1].x, row2, along="x")
        d.box(c, "Metal1", gx[-1] - 0.145, row1 - 0.08, at[-1].x + 0.08, row1 + 0.08)
        d.box(c, "Metal1", at[-1].x - 0.08, at[-1].y, at[-1].x + 0.08, row1 + 0.08)
        a_x = [gx[k] for k, name in enumerate(gates) if name == "A"]
        b_x = [gx[k] for k, name in enumerate(gates) if name == "B"]
        d.box(c, "Metal1", x_a - 0.145, row1 - 0.08, max(a_x) + 0.145, row1 + 0.08)
        d.box(c, "Metal1", min(b_x) - 0.145, row2 - 0.08, x_b + 0.145, row2 + 0.08)
        self.stub("n", gate_a, x_a, row1, pad=False)
        self.stub("n", gate_b, x_b, row2, pad=False)
        self.x["n"], self.last["n"], self.pair_x = x_b + 0.35, None, (x_a, x_b)

    def well(self, net, place):
        """A p island on net, from the row's next free place; place draws its devices."""
        if self.islands:
            self.x["p"] = max(self.x["p"], self.islands[-1][2] + NWELL_SPACE + 0.4)
        x1 = self.x["p"] - 0.4
        self.last["p"] = None
        self.well_net = net
        place()
        self.last["p"] = None
        x2 = self.x["p"] + 0.35
        self.island(net, x1, x2)
        return x1, x2

    def rail_tap(self, net):
        """The p rail of the island being drawn down to its net's track."""
        x = self.x["p"]
        if self.columns["p"]:
            x = max(x, max(self.columns["p"]) + 0.50)
        self.stub("p", net, x, sum(self.rail_p) / 2, pad=False, down=True)
        self.x["p"] = x + 0.35
        self.last["p"] = None

    def port(self, *nets):
        self.ports += nets

    def riser(self, net, y_end):
        """net's track up (or down) to y_end on Metal5, at the free place nearest
        the middle of its taps, up to 2 um past them where its row is free;
        returns its x."""
        d, c = self.d, self.c
        ty = self.track(net)
        xs = [x for x in self.taps[net] if x >= self.x0]
        pad = (ty - 0.2, ty + 0.2)
        lo5, hi5 = min(ty, y_end) - 0.2, max(ty, y_end) + 0.2

        def free(x):
            for x1, y1, x2, y2 in self.metal4:
                if x1 < x + 0.41 and x2 > x - 0.41 and y1 < pad[1] + 0.21 and y2 > pad[0] - 0.21:
                    return False
            for x1, y1, x2, y2 in self.metal5:
                if x1 < x + 0.31 and x2 > x - 0.31 and y1 < hi5 + 0.21 and y2 > lo5 - 0.21:
                    return False
            return True
        mates = [x for other, taps in self.taps.items() if other != net and self.row_of[other] == self.row_of[net]
                 for x in taps]
        middle = (min(xs) + max(xs)) / 2
        lo = max([min(xs) - 2.0] + [x + 0.5 for x in mates if x < min(xs)])
        hi = min([max(xs) + 2.0] + [x - 0.5 for x in mates if x > max(xs)])
        steps = sorted((round(lo + 0.05 * k, 3) for k in range(int((hi - lo) / 0.05) + 1)),
                       key=lambda x: abs(x - middle))
        x = next((x for x in steps if free(x)), None)
        if x is None:
            raise SystemExit(f"no free place for {net}'s rise")
        self.tap(net, x)
        d.via(c, 3, x, ty, along="x")
        d.via(c, 4, x, ty)
        d.box(c, "Metal4", x - 0.2, ty - 0.2, x + 0.2, ty + 0.2)
        vertical(d, c, "Metal5", x, ty, y_end)
        d.label(c, "Metal5", net, x, y_end)
        self.metal4.append((x - 0.2, ty - 0.2, x + 0.2, ty + 0.2))
        self.metal5.append((x - 0.1, lo5 + 0.055, x + 0.1, hi5 - 0.055))
        return x

    def finish(self):
        d, c = self.d, self.c
        x_end = max(max(self.x.values()), self.islands[-1][2] if self.islands else 0) + 0.3
        # VSS rail over a substrate tie
        d.box(c, "Metal1", self.x0, self.rail_n[0], x_end, self.rail_n[1])
        d.device(c, "ptap1", x_end - self.x0 - 0.2, 0.30, self.x0 + 0.1, self.rail_n[0])
        self.x_end = x_end
        self.x_port = x_end + 0.3
        for net in self.ports:
            self.tap(net, self.x_port)
            self.d.label(c, "Metal3", net, self.x_port, self.track(net))
        spans = {net: (min(xs) - 0.145, max(max(xs) + 0.145, min(xs) + 0.60)) for net, xs in self.taps.items()}
        # each half's track drawn as long as its mirror's, toward it
        for a, b in MIRRORED:
            if a in spans and b in spans:
                (a1, a2), (b1, b2) = spans[a], spans[b]
                if a2 - a1 > b2 - b1:
                    a, b, (a1, a2), (b1, b2) = b, a, (b1, b2), (a1, a2)
                grow = (b2 - b1) - (a2 - a1)
                spans[a] = (a1 - grow, a2) if b1 + b2 < a1 + a2 else (a1, a2 + grow)
        for net, (x1, x2) in spans.items():
            ty = self.track(net)
            d.box(c, "Metal3", x1, ty - 0.1, x2, ty + 0.1)
            for other, (o1, o2) in spans.items():
                if other < net and self.row_of[other] == self.row_of[net] and x1 < o2 + 0.21 and o1 < x2 + 0.21:
                    raise SystemExit(f"tracks {net} and {other} overlap on row {self.row_of[net]}")
        if os.environ.get("SPANS"):
            for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1]):
                print(f"{net:8s} row {self.row_of[net]:2d}  {x1 - self.x0:7.2f} {x2 - self.x0:7.2f}")

    def island(self, net, x1, x2):
        """A p row's NWell from x1 to x2, its rail and tie on net."""
        d, c = self.d, self.c
        r0, r1 = self.rail_p
        d.box(c, "Metal1", x1, r0, x2, r1)
        d.box(c, "Activ", x1 + 0.3, r0, x2 - 0.3, r1)
        n = int((x2 - x1 - 0.91) / 0.5)
        for k in range(n + 1):
            d.box(c, "Cont", x1 + 0.38 + 0.5 * k, r0 + 0.07, x1 + 0.54 + 0.5 * k, r0 + 0.23)
        d.box(c, "NWell", x1, self.yp - 0.31, x2, r1 + 0.24)
        d.box(c, "pSD", x1 + 0.31, self.yp - 0.30, x2 - 0.31, self.yp_top + 0.30)
        self.islands.append((net, x1, x2))


# ----------------------------------------------------------------------------
# sense_amp, replica timing and reference
# ----------------------------------------------------------------------------
# The amplifier, n row: the tail, then the dummy gate on HIT, HIT's inverter and
# OA's cross-coupled N, the input pair, and their mirror images, the clear on
# MISS in the dummy's place; the MATCH latch. p row, one VDDS well: HIT's
# inverter, the resets and the cross-coupled P of OA, the reset of X1, the
# OA-OB short, then their mirror images; the latch's P over its N.
AMP_P = "XMA1- XMR1 XMP3- XMR3 XMR5- XMR4- XMP4 XMR2- XMB1", "XMK1 XMS1- XMPI1 XMK3-"
AMP_N = "XMT2 XMT1 XMD1 XMA2 XMN3-", "XMN4< XMB2- XMC1", "XMK2- XMK5- XMK4 XMS2- XMPI2"
# the timing: SE's complement, the ratioed detector, SAEB's and SAE's
# inverters, the PRE pulse
TIMING = "XMS1 XMS2 XMD3 XMD5 XMD2 XMD1 XMD4 XMQ2 XMQ1 XMQ3 XMQ4 XMR3 XMR4- XMR6 XMR2 XMR1 XMR5"


def draw_sense_amp(b, net):
    """The amplifier; net maps its nets to the block's."""
    b.align()
    x0, vdd = b.x["n"], net.get("VDD", "VDD")
    b.place(SENSE_AMP, AMP_N[0], "n", net)
    b.pair(SENSE_AMP["XMN1"], SENSE_AMP["XMN2"], net)
    DRAWN.setdefault(id(SENSE_AMP), set()).update(("XMN1", "XMN2"))
    b.place(SENSE_AMP, AMP_N[1], "n", net)
    latch = b.x["n"]
    b.place(SENSE_AMP, AMP_N[2], "n", net)

    # the latch's P over its N, so that PRE, MB and MATCH stay short
    def p_row():
        b.place(SENSE_AMP, AMP_P[0], "p", net)
        b.x["p"], b.last["p"] = max(b.x["p"], latch), None
        b.place(SENSE_AMP, AMP_P[1], "p", net)
        b.rail_tap(vdd)

    # the p row's mirror axis, XMR5, over the pair's, found on a trial row
    trial = Block(b.d, b.d.cell("trial"), x0, b.y0, [])
    trial.row_of, trial.well_net = b.row_of, vdd
    trial.place(SENSE_AMP, AMP_P[0], "p", net)
    b.d.layout.delete_cell(trial.c.cell_index())
    b.x["p"] = x0 + sum(b.pair_x) / 2 - trial.placed["XMR5"].gates[0].center().x
    b.well(vdd, p_row)
    b.align()
    drawn(SENSE_AMP, "sense_amp")


def draw_replica_ref(d):
    """The eight stacks, in mirrored pairs about REF."""
    top = d.cell("replica_ref")
    b = Block(d, top, 0.0, Y_VSS[0], ["SAEB", "SLRFAR", "VDD", "REF"], n_finger=1.20,
              local=[f"s{k}{node}" for k in range(8) for node in "ab"])
    b.place(REF, " ".join(f"XS{k}C XS{k}B XS{k}A XS{k + 1}A- XS{k + 1}B- XS{k + 1}C-" for k in range(0, 8, 2)), "n")
    drawn(REF, "replica_ref")
    b.align()
    b.top_y = b.rail_p[1] + 0.4
    b.rise = {net: b.riser(net, b.top_y) for net in ("REF", "SAEB", "SLRFAR", "VDD")}
    b.finish()
    d.label(top, "Metal1", "VSS", b.x0 + 0.3, sum(Y_VSS) / 2)
    return top, b


# ----------------------------------------------------------------------------
# lines
# ----------------------------------------------------------------------------
BITS = 16
BLOCK_GAP = 2.5


def place_line(d, top, y, cell):
    """16 cells of one line at height y by abutment, every other one mirrored.
    Returns the line's right edge and each place's Metal2 columns."""
    columns, left = [], CELL_X0
    for i in range(BITS):
        if i % 2 == 0:
            trans = db.DTrans(db.DVector(left - CELL_X0, y))
            columns.append({k: left - CELL_X0 + v for k, v in TRACK.items()})
        else:
            trans = db.DTrans(db.DTrans.M90, db.DVector(left + CELL_W + CELL_X0, y))
            columns.append({k: left + CELL_W + CELL_X0 - v for k, v in TRACK.items()})
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        left += CELL_W
    return left, columns


def tie_columns(d, top, y, columns, keep=()):
    """A replica line's columns tied as a held match: BL to VDD, the rest to VSS."""
    for i, column in enumerate(columns):
        for name, x in column.items():
            if (i, name) in keep:
                continue
            rail = Y_VDD if name == "BL" else Y_VSS
            d.via(top, 1, x, y + sum(rail) / 2, along="x")
    # WL to VDD at the line's start
    x = CELL_X0 - 0.8
    d.box(top, "Metal1", x - 0.08, y + Y_WL[0], CELL_X0, y + Y_WL[1])
    d.box(top, "Metal1", x - 0.08, y + Y_WL[0], x + 0.08, y + Y_VDD[1])
    d.box(top, "Metal1", x - 0.08, y + Y_VDD[0], CELL_X0, y + Y_VDD[1])


def line_block(d, top, line_end, line, rows, draw):
    """The block at a line's end, joined to the line's rails and its match line;
    draw places its devices, the precharge's well first."""
    b = Block(d, top, line_end + BLOCK_GAP, Y_VSS[0], rows, local=["kn"])
    draw(b)

    # VSS: the line's rail runs on into the block's
    d.box(top, "Metal1", line_end, Y_VSS[0], b.x0, Y_VSS[1])

    # the match line: Metal3 of the line, up to its track on Metal4
    xj = b.x0 - 0.5
    ml_y, ml_t = sum(Y_ML) / 2, b.track(line)
    d.box(top, "Metal3", line_end, Y_ML[0], xj + 0.145, Y_ML[1])
    d.via(top, 3, xj, ml_y)
    d.via(top, 3, xj, ml_t, along="x")
    d.box(top, "Metal4", xj - 0.1, ml_y, xj + 0.1, ml_t)
    b.tap(line, xj)
    # on to the pair's far gate, as REF's track runs, so that SAE's track beside
    # both couples to them alike
    b.tap(line, b.pair_x[1])

    # VDD: the line's rail to the precharge's rail on Metal2, and to its track
    xv = b.x0 - 1.0
    vdd_y, rail_y = sum(Y_VDD) / 2, sum(b.rail_p) / 2
    d.box(top, "Metal1", line_end, Y_VDD[0], xv + 0.145, Y_VDD[1])
    d.via(top, 1, xv, vdd_y)
    d.via(top, 1, xv, rail_y)
    d.box(top, "Metal1", xv - 0.145, b.rail_p[0], b.islands[0][1] + 0.01, b.rail_p[1])
    low = min(vdd_y, b.track("VDD") - 0.145) if "VDD" in b.row_of else vdd_y
    d.box(top, "Metal2", xv - 0.1, low, xv + 0.1, rail_y)
    if "VDD" in b.row_of:
        d.via(top, 2, xv, b.track("VDD"), along="x")
        b.tap("VDD", xv)

    # PREB out at the line's end, where the lines' precharge gates meet
    b.tap("PREB", line_end)
    d.label(top, "Metal3", "PREB", line_end, b.track("PREB"))
    return b


def stack(d, top, x, y, low, high, along="y"):
    """Vias from Metal low to Metal high at (x, y), with pads of the minimum area between."""
    for number in range(low, high):
        d.via(top, number, x, y, along=along)
    for number in range(low + 1, high):
        if along == "y":
            d.box(top, f"Metal{number}", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        else:
            d.box(top, f"Metal{number}", x - 0.36, y - 0.1, x + 0.36, y + 0.1)


def vertical(d, top, layer, x, y1, y2):
    d.box(top, layer, x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


def horizontal(d, top, layer, y, x1, x2):
    d.box(top, layer, min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def label_ports(d, top, columns=()):
    """The line's rails, and its WL and columns where they are ports."""
    d.label(top, "Metal1", "VSS", CELL_X0 + 0.3 + CELL_W, sum(Y_VSS) / 2)
    d.label(top, "Metal1", "VDD", CELL_X0 + 0.3, sum(Y_VDD) / 2)
    if columns:
        d.label(top, "Metal1", "WL", CELL_X0 + 0.3, sum(Y_WL) / 2)
    for i, column in enumerate(columns):
        for name, x in column.items():
            d.label(top, "Metal2", f"{name}{i}", x, CELL_H - 0.3)


# ----------------------------------------------------------------------------
# the word row and the full replica
# ----------------------------------------------------------------------------
# Track rows from the VSS rail up. REF's row lies within the cells' height:
# its track is REF's share across the row, beside the same search lines as ML.
ROW_PLAN = ["ML preb", "PREB SAE PRE", "REF MATCH", "tx mb", "hit VDDS", "oa", "x1", "tail", "x2", "ob", "miss"]
FULL_PLAN = ["MLR preb", "PREB SAE", "VDD PRE", "tx mb", "hit VDDS", "oa MATCHR", "x1", "tail", "x2", "ob", "miss"]
TIMING_PLAN = ["MLR PREBN", "SEL DX P1", "DET P2", "P3", "SAEB", "VDD", "SAE", "SE", "PRE"]
FULL_NETS = {"ML": "MLR", "REF": "VDD", "MATCH": "MATCHR", "VDD": "VDDS"}


def draw_word_row(d, cell):
    top = d.cell("word_row")
    row_end, columns = place_line(d, top, 0.0, cell)

    def draw(b):
        def p_row():
            b.place(PRECHARGE, "XMP-", "p")
            b.place(PRECHARGE, "XMP", "p", {"ML": "REF"})
            b.place(ROW, "XMCR", "p", tie=True)
        x1, _ = b.well("VDD", p_row)
        b.x["n"] = x1
        b.place(ROW, "XMCR", "n", tie=True)
        draw_sense_amp(b, {"VDD": "VDDS"})
    b = line_block(d, top, row_end, "ML", ROW_PLAN, draw)
    b.tap("REF", CELL_X0 + 0.145)
    b.port("MATCH", "VDDS")
    # REF, SAE and PRE rise on Metal5 where they are used, as the lines that
    # run down the array's column of amplifiers would meet them
    b.top_y = b.rail_p[1] + 0.4
    b.rise = {net: b.riser(net, b.top_y) for net in ("REF", "SAE", "PRE", "VDDS")}
    b.finish()
    b.line = columns
    label_ports(d, top, columns)
    return top, b


def draw_replica_full(d, cell):
    """16 cells as a permanent one-bit miss in the first, the line's block with
    its amplifier and detector, and above it the timing's block."""
    top = d.cell("replica_full")
    line_end, columns = place_line(d, top, 0.0, cell)
    tie_columns(d, top, 0.0, columns, keep={(0, "SLB")})

    def draw(b):
        b.well("VDD", lambda: b.place(PRECHARGE, "XMP-", "p", {"ML": "MLR"}))
        draw_sense_amp(b, FULL_NETS)
    b = line_block(d, top, line_end, "MLR", FULL_PLAN, draw)
    b.port("SAE", "PRE", "VDDS")
    d.label(top, "Metal3", "MLR", line_end, sum(Y_ML) / 2)

    # the timing's block over the amplifier, from just past the precharge's well:
    # SAEB and SAE from the detector armed by SE, the PRE pulse
    x_det = b.islands[0][2] + NWELL_SPACE / 2
    t = Block(d, top, x_det + 1.5, b.rail_p[1] + 0.9, TIMING_PLAN, local=["PRX"])
    x1, _ = t.well("VDD", lambda: (t.place(FULL, TIMING, "p"), t.rail_tap("VDD")))
    t.x["n"] = max(t.x["n"], x1)
    t.place(FULL, TIMING, "n")
    drawn(FULL, "replica_full")
    t.port("SE", "SAE", "PRE", "SAEB")

    # MLR up to the detector between the precharge's well and the amplifier's
    for blk in (b, t):
        d.via(top, 3, x_det, blk.track("MLR"), along="x")
        blk.tap("MLR", x_det)
    vertical(d, top, "Metal4", x_det, b.track("MLR"), t.track("MLR"))

    # SLRFAR: the first cell's column, over the line on Metal5 to the line's end
    slr = columns[0]["SLB"]
    d.label(top, "Metal2", "SLRFAR", slr, 0.3)
    b.slrfar = (line_end + 0.6, Y_CROSS[0])
    stack(d, top, slr, Y_CROSS[0], 2, 5, along="x")
    horizontal(d, top, "Metal5", Y_CROSS[0], slr, line_end + 0.6)

    # the timing's VSS and VDD on Metal2 from the line's block
    xs, xv = b.x0 - 1.5, b.x0 - 1.0
    d.box(top, "Metal1", xs - 0.145, Y_VSS[0], b.x0, Y_VSS[1])
    d.via(top, 1, xs, sum(Y_VSS) / 2)
    vertical(d, top, "Metal2", xs, sum(Y_VSS) / 2, sum(t.rail_n) / 2)
    d.via(top, 1, xs, sum(t.rail_n) / 2)
    d.box(top, "Metal1", xs - 0.145, t.rail_n[0], t.x0, t.rail_n[1])
    vertical(d, top, "Metal2", xv, sum(b.rail_p) / 2, t.track("VDD"))
    d.via(top, 2, xv, t.track("VDD"), along="x")
    t.tap("VDD", xv)

    b.bottom_y = 0.6
    b.rise = {net: b.riser(net, b.bottom_y) for net in ("SAE", "PRE", "VDD", "VDDS")}
    b.finish()
    t.finish()

    # the timing's outputs down to the amplifier's ports, on Metal4 beyond both
    x0 = max(b.x_port, t.x_port) + 0.6
    for k, net in enumerate(("SAE", "PRE")):
        x = x0 + 0.6 * k
        for x_port, y in ((b.x_port, b.track(net)), (t.x_port, t.track(net))):
            horizontal(d, top, "Metal3", y, x_port, x)
            d.via(top, 3, x, y, along="x")
        vertical(d, top, "Metal4", x, b.track(net), t.track(net))

    # SAEB on Metal5 beside them, down to the reference's join
    b.rise["SAEB"] = x = x0 + 1.2
    horizontal(d, top, "Metal3", t.track("SAEB"), t.x_port, x)
    stack(d, top, x, t.track("SAEB"), 3, 5)
    vertical(d, top, "Metal5", x, t.track("SAEB"), b.bottom_y)
    b.timing = t
    label_ports(d, top)
    return top, b


# ----------------------------------------------------------------------------
# the unit: the word row with the reference to its right, the full replica above
# ----------------------------------------------------------------------------
def join(d, top, y, ends):
    """Rises ending at ends, (x, y), met on Metal4 at height y; two rises
    closer than 0.6 um meet on Metal5 with one via."""
    vias = []
    for x, y_end in sorted(ends):
        vertical(d, top, "Metal5", x, y_end, y)
        if vias and x - vias[-1] < 0.6:
            d.box(top, "Metal5", vias[-1] - 0.1, y - 0.2, x + 0.1, y + 0.2)
        else:
            d.via(top, 4, x, y, along="x")
            vias.append(x)
    x1, x2 = min(vias), max(vias)
    horizontal(d, top, "Metal4", y, x1 - max(0.0, 0.5 - (x2 - x1)), x2)


def draw_unit(d, cell):
    row, w = draw_word_row(d, cell)
    full, f = draw_replica_full(d, cell)
    reference, r = draw_replica_ref(d)
    top = d.cell("word_unit")
    x_ref = w.x_port + 1.5
    up, up_ref = w.top_y, r.top_y
    level = max(up, up_ref)
    y_full = level + 0.6 * 8 - f.bottom_y
    for child, x, y in ((row, 0.0, 0.0), (reference, x_ref, 0.0), (full, 0.0, y_full)):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))

    # VSS: the row's rail on into the reference's
    d.box(top, "Metal1", w.x_end, Y_VSS[0], x_ref + r.x0, Y_VSS[1])

    # rises met between the blocks, one height a net, the lower blocks' rises below the
    # upper block's where they share a place (VDDS's from the row, SAEB's from the replica)
    down = y_full + f.bottom_y
    rises = {
        "PRE": [(w.rise["PRE"], up), (f.rise["PRE"], down)],
        "REF": [(w.rise["REF"], up), (x_ref + r.rise["REF"], up_ref)],
        "SAE": [(w.rise["SAE"], up), (f.rise["SAE"], down)],
        "VDDS": [(w.rise["VDDS"], up), (f.rise["VDDS"], down)],
        "SAEB": [(x_ref + r.rise["SAEB"], up_ref), (f.rise["SAEB"], down)],
        "VDD": [(x_ref + r.rise["VDD"], up_ref), (f.rise["VDD"], down)],
        "SLRFAR": [(x_ref + r.rise["SLRFAR"], up_ref), (f.slrfar[0], y_full + f.slrfar[1])],
    }
    for k, (net, ends) in enumerate(rises.items()):
        join(d, top, level + 0.6 * (k + 1), ends)

    # PREB: the two precharge gates met on Metal4 at the lines' end
    x = w.x0 - BLOCK_GAP
    for y in (w.track("PREB"), y_full + f.track("PREB")):
        d.via(top, 3, x, y, along="x")
    vertical(d, top, "Metal4", x, w.track("PREB"), y_full + f.track("PREB"))

    # the two lines' rails joined at their start
    for rail, x in ((Y_VDD, CELL_X0 - 1.6), (Y_VSS, CELL_X0 - 2.1)):
        ys = [y + sum(rail) / 2 for y in (0.0, y_full)]
        for y in (0.0, y_full):
            d.box(top, "Metal1", x - 0.145, y + rail[0], CELL_X0, y + rail[1])
            d.via(top, 1, x, y + sum(rail) / 2)
        vertical(d, top, "Metal2", x, min(ys), max(ys))

    # ports
    label_ports(d, top, w.line)
    d.label(top, "Metal3", "MATCH", w.x_port, w.track("MATCH"))
    for net in ("REF", "SAE", "PRE", "VDDS"):
        d.label(top, "Metal5", net, w.rise[net], w.top_y)
    d.label(top, "Metal3", "PREB", w.x0 - BLOCK_GAP, w.track("PREB"))
    d.label(top, "Metal3", "SE", f.timing.x_port, y_full + f.timing.track("SE"))
    d.label(top, "Metal5", "SLRFAR", x_ref + r.rise["SLRFAR"], up_ref)
    return top


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("word_row", draw_word_row), ("replica_full", draw_replica_full),
                       ("replica_ref", None), ("word_unit", draw_unit)):
        d = Drawing()
        draw(d, draw_cam_cell(d)) if draw else draw_replica_ref(d)
        d.layout.write(str(out / f"{name}.gds"))

    # the cell alone, labelled, for its own check
    d = Drawing()
    c = draw_cam_cell(d)
    d.label(c, "Metal1", "WL", 1.23, sum(Y_WL) / 2)
    d.label(c, "Metal1", "VSS", 1.23 + 0.5, sum(Y_VSS) / 2)
    d.label(c, "Metal1", "VDD", 0.3, sum(Y_VDD) / 2)
    d.label(c, "Metal3", "ML", 0.3, sum(Y_ML) / 2)
    for name in ("BL", "SL", "SLB", "BLB"):
        d.label(c, "Metal2", name, TRACK[name], CELL_H - 0.3)
    d.layout.write(str(out / "cam_cell.gds"))


if __name__ == "__main__":
    main()
