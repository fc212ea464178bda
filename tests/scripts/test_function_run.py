"""Short tests of the function bench's part runner (scripts/function_run.py): how it reads a
part's log and how it joins the parts' figures into the whole pattern's."""
import importlib.util
import os
import re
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


class EndState(unittest.TestCase):
    """The check of the array's state at a part's end (stored_errors)."""

    def write(self, text):
        import tempfile
        fd, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(fd, "w") as f:
            f.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_known_state(self):
        st = fr.read_end_state(self.write("0 0 0\n0 1 1\n15 15 1\n"))
        self.assertEqual(st, {(0, 0): 0, (0, 1): 1, (15, 15): 1})

    def test_counts_wrong_cells(self):
        exp = {(0, 0): 0, (0, 1): 1, (3, 7): 1}
        good = {"q_0_0": 0.01, "q_0_1": 1.19, "q_3_7": 1.2}
        self.assertEqual(fr.stored_errors(exp, good, 1.2), 0)
        # a 1 that stayed 0 and a 0 that went to 1 are both wrong
        bad = {"q_0_0": 1.1, "q_0_1": 0.02, "q_3_7": 1.2}
        self.assertEqual(fr.stored_errors(exp, bad, 1.2), 2)

    def test_threshold_is_half_the_supply(self):
        exp = {(0, 0): 1}
        self.assertEqual(fr.stored_errors(exp, {"q_0_0": 0.70}, 1.32), 0)
        self.assertEqual(fr.stored_errors(exp, {"q_0_0": 0.62}, 1.32), 1)   # below 0.66
        self.assertEqual(fr.stored_errors(exp, {"q_0_0": 0.56}, 1.08), 0)   # above 0.54

    def test_missing_cell_fails(self):
        with self.assertRaises(fr.PartError):
            fr.stored_errors({(0, 0): 0, (2, 5): 1}, {"q_0_0": 0.0}, 1.2)

    def test_garbled_or_empty_file_fails(self):
        for text in ("0 0\n", "0 0 2\n", "16 0 1\n", "a b c\n", ""):
            with self.assertRaises(fr.PartError, msg=repr(text)):
                fr.read_end_state(self.write(text))
        with self.assertRaises(OSError):
            fr.read_end_state("/nonexistent/end_state.txt")


class PartsJoin(unittest.TestCase):
    """The chip side's images (make rtl): the state that part P must leave is the state that
    part P+1 starts from, so the parts together carry the whole pattern's array."""

    def state(self, part, tmp):
        vvp = ROOT / "build" / f"function_tb_p{part}.vvp"
        self.assertTrue(vvp.is_file(), f"{vvp} is missing: run make rtl first")
        ic, end = Path(tmp) / f"ic{part}.inc", Path(tmp) / f"end{part}.txt"
        res = subprocess.run(["vvp", "-n", str(vvp), f"+icfile={ic}", f"+endfile={end}"],
                             capture_output=True, text=True)
        self.assertEqual(res.returncode, 0, res.stdout + res.stderr)
        start = {}
        for w, b, v in re.findall(r"xrow(\d+)\.xc(\d+)\.q\)=(\S+)", ic.read_text()):
            start[(int(w), int(b))] = 0 if v == "0" else 1
        return start, fr.read_end_state(str(end))

    def test_each_part_ends_where_the_next_starts(self):
        import tempfile
        with tempfile.TemporaryDirectory() as tmp:
            states = [self.state(p, tmp) for p in range(fr.NPARTS)]
        self.assertEqual(states[0][0], {})                  # part 0 starts with nothing written
        for p in range(fr.NPARTS - 1):
            self.assertEqual(len(states[p][1]), 256)
            self.assertEqual(states[p][1], states[p + 1][0], f"part {p} to part {p + 1}")


class Command(unittest.TestCase):
    def test_outside_signoff_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        res = subprocess.run([sys.executable, str(ROOT / "scripts" / "function_run.py")],
                             cwd=ROOT, env=env, capture_output=True, text=True)
        self.assertNotEqual(res.returncode, 0)


if __name__ == "__main__":
    unittest.main()
