"""Short tests of the function bench's part runner (scripts/function_run.py): how it reads a
part's log and how it joins the parts' figures into the whole pattern's."""
import importlib.util
import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("function_run", ROOT / "scripts" / "function_run.py")
fr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fr)

LOG0 = """Note: No compatibility mode selected!
errors = 2
searches = 1
cycles = 20
tse1                =  1.950000e-07
margin_mv = 251.5
sense_edges = 1
ref_ratio = 0.62
"""


def part(errors, searches, margin, ratio=None):
    fig = {"errors": errors, "searches": searches, "margin_mv": margin}
    if ratio is not None:
        fig["ref_ratio"] = ratio
    return fig


class ParseFigures(unittest.TestCase):
    def test_known_log(self):
        fig = fr.parse_figures(LOG0)
        self.assertEqual(fig["errors"], 2.0)
        self.assertEqual(fig["searches"], 1.0)
        self.assertEqual(fig["margin_mv"], 251.5)
        self.assertEqual(fig["ref_ratio"], 0.62)
        self.assertAlmostEqual(fig["tse1"], 1.95e-7)

    def test_garbled_value_is_not_a_figure(self):
        fig = fr.parse_figures("errors = many\nsearches = 3\n")
        self.assertNotIn("errors", fig)
        with self.assertRaises(fr.PartError):
            fr.combine([dict(fig, margin_mv=200.0, ref_ratio=0.5)])


class Combine(unittest.TestCase):
    def test_sums_counts(self):
        tot = fr.combine([part(1, 1, 250, 0.5), part(0, 8, 240), part(3, 8, 260)])
        self.assertEqual(tot["errors"], 4)
        self.assertEqual(tot["searches"], 17)

    def test_worst_margin_in_both_orders(self):
        a, b = part(0, 1, 250.0, 0.5), part(0, 8, 230.0, 0.9)
        self.assertEqual(fr.combine([a, b])["margin_mv"], 230.0)
        self.assertEqual(fr.combine([b, a], ref_part=1)["margin_mv"], 230.0)

    def test_ratio_from_the_reference_part_only(self):
        tot = fr.combine([part(0, 1, 250, 0.48), part(0, 8, 240, 0.91)])
        self.assertEqual(tot["ref_ratio"], 0.48)

    def test_missing_figure_fails(self):
        with self.assertRaises(fr.PartError):
            fr.combine([part(0, 1, 250, 0.5), {"errors": 0, "margin_mv": 240}])
        with self.assertRaises(fr.PartError):
            fr.combine([part(0, 1, 250)])          # no ref_ratio in the reference part
        with self.assertRaises(fr.PartError):
            fr.combine([])


class Command(unittest.TestCase):
    def test_outside_signoff_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        res = subprocess.run([sys.executable, str(ROOT / "scripts" / "function_run.py")],
                             cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertNotEqual(res.returncode, 0)


if __name__ == "__main__":
    unittest.main()
