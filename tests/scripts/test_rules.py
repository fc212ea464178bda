# ------------------------------------------------------------------------------
# test_rules.py  LU.b and wide-metal spacing on shapes of known answer
# ------------------------------------------------------------------------------
import contextlib
import importlib.util
import io
import json
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from project import ROOT

SCRIPT = ROOT / "layout" / "rules.py"
CASES = json.loads((ROOT / "tests" / "cases" / "rules" / "cases.json").read_text())


def load_rules():
    spec = importlib.util.spec_from_file_location("rules", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = load_rules()


def kit_layers():
    """Layer name to (layer, datatype) as the kit's layer properties file gives them."""
    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    found = re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)</source>", lyp.read_text())
    return {name: (int(layer), int(datatype)) for name, layer, datatype in found}


def kit_name(name):
    return name if "." in name else name + ".drawing"


def write_gds(path, shapes, top="case"):
    """A GDS of one cell holding the rectangles (um) per kit layer name."""
    layers = kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, boxes in shapes.items():
        index = layout.layer(*layers[kit_name(name)])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))


def with_base(shapes):
    merged = {name: list(boxes) for name, boxes in CASES["base"].items()}
    for name, boxes in shapes.items():
        merged.setdefault(name, []).extend(boxes)
    return merged


def figures(text):
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (\d+)$", text, re.M)}


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


class KitLayers(unittest.TestCase):
    def test_table_matches_the_kit(self):
        layers = kit_layers()
        for name, source in rules.LAYERS.items():
            self.assertEqual(source, layers[kit_name(name)], name)


class KnownAnswers(unittest.TestCase):
    def test_cases(self):
        violations = ["lu_b_violations"] + [f"wide_space_violations_{m}" for m in rules.METALS]
        with tempfile.TemporaryDirectory() as tmp:
            for case in CASES["cases"]:
                with self.subTest(case["name"]):
                    gds = Path(tmp) / f"{case['name']}.gds"
                    write_gds(gds, with_base(case["shapes"]))
                    out = io.StringIO()
                    with contextlib.redirect_stdout(out):
                        rc = rules.main([str(gds)])
                    expect = dict(case["expect"])
                    self.assertEqual(rc, expect.pop("rc"), out.getvalue())
                    got = figures(out.getvalue())
                    for name in violations:
                        self.assertEqual(got[name], expect.get(name, 0), f"{name}\n{out.getvalue()}")


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.folder = Path(self.tmp.name)

    def tearDown(self):
        self.tmp.cleanup()

    def case(self, name):
        return next(case for case in CASES["cases"] if case["name"] == name)

    def test_violation_exits_1_and_gives_its_place(self):
        gds = self.folder / "far.gds"
        write_gds(gds, with_base(self.case("lu_b_far_edge_21")["shapes"]))
        run = run_cli(gds)
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertIn("lu_b_violations = 1", run.stdout)
        self.assertIn("LU.b beyond 20 um of a tie: 21.000 0.000 .. 22.000 1.000 um", run.stdout)

    def test_wide_space_gives_rule_space_and_place(self):
        gds = self.folder / "m3.gds"
        write_gds(gds, with_base(self.case("m3_wide_040_space_023")["shapes"]))
        run = run_cli(gds)
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertIn("M3.e space 0.230 um: 0.400", run.stdout)

    def test_clean_exits_0(self):
        gds = self.folder / "clean.gds"
        write_gds(gds, with_base(self.case("lu_b_gap_19")["shapes"]), top="unit")
        run = run_cli(gds, "--top", "unit")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("lu_b_ties = 2", run.stdout)

    def test_missing_file_exits_2(self):
        run = run_cli(self.folder / "none.gds")
        self.assertEqual(run.returncode, 2)
        self.assertIn("no such file", run.stderr)

    def test_unreadable_file_exits_2(self):
        gds = self.folder / "text.gds"
        gds.write_text("not a layout\n")
        run = run_cli(gds)
        self.assertEqual(run.returncode, 2)
        self.assertIn("unreadable", run.stderr)

    def test_missing_top_cell_exits_2(self):
        gds = self.folder / "clean.gds"
        write_gds(gds, CASES["base"])
        run = run_cli(gds, "--top", "word_unit")
        self.assertEqual(run.returncode, 2)
        self.assertIn("no cell word_unit", run.stderr)

    def test_no_shapes_exits_2(self):
        gds = self.folder / "empty.gds"
        write_gds(gds, {})
        run = run_cli(gds)
        self.assertEqual(run.returncode, 2)
        self.assertIn("no Activ", run.stderr)

    def test_no_metal_exits_2(self):
        gds = self.folder / "front.gds"
        write_gds(gds, {name: boxes for name, boxes in CASES["base"].items() if name != "Metal1"})
        run = run_cli(gds)
        self.assertEqual(run.returncode, 2)
        self.assertIn("no shapes on any metal layer", run.stderr)

    def test_shapes_on_other_layers_only_exit_2(self):
        gds = self.folder / "other.gds"
        layout = db.Layout()
        cell = layout.create_cell("unit")
        cell.shapes(layout.layer(200, 0)).insert(db.Box(0, 0, 1000, 1000))
        layout.write(str(gds))
        run = run_cli(gds)
        self.assertEqual(run.returncode, 2)


if __name__ == "__main__":
    unittest.main()
