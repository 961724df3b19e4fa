import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import agree  # noqa: E402
import staircase  # noqa: E402
from staircase import TableError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "agree.py")
VDD = 1.2
LSB = 0.5 / 256
IDEAL = [8 * step + 4 for step in range(32)]


def model_output(codes):
    return "".join(f"step {step} vin_v {0.35 + (8 * step + 4.25) * LSB:.6f} code {code}\n"
                   for step, code in enumerate(codes))


def codes_table(path, codes, period=1e-6, points=20):
    """The convert deck's table: one VALID pulse a conversion, the code held over it."""
    with open(path, "w") as handle:
        handle.write(" ".join(staircase.COLUMNS) + "\n")
        for index, code in enumerate(codes):
            for point in range(points):
                valid = VDD if point < points // 4 else 0.0
                bits = [VDD * ((code >> bit) & 1) for bit in range(7, -1, -1)]
                row = [(index + point / points) * period, VDD, valid, *bits]
                handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


class Compare(unittest.TestCase):
    def test_equal_codes_agree(self):
        lines, figures = agree.compare(IDEAL, agree.model_codes(model_output(IDEAL)))
        self.assertEqual(figures, {"codes_differ": 0, "diff_max_lsb": 0})
        self.assertEqual(len(lines), 32)

    def test_transistors_above_the_model(self):
        transistors = list(IDEAL)
        transistors[3] += 1
        transistors[20] += 2
        _, figures = agree.compare(transistors, agree.model_codes(model_output(IDEAL)))
        self.assertEqual(figures, {"codes_differ": 2, "diff_max_lsb": 2})

    def test_transistors_below_the_model(self):
        model = list(IDEAL)
        model[3] += 1
        model[20] += 2
        lines, figures = agree.compare(IDEAL, agree.model_codes(model_output(model)))
        self.assertEqual(figures, {"codes_differ": 2, "diff_max_lsb": 2})
        self.assertIn("difference -2", lines[20])

    def test_unequal_differences_in_both_orders(self):
        transistors = list(IDEAL)
        transistors[0] -= 3
        transistors[31] += 1
        _, figures = agree.compare(transistors, agree.model_codes(model_output(IDEAL)))
        self.assertEqual(figures["diff_max_lsb"], 3)
        transistors = list(IDEAL)
        transistors[0] += 1
        transistors[31] -= 3
        _, figures = agree.compare(transistors, agree.model_codes(model_output(IDEAL)))
        self.assertEqual(figures["diff_max_lsb"], 3)

    def test_step_counts_must_match(self):
        with self.assertRaisesRegex(agree.AgreeError, "31 codes, the model 32"):
            agree.compare(IDEAL[:31], agree.model_codes(model_output(IDEAL)))

    def test_staircase_levels_sit_mid_code(self):
        lines, _ = agree.compare(IDEAL, agree.model_codes(model_output(IDEAL)))
        self.assertTrue(all("ideal edge 0.50 LSB away" in line for line in lines))


class ModelOutput(unittest.TestCase):
    def test_other_lines_are_left_alone(self):
        steps = agree.model_codes("mid_v = 0.6\n" + model_output(IDEAL[:3]) + "done\n")
        self.assertEqual([code for _, code in steps], IDEAL[:3])

    def test_garbled_step_fails(self):
        with open(os.path.join(CASES, "agree_model_garbled.txt")) as handle:
            text = handle.read()
        with self.assertRaisesRegex(agree.AgreeError, "line 3"):
            agree.model_codes(text)

    def test_steps_out_of_order_fail(self):
        text = model_output(IDEAL[:3]).replace("step 1 ", "step 2 ", 1)
        with self.assertRaisesRegex(agree.AgreeError, "step 2 where step 1"):
            agree.model_codes(text)

    def test_no_step_fails(self):
        with self.assertRaisesRegex(agree.AgreeError, "no step"):
            agree.model_codes("sndr_db = 49.9\n")

    def test_code_out_of_range_fails(self):
        with self.assertRaisesRegex(agree.AgreeError, "outside"):
            agree.model_codes("step 0 vin_v 0.35 code 256\n")


class TransistorCodes(unittest.TestCase):
    def test_codes_read_back(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.txt")
            codes_table(path, IDEAL + [255, 255])
            self.assertEqual(agree.transistor_codes(path, VDD), IDEAL)

    def test_run_at_another_supply_fails(self):
        """The deck's own vdd=1.2 winning over the corner's 1.08 V must not pass."""
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.txt")
            codes_table(path, IDEAL)
            with self.assertRaisesRegex(agree.AgreeError, "ran at 1.2 V, the corner's supply is 1.08 V"):
                agree.transistor_codes(path, 1.08)

    def test_garbled_table_fails(self):
        with self.assertRaisesRegex(TableError, "not a number"):
            agree.transistor_codes(os.path.join(CASES, "agree_codes_garbled.txt"), VDD)

    def test_missing_table_fails(self):
        with self.assertRaisesRegex(TableError, "cannot read"):
            agree.transistor_codes(os.path.join(CASES, "agree_absent.txt"), VDD)


class StaircaseParams(unittest.TestCase):
    def test_sources_replace_the_pins_and_nothing_else(self):
        with tempfile.TemporaryDirectory() as folder:
            measured = os.path.join(folder, "params.txt")
            with open(measured, "w") as handle:
                handle.write("vcm 0.600100   # V\nvrefp 0.848700   # V\nvrefn 0.351200   # V\na.gain 1.98\n")
            path = agree.staircase_params(measured, folder, 0.85, 0.35)
            with open(path) as handle:
                values = {line.split()[0]: float(line.split()[1]) for line in handle if line.strip()}
        self.assertEqual(values, {"vcm": 0.6001, "vrefp": 0.85, "vrefn": 0.35, "a.gain": 1.98})


class ConvertDeck(unittest.TestCase):
    def deck(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write("* ss_cold\n.lib /m/cornerMOSlv.lib mos_ss\n.temp -20\n.param vdd=1.08\n.param fast=1.0\n")
            with open(agree.CONVERT) as handle:
                return agree.convert_deck(handle.read(), header, "/r/cells.spice", "/k/stdcell.spice",
                                          "/p/benches", "/r/sequencer.spice").splitlines(), header

    def test_includes_by_absolute_path(self):
        lines, header = self.deck()
        self.assertTrue(lines[0].startswith("* convert"))
        self.assertEqual(lines[1:4], [f".include {header}", ".include /r/cells.spice", ".include /k/stdcell.spice"])
        includes = [line for line in lines if line.startswith(".include")]
        self.assertIn(".include /p/spice/adc.spice", includes)
        self.assertIn(".include /r/sequencer.spice", includes)
        self.assertIn(".include /p/build/benches/staircase.spice", includes)
        self.assertFalse(any("../" in line for line in includes))

    def test_corner_parameters_come_last(self):
        lines, _ = self.deck()
        self.assertEqual(lines[-3:], [".param vdd=1.08", ".param fast=1.0", ".end"])
        self.assertGreater(lines.index(".param vdd=1.08"), lines.index(".endc"))

    def test_deck_without_end_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice") as header:
            header.write(".param vdd=1.2\n")
            header.flush()
            with self.assertRaisesRegex(agree.AgreeError, "0 .end lines"):
                agree.convert_deck("* t\n.include ../spice/adc.spice\n", header.name, "c", "s", "/p/benches", "q")

    def test_header_without_parameters_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice") as header:
            header.write(".temp 27\n")
            header.flush()
            with self.assertRaisesRegex(agree.AgreeError, "no .param"):
                agree.convert_deck("* t\n.end\n", header.name, "c", "s", "/p/benches", "q")


class Main(unittest.TestCase):
    def test_without_signoff_it_fails(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, TOOL], env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("run under signoff", result.stderr)


if __name__ == "__main__":
    unittest.main()
