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
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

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
        compare, x = [], -0.06
        for w in (0.20, 0.20, 0.24, 0.24, 0.24):
            dev = d.device(c, "nmos", w, 0.13, x, Y_COMPARE)
            compare.append(dev)
            x += dev.contacts[1].left - dev.contacts[0].left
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
    y = Y_COMPARE - 0.31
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
# to it on Metal1.
PITCH = 0.42
N_ACTIV = 0.65      # n Activ above the VSS rail's bottom: pSD 0.30 from the gates
LINK = 0.33         # gate link's centre beyond the tallest Activ


class Block:
    def __init__(self, d, cell, x0, y0, tracks, n_height, p_height):
        self.d, self.c, self.x0, self.y0 = d, cell, x0, y0
        self.row_of = {net: k for k, row in enumerate(tracks) for net in row.split()}
        self.rail_n = (y0, y0 + 0.30)
        self.yn = y0 + N_ACTIV
        self.n_link = self.yn + n_height + LINK
        self.track_y0 = self.n_link + 0.45
        self.track_top = self.track_y0 + PITCH * (len(tracks) - 1)
        self.p_link = self.track_top + 0.50
        self.yp = self.p_link + LINK
        self.yp_top = self.yp + p_height
        self.rail_p = (self.yp_top + 0.36, self.yp_top + 0.66)
        self.taps = {}
        self.islands = []
        self.x = {"n": x0, "p": x0}
        self.columns = {"n": [], "p": []}
        self.stubs = []
        self.left = x0

    def track(self, net):
        return self.track_y0 + PITCH * self.row_of[net]

    def align(self):
        self.x["n"] = self.x["p"] = max(self.x.values())

    def tap(self, net, x, y):
        self.taps.setdefault(net, []).append((x, y))

    # terminals
    def stub(self, side, net, x, y, pad=True):
        d, c = self.d, self.c
        ty = self.track(net)
        if side == "n":
            d.via(c, 1, x, y)
            if pad:
                d.box(c, "Metal1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
            d.box(c, "Metal2", x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
            d.via(c, 2, x, ty, along="x", below=False)
        else:
            d.via(c, 1, x, y)
            d.via(c, 2, x, y, below=False)
            d.via(c, 3, x, y, below=False)
            if pad:
                d.box(c, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.305)
            for layer in ("Metal2", "Metal3"):
                d.box(c, layer, x - 0.1, y - 0.145, x + 0.1, y + 0.60)
            d.box(c, "Metal4", x - 0.1, min(y, ty) - 0.145, x + 0.1, max(y, ty) + 0.145)
            d.via(c, 3, x, ty, along="x", above=False)
        self.tap(net, x, ty)
        self.columns[side].append(x)
        self.stubs.append((net, side, x))

    def mos(self, side, w, l, ng, s, g, dr, rail, at=None, mirror=False):
        """One PCell in its row with its gate link and stubs; returns it.

        at places it there rather than after the row's last device; mirror puts
        a gate stub that has no rail to stand on at its left."""
        d, c = self.d, self.c
        kind = "nmos" if side == "n" else "pmos"
        x = self.x[side]
        if self.columns[side]:
            x = max(x, self.columns[side][-1] + 0.50 - 0.15)
        if at is not None:
            x = at
        y = self.yn if side == "n" else self.yp
        dev = d.device(c, kind, w, l, x, y, ng=ng)
        nets = [s if k % 2 == 0 else dr for k in range(len(dev.contacts))]
        for box, net in zip(dev.contacts, nets):
            cx, cy = box.center().x, box.center().y
            if net != rail:
                self.stub(side, net, cx, cy)
            elif side == "n":
                d.box(c, "Metal1", cx - 0.08, self.rail_n[1] - 0.01, cx + 0.08, cy)
            else:
                d.box(c, "Metal1", cx - 0.08, cy, cx + 0.08, self.rail_p[0] + 0.01)
        self.gate(side, dev, g, nets, rail, mirror)
        right = max(box.right for box in dev.activ)
        self.x[side] = max(self.x[side], right + 0.25) if at is not None else right + 0.25
        self.left = min(self.left, x)
        return dev

    def gate(self, side, dev, net, nets, rail, mirror=False):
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
        contacts = [box.center().x for box in dev.contacts]
        if nets[0] == rail:
            sx = contacts[0]
        elif nets[-1] == rail:
            sx = contacts[-1]
        else:
            sx = contacts[0] - 0.51 if mirror else contacts[-1] + 0.51
        lo, hi = min(xs + [sx]), max(xs + [sx])
        d.box(c, "Metal1", lo - 0.145, ly - 0.1, hi + 0.145, ly + 0.1)
        self.stub(side, net, sx, ly, pad=False)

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
        return devs

    def finish_tracks(self):
        spans = {}
        for net, points in self.taps.items():
            xs = [x for x, _ in points]
            ty = self.track(net)
            x1, x2 = min(xs) - 0.145, max(max(xs) + 0.145, min(xs) + 0.60)
            self.d.box(self.c, "Metal3", x1, ty - 0.1, x2, ty + 0.1)
            for other, (o1, o2) in spans.items():
                if self.row_of[other] == self.row_of[net] and x1 < o2 + 0.21 and o1 < x2 + 0.21:
                    raise SystemExit(f"tracks {net} and {other} overlap on row {self.row_of[net]}")
            spans[net] = (x1, x2)

    def finish(self, x_end):
        d, c = self.d, self.c
        # VSS rail over a substrate tie
        d.box(c, "Metal1", self.x0, self.rail_n[0], x_end, self.rail_n[1])
        d.device(c, "ptap1", x_end - self.x0 - 0.2, 0.30, self.x0 + 0.1, self.rail_n[0])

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
def draw_line_end(b, line="ML", detector=False):
    """Precharge and the load of 15 amplifier inputs, on the array's VDD; on the
    full replica line also its detector, 2.00/0.13 over 0.15/1.00."""
    x_start = b.x["p"]
    b.mos("p", 9.00, 0.13, 6, "gate", "VSS", line, rail="VDD")
    b.mos("p", 0.30, 0.13, 1, "VDD", "PREB", line, rail="VDD")
    if detector:
        b.mos("p", 2.00, 0.13, 2, "VDD", line, "det", rail="VDD")
    x_end = b.x["p"] + 0.1
    b.mos("n", 9.00, 0.13, 6, "gate", "VDD", line, rail="VSS")
    b.mos("n", 10.50, 0.36, 7, "VSS", "gate", "VSS", rail="VSS")
    if detector:
        b.mos("n", 0.15, 1.00, 1, "VSS", line, "det", rail="VSS")
    return x_start - 0.4, x_end + 0.2


# ----------------------------------------------------------------------------
# sense_amp
# ----------------------------------------------------------------------------
# Drawn last and alone, so that it can be redrawn from a new sense_amp.sp.
def draw_sense_amp(b, net=lambda name: name):
    """The amplifier on VDDS; net maps its ports to the line's nets.

    The first stage, its timing and the MATCH latch sit in the line's block, each
    side of the input pair mirroring the other. The second stage sits in a block
    of its own above the pair, so that HIT and MISS stay short."""
    ml, ref, match = net("ML"), net("REF"), net("MATCH")
    b.align()
    x_start = b.x["p"]

    def n(w, l, s, g, dr):
        b.mos("n", w, l, 1, s, g, dr, rail="VSS")

    def p(w, l, s, g, dr):
        b.mos("p", w, l, 1, s, g, dr, rail="VDDS")

    # side of ML, outside in: isolation, release, drain switch
    n(0.60, 0.13, ml, "saeb", "gm")
    n(0.15, 0.13, "rx", "d1", "rel")
    n(0.50, 0.13, "d1", "saed", "x1")
    p(0.60, 0.13, ml, "SAE", "gm")
    p(0.60, 0.13, "VDDS", "d1", "rel")
    p(0.30, 0.13, "VDDS", "saed", "d1")
    b.align()

    # input pair, fingers of 0.35 in D A B B A D
    pair = b.pair(0.35, 0.36, "x1", "x2", "gm", "gr")
    x_c = (pair[0].activ[0].left + pair[-1].activ[0].right) / 2
    b.align()

    # side of REF, inside out
    n(0.50, 0.13, "x2", "saed", "d2")
    n(0.15, 0.13, "rx", "d2", "VSS")
    n(0.60, 0.13, "gr", "saeb", ref)
    p(0.30, 0.13, "d2", "saed", "VDDS")
    p(0.60, 0.13, "rel", "d2", "VDDS")
    p(0.60, 0.13, "gr", "SAE", ref)
    b.align()

    # release buffer
    n(0.30, 0.13, "VSS", "rel", "relb")
    p(0.60, 0.13, "VDDS", "rel", "relb")
    b.align()

    # local timing
    n(0.15, 0.13, "VSS", "SAEN", "saenb")
    n(0.30, 0.13, "VSS", "SAE", "saeb")
    n(0.30, 0.13, "VSS", "saeb", "saed")
    p(0.30, 0.13, "VDDS", "SAEN", "saenb")
    p(0.60, 0.13, "VDDS", "SAE", "saeb")
    p(0.60, 0.13, "VDDS", "saeb", "saed")
    b.align()

    # MATCH latch, its preset and clear, the output
    n(0.15, 0.40, "VSS", "lmb", "lm")
    n(0.15, 0.60, "VSS", "lm", "lmb")
    n(0.40, 0.13, "VSS", net("PRE"), "lmb")
    n(0.80, 0.13, "VSS", "lmb", match)
    p(0.15, 0.40, "VDDS", "lmb", "lm")
    p(0.15, 0.40, "VDDS", "lm", "lmb")
    p(0.60, 0.13, "VDDS", "missb", "lmb")
    p(1.00, 0.13, "VDDS", "lmb", match)

    b.latch = draw_latch(b, x_c)
    return x_start - 0.4, b.x["p"] + 0.1


# the second stage's track rows; its nets from the first stage come up on Metal5
# over the input pair, where the first stage's p row is empty
LATCH_TRACKS = ["d1 d2", "rel", "relb", "saenb", "hit", "top", "miss", "VDDS", "hitb missb"]
LATCH_JOINS = {"d1": -0.5, "rel": -1.5, "saenb": -2.0, "d2": 0.5, "relb": 1.5, "missb": 2.0}
# D1's and D2's rises on Metal5 lie 1.0 um from the switching REL and RELB, which
# at 0.5 um coupled 3.5 fF into D1 alone
MIRROR = {"miss": "hit", "hit": "miss", "d2": "d1", "missb": "hitb"}


def draw_latch(b, x_c):
    """The second stage and the miss decision above the input pair, mirrored about x_c."""
    d, c = b.d, b.c
    lb = Block(d, c, x_c, b.rail_p[1] + 0.24 + 1.0, LATCH_TRACKS, n_height=1.5, p_height=1.0)

    def both(side, rail, w, l, s, g, dr, start):
        """The MISS side's device from start outward, the HIT side's as its image."""
        dev = lb.mos(side, w, l, 1, s, g, dr, rail=rail, at=start)
        x, width = dev.activ[0].left, dev.activ[0].width()
        name = lambda net: MIRROR.get(net, net)
        lb.mos(side, w, l, 1, name(dr), name(g), name(s), rail=rail, at=2 * x_c - x - width, mirror=True)
        return max(lb.x[side], max(lb.columns[side]) + 0.50 - 0.15)

    # equaliser on the axis; HIT left of it, MISS right
    eq = lb.mos("n", 1.50, 0.13, 1, "hit", "relb", "miss", rail="VSS", at=x_c - 0.405)
    x = eq.contacts[-1].center().x + 0.51 + 0.35
    for w, l, s, g, dr in ((0.40, 0.13, "miss", "d2", "VSS"), (0.40, 0.30, "miss", "hit", "VSS"),
                           (0.20, 0.13, "miss", "saenb", "VSS"), (0.15, 0.20, "missb", "miss", "VSS")):
        x = both("n", "VSS", w, l, s, g, dr, x)

    # p row: the middle stays free for the joins
    x = x_c + 2.6
    for w, l, s, g, dr in ((0.80, 0.15, "top", "hit", "miss"), (0.60, 0.13, "top", "d2", "VDDS"),
                           (0.40, 0.13, "missb", "miss", "VDDS")):
        x = both("p", "VDDS", w, l, s, g, dr, x)
    # HITB's dummy load, equal to MISSB's clear device, outside the HIT side
    scratch = d.layout.create_cell("measure")
    width = d.device(scratch, "pmos", 0.60, 0.13, 0, 0).activ[0].width()
    d.layout.delete_cell(scratch.cell_index())
    lb.mos("p", 0.60, 0.13, 1, "VDDS", "hitb", "VDDS", rail="VDDS", at=2 * x_c - (x + 0.35) - width)
    # equaliser and weak header beyond the MISS side
    lb.x["p"] = x
    lb.mos("p", 1.00, 0.13, 1, "hit", "rel", "miss", rail="VDDS")
    lb.mos("p", 0.15, 0.50, 1, "VDDS", "saenb", "top", rail="VDDS")

    # joins from the first stage
    for name, dx in LATCH_JOINS.items():
        x = x_c + dx
        for block in (b, lb):
            block.tap(name, x, block.track(name))
        for y in (b.track(name), lb.track(name)):
            d.via(c, 3, x, y, along="x")
            d.via(c, 4, x, y)
            d.box(c, "Metal4", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        vertical(d, c, "Metal5", x, b.track(name), lb.track(name))
    # a VDDS track between MISS and HITB, as SAENB lies between SAEB and HIT
    stack(d, c, x_c, sum(lb.rail_p) / 2, 1, 5)
    vertical(d, c, "Metal5", x_c, lb.track("VDDS"), sum(lb.rail_p) / 2)
    d.via(c, 4, x_c, lb.track("VDDS"))
    d.via(c, 3, x_c, lb.track("VDDS"), along="x")
    d.box(c, "Metal4", x_c - 0.1, lb.track("VDDS") - 0.36, x_c + 0.1, lb.track("VDDS") + 0.36)
    lb.tap("VDDS", lb.left, lb.track("VDDS"))
    lb.tap("VDDS", max(lb.x.values()), lb.track("VDDS"))

    lb.x0 = lb.left - 0.4
    x_end = max(lb.x.values()) + 0.3
    lb.island("VDDS", lb.x0, x_end)
    lb.finish(x_end)
    lb.finish_tracks()
    lb.x_end = x_end
    return lb



# ----------------------------------------------------------------------------
# the word row
# ----------------------------------------------------------------------------
BITS = 16
# track rows, bottom to top; nets on one row lie side by side
ROW_TRACKS = ["gate x1", "VDD x2", "rx", "VSS gm gr", "saeb", "d1 d2", "ML REF", "saed",
              "PREB missb", "rel", "saenb", "SAEN", "PRE", "SAE", "relb", "lm", "lmb", "MATCH"]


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


def line_block(d, top, y, line_end, x0, rows, line, amp_net, timing=None):
    """The block at a line's end: load, amplifier and, for the full replica, its
    timing; joined to the line's rails and its match line."""
    b = Block(d, top, x0, y + Y_VSS[0], rows, n_height=1.5, p_height=1.5)
    load = draw_line_end(b, line, detector=bool(timing))
    b.island("VDD", *load)
    b.x["p"] = load[1] + 0.62 + 0.4
    b.x["n"] = max(b.x["n"], load[1] - 1.0)
    amp = draw_sense_amp(b, amp_net)
    b.island("VDDS", *amp)
    islands = [load, amp]
    if timing:
        b.x["p"] = amp[1] + 1.5 + 0.4
        islands.append(timing(b))
        b.island("VDD", *islands[-1])
    b.finish(max(b.x["n"], b.x["p"]) + 0.3)

    # VSS: the line's rail runs on into the block's
    d.box(top, "Metal1", line_end, y + Y_VSS[0], b.x0, y + Y_VSS[1])

    # the match line: Metal3 of the line, up to its track on Metal4
    xj = b.x0 - 0.5
    ml_y, ml_t = y + sum(Y_ML) / 2, b.track(line)
    d.box(top, "Metal3", line_end, y + Y_ML[0], xj + 0.145, y + Y_ML[1])
    d.via(top, 3, xj, ml_y)
    d.via(top, 3, xj, ml_t, along="x")
    d.box(top, "Metal4", xj - 0.1, ml_y, xj + 0.1, ml_t)
    b.tap(line, xj, ml_t)

    # VDD: the line's rail to the load's rail and track on Metal2
    xv = b.x0 - 1.0
    vdd_y, rail_y = y + sum(Y_VDD) / 2, sum(b.rail_p) / 2
    d.box(top, "Metal1", line_end, y + Y_VDD[0], xv + 0.145, y + Y_VDD[1])
    d.via(top, 1, xv, vdd_y)
    d.via(top, 1, xv, rail_y)
    d.box(top, "Metal1", xv - 0.145, b.rail_p[0], load[0] + 0.01, b.rail_p[1])
    d.box(top, "Metal2", xv - 0.1, vdd_y, xv + 0.1, rail_y)
    d.via(top, 2, xv, b.track("VDD"), along="x")
    b.tap("VDD", xv, b.track("VDD"))

    # VSS track for the load's p gate
    xs = b.x0 - 1.5
    d.box(top, "Metal1", xs - 0.145, y + Y_VSS[0], b.x0, y + Y_VSS[1])
    d.via(top, 1, xs, y + sum(Y_VSS) / 2)
    d.box(top, "Metal2", xs - 0.1, y + sum(Y_VSS) / 2, xs + 0.1, b.track("VSS"))
    d.via(top, 2, xs, b.track("VSS"), along="x")
    b.tap("VSS", xs, b.track("VSS"))
    b.islands_at = islands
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


# ----------------------------------------------------------------------------
# replica timing
# ----------------------------------------------------------------------------
def draw_replica_timing(b):
    """SAEN from the replica search line's far end, the SAE tree, the PRE pulse."""
    b.align()
    x_start = b.x["p"]

    def n(w, l, s, g, dr, ng=1):
        b.mos("n", w, l, ng, s, g, dr, rail="VSS")

    def p(w, l, s, g, dr, ng=1):
        b.mos("p", w, l, ng, s, g, dr, rail="VDD")

    # SAEN
    n(0.30, 0.13, "VSS", "SLRFAR", "enb")
    n(0.15, 0.50, "VSS", "enb", "en2")
    n(0.30, 0.50, "VSS", "en2", "en3")
    n(1.00, 0.13, "VSS", "en3", "SAEN")
    p(0.60, 0.13, "VDD", "SLRFAR", "enb")
    p(0.30, 0.50, "VDD", "enb", "en2")
    p(0.60, 0.50, "VDD", "en2", "en3")
    p(2.00, 0.13, "VDD", "en3", "SAEN", ng=2)
    b.align()

    # the SAE tree, armed by SE; its detector sits beside the line's load
    n(1.20, 0.13, "sqx", "det", "saet")
    n(1.20, 0.13, "VSS", "SE", "sqx")
    n(2.50, 0.13, "VSS", "saet", "SAE", ng=2)
    p(1.00, 0.13, "VDD", "det", "saet")
    p(1.00, 0.13, "VDD", "SE", "saet")
    p(5.00, 0.13, "VDD", "saet", "SAE", ng=4)
    b.align()

    # PRE pulse
    n(0.15, 0.30, "VSS", "SE", "p1")
    n(0.15, 0.30, "VSS", "p1", "p2")
    n(0.15, 0.30, "VSS", "p2", "p3")
    n(0.50, 0.13, "prx", "SE", "prebn")
    n(0.50, 0.13, "VSS", "p3", "prx")
    n(0.60, 0.13, "VSS", "prebn", "PRE")
    p(0.30, 0.30, "VDD", "SE", "p1")
    p(0.30, 0.30, "VDD", "p1", "p2")
    p(0.30, 0.30, "VDD", "p2", "p3")
    p(0.40, 0.13, "VDD", "SE", "prebn")
    p(0.40, 0.13, "VDD", "p3", "prebn")
    p(1.20, 0.13, "VDD", "prebn", "PRE")
    return x_start - 0.4, b.x["p"] + 0.1


# ----------------------------------------------------------------------------
# the unit: word row and its block; above the block's side, the reference line
# and the full replica line, whose block sits on top of the row's
# ----------------------------------------------------------------------------
FULL_MAP = {"ML": "MLR", "REF": "VDDS", "MATCH": "MATCHR"}
# the replica's own nets share the row's track rows beyond the amplifier, so that
# its block is as tall as the row's and MLR's stubs as long as ML's
FULL_TRACKS = ["gate x1 SE", "VDD x2 enb", "rx en2", "VSS gm gr en3", "saeb saet", "d1 d2 sqx",
               "MLR VDDS", "saed p1", "PREB missb", "rel p2", "saenb p3", "SAEN", "PRE", "SAE",
               "relb SLRFAR", "lm prebn", "lmb prx", "MATCHR", "det"]


def draw_unit(d):
    top = d.cell("word_unit")
    cell, ref = draw_cam_cell(d), draw_cam_cell(d, ref=True)

    # word row
    row_end, columns = place_line(d, top, 0.0, cell)
    for i, column in enumerate(columns):
        for name, x in column.items():
            d.label(top, "Metal2", f"{name}{i}", x, CELL_H - 0.3)
    w = line_block(d, top, 0.0, row_end, row_end + 2.5, ROW_TRACKS, "ML", lambda name: name)

    # full replica line on top of the row's block, a permanent one-bit miss in its first cell
    y_full = w.latch.rail_p[1] + 0.24 + 1.0 - Y_VSS[0]
    full_end, full_columns = place_line(d, top, y_full, cell)
    tie_columns(d, top, y_full, full_columns, keep={(0, "SLB")})
    f = line_block(d, top, y_full, full_end, row_end + 2.5, FULL_TRACKS, "MLR",
                   lambda name: FULL_MAP.get(name, name), timing=draw_replica_timing)

    # reference line just below it, the held-off search gates tied, its precharge at the end
    y_ref = y_full - CELL_H - 1.29
    ref_end, ref_columns = place_line(d, top, y_ref, cell, ref=ref)
    tie_columns(d, top, y_ref, ref_columns, keep={(0, "SLRFAR")})
    slr = ref_columns[0]["SLRFAR"]
    d.label(top, "Metal2", "SLRFAR", slr, y_ref + CELL_H - 0.3)
    vertical(d, top, "Metal2", slr, y_ref + CELL_H - 0.145, y_full + 0.145)
    prech = d.device(top, "pmos", 0.30, 0.13, ref_end + 0.35, y_ref + Y_PULLUP)
    s, dr = prech.contact(0), prech.contact(1)
    d.box(top, "Metal1", ref_end, y_ref + Y_VDD[0], s.x + 0.08, y_ref + Y_VDD[1])
    d.box(top, "Metal1", s.x - 0.08, s.y, s.x + 0.08, y_ref + Y_VDD[0] + 0.01)
    d.box(top, "NWell", ref_end, y_ref + Y_NWELL, dr.x + 0.5, y_ref + CELL_H)
    ref_y = y_ref + sum(Y_ML) / 2
    d.via(top, 1, dr.x, dr.y)
    d.box(top, "Metal1", dr.x - 0.105, dr.y - 0.13, dr.x + 0.105, dr.y + 0.3)
    vertical(d, top, "Metal2", dr.x, ref_y, dr.y)
    d.via(top, 2, dr.x, ref_y, along="x", below=False)
    d.box(top, "Metal3", ref_end - 0.2, y_ref + Y_ML[0], dr.x + 0.145, y_ref + Y_ML[1])
    g = prech.gate(0)
    preb_y = y_ref + Y_CROSS[1]
    d.box(top, "GatPoly", g.left, preb_y, g.right, g.bottom + 0.01)
    d.poly_contact(top, g.center().x, preb_y, along="x")
    preb_x = g.center().x - 0.6
    d.box(top, "Metal1", preb_x - 0.105, preb_y - 0.1, g.center().x + 0.13, preb_y + 0.1)
    stack(d, top, preb_x, preb_y, 1, 4)

    # REF: down on Metal5 and over PREB's column, then on Metal4 between the row's
    # two tiers to the Metal4 stub of its amplifier's input, drawn on up from the p device
    ref_x = max(x for net, side, x in w.stubs if net == "REF" and side == "p")
    x, y_gap = ref_end - 0.8, w.rail_p[1] + 0.24 + 0.5
    stack(d, top, x, ref_y, 3, 5, along="x")
    vertical(d, top, "Metal5", x, ref_y, y_gap)
    horizontal(d, top, "Metal5", y_gap, x, preb_x + 0.6)
    d.via(top, 4, preb_x + 0.6, y_gap, along="x")
    horizontal(d, top, "Metal4", y_gap, preb_x + 0.6, ref_x)
    vertical(d, top, "Metal4", ref_x, w.yp, y_gap)

    # timing from the replica's block down to the row's, in columns beyond both
    x0 = max(max(w.x.values()), max(f.x.values()), w.latch.x_end, f.latch.x_end) + 1.0
    cols = {net: x0 + 1.2 * k for k, net in enumerate(["SAEN", "PRE", "SAE", "SLRFAR", "VDDS"])}
    for net in ("SAEN", "SAE", "PRE"):
        x = cols[net]
        w.tap(net, x, w.track(net))
        f.tap(net, x, f.track(net))
        d.via(top, 3, x, w.track(net), along="x")
        d.via(top, 3, x, f.track(net), along="x")
        vertical(d, top, "Metal4", x, w.track(net), f.track(net))
    # PREB: the two loads' precharge gates and the reference's, on Metal4 beside the lines' ends
    for b in (w, f):
        d.via(top, 3, preb_x, b.track("PREB"), along="x")
        b.tap("PREB", preb_x, b.track("PREB"))
    vertical(d, top, "Metal4", preb_x, w.track("PREB"), f.track("PREB"))

    # SLRFAR: over the replica line on Metal5 to the timing's track
    x, y = cols["SLRFAR"], y_full + 2.0
    stack(d, top, slr, y, 2, 5, along="x")
    horizontal(d, top, "Metal5", y, slr, x)
    stack(d, top, x, y, 4, 5, along="x")
    vertical(d, top, "Metal4", x, y, f.track("SLRFAR"))
    d.via(top, 3, x, f.track("SLRFAR"), along="x")
    f.tap("SLRFAR", x, f.track("SLRFAR"))

    # VDDS: the row's amplifier rail up to the replica amplifier's rail and track on Metal5
    x, amp = cols["VDDS"], f.islands_at[1]
    w_rail, f_rail = sum(w.rail_p) / 2, sum(f.rail_p) / 2
    d.box(top, "Metal1", w.islands_at[1][1] - 0.1, w.rail_p[0], x + 0.145, w.rail_p[1])
    stack(d, top, x, w_rail, 1, 5)
    xg = amp[1] + 0.5
    d.box(top, "Metal1", amp[1] - 0.1, f.rail_p[0], xg + 0.145, f.rail_p[1])
    stack(d, top, xg, f_rail, 1, 5)
    y_h = f.rail_p[1] + 2.0
    for lb in (w.latch, f.latch):
        rail = sum(lb.rail_p) / 2
        d.box(top, "Metal1", lb.x_end - 0.1, lb.rail_p[0], x + 0.145, lb.rail_p[1])
        stack(d, top, x, rail, 1, 5)
    vertical(d, top, "Metal5", x, w_rail, sum(f.latch.rail_p) / 2)
    horizontal(d, top, "Metal5", y_h, x, xg)
    vertical(d, top, "Metal5", xg, y_h, f.track("VDDS"))
    stack(d, top, xg, f.track("VDDS"), 3, 5, along="x")
    f.tap("VDDS", xg, f.track("VDDS"))

    # VDD of the replica timing: over the amplifier on Metal4
    load, timing = f.islands_at[0], f.islands_at[2]
    x1, x2 = load[1] - 0.3, timing[0] + 0.3
    y_j = f.rail_p[1] + 1.0
    for x in (x1, x2):
        stack(d, top, x, f_rail, 1, 4)
        vertical(d, top, "Metal4", x, f_rail, y_j)
    horizontal(d, top, "Metal4", y_j, x1, x2)

    # the second stages' VSS rails down to their first stages' VSS tracks
    for blk in (w, f):
        xs, lb = blk.x0 - 1.5, blk.latch
        d.box(top, "Metal1", xs - 0.145, lb.rail_n[0], lb.x0, lb.rail_n[1])
        d.via(top, 1, xs, sum(lb.rail_n) / 2)
        vertical(d, top, "Metal2", xs, blk.track("VSS"), sum(lb.rail_n) / 2)

    # the three lines' rails joined at their start
    for rail, x in ((Y_VDD, CELL_X0 - 1.6), (Y_VSS, CELL_X0 - 2.1)):
        ys = [y + sum(rail) / 2 for y in (0.0, y_ref, y_full)]
        for y in (0.0, y_ref, y_full):
            d.box(top, "Metal1", x - 0.145, y + rail[0], CELL_X0, y + rail[1])
            d.via(top, 1, x, y + sum(rail) / 2)
        vertical(d, top, "Metal2", x, min(ys), max(ys))

    w.finish_tracks()
    f.finish_tracks()

    # ports
    d.label(top, "Metal1", "WL", CELL_X0 + 0.3, sum(Y_WL) / 2)
    d.label(top, "Metal1", "VSS", CELL_X0 + 0.3 + CELL_W, sum(Y_VSS) / 2)
    d.label(top, "Metal1", "VDD", CELL_X0 + 0.3, sum(Y_VDD) / 2)
    d.label(top, "Metal1", "VDDS", w.islands_at[1][0] + 0.5, w_rail)
    for name in ("REF", "SAEN", "SAE", "PRE", "PREB", "MATCH"):
        x = min(x for x, _ in w.taps[name])
        d.label(top, "Metal3", name, x, w.track(name))
    d.label(top, "Metal3", "SE", min(x for x, _ in f.taps["SE"]), f.track("SE"))
    return top


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    d = Drawing()
    draw_unit(d)
    d.layout.write(str(out / "word_unit.gds"))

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
