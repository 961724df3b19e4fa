import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import transitions  # noqa: E402

PER_LSB = 8
# a ramp in LSB from -2 to 258 LSB, half a step off the grid k/8, so no level sits on a transition
LEVELS = [(index + 0.5) / PER_LSB for index in range(-2 * PER_LSB, 258 * PER_LSB)]


def ideal_edges():
    """T(c) = c - 0.25 LSB, the converter's ideal transfer (architecture.md)."""
    return {code: code - 0.25 for code in range(1, 256)}


def quantise(edges, levels=LEVELS):
    """Codes of a monotonic transfer with transitions `edges` (c: T(c), c = 1..255)."""
    return [sum(level >= edge for edge in edges.values()) for level in levels]


def moved(**shifts):
    """The ideal transfer with T(c) moved by shifts['t{c}'] LSB."""
    edges = ideal_edges()
    for name, shift in shifts.items():
        edges[int(name[1:])] += shift
    return edges


class Linearity(unittest.TestCase):
    def figures(self, edges, levels=LEVELS):
        return transitions.linearity(levels, quantise(edges, levels))

    def test_ideal_transfer(self):
        figures = self.figures(ideal_edges())
        self.assertEqual(len(figures["transitions"]), 255)
        for code, level in figures["transitions"].items():
            self.assertAlmostEqual(level, code - 0.25, places=12)
        self.assertAlmostEqual(figures["lsb"], 1.0, places=12)
        self.assertEqual(sorted(figures["dnl"]), list(range(1, 255)))
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.0, places=12)
        self.assertAlmostEqual(figures["inl_max_lsb"], 0.0, places=12)
        self.assertEqual((figures["missing_codes"], figures["reversed"]), (0, 0))

    def test_one_wide_code(self):
        # T(101) half an LSB late: code 100 is 1.5 LSB wide, 101 is 0.5; the ends and LSB_avg stay
        figures = self.figures(moved(t101=0.5))
        self.assertAlmostEqual(figures["dnl"][100], +0.5)
        self.assertAlmostEqual(figures["dnl"][101], -0.5)
        self.assertAlmostEqual(figures["dnl"][99], 0.0)
        self.assertAlmostEqual(figures["dnl"][102], 0.0)
        self.assertAlmostEqual(figures["inl"][101], +0.5)
        self.assertAlmostEqual(figures["inl"][100], 0.0)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.5)
        self.assertEqual(figures["missing_codes"], 0)

    def test_wide_code_swallowing_its_neighbour(self):
        # T(101) a whole LSB late, on T(102): code 100 is 2 LSB wide (+1), code 101 is gone (-1)
        figures = self.figures(moved(t101=1.0))
        self.assertAlmostEqual(figures["dnl"][100], +1.0)
        self.assertAlmostEqual(figures["dnl"][101], -1.0)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 1.0)
        self.assertEqual(figures["missing_codes"], 1)

    def test_missing_code(self):
        # T(120) on T(121): code 119 is 2 LSB wide and 120 never appears
        figures = self.figures(moved(t120=1.0))
        self.assertEqual(figures["missing_codes"], 1)
        self.assertEqual(transitions.missing(quantise(moved(t120=1.0)), 1, 254), [120])
        self.assertAlmostEqual(figures["dnl"][120], -1.0)
        self.assertAlmostEqual(figures["dnl"][119], +1.0)

    def test_worst_in_either_order(self):
        for early, late in ((0.375, -0.625), (-0.625, 0.375)):
            with self.subTest(early=early, late=late):
                figures = self.figures(moved(t40=early, t200=late))
                self.assertAlmostEqual(figures["dnl_max_lsb"], 0.625)
                self.assertAlmostEqual(figures["inl_max_lsb"], 0.625)
                self.assertAlmostEqual(figures["inl"][40], early)
                self.assertAlmostEqual(figures["inl"][200], late)

    def test_gain_and_offset_are_removed_by_the_endpoint_fit(self):
        # every transition at 1.25 (c - 0.25) + 3.0625 LSB, on the grid k/8 midway between two levels:
        # LSB_avg 1.25, no DNL or INL
        edges = {code: 1.25 * (code - 0.25) + 3.0625 for code in range(1, 256)}
        levels = [(index + 0.5) / PER_LSB for index in range(0, 330 * PER_LSB)]
        figures = self.figures(edges, levels)
        self.assertAlmostEqual(figures["lsb"], 1.25)
        self.assertAlmostEqual(figures["transitions"][1], 4.0)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.0, places=12)
        self.assertAlmostEqual(figures["inl_max_lsb"], 0.0, places=12)

    def test_transitions_read_to_half_a_step(self):
        # T(100) = 99.8 LSB lies between the levels 99.6875 and 99.8125: read midway, at 99.75
        edges = {code: code - 0.2 for code in range(1, 256)}
        found = self.figures(edges)["transitions"]
        self.assertAlmostEqual(found[100], 99.75)
        self.assertLessEqual(abs(found[100] - 99.8), 0.5 / PER_LSB)

    def test_non_monotonic_transfer_is_reported(self):
        codes = quantise(ideal_edges())
        fall = codes.index(61)          # the first level reading 61 reads 60 instead, the next 61 again
        codes[fall + 1] = 60
        figures = transitions.linearity(LEVELS, codes)
        self.assertEqual(figures["reversed"], 1)
        self.assertAlmostEqual(figures["transitions"][61], 60.75)


class BadInput(unittest.TestCase):
    def test_levels_that_do_not_rise_fail(self):
        for levels in ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 1.0, 3.0]):
            with self.subTest(levels=levels):
                with self.assertRaisesRegex(transitions.TransitionError, "the levels must rise"):
                    transitions.transitions(levels, [0, 1, 2, 3], 1, 3)

    def test_garbled_or_short_input_fails(self):
        for levels, codes, message in (([0.0, 1.0, 2.0], [0, 1], "3 levels for 2 codes"),
                                       ([0.0], [0], "1 levels: a transition needs two"),
                                       ([], [], "0 levels"),
                                       ([0.0, 1.0], [0, "1"], "code 1 \\('1'\\) is not a code"),
                                       ([0.0, 1.0], [0, 1.5], "code 1 \\(1.5\\) is not a code"),
                                       ([0.0, 1.0], [0, 256], "code 1 \\(256\\) is not a code"),
                                       ([0.0, 1.0], [-1, 1], "code 0 \\(-1\\) is not a code"),
                                       ([0.0, math.nan], [0, 1], "level 1 \\(nan\\) is not a finite number"),
                                       (["0", 1.0], [0, 1], "level 0 \\('0'\\) is not a finite number")):
            with self.subTest(levels=levels, codes=codes):
                with self.assertRaisesRegex(transitions.TransitionError, message):
                    transitions.transitions(levels, codes, 1, 1)

    def test_code_never_reached_fails(self):
        with self.assertRaisesRegex(transitions.TransitionError, "never reach 3: they end at 2, highest 2"):
            transitions.transitions([0.0, 1.0, 2.0], [1, 2, 2], 2, 3)

    def test_code_reached_at_the_first_level_fails(self):
        with self.assertRaisesRegex(transitions.TransitionError, "first level already reads code 2"):
            transitions.transitions([0.0, 1.0, 2.0], [2, 2, 3], 2, 3)

    def test_ramp_that_misses_an_end_fails(self):
        codes = quantise(ideal_edges())
        with self.assertRaisesRegex(transitions.TransitionError, "never reach 254: they end at 253"):
            transitions.linearity(LEVELS[:-40], codes[:-40])

    def test_one_transition_has_no_fit(self):
        with self.assertRaisesRegex(transitions.TransitionError, "endpoint fit needs two"):
            transitions.endpoint_fit({5: 4.75})


if __name__ == "__main__":
    unittest.main()
