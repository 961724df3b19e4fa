import os
import subprocess
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import modelbench  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "modelbench.py")


class ModelFigures(unittest.TestCase):
    def test_figures_read(self):
        figures = modelbench.model_figures("ramp done\nmid_v = 0.5995\namp_v = 0.2466\nsndr_db = 49.74\n")
        self.assertEqual(figures, {"mid_v": 0.5995, "amp_v": 0.2466, "sndr_db": 49.74})

    def test_missing_sndr_fails(self):
        with self.assertRaisesRegex(modelbench.ModelError, "no sndr_db"):
            modelbench.model_figures("mid_v = 0.5995\namp_v = 0.2466\n")

    def test_not_a_number_fails(self):
        with self.assertRaisesRegex(modelbench.ModelError, "not a number"):
            modelbench.model_figures("mid_v = 0.6\namp_v = 0.25\nsndr_db = 4x9\n")

    def test_nan_fails(self):
        with self.assertRaisesRegex(modelbench.ModelError, "sndr_db = nan"):
            modelbench.model_figures("mid_v = 0.6\namp_v = 0.25\nsndr_db = nan\n")

    def test_twice_fails(self):
        with self.assertRaisesRegex(modelbench.ModelError, "twice"):
            modelbench.model_figures("mid_v = 0.6\namp_v = 0.25\nsndr_db = 49\nsndr_db = 50\n")

    def test_ramp_figures_read(self):
        text = "largest DNL at code 96 (-0.4100)\ndnl_max_lsb = 0.4100\ninl_max_lsb = 0.2300\nmissing_codes = 0\nreversed = 0\n"
        figures = modelbench.model_figures(text, modelbench.RAMP_WANTED)
        self.assertEqual(figures, {"dnl_max_lsb": 0.41, "inl_max_lsb": 0.23, "missing_codes": 0, "reversed": 0})

    def test_ramp_without_missing_codes_fails(self):
        with self.assertRaisesRegex(modelbench.ModelError, "no missing_codes"):
            modelbench.model_figures("dnl_max_lsb = 0.41\ninl_max_lsb = 0.23\nreversed = 0\n", modelbench.RAMP_WANTED)

    def test_without_signoff_it_fails(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, TOOL], env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
