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
            params = {"w": f"{w:.2f}u", "l": f"{l:.2f}u", "ng": ng}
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

    def gate(self, n):
        return self.gates[n]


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
REF_TRACK = {"BL": 0.15, "SLRFAR": 1.77, "BLB": 2.31}
REF_W = 3.33
REF_STACK = 0.60
REF_Y = 0.40

Y_COMPARE = 0.55
Y_VSS = (1.21, 1.51)
Y_WL = (1.74, 1.90)
Y_STORE = 2.13
Y_CROSS = (2.74, 3.18)
Y_PULLUP = 3.49
Y_VDD = (3.95, 4.25)
Y_ML = (0.65, 0.85)
Y_NWELL = 3.18


def draw_cam_cell(d, ref=False):
    """cam_cell, or with ref the reference cell of replica_ref.sp on a wider pitch."""
    c = d.cell("ref_cell" if ref else "cam_cell")
    width = REF_W if ref else CELL_W

    if ref:
        # VSS |VSS| HCB |HQB| REF |HQ| HCA |HQ| HCC |SLRFAR| VSS
        # The weak stack starts lower than a cell's strip, to stay clear of the VSS
        # rail, with its REF contact level with the held-off stack's: two contacts
        # offset in one column would merge into a bar.
        compare, x = [], -0.06
        for k, w in enumerate((0.20, 0.20, REF_STACK, REF_STACK, REF_STACK)):
            dev = d.device(c, "nmos", w, 0.13, x, Y_COMPARE if k < 2 else REF_Y)
            compare.append(dev)
            x += dev.contacts[1].left - dev.contacts[0].left
        assert abs(compare[1].contact(1).y - compare[2].contact(0).y) < 1e-6
    else:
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
        top, bottom = compare[k].gate(0), pu.gate(0)
        left, right = min(top.left, pd.gate(0).left), max(top.right, pd.gate(0).right)
        d.box(c, "GatPoly", left, compare[k].activ[0].top + 0.07, right, pd.activ[0].bottom - 0.13)
        d.box(c, "GatPoly", pd.gate(0).left, pd.activ[0].top, pd.gate(0).right, bottom.bottom + 0.01)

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
        g = ax.gate(0)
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
    if ref:
        draw_ref_gates(d, c, compare)
    else:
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
        g = compare[k].gate(0)
        gx = g.center().x
        d.box(c, "GatPoly", g.left, sl_y, g.right, g.bottom + 0.01)
        d.poly_contact(c, gx, sl_y)
        tx = TRACK[name]
        d.box(c, "Metal1", min(gx - 0.08, tx - 0.145), sl_y - 0.13, max(gx + 0.08, tx + 0.145), sl_y + 0.13)
        d.via(c, 1, tx, sl_y, along="x", below=False)
    for name in ("BL", "SL", "SLB", "BLB"):
        x = TRACK[name]
        d.box(c, "Metal2", x - 0.1, 0.0, x + 0.1, CELL_H)


def draw_ref_gates(d, c, compare):
    """The weak stack's second HQ gate, its SLRFAR gate and the held-off stack's VSS gate."""
    for k in (0, 1, 2, 3):
        node = compare[k].contact(1)
        d.box(c, "Metal1", node.x - 0.12, Y_COMPARE, node.x + 0.12, Y_COMPARE + 0.38)
    y = REF_Y - 0.31
    gates = [dev.gate(0) for dev in compare]
    for g in gates[::2]:
        d.box(c, "GatPoly", g.left, y, g.right, g.bottom + 0.01)
    d.box(c, "GatPoly", gates[2].left, y - 0.08, gates[3].right, y + 0.08)
    d.box(c, "GatPoly", gates[3].left, y, gates[3].right, gates[3].bottom + 0.01)
    # VSS gate to the strip's VSS end
    vss = compare[0].contact(0)
    d.poly_contact(c, gates[0].center().x, y, along="x")
    d.box(c, "Metal1", vss.x - 0.08, y - 0.08, gates[0].center().x + 0.13, y + 0.08)
    d.box(c, "Metal1", vss.x - 0.08, y - 0.08, vss.x + 0.08, Y_COMPARE + 0.2)
    # SLRFAR gate to its column
    gx = gates[4].center().x
    d.poly_contact(c, gx, y, along="x")
    tx = REF_TRACK["SLRFAR"]
    d.box(c, "Metal1", tx - 0.145, y - 0.105, gx + 0.13, y + 0.105)
    d.via(c, 1, tx, y, along="x", below=False)
    for x in REF_TRACK.values():
        d.box(c, "Metal2", x - 0.1, 0.0, x + 0.1, CELL_H)



# ----------------------------------------------------------------------------
# periphery blocks: an n row, a channel of Metal3 tracks, a p row
# ----------------------------------------------------------------------------
# Every net but the rails has one horizontal Metal3 track, drawn between its
# outermost taps. n terminals reach their track on a Metal2 stub, p terminals on
# a Metal4 stub, so the two rows never meet. Terminals on a row's own rail drop
# to it on Metal1. A block is drawn twice: the first pass finds each net's span,
# and nets whose spans do not meet share a track row in the second.
PITCH = 0.42
N_ACTIV = 0.65      # n Activ above the VSS rail's bottom: pSD 0.30 from the gates
LINK = 0.33         # gate link's centre beyond the tallest Activ
N_FINGER = 0.60
P_FINGER = 0.80
NWELL_SPACE = 0.62
PLANS = {}
# tracks kept from running beside each other, and the quiet ones that may
DECIDING = {"d1", "d2", "hit", "miss", "rel"}
RAILS = {"VSS", "VDD", "VDDS"}
# the amplifier's halves, whose tracks are drawn equally long
MIRRORED = (("d1", "d2"), ("x1", "x2"), ("hit", "miss"))


class Block:
    def __init__(self, d, cell, name, x0, y0):
        self.d, self.c, self.name, self.x0, self.y0 = d, cell, name, x0, y0
        self.row_of = PLANS.get(name, {})
        rows = max(self.row_of.values(), default=0) + 1
        self.rail_n = (y0, y0 + 0.30)
        self.yn = y0 + N_ACTIV
        self.n_link = self.yn + N_FINGER + LINK
        self.track_y0 = self.n_link + 0.45
        self.track_top = self.track_y0 + PITCH * (rows - 1)
        self.p_link = self.track_top + 0.50
        self.yp = self.p_link + LINK
        self.yp_top = self.yp + P_FINGER
        self.rail_p = (self.yp_top + 0.36, self.yp_top + 0.66)
        self.taps = {}
        self.islands = []
        self.x = {"n": x0, "p": x0}
        self.last = {"n": None, "p": None}
        self.columns = {"n": [], "p": []}
        self.stubs = []
        self.ports = []
        self.metal4 = []
        self.metal5 = []
        self.left = x0

    def track(self, net):
        return self.track_y0 + PITCH * self.row_of.get(net, 0)

    def align(self):
        self.x["n"] = self.x["p"] = max(self.x.values())

    def tap(self, net, x, y=None):
        self.taps.setdefault(net, []).append((x, y))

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
        self.stubs.append((net, side, x))

    def mos(self, side, w, l, s, g, dr, rail, ng=None, kind=None, join=False, left=False):
        """One PCell after the row's last device, in fingers no taller than the
        row, with its gate link and stubs; returns it. With join, a terminal or
        gate on the same net as the last device's beside it is met on Metal1
        and takes no stub of its own. With left, the gate's stub stands before
        the device, as in its mirror image."""
        d, c = self.d, self.c
        kind = kind or ("nmos" if side == "n" else "pmos")
        if ng is None:
            ng = 1
            while w / ng > (N_FINGER if side == "n" else P_FINGER) + 1e-9 or round(w / ng * 200, 6) % 1:
                ng += 1
        x = self.x[side]
        if self.columns[side]:
            x = max(x, self.columns[side][-1] + 0.50 - 0.15 + (0.51 if left else 0.0))
        y = self.yn if side == "n" else self.yp
        dev = d.device(c, kind, w, l, x, y, ng=ng)
        nets = [s if k % 2 == 0 else dr for k in range(len(dev.contacts))]
        last = self.last[side] if join else None
        for k, (box, net) in enumerate(zip(dev.contacts, nets)):
            cx, cy = box.center().x, box.center().y
            if k == 0 and last and last[0] == net and net != rail:
                lx, ly = last[1], last[2]
                d.box(c, "Metal1", lx - 0.105, min(ly, cy) - 0.1, cx + 0.105, max(ly, cy) + 0.1)
                continue
            if net != rail:
                self.stub(side, net, cx, cy)
            elif side == "n":
                d.box(c, "Metal1", cx - 0.08, self.rail_n[1] - 0.01, cx + 0.08, cy)
            else:
                d.box(c, "Metal1", cx - 0.08, cy, cx + 0.08, self.rail_p[0] + 0.01)
        link = self.gate(side, dev, g, nets, rail, last, left)
        end = dev.contacts[-1].center()
        self.last[side] = (nets[-1], end.x, end.y, g, link)
        self.x[side] = max(box.right for box in dev.activ) + 0.25
        self.left = min(self.left, x)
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
        if net == rail and side == "p":
            return None
        self.stub(side, net, sx, ly, pad=False)
        return max(xs)

    def pair(self, w, l, a, b, a_gate, b_gate):
        """D A B B A D on one strip: sources on VSS, each dummy shorted to A's drain."""
        d, c = self.d, self.c
        x = self.x["n"]
        if self.columns["n"]:
            x = max(x, self.columns["n"][-1] + 0.50 - 0.15)
        first = d.device(c, "nmos", w, l, x, self.yn)
        pitch = first.contacts[1].left - first.contacts[0].left
        devs = [first] + [d.device(c, "nmos", w, l, x + k * pitch, self.yn) for k in range(1, 6)]
        nodes = [dev.contacts[0].center() for dev in devs] + [devs[-1].contacts[1].center()]
        gates = [dev.gates[0] for dev in devs]
        nets = [a, a, "VSS", b, "VSS", a, a]
        for k in (2, 4):
            p = nodes[k]
            d.box(c, "Metal1", p.x - 0.08, self.rail_n[1] - 0.01, p.x + 0.08, p.y)
        for k in (1, 3, 5):
            self.stub("n", nets[k], nodes[k].x, nodes[k].y)
        for k0, k1 in ((0, 1), (5, 6)):
            y = nodes[k0].y
            d.box(c, "Metal1", nodes[k0].x - 0.08, y - 0.08, nodes[k1].x + 0.08, y + 0.08)
        row1, row2 = self.n_link, self.n_link + 0.42
        top = devs[0].activ[0].top
        for k, row in ((0, row2), (1, row1), (2, row2), (3, row2), (4, row1), (5, row2)):
            g = gates[k]
            d.box(c, "GatPoly", g.left, top, g.right, row)
            d.poly_contact(c, g.center().x, row, along="x")
        gx = [g.center().x for g in gates]
        # A's gates, out at the first source
        d.box(c, "Metal1", gx[1] - 0.145, row1 - 0.08, gx[4] + 0.145, row1 + 0.08)
        self.stub("n", a_gate, nodes[2].x, row1, pad=False)
        # B's gates, out at the second source; dummies onto A's drain stubs
        d.box(c, "Metal1", gx[2] - 0.145, row2 - 0.08, nodes[4].x + 0.145, row2 + 0.08)
        self.stub("n", b_gate, nodes[4].x, row2, pad=False)
        d.box(c, "Metal1", gx[0] - 0.145, row2 - 0.08, nodes[1].x + 0.145, row2 + 0.08)
        d.via(c, 1, nodes[1].x, row2, along="x")
        d.box(c, "Metal1", nodes[5].x - 0.145, row2 - 0.08, gx[5] + 0.145, row2 + 0.08)
        d.via(c, 1, nodes[5].x, row2, along="x")
        self.x["n"] = devs[-1].activ[0].right + 0.25
        self.last["n"] = None
        return devs

    def well(self, net, place):
        """A p island on net, from the row's next free place; place draws its devices."""
        if self.islands:
            self.x["p"] = max(self.x["p"], self.islands[-1][2] + NWELL_SPACE + 0.4)
        x1 = self.x["p"] - 0.4
        self.last["p"] = None
        place()
        self.last["p"] = None
        x2 = self.x["p"] + 0.35
        self.island(net, x1, x2)
        return x1, x2

    def strip(self, place):
        """NMOS in the p row's place, out of any well, on a VSS rail of their own
        over a substrate tie."""
        d, c = self.d, self.c
        if self.islands:
            self.x["p"] = max(self.x["p"], self.islands[-1][2] + NWELL_SPACE + 0.4)
        x1 = self.x["p"] - 0.4
        place()
        x2 = self.x["p"] + 0.35
        r0, r1 = self.rail_p
        d.box(c, "Metal1", x1, r0, x2, r1)
        d.device(c, "ptap1", x2 - x1 - 0.2, 0.30, x1 + 0.1, r0)
        self.islands.append(("VSS", x1, x2))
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

    def riser(self, net, y_end, near=None, reach=0.0):
        """net's track up (or down) to y_end on Metal5, at the free place on its
        span nearest near; returns its x."""
        d, c = self.d, self.c
        ty = self.track(net)
        xs = [x for x, _ in self.taps[net]]
        near = sum(xs) / len(xs) if near is None else near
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
        lo, hi = min(xs), max(xs)
        if reach:
            # the track drawn on past its stubs, to a place clear of them
            lo, hi = lo - reach, hi + reach
            self.tap(net, lo)
            self.tap(net, hi)
        steps = sorted((round(lo + 0.05 * k, 3) for k in range(int((hi - lo) / 0.05) + 1)),
                       key=lambda x: abs(x - near))
        planned = self.name in PLANS
        x = next((x for x in steps if free(x) or not planned), None)
        if x is None:
            raise SystemExit(f"no free place for {net}'s rise")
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
        self.finish_tracks()

    def finish_tracks(self):
        spans = {}
        for net, points in self.taps.items():
            xs = [x for x, _ in points]
            x1, x2 = min(xs) - 0.145, max(max(xs) + 0.145, min(xs) + 0.60)
            spans[net] = (x1, x2)
        # each half's track drawn as long as its mirror's, toward it
        for a, b in MIRRORED:
            if a in spans and b in spans:
                (a1, a2), (b1, b2) = spans[a], spans[b]
                if a2 - a1 > b2 - b1:
                    a, b, (a1, a2), (b1, b2) = b, a, (b1, b2), (a1, a2)
                grow = (b2 - b1) - (a2 - a1)
                spans[a] = (a1 - grow, a2) if b1 + b2 < a1 + a2 else (a1, a2 + grow)
        if self.name not in PLANS:
            # left edge first, which needs as many rows as nets overlap at most;
            # then again, each net on the free row nearest the side of most of
            # its stubs, so that the stubs stay short
            order = sorted(spans.items(), key=lambda item: item[1])
            ends = []
            for net, (x1, x2) in order:
                row = next((k for k, end in enumerate(ends) if end + 0.21 < x1), len(ends))
                ends[row:row + 1] = [x2]
            rows = len(ends)
            plan = {}

            def beside(net, k, x1, x2):
                """um of track that net on row k would run beside a neighbour, where
                either is one of the amplifier's deciding nodes and the other is
                not a rail"""
                length = 0.0
                for other, row in plan.items():
                    if abs(row - k) != 1 or other in RAILS or net in RAILS:
                        continue
                    if net in DECIDING or other in DECIDING:
                        o1, o2 = spans[other]
                        length += max(0.0, min(x2, o2) - max(x1, o1))
                return length

            # the deciding nodes first, then the rest by left edge
            taken = [[] for _ in range(rows)]
            order.sort(key=lambda item: item[0] not in DECIDING)
            for net, (x1, x2) in order:
                sides = [side for name, side, _ in self.stubs if name == net]
                share = sides.count("p") / len(sides) if sides else 0.5
                free = [k for k in range(len(taken))
                        if all(x2 + 0.21 < o1 or o2 + 0.21 < x1 for o1, o2 in taken[k])]
                if not free:
                    taken.append([])
                    free = [len(taken) - 1]
                row = min(free, key=lambda k: (beside(net, k, x1, x2) + 1.5 * abs(k - share * (rows - 1)), k))
                taken[row].append((x1, x2))
                plan[net] = row
            # SAEB falls as SAE rises: SAE takes the row nearer D1 and D2, where
            # SAEB gave D2 1.8 fF and D1 0.3 fF and the held word read as a miss at fast
            if {"SAE", "saeb", "d1", "d2"} <= set(plan):
                near = lambda net: min(abs(plan[net] - plan[d]) for d in ("d1", "d2"))
                if near("saeb") < near("SAE"):
                    plan["saeb"], plan["SAE"] = plan["SAE"], plan["saeb"]
            PLANS[self.name] = plan
            return
        for net, (x1, x2) in spans.items():
            ty = self.track(net)
            self.d.box(self.c, "Metal3", x1, ty - 0.1, x2, ty + 0.1)
            for other, (o1, o2) in spans.items():
                if other != net and self.row_of[other] == self.row_of[net] and x1 < o2 + 0.21 and o1 < x2 + 0.21:
                    raise SystemExit(f"tracks {net} and {other} overlap on row {self.row_of[net]}")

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
# ml_precharge and ml_load
# ----------------------------------------------------------------------------
def draw_line_end(b, line, detector=False):
    """Precharge and the load of 15 amplifier inputs, on the array's VDD; on the
    full replica line also its detector."""
    def p():
        b.mos("p", 7.50, 0.13, "gate", "VSS", line, rail="VDD")
        b.mos("p", 0.30, 0.13, "VDD", "PREB", line, rail="VDD")
        if detector:
            b.mos("p", 4.00, 0.13, "VDD", line, "det", rail="VDD")
    x1, x2 = b.well("VDD", p)

    # the input devices' image in two parallel parts, one in the p row's place
    def capacitor():
        b.mos("p", 6.00, 0.36, "VSS", "gate", "VSS", rail="VSS", ng=8, kind="nmos")
        b.rail_tap("VSS")
    b.strip(capacitor)
    b.x["n"] = x1
    b.mos("n", 7.50, 0.13, "gate", "VDD", line, rail="VSS")
    b.mos("n", 4.50, 0.36, "VSS", "gate", "VSS", rail="VSS", ng=9)
    if detector:
        b.mos("n", 0.15, 1.00, "VSS", line, "det", rail="VSS")
    b.align()


# ----------------------------------------------------------------------------
# sense_amp
# ----------------------------------------------------------------------------
# One n row and one p row, left to right: the first stage, mirrored about its
# input pair, under its isolation and precharge devices; the release and the
# second stage, D1's and D2's gates beside the first stage and the cross-coupled
# pair beyond them, under an NWell of their own on vl, the header's drain; the
# header, SAENB's inverter, the miss decision and the MATCH latch. Devices beside
# each other that share a terminal or a gate meet on Metal1, so that D1, D2, HIT
# and MISS take few stubs and short tracks.
def draw_sense_amp(b, net=lambda name: name):
    """The amplifier on VDDS; net maps its ports to the line's nets."""
    ml, ref = net("ML"), net("REF")

    def n(w, l, s, g, dr, left=False, ng=None):
        b.mos("n", w, l, s, g, dr, rail="VSS", ng=ng, join=True, left=left)

    def p(w, l, s, g, dr, rail="VDDS", ng=None, left=False):
        b.mos("p", w, l, s, g, dr, rail=rail, ng=ng, join=True, left=left)

    b.align()

    # first stage: isolation and precharge on SAE, mirrored about SAEB's P
    def first():
        p(0.50, 0.13, ml, "SAE", "gm", left=True)
        p(0.30, 0.13, "d1", "SAE", "VDDS")
        p(0.60, 0.13, "VDDS", "SAE", "saeb", ng=2)
        p(0.30, 0.13, "VDDS", "SAE", "d2")
        p(0.50, 0.13, "gr", "SAE", ref)
    first_well = b.well("VDDS", first)

    # second stage and release: D1 and D2 on the left, HIT and MISS on the right
    def latch():
        p(0.60, 0.13, "top", "d1", "vl", rail="vl")
        p(0.60, 0.13, "vl", "d1", "rel", rail="vl")
        p(0.60, 0.13, "rel", "d2", "vl", rail="vl")
        p(0.60, 0.13, "vl", "d2", "top", rail="vl")
        p(0.80, 0.15, "top", "hit", "miss", rail="vl")
        p(1.00, 0.13, "miss", "rel", "hit", rail="vl")
        p(0.80, 0.15, "hit", "miss", "top", rail="vl")
        p(0.15, 0.50, "top", "saenb", "vl", rail="vl")
        b.rail_tap("vl")
    latch_well = b.well("vl", latch)

    # header and local timing, miss decision, MATCH latch and output
    def decision():
        p(3.00, 0.13, "vl", "saenb", "VDDS")
        p(0.30, 0.13, "VDDS", "SAEN", "saenb")
        p(0.40, 0.13, "VDDS", "hit", "hitb")
        p(0.60, 0.13, "VDDS", "hitb", "VDDS")
        p(0.40, 0.13, "VDDS", "miss", "missb")
        p(1.00, 0.13, "VDDS", "missb", "lmb")
        p(0.15, 0.40, "VDDS", "lmb", "lm")
        p(0.15, 0.40, "VDDS", "lm", "lmb")
        p(1.00, 0.20, "VDDS", "lmb", net("MATCH"))
        b.rail_tap("VDDS")
    decision_well = b.well("VDDS", decision)

    # n row: the first stage mirrored about the input pair, ML's isolation on
    # its left and REF's on its right. X2 takes a shorted device 0.60/0.36: it
    # puts on X2 the diffusion and gate that the pair's dummies put on X1
    n(0.30, 0.13, "VSS", "SAE", "saeb")
    n(0.50, 0.13, ml, "saeb", "gm")
    n(0.50, 0.13, "d1", "SAE", "x1", left=True)
    b.pair(0.35, 0.36, "x1", "x2", "gm", "gr")
    n(0.60, 0.36, "x2", "x2", "x2")
    n(0.50, 0.13, "x2", "SAE", "d2")
    n(0.50, 0.13, "gr", "saeb", ref, left=True)

    # release and second stage: D1's and D2's gates first, beside the first
    # stage, then the cross-coupled pair, the resets and the miss decision
    n(0.15, 0.13, "VSS", "d2", "rx")
    n(0.15, 0.13, "rx", "d1", "rel")
    n(0.40, 0.13, "VSS", "d1", "hit")
    n(1.50, 0.13, "hit", "d1", "eqn")
    n(1.50, 0.13, "eqn", "d2", "miss")
    n(0.40, 0.13, "miss", "d2", "VSS")
    n(0.40, 0.30, "VSS", "hit", "miss")
    n(0.20, 0.13, "miss", "saenb", "VSS")
    n(0.20, 0.13, "VSS", "saenb", "hit")
    n(0.40, 0.30, "hit", "miss", "VSS")
    n(0.15, 0.13, "VSS", "miss", "missb")
    n(0.15, 0.13, "VSS", "hit", "hitb")

    # MATCH latch; the hold of LMB low is a four-device stack
    n(0.15, 0.13, "VSS", "SAEN", "saenb")
    n(0.15, 0.13, "VSS", "lmb", "lm")
    n(0.15, 0.13, "lmb", "lm", "hold1")
    n(0.15, 0.13, "hold1", "lm", "hold2")
    n(0.15, 0.13, "hold2", "lm", "hold3")
    n(0.15, 0.13, "hold3", "lm", "VSS")
    n(0.40, 0.13, "VSS", net("PRE"), "lmb")
    n(1.20, 0.13, "VSS", "lmb", net("MATCH"))
    b.align()

    # the two VDDS wells' rails joined on Metal5 over the vl well
    y = sum(b.rail_p) / 2
    xa, xb = first_well[1] - 0.4, decision_well[0] + 0.4
    for x in (xa, xb):
        stack(b.d, b.c, x, y, 1, 5, along="x")
    horizontal(b.d, b.c, "Metal5", y, xa, xb)
    b.metal5.append((xa - 0.245, y - 0.1, xb + 0.245, y + 0.1))


# ----------------------------------------------------------------------------
# replica timing
# ----------------------------------------------------------------------------
def draw_replica_timing(b):
    """SAEN from the replica search line's far end, the SAE tree, the PRE pulse."""
    def n(w, l, s, g, dr):
        b.mos("n", w, l, s, g, dr, rail="VSS")

    def p(w, l, s, g, dr):
        b.mos("p", w, l, s, g, dr, rail="VDD")

    def pmos():
        # SAEN
        p(0.60, 0.13, "VDD", "SLRFAR", "enb")
        p(0.30, 0.50, "VDD", "enb", "en2")
        p(0.60, 0.50, "VDD", "en2", "en3")
        p(2.00, 0.13, "VDD", "en3", "SAEN")
        # SAE tree
        p(0.50, 0.13, "VDD", "det", "saet")
        p(1.00, 0.13, "VDD", "SE", "saet")
        p(7.00, 0.13, "VDD", "saet", "SAE")
        # PRE pulse
        p(0.30, 0.30, "VDD", "SE", "p1")
        p(0.30, 0.30, "VDD", "p1", "p2")
        p(0.30, 0.30, "VDD", "p2", "p3")
        p(0.40, 0.13, "VDD", "SE", "prebn")
        p(0.40, 0.13, "VDD", "p3", "prebn")
        p(1.20, 0.13, "VDD", "prebn", "PRE")
        b.rail_tap("VDD")
    x1, _ = b.well("VDD", pmos)
    b.x["n"] = max(b.x["n"], x1)
    n(0.30, 0.13, "VSS", "SLRFAR", "enb")
    n(0.15, 0.50, "VSS", "enb", "en2")
    n(0.30, 0.50, "VSS", "en2", "en3")
    n(1.00, 0.13, "VSS", "en3", "SAEN")
    n(2.00, 0.13, "sqx", "det", "saet")
    n(2.00, 0.13, "VSS", "SE", "sqx")
    n(3.50, 0.13, "VSS", "saet", "SAE")
    n(0.15, 0.30, "VSS", "SE", "p1")
    n(0.15, 0.30, "VSS", "p1", "p2")
    n(0.15, 0.30, "VSS", "p2", "p3")
    n(0.50, 0.13, "prx", "SE", "prebn")
    n(0.50, 0.13, "VSS", "p3", "prx")
    n(0.60, 0.13, "VSS", "prebn", "PRE")
    b.align()


# ----------------------------------------------------------------------------
# lines
# ----------------------------------------------------------------------------
BITS = 16
BLOCK_GAP = 2.5


def place_line(d, top, y, cells, ref=None):
    """16 cells of one line at height y by abutment, every other one mirrored.

    With ref, the reference cell takes the first place. Returns the line's right
    edge and each place's Metal2 columns."""
    columns, left = [], CELL_X0
    for i in range(BITS):
        cell, track, width = (ref, REF_TRACK, REF_W) if (ref and i == 0) else (cells, TRACK, CELL_W)
        if i % 2 == 0:
            trans = db.DTrans(db.DVector(left - CELL_X0, y))
            columns.append({k: left - CELL_X0 + v for k, v in track.items()})
        else:
            trans = db.DTrans(db.DTrans.M90, db.DVector(left + width + CELL_X0, y))
            columns.append({k: left + width + CELL_X0 - v for k, v in track.items()})
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        left += width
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


def line_block(d, top, name, line_end, line, amp_net, detector=False):
    """The block at a line's end: load and amplifier, joined to the line's rails
    and its match line."""
    b = Block(d, top, name, line_end + BLOCK_GAP, Y_VSS[0])
    draw_line_end(b, line, detector)
    draw_sense_amp(b, amp_net)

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

    # VDD: the line's rail to the load's rail on Metal2
    xv = b.x0 - 1.0
    vdd_y, rail_y = sum(Y_VDD) / 2, sum(b.rail_p) / 2
    d.box(top, "Metal1", line_end, Y_VDD[0], xv + 0.145, Y_VDD[1])
    d.via(top, 1, xv, vdd_y)
    d.via(top, 1, xv, rail_y)
    d.box(top, "Metal1", xv - 0.145, b.rail_p[0], b.islands[0][1] + 0.01, b.rail_p[1])
    d.box(top, "Metal2", xv - 0.1, min(vdd_y, b.track("VDD") - 0.145), xv + 0.1, rail_y)
    d.via(top, 2, xv, b.track("VDD"), along="x")
    b.tap("VDD", xv)

    # PREB out at the line's end, where the three lines' precharge gates meet
    b.tap("PREB", line_end)
    d.label(top, "Metal3", "PREB", line_end, b.track("PREB"))

    # VSS track for the load's p gate
    xs = b.x0 - 1.5
    d.box(top, "Metal1", xs - 0.145, Y_VSS[0], b.x0, Y_VSS[1])
    d.via(top, 1, xs, sum(Y_VSS) / 2)
    d.box(top, "Metal2", xs - 0.1, sum(Y_VSS) / 2, xs + 0.1, b.track("VSS"))
    d.via(top, 2, xs, b.track("VSS"), along="x")
    b.tap("VSS", xs)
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


def label_rails(d, top):
    d.label(top, "Metal1", "VSS", CELL_X0 + 0.3 + CELL_W, sum(Y_VSS) / 2)
    d.label(top, "Metal1", "VDD", CELL_X0 + 0.3, sum(Y_VDD) / 2)


# ----------------------------------------------------------------------------
# the three drawn blocks
# ----------------------------------------------------------------------------
def draw_word_row(d, cell):
    top = d.cell("word_row")
    row_end, columns = place_line(d, top, 0.0, cell)
    for i, column in enumerate(columns):
        for name, x in column.items():
            d.label(top, "Metal2", f"{name}{i}", x, CELL_H - 0.3)
    b = line_block(d, top, "word_row", row_end, "ML", lambda name: name)
    b.port("MATCH", "VDDS")
    # REF, SAE, SAEN and PRE rise on Metal5 where they are used, as the lines
    # that run down the array's column of amplifiers would meet them
    b.top_y = b.rail_p[1] + 0.4
    b.rise = {net: b.riser(net, b.top_y, reach=1.5 if net == "REF" else 0.0)
              for net in ("REF", "SAE", "SAEN", "PRE")}
    b.finish()
    d.label(top, "Metal1", "WL", CELL_X0 + 0.3, sum(Y_WL) / 2)
    label_rails(d, top)
    return top, b


FULL_MAP = {"ML": "MLR", "REF": "VDDS", "MATCH": "MATCHR"}


def draw_replica_full(d, cell):
    """16 cells as a permanent one-bit miss in the first, the line's block with
    its amplifier and detector, and above it the timing's block."""
    top = d.cell("replica_full")
    line_end, columns = place_line(d, top, 0.0, cell)
    tie_columns(d, top, 0.0, columns, keep={(0, "SLB")})
    b = line_block(d, top, "replica_full", line_end, "MLR", lambda name: FULL_MAP.get(name, name),
                   detector=True)
    b.port("SAEN", "SAE", "PRE", "VDDS")
    d.label(top, "Metal3", "MLR", line_end, sum(Y_ML) / 2)

    # the timing's block over the load, from just past the detector's rise
    x_det = b.islands[0][2] + NWELL_SPACE / 2
    t = Block(d, top, "replica_timing", x_det + 1.5, b.rail_p[1] + 0.9)
    draw_replica_timing(t)
    t.port("SE", "SAEN", "SAE", "PRE")

    # DET up to the timing between the load's well and the amplifier's
    for blk in (b, t):
        d.via(top, 3, x_det, blk.track("det"), along="x")
        blk.tap("det", x_det)
    vertical(d, top, "Metal4", x_det, b.track("det"), t.track("det"))

    # SLRFAR: from the first cell's column over the line on Metal5, then up
    slr = columns[0]["SLB"]
    d.label(top, "Metal2", "SLRFAR", slr, 0.3)
    x, y = b.x0 - 2.0, Y_CROSS[0]
    stack(d, top, slr, y, 2, 5, along="x")
    horizontal(d, top, "Metal5", y, slr, x)
    stack(d, top, x, y, 4, 5, along="x")
    vertical(d, top, "Metal4", x, y, t.track("SLRFAR"))
    d.via(top, 3, x, t.track("SLRFAR"), along="x")
    t.tap("SLRFAR", x)

    # the timing's VSS and VDD on Metal2 from the line's block
    xs, xv = b.x0 - 1.5, b.x0 - 1.0
    vertical(d, top, "Metal2", xs, b.track("VSS"), sum(t.rail_n) / 2)
    d.via(top, 1, xs, sum(t.rail_n) / 2)
    d.box(top, "Metal1", xs - 0.145, t.rail_n[0], t.x0, t.rail_n[1])
    vertical(d, top, "Metal2", xv, sum(b.rail_p) / 2, t.track("VDD"))
    d.via(top, 2, xv, t.track("VDD"), along="x")
    t.tap("VDD", xv)

    b.bottom_y = 0.6
    b.rise = {net: b.riser(net, b.bottom_y) for net in ("SAE", "SAEN", "PRE")}
    b.finish()
    t.finish()

    # the timing's outputs down to the amplifier's ports, on Metal4 beyond both
    x0 = max(b.x_port, t.x_port) + 0.6
    for k, net in enumerate(("SAEN", "SAE", "PRE")):
        x = x0 + 0.6 * k
        for x_port, y in ((b.x_port, b.track(net)), (t.x_port, t.track(net))):
            horizontal(d, top, "Metal3", y, x_port, x)
            d.via(top, 3, x, y, along="x")
        vertical(d, top, "Metal4", x, b.track(net), t.track(net))
    b.x_right = x0 + 1.2
    b.timing = t
    label_rails(d, top)
    return top, b


def draw_replica_ref(d, cell, ref):
    """Reference cell and 15 held matches, the precharge at the line's end."""
    top = d.cell("replica_ref")
    ref_end, columns = place_line(d, top, 0.0, cell, ref=ref)
    tie_columns(d, top, 0.0, columns, keep={(0, "SLRFAR")})
    slr = columns[0]["SLRFAR"]
    d.label(top, "Metal2", "SLRFAR", slr, CELL_H - 0.3)
    prech = d.device(top, "pmos", 0.30, 0.13, ref_end + 0.35, Y_PULLUP)
    s, dr = prech.contact(0), prech.contact(1)
    d.box(top, "Metal1", ref_end, Y_VDD[0], s.x + 0.08, Y_VDD[1])
    d.box(top, "Metal1", s.x - 0.08, s.y, s.x + 0.08, Y_VDD[0] + 0.01)
    d.box(top, "NWell", ref_end, Y_NWELL, dr.x + 0.5, CELL_H)
    ref_y = sum(Y_ML) / 2
    d.via(top, 1, dr.x, dr.y)
    d.box(top, "Metal1", dr.x - 0.105, dr.y - 0.13, dr.x + 0.105, dr.y + 0.3)
    vertical(d, top, "Metal2", dr.x, ref_y, dr.y)
    d.via(top, 2, dr.x, ref_y, along="x", below=False)
    x_port = dr.x + 1.0
    d.box(top, "Metal3", ref_end - 0.2, Y_ML[0], x_port + 0.145, Y_ML[1])
    d.label(top, "Metal3", "REF", x_port, ref_y)
    # PREB: the gate up to Metal3, to be met at the line's end
    g = prech.gate(0)
    preb_y = Y_CROSS[1]
    d.box(top, "GatPoly", g.left, preb_y, g.right, g.bottom + 0.01)
    d.poly_contact(top, g.center().x, preb_y, along="x")
    preb_x = g.center().x - 0.6
    d.box(top, "Metal1", preb_x - 0.105, preb_y - 0.1, g.center().x + 0.13, preb_y + 0.1)
    stack(d, top, preb_x, preb_y, 1, 3)
    horizontal(d, top, "Metal3", preb_y, preb_x - 0.6, preb_x)
    d.label(top, "Metal3", "PREB", preb_x, preb_y)
    label_rails(d, top)
    return top, {"REF": (x_port, ref_y), "PREB": (preb_x, preb_y)}


# ----------------------------------------------------------------------------
# the unit: the word row, the reference line above it, the full replica line on top
# ----------------------------------------------------------------------------
def draw_unit(d, cell, ref):
    row, w = draw_word_row(d, cell)
    reference, reference_ports = draw_replica_ref(d, cell, ref)
    full, f = draw_replica_full(d, cell)
    top = d.cell("word_unit")
    y_ref = w.rail_p[1] + 1.5 - Y_VSS[0]
    y_full = y_ref + CELL_H + 1.29
    for child, y in ((row, 0.0), (reference, y_ref), (full, y_full)):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, y))))

    # ports of the two blocks and the reference line, on Metal4 columns beyond them
    x0 = max(w.x_port, f.x_right) + 1.0
    nets = ["VDDS"]
    for k, net in enumerate(nets):
        x = x0 + 0.6 * k
        ends = [(w.x_port, w.track(net))]
        if net in f.ports:
            ends.append((f.x_port, y_full + f.track(net)))
        for px, py in ends:
            horizontal(d, top, "Metal3", py, px, x)
            d.via(top, 3, x, py, along="x")
        vertical(d, top, "Metal4", x, min(y for _, y in ends), max(y for _, y in ends))

    # REF: the reference line's end over to the row's rise
    px, py = reference_ports["REF"]
    x = w.rise["REF"]
    horizontal(d, top, "Metal3", y_ref + py, px, x)
    stack(d, top, x, y_ref + py, 3, 5, along="x")
    vertical(d, top, "Metal5", x, w.top_y, y_ref + py)

    # SAE, SAEN and PRE: the row's rises up to the replica amplifier's, over Metal4;
    # PRE lowest, so that the row's PRE rise ends below the replica's SAEN rise
    for k, net in enumerate(("PRE", "SAE", "SAEN")):
        xw, xf, y = w.rise[net], f.rise[net], y_ref + 1.6 + 0.6 * k
        vertical(d, top, "Metal5", xw, w.top_y, y)
        vertical(d, top, "Metal5", xf, y, y_full + f.bottom_y)
        for x in (xw, xf):
            d.via(top, 4, x, y, along="x")
        horizontal(d, top, "Metal4", y, xw, xf)

    # PREB: the three precharge gates met on Metal4 at the lines' end
    x = w.x0 - BLOCK_GAP
    px, py = reference_ports["PREB"]
    horizontal(d, top, "Metal3", y_ref + py, px, x)
    for y in (w.track("PREB"), y_ref + py, y_full + f.track("PREB")):
        d.via(top, 3, x, y, along="x")
    vertical(d, top, "Metal4", x, w.track("PREB"), y_full + f.track("PREB"))

    # SLRFAR: the reference cell's column up to the full replica's first cell
    slr = CELL_X0 + REF_TRACK["SLRFAR"] - CELL_X0
    vertical(d, top, "Metal2", slr, y_ref + CELL_H - 0.145, y_full + 0.145)

    # the three lines' rails joined at their start
    for rail, x in ((Y_VDD, CELL_X0 - 1.6), (Y_VSS, CELL_X0 - 2.1)):
        ys = [y + sum(rail) / 2 for y in (0.0, y_ref, y_full)]
        for y in (0.0, y_ref, y_full):
            d.box(top, "Metal1", x - 0.145, y + rail[0], CELL_X0, y + rail[1])
            d.via(top, 1, x, y + sum(rail) / 2)
        vertical(d, top, "Metal2", x, min(ys), max(ys))

    # ports
    d.label(top, "Metal1", "WL", CELL_X0 + 0.3, sum(Y_WL) / 2)
    label_rails(d, top)
    for net in nets + ["MATCH"]:
        d.label(top, "Metal3", net, w.x_port, w.track(net))
    for net in ("REF", "SAE", "SAEN", "PRE"):
        d.label(top, "Metal5", net, w.rise[net], w.top_y)
    d.label(top, "Metal3", "PREB", w.x0 - BLOCK_GAP, w.track("PREB"))
    d.label(top, "Metal3", "SE", f.timing.x_port, y_full + f.timing.track("SE"))
    d.label(top, "Metal2", "SLRFAR", slr, y_ref + CELL_H + 0.3)
    for i in range(BITS):
        for name in ("BL", "SL", "SLB", "BLB"):
            x = CELL_W * i + TRACK[name] if i % 2 == 0 else CELL_W * (i + 1) + 2 * CELL_X0 - TRACK[name]
            d.label(top, "Metal2", f"{name}{i}", x, CELL_H - 0.3)
    return top


def write(out, name, draw, ref=False):
    d = Drawing()
    cell = draw_cam_cell(d)
    draw(d, cell, draw_cam_cell(d, ref=True) if ref else None)
    d.layout.write(str(out / f"{name}.gds"))


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    # first pass: the spans that set each block's track rows
    first = Drawing()
    draw_unit(first, draw_cam_cell(first), draw_cam_cell(first, ref=True))
    write(out, "word_row", lambda d, cell, ref: draw_word_row(d, cell))
    write(out, "replica_full", lambda d, cell, ref: draw_replica_full(d, cell))
    write(out, "replica_ref", lambda d, cell, ref: draw_replica_ref(d, cell, ref), ref=True)
    write(out, "word_unit", draw_unit, ref=True)

    # the cell alone, labelled, for its own check
    alone = Drawing()
    c = draw_cam_cell(alone)
    label_cell(alone, c)
    alone.layout.write(str(out / "cam_cell.gds"))


def label_cell(d, cell):
    d.label(cell, "Metal1", "WL", 1.23, sum(Y_WL) / 2)
    d.label(cell, "Metal1", "VSS", 1.23 + 0.5, sum(Y_VSS) / 2)
    d.label(cell, "Metal1", "VDD", 0.3, sum(Y_VDD) / 2)
    d.label(cell, "Metal3", "ML", 0.3, sum(Y_ML) / 2)
    for name in ("BL", "SL", "SLB", "BLB"):
        d.label(cell, "Metal2", name, TRACK[name], CELL_H - 0.3)


if __name__ == "__main__":
    main()
