import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import boost  # noqa: E402
from staircase import TableError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD, PHASE, POINTS = 1.2, 125e-9, 250


def table(overdrive, dip=None, phases=4):
    """Alternating ck1/ck2 phases; each gate sits `overdrive` over its input while its switch is on
    and at 0 V otherwise; dip = (switch, depth, phase) lowers one gate in the middle of one phase."""
    columns = {name: [] for name in boost.COLUMNS}
    for phase in range(phases):
        ck1 = VDD if phase % 2 == 0 else 0.0
        for point in range(POINTS):
            time = (phase * POINTS + point) * PHASE / POINTS
            clocks = {"ck1": ck1 if point > 0 else VDD / 2 + (0.1 if ck1 else -0.1),
                      "ck2": VDD - ck1 if point > 0 else VDD / 2 - (0.1 if ck1 else -0.1)}
            levels = {"vin": 0.8, "voa": 0.7, "vob": 0.5, "vsa": 0.6, "vsb": 0.4}
            row = {"time": time, "vdd": VDD, **clocks, **levels}
            for name, (gate, source, clock, high) in boost.SWITCHES.items():
                on = (clocks[clock] > VDD / 2) == high
                vg = levels[source] + overdrive if on else 0.0
                if dip and dip[0] == name and dip[2] == phase and point == POINTS // 2:
                    vg -= dip[1]
                row[gate] = vg
            for name in boost.COLUMNS:
                columns[name].append(row[name])
    return columns


class BoostTest(unittest.TestCase):
    def test_known_overdrive(self):
        figures, _ = boost.judge(table(0.9))
        self.assertAlmostEqual(figures["boost_ov_min_v"], 0.9, places=6)
        for name in boost.SWITCHES:
            self.assertAlmostEqual(figures[f"ov_{name}_v"], 0.9, places=6)

    def test_worst_switch_either_order(self):
        low_fb = boost.judge(table(0.9, dip=("fb_a", 0.4, 1)))[0]
        low_ext = boost.judge(table(0.9, dip=("ext_a", 0.2, 2)))[0]
        self.assertAlmostEqual(low_fb["boost_ov_min_v"], 0.5, places=6)
        self.assertAlmostEqual(low_fb["ov_ext_a_v"], 0.9, places=6)
        self.assertAlmostEqual(low_ext["boost_ov_min_v"], 0.7, places=6)
        self.assertAlmostEqual(low_ext["ov_fb_a_v"], 0.9, places=6)

    def test_off_phase_ignored(self):
        # fb_a is off in phase 0 (ck1 high): a dip there is no overdrive of an on switch
        figures, _ = boost.judge(table(0.9, dip=("fb_a", 0.8, 0)))
        self.assertAlmostEqual(figures["boost_ov_min_v"], 0.9, places=6)

    def test_gate_that_never_rises(self):
        figures, _ = boost.judge(table(-1.0))
        self.assertLess(figures["boost_ov_min_v"], 0)

    def test_switch_never_on(self):
        columns = table(0.9)
        columns["ck1"] = [0.0] * len(columns["ck1"])
        with self.assertRaises(TableError):
            boost.judge(columns)

    def test_garbled_and_missing(self):
        self.assertEqual(boost.main(["boost", os.path.join(CASES, "boost_garbled.txt")]), 1)
        self.assertEqual(boost.main(["boost", os.path.join(CASES, "no_such_boost.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
