# ------------------------------------------------------------------------------
# test_start_state.py  start checks and the write bench's sequence
# ------------------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from project import ROOT, load


gen_ic = load("gen_ic")
gen_write = load("gen_write")


def ngspice_available():
    return subprocess.run(["which", "ngspice"], capture_output=True).returncode == 0


def run_deck(check, sources):
    """Run ngspice on a deck of the given source lines that includes a check file's text."""
    with tempfile.TemporaryDirectory() as tmp:
        folder = Path(tmp)
        (folder / "check.inc").write_text(check + "\n")
        deck = "\n".join(["start check test", *sources, ".control", "set num_threads=1", "tran 1n 2n",
                          ".include check.inc", "echo reached the end", ".endc", ".end"])
        (folder / "deck.sp").write_text(deck + "\n")
        return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)


def run_check(levels, node_values, vdd=1.2):
    """Run a check file in ngspice on a resistor deck whose nodes sit at node_values."""
    sources = [f"V0 vdd 0 {vdd}"]
    for i, (node, value) in enumerate(node_values.items()):
        sources += [f"V{i + 1} n{i} 0 {value}", f"R{i + 1} n{i} 0 1k"]
    text = gen_ic.check_text(levels)
    for i, node in enumerate(node_values):
        text = text.replace(f"v({node})", f"v(n{i})")
    return run_deck(text, sources)


class StartCheckText(unittest.TestCase):
    def test_high_and_low_nodes(self):
        text = gen_ic.check_text([("a.q", 1), ("a.qb", 0)])
        self.assertIn("let start_v = -1\nlet start_v = v(a.q)[0]\nif start_v < start_high", text)
        self.assertIn("let start_v = 99\nlet start_v = v(a.qb)[0]\nif start_v > start_low", text)
        self.assertIn("quit 1", text)

    def test_core_levels_pair_q_and_qb(self):
        levels = dict(gen_ic.core_levels([0x0002] + [0] * 15))
        self.assertEqual(levels["xcore.xrow0.xc1_q"], 1)
        self.assertEqual(levels["xcore.xrow0.xc1_qb"], 0)
        self.assertEqual(levels["xcore.xrow0.xc0_q"], 0)
        self.assertEqual(len(levels), 512)

    def test_match_latches_preset(self):
        levels = dict(gen_ic.flag_levels(1))
        self.assertEqual(len(levels), 17)
        self.assertEqual(levels["xcore.xrow15.xsa_mb"], 0)
        self.assertEqual(levels["xcore.xrf.xsa_mb"], 0)
        self.assertEqual(dict(gen_ic.flag_levels(0))["xcore.xrow0.xsa_mb"], 1)
        with tempfile.TemporaryDirectory() as tmp:
            for pattern, name in (("one-bit", "onebit"), ("all-equal", "allequal")):
                subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_ic.py"), "A5C3", pattern,
                                str(Path(tmp) / f"ic_{name}.inc")], check=True)
            access = (Path(tmp) / "check_onebit.inc").read_text()
            standby = (Path(tmp) / "check_allequal.inc").read_text()
        self.assertIn("let start_v = v(xcore.xrf.xsa_mb)[0]\nif start_v > start_low", access)
        self.assertIn("start check: 529 stored nodes", access)
        self.assertIn("let start_v = v(xcore.xrow7.xsa_mb)[0]\nif start_v < start_high", standby)

    def test_check_file_beside_the_ic_file(self):
        self.assertEqual(gen_ic.check_path("benches/ic_onebit_a5c3.inc").name, "check_onebit_a5c3.inc")
        with self.assertRaises(SystemExit):
            gen_ic.check_path("benches/start.inc")

    def test_base_key_parameters(self):
        text = gen_ic.key_params(0xA5C3)
        self.assertIn("base0=1 base1=1 base2=0", text)
        self.assertIn("base14=0 base15=1", text)

    def test_key_out_of_range_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            run = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_ic.py"), "1A5C3", "one-bit",
                                  str(Path(tmp) / "ic_x.inc")], capture_output=True)
            self.assertNotEqual(run.returncode, 0)


@unittest.skipUnless(ngspice_available(), "ngspice is not installed")
class StartCheckInNgspice(unittest.TestCase):
    levels = [("a.q", 1), ("a.qb", 0)]

    def test_right_state_passes(self):
        run = run_check(self.levels, {"a.q": 1.15, "a.qb": 0.02})
        self.assertEqual(run.returncode, 0, run.stdout)
        self.assertIn("reached the end", run.stdout)
        self.assertNotIn("error:", run.stdout)

    def test_swapped_state_stops(self):
        run = run_check(self.levels, {"a.q": 0.02, "a.qb": 1.15})
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("error: start state: a.q is", run.stdout)
        self.assertIn("error: start state: a.qb is", run.stdout)
        self.assertNotIn("reached the end", run.stdout)

    def test_half_level_stops(self):
        # 0.6 V of 1.2 is neither within 10 % of the rail nor of ground
        run = run_check(self.levels, {"a.q": 1.15, "a.qb": 0.6})
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("error: start state: a.qb is", run.stdout)
        self.assertNotIn("a.q is", run.stdout)

    def test_missing_node_stops(self):
        run = run_deck(gen_ic.check_text([("nowhere", 1)]), ["V0 vdd 0 1.2", "R0 vdd 0 1k"])
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("error: start state: nowhere is -1 V", run.stdout)
        self.assertNotIn("reached the end", run.stdout)

    def test_missing_supply_stops(self):
        run = run_deck(gen_ic.check_text([("a", 0)]), ["V0 a 0 0", "R0 a 0 1k"])
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("error: start state: a is", run.stdout)


class WriteSequence(unittest.TestCase):
    def test_every_pin_changes(self):
        addresses = gen_write.addresses()
        for b in range(4):
            bits = [(a >> b) & 1 for a in addresses]
            self.assertTrue(any(x != y for x, y in zip(bits, bits[1:])), f"WA{b} never changes")
        data = gen_write.data()
        for c in range(2):
            bits = [d[c] for d in data]
            self.assertTrue(all(x != y for x, y in zip(bits, bits[1:])), f"WD{c} does not change at every write")

    def test_every_word_written_twice_with_complements(self):
        addresses, data = gen_write.addresses(), gen_write.data()
        self.assertEqual(len(addresses), 32)
        for word in range(16):
            writes = [data[n] for n, a in enumerate(addresses) if a == word]
            self.assertEqual(len(writes), 2)
            self.assertEqual([1 - b for b in writes[0]], writes[1])

    def test_every_cell_flips_both_ways_over_the_columns(self):
        states = [gen_write.start_state()] + gen_write.memory_after_each_write()
        rises, falls = set(), set()
        for before, after in zip(states, states[1:]):
            for r in range(16):
                for c in range(2):
                    if before[r][c] < after[r][c]:
                        rises.add((r, c))
                    elif before[r][c] > after[r][c]:
                        falls.add((r, c))
        self.assertEqual(len(rises), 32)
        self.assertEqual(len(falls), 16)

    def test_pwl_edges_sit_in_their_cycle(self):
        lines = gen_write.pwl([0, 1, 1, 0])
        text = " ".join(lines)
        self.assertIn("0n 0  10.15n 0  10.25n {vdd}  30.15n {vdd}  30.25n 0", text)

    def test_start_state_is_loaded_and_checked(self):
        stim = (ROOT / "benches" / "write_stim.inc").read_text()
        check = (ROOT / "benches" / "write_check.inc").read_text()
        self.assertIn("v(xc5_1.q)=0 v(xc5_1.qb)={vdd}", stim)
        self.assertIn("let start_v = v(xc5_1.q)[0]\nif start_v > start_low", check)
        self.assertIn("start check: 64 stored nodes", check)

    def test_committed_outputs_are_up_to_date(self):
        with tempfile.TemporaryDirectory() as tmp:
            subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_write.py"), tmp], check=True)
            for name in ("write_stim.inc", "write_seq.inc", "write_check.inc"):
                self.assertEqual((Path(tmp) / name).read_text(), (ROOT / "benches" / name).read_text(), name)

    def test_missing_folder_fails(self):
        run = subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_write.py"), "/nonexistent/folder"],
                             capture_output=True)
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
