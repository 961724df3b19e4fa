import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import residue  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD, VCM, VREFP, VREFN = 1.2, 0.6, 0.85, 0.35
PHASE = 125e-9


def decision(vin):
    return 1 if vin > VCM + 0.0625 else -1 if vin < VCM - 0.0625 else 0


def cycles_table(inputs, gain=2.0, offset=0.0, swap=False, points=10):
    """Four-phase cycles as in the bench: A samples VIN in the first, amplifies in the second.

    SELIN is high from the middle of the fourth phase to the middle of the second; swap records
    the opposite decision from the one that the output used.
    """
    rows, time = [], 0.0
    vr = (VREFP - VREFN) / 2
    schedule = [(3, -1)] + [(phase, index) for index in range(len(inputs)) for phase in range(4)]
    for phase, index in schedule:
        vin = inputs[max(index, 0)]
        d = decision(vin)
        recorded = -d if swap else d
        vo = VCM + gain * (vin - VCM) - d * vr + offset
        for point in range(points):
            ph = VDD if phase % 2 == 0 else 0.0
            selin = VDD if phase == 0 or phase == 1 and point < points // 2 or phase == 3 and point >= points // 2 else 0.0
            amplified = phase == 1 and point > 0 or phase == 2 and point == 0
            rows.append([time, VDD, ph, selin, vin if phase < 2 else 0.4, vo if amplified else VCM + 0.19,
                         VDD * (recorded > 0) if phase == 1 else 0.0, VDD * (recorded < 0) if phase == 1 else 0.0,
                         VCM, VREFP, VREFN])
            time += PHASE / points
    return {name: [row[index] for row in rows] for index, name in enumerate(residue.COLUMNS)}


LEVELS = [0.36 + 0.48 * step / 39 for step in range(40)]


class Residue(unittest.TestCase):
    def figures(self, **change):
        return residue.judge(residue.levels(cycles_table(LEVELS, **change)))[0]

    def test_ideal_half_has_no_error(self):
        figures = self.figures()
        self.assertEqual(figures["levels"], 40)
        self.assertAlmostEqual(figures["err_pct_fs"], 0.0, places=6)
        self.assertAlmostEqual(figures["gain"], 2.0, places=6)

    def test_constant_offset_is_removed_and_reported(self):
        figures = self.figures(offset=0.004)
        self.assertAlmostEqual(figures["err_pct_fs"], 0.0, places=6)
        self.assertAlmostEqual(figures["offset_mv"], 4.0, places=4)

    def test_gain_error_gives_known_error(self):
        # 0.5% gain error over inputs of -0.24..+0.24 V: (0.01 * 0.48) / 2 over 0.5 V = 0.48%
        self.assertAlmostEqual(self.figures(gain=2.01)["err_pct_fs"], 0.48, places=3)
        self.assertAlmostEqual(self.figures(gain=1.99)["err_pct_fs"], 0.48, places=3)
        self.assertAlmostEqual(self.figures(gain=2.01)["gain"], 2.01, places=6)

    def test_swapped_decision_sign_is_a_large_error(self):
        self.assertGreater(self.figures(swap=True)["err_pct_fs"], 20)

    def test_too_few_levels_fail(self):
        with self.assertRaises(residue.TableError):
            residue.judge(residue.levels(cycles_table(LEVELS[:7])))

    def test_missing_file_fails(self):
        self.assertEqual(residue.main(["residue", os.path.join(CASES, "no_such_file.txt")]), 1)

    def test_garbled_table_fails(self):
        self.assertEqual(residue.main(["residue", os.path.join(CASES, "residue_garbled.txt")]), 1)

    def test_wrong_header_fails(self):
        self.assertEqual(residue.main(["residue", os.path.join(CASES, "staircase_wrong_header.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
