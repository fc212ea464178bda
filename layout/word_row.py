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
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "prBoundary": (189, 4),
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

    def device(self, cell, kind, w, l, x, y, ng=1, mirror=False):
        """One kit PCell at (x, y): its Activ origin, mirrored about x = 0 first when asked."""
        key = (kind, w, l, ng)
        if key not in self.variants:
            params = {"w": f"{w:.2f}u", "l": f"{l:.2f}u", "ng": ng}
            if kind in ("ptap1", "ntap1"):
                params = {"w": f"{w:.2f}u", "l": f"{l:.2f}u"}
            self.variants[key] = self.layout.create_cell(kind, "SG13_dev", params)
        variant = self.variants[key]
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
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
        self.contacts = self._boxes(drawing, variant, trans, "Cont")
        self.gates = self._boxes(drawing, variant, trans, "GatPoly")
        self.activ = self._boxes(drawing, variant, trans, "Activ")

    @staticmethod
    def _boxes(drawing, variant, trans, layer):
        region = db.Region(variant.begin_shapes_rec(drawing.layers[layer])).merged()
        found = [trans * poly.bbox().to_dtype(drawing.layout.dbu) for poly in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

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
TRACK = {"BL": 0.15, "SL": 0.69, "VSSHOP": 1.23, "SLB": 1.77, "BLB": 2.31}

Y_COMPARE = 0.55
Y_VSS = (1.21, 1.51)
Y_WL = (1.69, 1.95)
Y_STORE = 2.13
Y_CROSS = (2.74, 3.18)
Y_PULLUP = 3.49
Y_VDD = (3.95, 4.25)
Y_ML = (0.60, 0.90)
Y_NWELL = 3.18


def draw_cam_cell(d):
    c = d.cell("cam_cell")

    # compare strip: VSS |SL| CB |QB| ML |Q| CA |SLB| VSS, 0.40/0.13 each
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
    gqb, gq = pd1.gate(0), pd2.gate(0)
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
        d.poly_contact(c, gx, wl_y)
    d.box(c, "Metal1", CELL_X0, Y_WL[0], CELL_X0 + CELL_W, Y_WL[1])

    # rails
    d.box(c, "Metal1", CELL_X0, Y_VSS[0], CELL_X0 + CELL_W, Y_VSS[1])
    d.box(c, "Metal1", CELL_X0, Y_VDD[0], CELL_X0 + CELL_W, Y_VDD[1])

    # compare ends to VSS, pull-up source to VDD
    for x in (compare[0].contact(0).x, compare[3].contact(1).x):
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
    d.via(c, 2, mx, my, below=False)
    d.box(c, "Metal2", mx - 0.2, my - 0.2, mx + 0.2, my + 0.2)
    d.box(c, "Metal3", CELL_X0, Y_ML[0], CELL_X0 + CELL_W, Y_ML[1])

    # bit lines
    for name, node in (("BL", ax1.contact(0)), ("BLB", ax2.contact(1))):
        d.via(c, 1, node.x, node.y)

    # Metal1 pads grown to the minimum area
    for node in (ax1.contact(0), ax2.contact(1), pd1.contact(1)):
        d.box(c, "Metal1", node.x - 0.16, node.y - 0.15, node.x + 0.16, node.y + 0.15)
    for node in (compare[0].contact(1), compare[1].contact(1), compare[2].contact(1)):
        d.box(c, "Metal1", node.x - 0.12, Y_COMPARE, node.x + 0.12, Y_COMPARE + 0.40)
    # search-line gates, contacted below the strip
    sl_y = Y_COMPARE - 0.31
    for name, k, cx in (("SL", 0, None), ("SLB", 3, None)):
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

    # ties on the cell's edges, shared with the mirrored neighbour
    # pSD grown to its minimum area, 0.24 um from the compare gates
    tap = 0.30
    d.device(c, "ptap1", 0.50, tap, CELL_X0 - 0.25, Y_VSS[0])
    d.box(c, "pSD", CELL_X0 - 0.28, Y_VSS[0] - 0.06, CELL_X0 + 0.28, Y_VSS[0] + 0.41)
    x_right = CELL_X0 + CELL_W
    d.box(c, "Activ", x_right - 0.21, Y_VDD[0], x_right + 0.21, Y_VDD[1])
    d.diff_contact(c, x_right, sum(Y_VDD) / 2)
    d.box(c, "NWell", CELL_X0, Y_NWELL, x_right + 0.45, CELL_H)

    return c


def label_cell(d, cell):
    d.label(cell, "Metal1", "WL", 1.23, sum(Y_WL) / 2)
    d.label(cell, "Metal1", "VSS", 1.23 + 0.5, sum(Y_VSS) / 2)
    d.label(cell, "Metal1", "VDD", 0.3, sum(Y_VDD) / 2)
    d.label(cell, "Metal3", "ML", 0.3, sum(Y_ML) / 2)
    for name in ("BL", "SL", "SLB", "BLB"):
        d.label(cell, "Metal2", name, TRACK[name], CELL_H - 0.3)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    d = Drawing()
    cell = draw_cam_cell(d)
    top = d.cell("cam_cell_top")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    d.layout.write(str(out / "scratch.gds"))
    # the cell alone, labelled
    alone = Drawing()
    c = draw_cam_cell(alone)
    label_cell(alone, c)
    alone.layout.write(str(out / "cam_cell.gds"))


if __name__ == "__main__":
    main()
