# ----------------------------------------------------------------------------
# test_function_run.py  short tests of the function bench's runner
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import unittest
from pathlib import Path

from project import ROOT, load

fr = load("function_run")

LOG0 = """Note: No compatibility mode selected!
errors = 2
searches = 1
cycles = 20
tse1                =  1.950000e-07
gm_1_3 = 0.412
"""

RAW = """Title: apacam function bench, the state at rest
Date: Fri Dec 25 07:01:06  2026
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xcore.xrow0.xc0_q)\tvoltage
\t2\tv(n.xcore.xrow0.xc0.xmpu1.nsg13_lv_pmos#gp)\tvoltage
\t3\tv(xcore.xrow0.xc0_qb)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t1.200000000000000e+00
\t1.230000000000000e+00
\t1.100000000000000e+00
\t2.000000000000000e-03
\t-5.000000000000000e-07
"""


TRAN_RAW = """Title: apacam function bench, the state at rest
Date: Fri Dec 25 20:11:06  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(xcore.xrow0.xc0_q)\tvoltage
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t5.000000000000000e-01

 1\t3.000000000000000e-09
\t1.080000000000000e+00
\t4.000000000000000e-03
"""


def part(errors, searches, margin, ratio=None, bounce=0.0):
    fig = {"errors": errors, "searches": searches, "margin_mv": margin, "bounce_offset_ps": bounce}
    if ratio is not None:
        fig["ref_ratio"] = ratio
    return fig


def sense(k, gm, gr):
    """Figures of one search: every word's amplifier holding gm[w] and gr."""
    fig = {}
    for w in range(16):
        fig[f"gm_{k}_{w}"] = gm[w]
        fig[f"gr_{k}_{w}"] = gr
    return fig


class ParseFigures(unittest.TestCase):
    def test_known_log(self):
        fig = fr.parse_figures(LOG0)
        self.assertEqual(fig["errors"], 2.0)
        self.assertEqual(fig["searches"], 1.0)
        self.assertEqual(fig["gm_1_3"], 0.412)
        self.assertAlmostEqual(fig["tse1"], 1.95e-7)

    def test_garbled_value_is_not_a_figure(self):
        fig = fr.parse_figures("errors = many\nsearches = 3\n")
        self.assertNotIn("errors", fig)
        with self.assertRaises(fr.PartError):
            fr.combine([dict(fig, margin_mv=200.0, ref_ratio=0.5, bounce_offset_ps=0.0)])


class RestState(unittest.TestCase):
    def test_rest_on_typical_devices(self):
        head = (".lib /k/cornerMOSlv.lib mos_sf\n.lib /k/cornerMOShv.lib mos_sf\n"
                ".lib /k/cornerRES.lib res_wcs\n.param vdd=1.08\n")
        text = fr.typical_devices(head)
        self.assertIn("cornerMOSlv.lib mos_tt\n", text)
        self.assertIn("cornerMOShv.lib mos_tt\n", text)
        self.assertIn("res_wcs", text)
        self.assertIn(".param vdd=1.08", text)
        with self.assertRaises(fr.PartError):
            fr.typical_devices(".lib /k/cornerRES.lib res_typ\n")

    def test_circuit_nodes_only(self):
        st = fr.parse_rest(RAW)
        self.assertEqual(st, {"vdd": 1.2, "xcore.xrow0.xc0_q": 1.23, "xcore.xrow0.xc0_qb": 0.002})

    def test_last_point_of_a_transient(self):
        text = TRAN_RAW
        self.assertEqual(fr.parse_rest(text), {"vdd": 1.08, "xcore.xrow0.xc0_q": 0.004})
        # the first point alone, read as the file's last, gives the first point's values
        one = text.replace("No. Points: 2", "No. Points: 1").split(" 1\t3.0")[0]
        self.assertEqual(fr.parse_rest(one), {"vdd": 0.0, "xcore.xrow0.xc0_q": 0.5})

    def test_garbled_raw_fails(self):
        for text in ("", RAW.replace("No. Points: 1", "No. Points: 3"), RAW.replace("No. Points: 1", "No. Points: 0"),
                     TRAN_RAW.replace("No. Points: 2", "No. Points: 3"),
                     TRAN_RAW.replace("\t4.000000000000000e-03", "\tgarbled"),
                     RAW.replace("1.100000000000000e+00", "garbled"),
                     RAW.split("Values:")[0] + "Values:\n 0\t1.2\n"):
            with self.assertRaises(fr.PartError, msg=text[:40]):
                fr.parse_rest(text)

    def test_start_lays_the_words_over_the_rest(self):
        rest = {"vdd": 1.2, "xcore.sae": 0.001}
        for w in range(16):
            for b in range(16):
                rest[f"xcore.xrow{w}.xc{b}_q"] = 1.23
                rest[f"xcore.xrow{w}.xc{b}_qb"] = 0.0
        text = fr.start_lines(rest, {(3, 5): 1, (3, 6): 0}, 1.08)
        guess_text, _, ic_text = text.partition(".ic ")
        self.assertTrue(guess_text.startswith(".nodeset "))
        guess = dict(re.findall(r"v\(([^)]+)\)=(\S+)", guess_text))
        ic = dict(re.findall(r"v\(([^)]+)\)=(\S+)", ic_text))
        self.assertEqual(guess, {"vdd": "1.2", "xcore.sae": "0.001"})
        self.assertEqual(len(ic), 512)
        self.assertEqual((ic["xcore.xrow3.xc5_q"], ic["xcore.xrow3.xc5_qb"]), ("1.08", "0"))
        self.assertEqual((ic["xcore.xrow3.xc6_q"], ic["xcore.xrow3.xc6_qb"]), ("0", "1.08"))
        # a cell nothing has written starts at 0, whatever the rest solution held
        self.assertEqual((ic["xcore.xrow0.xc0_q"], ic["xcore.xrow0.xc0_qb"]), ("0", "1.08"))

    def test_rest_guess_holds_every_cell_at_0(self):
        text = fr.rest_guess(1.32)
        self.assertTrue(text.startswith(".ic "))
        guess = dict(re.findall(r"v\(([^)]+)\)=(\S+)", text))
        self.assertEqual(len(guess), 512)
        self.assertEqual((guess["xcore.xrow15.xc15_q"], guess["xcore.xrow15.xc15_qb"]), ("0", "1.32"))
        self.assertEqual((guess["xcore.xrow0.xc0_q"], guess["xcore.xrow0.xc0_qb"]), ("0", "1.32"))

    def test_start_without_a_cell_fails(self):
        with self.assertRaises(fr.PartError):
            fr.start_lines({"vdd": 1.2}, {}, 1.2)


class Keys(unittest.TestCase):
    def pins(self, key, vdd=1.2):
        return {f"key_1_{b}": (vdd if (key >> b) & 1 else 0.0) for b in range(16)}

    def test_right_key(self):
        self.assertEqual(fr.key_errors({1: 0xA5C3}, self.pins(0xA5C3), 1.2), 0)

    def test_wrong_bits_counted(self):
        self.assertEqual(fr.key_errors({1: 0xA5C3}, self.pins(0xA5C2), 1.2), 1)
        self.assertEqual(fr.key_errors({1: 0xA5C3}, self.pins(0x5A3C), 1.2), 16)
        self.assertEqual(fr.key_errors({1: 0x0000}, self.pins(0xA5C3), 1.2), 8)

    def test_missing_pin_fails(self):
        pins = self.pins(0xA5C3)
        del pins["key_1_7"]
        with self.assertRaises(fr.PartError):
            fr.key_errors({1: 0xA5C3}, pins, 1.2)


class Margin(unittest.TestCase):
    def test_held_and_missed_words(self):
        # word 0 must match (its line held at 1.19 V), the rest miss (0.40 V); REF 0.66 V
        fig = sense(1, [1.19] + [0.40] * 15, 0.66)
        self.assertAlmostEqual(fr.margin_mv({1: 0x0001}, fig), 260.0, places=6)

    def test_drooped_held_line_is_negative(self):
        # a held line that drooped below REF points the amplifier the wrong way
        fig = sense(1, [0.30] + [0.40] * 15, 0.635)
        self.assertAlmostEqual(fr.margin_mv({1: 0x0001}, fig), -335.0, places=6)

    def test_sign_follows_the_expected_flag(self):
        fig = sense(1, [0.90] * 16, 0.66)
        self.assertAlmostEqual(fr.margin_mv({1: 0xFFFF}, fig), 240.0, places=6)
        self.assertAlmostEqual(fr.margin_mv({1: 0x0000}, fig), -240.0, places=6)

    def test_worst_over_searches_in_both_orders(self):
        fig = sense(1, [0.40] * 16, 0.66)
        fig.update(sense(2, [0.50] * 16, 0.66))
        self.assertAlmostEqual(fr.margin_mv({1: 0, 2: 0}, fig), 160.0, places=6)
        fig = sense(1, [0.50] * 16, 0.66)
        fig.update(sense(2, [0.40] * 16, 0.66))
        self.assertAlmostEqual(fr.margin_mv({1: 0, 2: 0}, fig), 160.0, places=6)

    def test_missing_word_fails(self):
        fig = sense(1, [0.4] * 16, 0.66)
        del fig["gm_1_9"]
        with self.assertRaises(fr.PartError):
            fr.margin_mv({1: 0}, fig)
        with self.assertRaises(fr.PartError):
            fr.margin_mv({}, fig)


class RefRatio(unittest.TestCase):
    def lines(self, ref_fall, line_fall):
        fig = sense(1, [1.2 - line_fall] * 16, 1.2 - ref_fall)
        fig["ref_se"] = 1.2
        fig.update({f"ml_se_{w}": 1.2 for w in range(16)})
        return fig

    def test_half_as_far(self):
        self.assertAlmostEqual(fr.ref_ratio(self.lines(0.30, 0.60)), 0.5)

    def test_twice_as_far_is_not_half(self):
        self.assertAlmostEqual(fr.ref_ratio(self.lines(0.60, 0.30)), 2.0)

    def test_no_fall_or_missing_line_fails(self):
        with self.assertRaises(fr.PartError):
            fr.ref_ratio(self.lines(0.30, 0.0))
        fig = self.lines(0.30, 0.60)
        del fig["ml_se_4"]
        with self.assertRaises(fr.PartError):
            fr.ref_ratio(fig)


class Bounce(unittest.TestCase):
    def test_worst_offset_either_side(self):
        fig = {"tsae_1": 25.00e-9, "tbounce_1": 25.02e-9, "tsae_2": 35.0e-9, "tbounce_2": 34.95e-9}
        self.assertAlmostEqual(fr.bounce_offset_ps(2, fig), 50.0, places=3)
        fig = {"tsae_1": 25.00e-9, "tbounce_1": 24.95e-9, "tsae_2": 35.0e-9, "tbounce_2": 35.02e-9}
        self.assertAlmostEqual(fr.bounce_offset_ps(2, fig), 50.0, places=3)

    def test_missing_edge_fails(self):
        with self.assertRaises(fr.PartError):
            fr.bounce_offset_ps(2, {"tsae_1": 1e-9, "tbounce_1": 1e-9, "tsae_2": 2e-9})


class Combine(unittest.TestCase):
    def test_sums_counts(self):
        tot = fr.combine([part(1, 1, 250, 0.5), part(0, 8, 240), part(3, 8, 260)])
        self.assertEqual(tot["errors"], 4)
        self.assertEqual(tot["searches"], 17)

    def test_worst_margin_and_bounce_in_both_orders(self):
        a, b = part(0, 1, 250.0, 0.5, bounce=3.0), part(0, 8, 230.0, 0.9, bounce=9.0)
        self.assertEqual(fr.combine([a, b])["margin_mv"], 230.0)
        self.assertEqual(fr.combine([b, a], ref_part=1)["margin_mv"], 230.0)
        self.assertEqual(fr.combine([a, b])["bounce_offset_ps"], 9.0)
        self.assertEqual(fr.combine([b, a], ref_part=1)["bounce_offset_ps"], 9.0)

    def test_ratio_from_the_reference_part_only(self):
        tot = fr.combine([part(0, 1, 250, 0.48), part(0, 8, 240, 0.91)])
        self.assertEqual(tot["ref_ratio"], 0.48)

    def test_missing_figure_fails(self):
        with self.assertRaises(fr.PartError):
            fr.combine([part(0, 1, 250, 0.5), {"errors": 0, "margin_mv": 240, "bounce_offset_ps": 0}])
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

    def test_preset_start_value_fails(self):
        # the deck presets each start value to -100 V: a node it could not read
        with self.assertRaises(fr.PartError):
            fr.wrong_cells({(0, 0): 0}, {"qs_0_0": -100.0}, 1.2, "qs")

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
        for w, b, v in re.findall(r"xrow(\d+)\.xc(\d+)_q\)=(\S+)", ic.read_text()):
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
