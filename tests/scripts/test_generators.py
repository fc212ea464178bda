# ----------------------------------------------------------------------------
# test_generators.py  short tests of the netlist and start-state generators
# ----------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from project import ROOT, load


gen_core = load("gen_core")
gen_ic = load("gen_ic")


class CoreNetlist(unittest.TestCase):
    def test_committed_core_is_up_to_date(self):
        self.assertEqual((ROOT / "spice" / "apacam_core.sp").read_text(), gen_core.core())

    def test_sixteen_rows_and_no_multiplier(self):
        text = gen_core.core()
        rows = [line for line in text.splitlines() if line.startswith("XROW")]
        self.assertEqual(len(rows), 16)
        self.assertNotIn(" m=", text)
        self.assertEqual(sum(line.startswith("XSL") and not line.startswith("XSLD") for line in text.splitlines()), 17)

    def test_row_order_of_ports(self):
        # row 3 drives MATCH3, and every row shares REF and the timing lines in that order
        text = gen_core.core()
        self.assertIn("+ REF SAEN SAE PRE PREB MATCH3 VDDA VDDS VSS word_row", text)


class InitialState(unittest.TestCase):
    def test_one_off_pattern(self):
        words = gen_ic.words(0xA5C3, "one-off")
        self.assertEqual(words[:15], [0xA5C3] * 15)
        self.assertEqual(words[15], 0x25C3)

    def test_one_bit_pattern(self):
        words = gen_ic.words(0xA5C3, "one-bit")
        self.assertEqual(words[0], 0xA5C2)
        self.assertEqual(words[15], 0x25C3)
        self.assertEqual(len(set(words)), 16)

    def test_ic_levels_follow_the_bits(self):
        text = gen_ic.ic_lines([0x0001] + [0] * 15)
        self.assertIn("v(xcore.xrow0.xc0_q)={vdd} v(xcore.xrow0.xc0_qb)=0", text)
        self.assertIn("v(xcore.xrow0.xc1_q)=0 v(xcore.xrow0.xc1_qb)={vdd}", text)
        self.assertIn("v(xcore.xrow15.xc15_q)=0", text)

    def test_committed_files_are_up_to_date(self):
        for pattern, name in (("one-bit", "ic_onebit_a5c3.inc"), ("all-equal", "ic_allequal_a5c3.inc"),
                              ("one-off", "ic_oneoff_a5c3.inc")):
            with tempfile.TemporaryDirectory() as tmp:
                out = Path(tmp) / name
                subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_ic.py"), "A5C3", pattern, str(out)], check=True)
                self.assertEqual(out.read_text(), (ROOT / "benches" / name).read_text())

    def test_unknown_pattern_fails(self):
        with self.assertRaises(SystemExit):
            gen_ic.words(0xA5C3, "checkerboard")

    def test_garbled_key_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            run = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_ic.py"), "XYZ", "one-bit", str(Path(tmp) / "x.inc")],
                                 capture_output=True)
            self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
