import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import probes  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


class Probes(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_case(self, cells, top, bottom):
        if cells is not None:
            shutil.copy(os.path.join(CASES, cells), os.path.join(self.folder, "cells.spice"))
        with open(os.path.join(CASES, "probes_deck.sp")) as handle:
            deck = handle.read().replace("KEEPER_T", top).replace("KEEPER_B", bottom)
        with open(os.path.join(self.folder, "run.sp"), "w") as handle:
            handle.write(deck)
        return probes.main(["probes.py", self.folder])

    def test_schematic_names(self):
        self.assertEqual(self.run_case("probes_schematic.spice", "xa.xmdac.ext_t", "xa.xmdac.ext_b"), 0)

    def test_extracted_names(self):
        self.assertEqual(self.run_case("probes_extracted.spice", "xa.xmdac_ext_t", "xa.xmdac_ext_b"), 0)

    def test_missing_net_fails(self):
        # a net that the cell does not hold, in either order of the two keeper nodes
        self.assertEqual(self.run_case("probes_schematic.spice", "xa.xmdac.ext_q", "xa.xmdac.ext_b"), 1)
        self.assertEqual(self.run_case("probes_schematic.spice", "xa.xmdac.ext_t", "xa.xmdac.ext_q"), 1)

    def test_missing_instance_fails(self):
        self.assertEqual(self.run_case("probes_schematic.spice", "xc.xmdac.ext_t", "xa.xmdac.ext_b"), 1)

    def test_schematic_name_on_flat_netlist_fails(self):
        self.assertEqual(self.run_case("probes_extracted.spice", "xa.xmdac.ext_t", "xa.xmdac_ext_b"), 1)

    def test_flat_name_on_schematic_fails(self):
        self.assertEqual(self.run_case("probes_schematic.spice", "xa.xmdac_ext_t", "xa.xmdac.ext_b"), 1)

    def test_missing_cells_file_fails(self):
        self.assertEqual(self.run_case(None, "xa.xmdac.ext_t", "xa.xmdac.ext_b"), 1)

    def test_plain_nets_pass(self):
        self.assertEqual(self.run_case("probes_schematic.spice", "top_t", "top_b"), 0)


if __name__ == "__main__":
    unittest.main()
