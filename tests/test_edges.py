import os
import re
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.dirname(__file__))
import edges  # noqa: E402
import stimulus  # noqa: E402
from test_staircase import table, write  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "tools", "edges.py")

# codes of the ideal transfer (code c from c - 0.25 to c + 0.75 LSB) at 94.5 .. 97.5 and 158.5 .. 161.5 LSB
IDEAL = [94, 94, 95, 96, 96, 97, 97, 158, 158, 159, 160, 160, 161, 161]
# code 96 wide (its upper transition one step late), code 160 narrow (its upper transition one step early)
WIDE_96 = [94, 94, 95, 96, 96, 96, 97]
NARROW_160 = [158, 158, 159, 160, 161, 161, 161]


def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True, timeout=60)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


class Levels(unittest.TestCase):
    def test_levels_cross_both_transitions_of_each_code(self):
        self.assertEqual(stimulus.edge_levels(), [94.5, 95.0, 95.5, 96.0, 96.5, 97.0, 97.5,
                                                  158.5, 159.0, 159.5, 160.0, 160.5, 161.0, 161.5])

    def test_stimulus_card_holds_the_levels_in_order(self):
        card = stimulus.edges()
        self.assertIn(".param nconv=14\n", card)
        levels = [float(level) for level in re.findall(r"\{vrefn\+(\S+)\*lsb\}", card)]
        # the first level, then each level before and after its edge
        self.assertEqual(levels[0], 94.5)
        self.assertEqual(levels[2::2], stimulus.edge_levels()[1:])
        # the edge of level k at tfirst + 8 (k - 1) tc + 1.5 tc, in SAMPLE's clock of conversion k - 1
        self.assertIn("+ {tfirst+96*tc+1.5*tc+2n} {vrefn+161.5*lsb}", card)


class Figures(unittest.TestCase):
    def test_ideal_transfer(self):
        found, lines = edges.judge(IDEAL)
        self.assertEqual(found, {"t96_lsb": 95.75, "t97_lsb": 96.75, "dnl_96_lsb": 0.0, "reversed": 0,
                                 "t160_lsb": 159.75, "t161_lsb": 160.75, "dnl_160_lsb": 0.0})
        self.assertEqual(len(lines), 14)
        self.assertEqual(lines[3], "conversion  3  vin  96.00 LSB  code  96")

    def test_wide_and_narrow_codes_in_either_window(self):
        found = edges.judge(WIDE_96 + NARROW_160)[0]
        self.assertEqual((found["t96_lsb"], found["t97_lsb"], found["dnl_96_lsb"]), (95.75, 97.25, 0.5))
        self.assertEqual((found["t160_lsb"], found["t161_lsb"], found["dnl_160_lsb"]), (159.75, 160.25, -0.5))
        narrow_96 = [code - 64 for code in NARROW_160]
        wide_160 = [code + 64 for code in WIDE_96]
        found = edges.judge(narrow_96 + wide_160)[0]
        self.assertEqual((found["dnl_96_lsb"], found["dnl_160_lsb"]), (-0.5, 0.5))

    def test_offset_moves_both_transitions(self):
        # the whole transfer half an LSB low: every code one level early
        codes = [94, 95, 96, 96, 97, 97, 98, 158, 159, 160, 160, 161, 161, 162]
        found = edges.judge(codes)[0]
        self.assertEqual((found["t96_lsb"], found["t97_lsb"], found["dnl_96_lsb"]), (95.25, 96.25, 0.0))
        self.assertEqual((found["t160_lsb"], found["dnl_160_lsb"]), (159.25, 0.0))

    def test_missing_code(self):
        codes = [94, 94, 95, 97, 97, 97, 97] + IDEAL[7:]
        found = edges.judge(codes)[0]
        self.assertEqual((found["t96_lsb"], found["t97_lsb"], found["dnl_96_lsb"]), (95.75, 95.75, -1.0))

    def test_swapped_conversions_are_reversed(self):
        # the codes of 95.5 and 96 LSB read in the other order: 96 is reached one level early
        codes = [94, 94, 96, 95, 96, 97, 97] + IDEAL[7:]
        found = edges.judge(codes)[0]
        self.assertEqual(found["reversed"], 1)
        self.assertEqual(found["t96_lsb"], 95.25)

    def test_levels_in_the_wrong_order_fail(self):
        levels = stimulus.edge_levels()
        levels[2], levels[3] = levels[3], levels[2]
        with self.assertRaisesRegex(edges.transitions.TransitionError, "around code 96: .*the levels must rise"):
            edges.judge(IDEAL, levels)

    def test_code_that_never_changes_fails(self):
        for codes, message in (([95] * 7 + IDEAL[7:], "around code 96: the codes never reach 96"),
                               (IDEAL[:7] + [161] * 7, "around code 160: the first level already reads code 161")):
            with self.subTest(message=message):
                with self.assertRaisesRegex(edges.transitions.TransitionError, message):
                    edges.judge(codes)

    def test_wrong_count_of_conversions_fails(self):
        for codes in (IDEAL[:13], IDEAL + [161]):
            with self.subTest(count=len(codes)):
                with self.assertRaisesRegex(edges.transitions.TransitionError, f"{len(codes)} conversions were read for 14"):
                    edges.judge(codes)


class Script(unittest.TestCase):
    def test_table_of_the_bench(self):
        with tempfile.TemporaryDirectory() as work:
            path = os.path.join(work, "codes.txt")
            write(path, table(WIDE_96 + NARROW_160))
            result = run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout), {"t96_lsb": 95.75, "t97_lsb": 97.25, "dnl_96_lsb": 0.5,
                                                  "t160_lsb": 159.75, "t161_lsb": 160.25, "dnl_160_lsb": -0.5,
                                                  "reversed": 0})

    def test_bad_tables_fail(self):
        for name, message in (("no_such_file", "cannot read"),
                              ("edges_garbled", "line 5: not a number"),
                              ("edges_short", "13 conversions were read for 14 levels"),
                              ("edges_stuck", "around code 96: the codes never reach 96"),
                              ("staircase_no_valid", "0 conversions were read for 14 levels"),
                              ("staircase_wrong_header", "is not time vdd valid")):
            with self.subTest(case=name):
                result = run_script(os.path.join(CASES, f"{name}.txt"))
                self.assertEqual(result.returncode, 1)
                self.assertRegex(result.stderr, f"^edges: .*{message}")
                self.assertEqual(figures(result.stdout), {})


if __name__ == "__main__":
    unittest.main()
