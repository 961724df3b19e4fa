import array
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import stress  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

CELLS = """* two levels under the half
.subckt inner d g s vdd
XM1 d g s vdd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt half p q vdd vss
XM2 p q vss vss sg13_lv_nmos w=1u
+ l=0.13u ng=1 m=1
xi p q n vdd inner
.ends
"""

DECK = """* top
.subckt adc in out vdd vss
xa in out vdd vss half
xb in out vdd vss half
.ends adc
xadc in out vdd 0 adc
.control
tran 1n 2n
.endc
"""


def write_raw(path, vectors, points=None):
    names = list(vectors)
    points = len(vectors["time"]) if points is None else points
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = array.array("d")
    for index in range(len(vectors["time"])):
        data.extend(vectors[name][index] for name in names)
    if sys.byteorder != "little":
        data.byteswap()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii") + data.tobytes())


class Stress(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        with open(os.path.join(self.folder, "cells.spice"), "w") as handle:
            handle.write(CELLS)
        with open(os.path.join(self.folder, "run.sp"), "w") as handle:
            handle.write(DECK)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def figures(self, vectors):
        write_raw(os.path.join(self.folder, "stress.raw"), vectors)
        cells, top = {}, []
        stress.read_netlist(os.path.join(self.folder, "cells.spice"), cells, top)
        top = []
        stress.read_netlist(os.path.join(self.folder, "run.sp"), cells, top)
        mosfets = [mos for mos in stress.devices(cells, top, "", {}) if mos[0].startswith("xadc.xa.")]
        return stress.worst(stress.read_raw(os.path.join(self.folder, "stress.raw")), mosfets)

    def test_known_voltages(self):
        figures = self.figures({"time": [0.0, 1.0, 2.0], "in": [0.0, 1.0, 0.2], "out": [0.5, 0.2, 1.7],
                                "v(xadc.xa.n)": [0.0, 0.3, -0.5]})
        self.assertAlmostEqual(figures["vgs_max_v"][0], 2.2)
        self.assertEqual(figures["vgs_max_v"][1], "xadc.xa.xi.xm1")
        self.assertEqual(figures["vgs_max_v"][2], 2.0)
        self.assertAlmostEqual(figures["vgd_max_v"][0], 1.5)
        self.assertAlmostEqual(figures["vds_max_v"][0], 1.0)
        self.assertEqual(figures["vds_max_v"][1], "xadc.xa.xm2")
        self.assertEqual(figures["vds_max_v"][2], 1.0)

    def test_worst_in_both_orders(self):
        first = self.figures({"time": [0.0, 1.0], "in": [0.0, 1.2], "out": [0.0, 0.0],
                              "xadc.xa.n": [0.0, -0.4]})
        self.assertAlmostEqual(first["vds_max_v"][0], 1.6)
        self.assertEqual(first["vds_max_v"][1], "xadc.xa.xi.xm1")
        second = self.figures({"time": [0.0, 1.0], "in": [0.0, 1.2], "out": [0.0, 0.0],
                               "xadc.xa.n": [0.0, 0.4]})
        self.assertAlmostEqual(second["vds_max_v"][0], 1.2)
        self.assertEqual(second["vds_max_v"][1], "xadc.xa.xm2")

    def test_main_prints_figures(self):
        write_raw(os.path.join(self.folder, "stress.raw"),
                  {"time": [0.0, 1.0], "in": [0.0, 1.0], "out": [0.0, 0.5], "xadc.xa.n": [0.0, 0.1]})
        self.assertEqual(stress.main(["stress", self.folder]), 0)

    def test_missing_net_fails(self):
        write_raw(os.path.join(self.folder, "stress.raw"), {"time": [0.0, 1.0], "in": [0.0, 1.0], "out": [0.0, 0.5]})
        self.assertEqual(stress.main(["stress", self.folder]), 1)

    def test_missing_raw_fails(self):
        self.assertEqual(stress.main(["stress", self.folder]), 1)

    def test_short_raw_fails(self):
        write_raw(os.path.join(self.folder, "stress.raw"),
                  {"time": [0.0, 1.0], "in": [0.0, 1.0], "out": [0.0, 0.5], "xadc.xa.n": [0.0, 0.1]}, points=3)
        self.assertEqual(stress.main(["stress", self.folder]), 1)

    def test_garbled_raw_fails(self):
        shutil.copy(os.path.join(CASES, "stress_garbled.txt"), os.path.join(self.folder, "stress.raw"))
        self.assertEqual(stress.main(["stress", self.folder]), 1)

    def test_no_half_fails(self):
        with open(os.path.join(self.folder, "run.sp"), "w") as handle:
            handle.write(DECK.replace("xadc in out vdd 0 adc", "xtop in out vdd 0 adc"))
        write_raw(os.path.join(self.folder, "stress.raw"),
                  {"time": [0.0, 1.0], "in": [0.0, 1.0], "out": [0.0, 0.5], "xadc.xa.n": [0.0, 0.1]})
        self.assertEqual(stress.main(["stress", self.folder]), 1)


if __name__ == "__main__":
    unittest.main()
