#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py  latch-up reach and wide-metal spacing on a GDS
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# kit layers, from libs.tech/klayout/tech/sg13g2.lyp
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# limits, from libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
LU_B = 20.0
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# wide-metal spacing: rule, width above, parallel run above, space (um)
WIDE_SPACE = {
    "Metal1":    [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)],
    "Metal2":    [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.60)],
    "Metal3":    [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.60)],
    "Metal4":    [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.60)],
    "Metal5":    [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.60)],
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}

# An inscribed 128-gon stands for the 20 um circle: it falls short of the
# circle by at most 6 nm, so a point it misses may lie just inside 20 um.
CIRCLE_SIDES = 128


class Unmeasurable(Exception):
    pass


# ---- layout ------------------------------------------------------------------

def load(path, top_name=None):
    """The flat shapes of every kit layer under the top cell, and the database unit."""
    if not Path(path).is_file():
        raise Unmeasurable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unmeasurable(f"{path}: unreadable ({error})")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Unmeasurable(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(cell.name for cell in tops) or "none"
            raise Unmeasurable(f"{path}: {len(tops)} top cells ({names}); name one with --top")
        top = tops[0]

    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.merged()
    return shapes, layout.dbu


def box_um(box, dbu):
    return f"{box.left * dbu:.3f} {box.bottom * dbu:.3f} .. {box.right * dbu:.3f} {box.top * dbu:.3f} um"


# ---- LU.b --------------------------------------------------------------------

def lu_b(shapes, dbu):
    """Parts of N+ Activ in PWell that lie farther than 20 um from every substrate tie."""
    pwell_out = shapes["NWell"] + shapes["PWell.block"]
    nplus = (shapes["Activ"] - shapes["pSD"] - shapes["nSD.block"] - pwell_out).merged()
    pplus = (shapes["Activ"] & shapes["pSD"]) - pwell_out
    ties = pplus.merged().overlapping(shapes["Cont"])

    radius = LU_B / dbu
    circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  int(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    reach = ties.minkowski_sum(circle).merged()
    out = (nplus - reach).merged()
    return nplus, ties, list(out.each())


# ---- wide-metal spacing ------------------------------------------------------

def wide_space(metal, rule, dbu, exclude=None):
    """Markers where metal comes closer than the rule's space to a wide line over a long run.

    Follows the kit's deck: the wide part is what survives shrinking and regrowing
    by half the width, and the run is the edges' projection on each other."""
    name, width, run, space = rule
    half = round(width / 2 / dbu)
    wide = metal if exclude is None else metal - exclude
    wide = wide.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu),
                                   min_projection=round(run / dbu) + 1)
    # pairs grown by 1 dbu, so that a pair of zero area still leaves a marker
    markers = []
    for marker in pairs.polygons(1).merged().each():
        near = [pair for pair in pairs.each() if pair.bbox().touches(marker.bbox())]
        box = db.Box()
        for pair in near:
            box += pair.bbox()
        markers.append((name, min(pair.distance() for pair in near) * dbu, box))
    return markers


# ---- report ------------------------------------------------------------------

def measure(path, top_name=None):
    """Print one line a figure and each violation; return the exit code."""
    shapes, dbu = load(path, top_name)
    if shapes["Activ"].is_empty():
        raise Unmeasurable(f"{path}: no Activ shapes (1/0), LU.b cannot run")
    if all(shapes[metal].is_empty() for metal in METALS):
        raise Unmeasurable(f"{path}: no shapes on any metal layer, wide-metal spacing cannot run")

    violations = 0

    nplus, ties, out = lu_b(shapes, dbu)
    print(f"lu_b_nplus_areas = {nplus.count()}")
    print(f"lu_b_ties = {ties.count()}")
    print(f"lu_b_violations = {len(out)}")
    for part in out:
        print(f"  LU.b beyond {LU_B:g} um of a tie: {box_um(part.bbox(), dbu)}")
    violations += len(out)

    for metal in METALS:
        exclude = shapes["IND"] if metal == "TopMetal2" else None
        markers = []
        for rule in WIDE_SPACE[metal]:
            markers += wide_space(shapes[metal], rule, dbu, exclude)
        print(f"shapes_{metal} = {shapes[metal].count()}")
        print(f"wide_space_violations_{metal} = {len(markers)}")
        for name, space, box in markers:
            print(f"  {name} space {space:.3f} um: {box_um(box, dbu)}")
        violations += len(markers)

    return 1 if violations else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        return measure(args.gds, args.top)
    except Unmeasurable as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
