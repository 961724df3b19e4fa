import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def params(line):
    return {word.split("=")[0]: word.split("=")[1] for word in line.split() if "=" in word}


class MergeFingers(unittest.TestCase):
    def merged(self):
        with open(os.path.join(CASES, "merge_fingers.spice")) as handle:
            return merge_fingers.merge(handle.readlines())

    def test_counts(self):
        out, read, kept, dummies = self.merged()
        self.assertEqual((read, kept, dummies), (8, 4, 1))

    def test_fingers_summed_either_way_round(self):
        out = self.merged()[0]
        line = next(line for line in out if line.startswith("X0 "))
        self.assertEqual(line.split()[1:6], ["a", "g", "b", "vss", "sg13_lv_nmos"])
        found = params(line)
        self.assertAlmostEqual(float(found["w"]), 6e-6)
        self.assertEqual(found["ng"], "3")
        self.assertEqual(found["l"], "0.5u")
        # X2 has drain and source the other way: its as (1p) is the merged drain's
        self.assertAlmostEqual(float(found["ad"]), 3e-12)
        self.assertAlmostEqual(float(found["as"]), 6e-12)
        self.assertAlmostEqual(float(found["pd"]), 12e-6)
        self.assertAlmostEqual(float(found["ps"]), 18e-6)
        self.assertEqual(found["pre_layout"], "0")

    def test_dummies(self):
        out = self.merged()[0]
        self.assertFalse(any(line.startswith("X3 ") for line in out))
        self.assertTrue(any(line.startswith("X4 a a a vss ") for line in out))

    def test_other_lines_kept(self):
        out = self.merged()[0]
        self.assertIn("X6 a b cap_cmim l=6u w=6u", out)
        self.assertIn("Cw0 a g 1.5e-16", out)
        self.assertTrue(any(line.startswith("X5 a g b vdd sg13_lv_pmos") for line in out))
        self.assertEqual(out[-1], ".ends")

    def test_one_net_device_gets_both_areas(self):
        """Drain and source on one net: the 4p of diffusion split 2p a side, never a zero area."""
        out = self.merged()[0]
        found = params(next(line for line in out if line.startswith("X7 ")))
        self.assertEqual(found["ng"], "2")
        self.assertAlmostEqual(float(found["ad"]), 2e-12)
        self.assertAlmostEqual(float(found["as"]), 2e-12)
        self.assertAlmostEqual(float(found["pd"]), 8e-6)
        self.assertAlmostEqual(float(found["ps"]), 8e-6)

    def test_zero_area_between_two_nets_fails(self):
        lines = [".subckt cell a b g vss\n",
                 "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=0.5u\n", ".ends\n"]
        with self.assertRaisesRegex(merge_fingers.MergeError, "as, ps = 0"):
            merge_fingers.merge(lines)

    def test_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status = merge_fingers.main(["merge_fingers.py", os.path.join(CASES, "merge_fingers_garbled.spice"),
                                         os.path.join(folder, "out.spice")])
            self.assertEqual(status, 1)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            status = merge_fingers.main(["merge_fingers.py", os.path.join(folder, "none.spice"),
                                         os.path.join(folder, "out.spice")])
            self.assertEqual(status, 1)

    def test_no_mos_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "caps.spice")
            with open(source, "w") as handle:
                handle.write(".subckt cell a b\nCw0 a b 1e-15\n.ends\n")
            self.assertEqual(merge_fingers.main(["merge_fingers.py", source, os.path.join(folder, "o.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
