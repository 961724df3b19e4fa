import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import couplings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

NETLIST = """* half, extracted
.subckt other sum vf
C1 sum vf 9f
.ends
.subckt half vo vf sum dp vdd vss
X1 sum xmdac_cfb cap_cmim l=7u w=7u
Cw1 sum vf 1.2e-16
Cw2 vo sum 0.05f
Cw3 sum xmdac_dpb 3e-18
Cw4 dp sum 0.004f
Cw5 sum vss 18f
Cw6 vf vo 2f
.ends
"""


def write(text):
    path = os.path.join(tempfile.mkdtemp(), "half.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Couplings(unittest.TestCase):
    def test_known_couplings(self):
        figures = couplings.couplings(couplings.capacitors(write(NETLIST)))
        self.assertAlmostEqual(figures["sum_out_ff"], 0.17, places=6)
        self.assertAlmostEqual(figures["sum_d_ff"], 0.007, places=6)

    def test_both_node_orders_count(self):
        swapped = NETLIST.replace("Cw1 sum vf 1.2e-16", "Cw1 vf sum 1.2e-16")
        self.assertAlmostEqual(couplings.couplings(couplings.capacitors(write(swapped)))["sum_out_ff"], 0.17, places=6)

    def test_main_prints(self):
        self.assertEqual(couplings.main(["couplings", write(NETLIST)]), 0)

    def test_schematic_netlist_fails(self):
        self.assertEqual(couplings.main(["couplings", write(".subckt half sum vf\nX1 sum a cap_cmim\n.ends\n")]), 1)

    def test_missing_file_fails(self):
        self.assertEqual(couplings.main(["couplings", "/nonexistent/half.spice"]), 1)

    def test_garbled_value_fails(self):
        self.assertEqual(couplings.main(["couplings", os.path.join(CASES, "couplings_garbled.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
