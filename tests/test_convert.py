import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import convert  # noqa: E402
import modelbench  # noqa: E402
import modelparams  # noqa: E402
import staircase  # noqa: E402
from staircase import TableError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
LSB = 0.5 / 256
IDEAL = [8 * step + 4 for step in range(32)]
DECK_FIGURES = ["i_vdd", "i_refp", "i_refn", "i_vcm", "p_uw"]


def model_output(codes):
    return "".join(f"step {step} vin_v {0.35 + (8 * step + 4.25) * LSB:.6f} code {code}\n"
                   for step, code in enumerate(codes))


def codes_table(path, codes, period=1e-6, points=20, vdd=VDD):
    """The convert deck's table: one VALID pulse a conversion, the code held over it."""
    with open(path, "w") as handle:
        handle.write(" ".join(staircase.COLUMNS) + "\n")
        for index, code in enumerate(codes):
            for point in range(points):
                valid = vdd if point < points // 4 else 0.0
                bits = [vdd * ((code >> bit) & 1) for bit in range(7, -1, -1)]
                row = [(index + point / points) * period, vdd, valid, *bits]
                handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Compare(unittest.TestCase):
    def test_equal_codes_agree(self):
        lines, figures = convert.compare(IDEAL, convert.model_codes(model_output(IDEAL)))
        self.assertEqual(figures, {"codes_differ": 0, "diff_max_lsb": 0})
        self.assertEqual(len(lines), 32)

    def test_transistors_above_the_model(self):
        transistors = list(IDEAL)
        transistors[3] += 1
        transistors[20] += 2
        _, figures = convert.compare(transistors, convert.model_codes(model_output(IDEAL)))
        self.assertEqual(figures, {"codes_differ": 2, "diff_max_lsb": 2})

    def test_transistors_below_the_model(self):
        model = list(IDEAL)
        model[3] += 1
        model[20] += 2
        lines, figures = convert.compare(IDEAL, convert.model_codes(model_output(model)))
        self.assertEqual(figures, {"codes_differ": 2, "diff_max_lsb": 2})
        self.assertIn("difference -2", lines[20])

    def test_unequal_differences_in_both_orders(self):
        transistors = list(IDEAL)
        transistors[0] -= 3
        transistors[31] += 1
        _, figures = convert.compare(transistors, convert.model_codes(model_output(IDEAL)))
        self.assertEqual(figures, {"codes_differ": 2, "diff_max_lsb": 3})
        transistors = list(IDEAL)
        transistors[0] += 1
        transistors[31] -= 3
        _, figures = convert.compare(transistors, convert.model_codes(model_output(IDEAL)))
        self.assertEqual(figures, {"codes_differ": 2, "diff_max_lsb": 3})

    def test_step_counts_must_match(self):
        with self.assertRaisesRegex(convert.ConvertError, "31 codes, the model 32"):
            convert.compare(IDEAL[:31], convert.model_codes(model_output(IDEAL)))

    def test_staircase_levels_sit_mid_code(self):
        lines, _ = convert.compare(IDEAL, convert.model_codes(model_output(IDEAL)))
        self.assertTrue(all("ideal edge 0.50 LSB away" in line for line in lines))


class ModelOutput(unittest.TestCase):
    def test_other_lines_are_left_alone(self):
        steps = convert.model_codes("mid_v = 0.6\n" + model_output(IDEAL[:3]) + "done\n")
        self.assertEqual([code for _, code in steps], IDEAL[:3])

    def test_garbled_step_fails(self):
        with self.assertRaisesRegex(convert.ConvertError, "line 3"):
            convert.model_codes(read_case("convert_model_garbled.txt"))

    def test_steps_out_of_order_fail(self):
        text = model_output(IDEAL[:3]).replace("step 1 ", "step 2 ", 1)
        with self.assertRaisesRegex(convert.ConvertError, "step 2 where step 1"):
            convert.model_codes(text)

    def test_no_step_fails(self):
        with self.assertRaisesRegex(convert.ConvertError, "no step"):
            convert.model_codes("sndr_db = 49.9\n")

    def test_code_out_of_range_fails(self):
        with self.assertRaisesRegex(convert.ConvertError, "outside"):
            convert.model_codes("step 0 vin_v 0.35 code 256\n")


class TransistorCodes(unittest.TestCase):
    def table(self, folder, codes, **given):
        path = os.path.join(folder, "codes.txt")
        codes_table(path, codes, **given)
        return path

    def test_codes_read_back(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(convert.transistor_codes(self.table(folder, IDEAL + [255, 255]), VDD, 1), IDEAL)

    def test_slow_range_reads_back(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(convert.transistor_codes(self.table(folder, IDEAL, period=4e-6), VDD, 0), IDEAL)

    def test_run_at_another_supply_fails(self):
        """The deck's own vdd=1.2 winning over the corner's 1.08 V must not pass."""
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(convert.ConvertError, "ran at 1.2 V, the corner's supply is 1.08 V"):
                convert.transistor_codes(self.table(folder, IDEAL), 1.08, 1)

    def test_run_in_the_other_range_fails(self):
        """The deck's own fast=1 winning over the slow range's fast=0 must not pass, nor the reverse."""
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(convert.ConvertError, "every 1 us, the slow range every 4 us"):
                convert.transistor_codes(self.table(folder, IDEAL), VDD, 0)
            with self.assertRaisesRegex(convert.ConvertError, "every 4 us, the fast range every 1 us"):
                convert.transistor_codes(self.table(folder, IDEAL, period=4e-6), VDD, 1)

    def test_garbled_table_fails(self):
        with self.assertRaisesRegex(TableError, "not a number"):
            convert.transistor_codes(os.path.join(CASES, "convert_codes_garbled.txt"), VDD, 1)

    def test_missing_table_fails(self):
        with self.assertRaisesRegex(TableError, "cannot read"):
            convert.transistor_codes(os.path.join(CASES, "convert_absent.txt"), VDD, 1)


class DeckFigures(unittest.TestCase):
    def test_the_decks_measures_and_print(self):
        with open(convert.CONVERT) as handle:
            self.assertEqual(convert.deck_figures(handle.read()), DECK_FIGURES)

    def test_lines_outside_the_control_section_are_not_figures(self):
        text = "* t\n.meas tran x avg v(a)\n.control\nmeas tran i_a avg i(va)\n* print no\nprint p\n.endc\n.end\n"
        self.assertEqual(convert.deck_figures(text), ["i_a", "p"])

    def test_print_of_an_expression_fails(self):
        with self.assertRaisesRegex(convert.ConvertError, "other than one name"):
            convert.deck_figures("* t\n.control\nprint a b\n.endc\n")

    def test_echo_fails(self):
        with self.assertRaisesRegex(convert.ConvertError, "echoes"):
            convert.deck_figures("* t\n.control\nprint a\necho b = $&b\n.endc\n")

    def test_no_figure_fails(self):
        with self.assertRaisesRegex(convert.ConvertError, "no figure"):
            convert.deck_figures("* t\n.control\ntran 1n 1u\n.endc\n")


class LogFigures(unittest.TestCase):
    """tests/cases/convert_run.log: the head and tail of the convert deck's log at tt, fast range."""

    def test_figures_of_the_log(self):
        figures = convert.log_figures(read_case("convert_run.log"), DECK_FIGURES)
        self.assertEqual(figures, {"i_vdd": -2.055148e-04, "i_refp": -3.457053e-06, "i_refn": 3.409157e-06,
                                   "i_vcm": -3.114557e-09, "p_uw": 248.36491883})

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(convert.ConvertError, "line 35: p_uw = 2.48364918x3e\\+02 is not a number"):
            convert.log_figures(read_case("convert_run_garbled.log"), DECK_FIGURES)

    def test_missing_figure_fails(self):
        text = read_case("convert_run.log").replace("p_uw = 2.4836491883e+02\n", "")
        with self.assertRaisesRegex(convert.ConvertError, "holds no p_uw"):
            convert.log_figures(text, DECK_FIGURES)

    def test_figure_twice_fails(self):
        text = read_case("convert_run.log") + "p_uw = 2.5e+02\n"
        with self.assertRaisesRegex(convert.ConvertError, "p_uw printed twice"):
            convert.log_figures(text, DECK_FIGURES)

    def test_line_not_in_the_form_fails(self):
        text = read_case("convert_run.log").replace("p_uw = 2.4836491883e+02", "p_uw 2.4836491883e+02")
        with self.assertRaisesRegex(convert.ConvertError, "not 'name = number'"):
            convert.log_figures(text, DECK_FIGURES)

    def test_not_finite_fails(self):
        text = read_case("convert_run.log").replace("p_uw = 2.4836491883e+02", "p_uw = nan")
        with self.assertRaisesRegex(convert.ConvertError, "p_uw = nan"):
            convert.log_figures(text, DECK_FIGURES)


class StaircaseParams(unittest.TestCase):
    def test_sources_replace_the_pins_and_nothing_else(self):
        with tempfile.TemporaryDirectory() as folder:
            measured = os.path.join(folder, "params.txt")
            with open(measured, "w") as handle:
                handle.write("vcm 0.600100   # V\nvrefp 0.848700   # V\nvrefn 0.351200   # V\na.gain 1.98\n")
            path = convert.staircase_params(measured, folder, 0.85, 0.35)
            with open(path) as handle:
                values = {line.split()[0]: float(line.split()[1]) for line in handle if line.strip()}
        self.assertEqual(values, {"vcm": 0.6001, "vrefp": 0.85, "vrefn": 0.35, "a.gain": 1.98})


class ConvertDeck(unittest.TestCase):
    def deck(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write("* ss_cold\n.lib /m/cornerMOSlv.lib mos_ss\n.temp -20\n.param vdd=1.08\n.param fast=1.0\n")
            with open(convert.CONVERT) as handle:
                return convert.convert_deck(handle.read(), header, "/r/cells.spice", "/k/stdcell.spice",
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
            with self.assertRaisesRegex(convert.ConvertError, "0 .end lines"):
                convert.convert_deck("* t\n.include ../spice/adc.spice\n", header.name, "c", "s", "/p/benches", "q")

    def test_header_without_parameters_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice") as header:
            header.write(".temp 27\n")
            header.flush()
            with self.assertRaisesRegex(convert.ConvertError, "no .param"):
                convert.convert_deck("* t\n.end\n", header.name, "c", "s", "/p/benches", "q")


# transistors: step 10 two codes high (bad), step 20 nine low and below step 19 (bad, reversed),
# step 25 repeating step 24 (bad, missing); the endpoints stay, so the fit is the ideal line
TRANSISTORS = list(IDEAL)
TRANSISTORS[10] += 2
TRANSISTORS[20] -= 9
TRANSISTORS[25] = IDEAL[24]
# the model: step 10 as the transistors, step 3 one code above them
MODEL = list(IDEAL)
MODEL[10] += 2
MODEL[3] += 1
PARAMS = {"gain_a": 1.98, "vcm_v": 0.6001}


class Main(unittest.TestCase):
    """tools/convert.py's main with a stand-in ngspice (tests/cases/convert_fake_ngspice.py) for the
    staircase, the parameter runs replaced by one that writes params.txt, and the model's output given."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        bin_dir = os.path.join(self.folder, "bin")
        os.makedirs(bin_dir)
        os.symlink(os.path.join(os.path.abspath(CASES), "convert_fake_ngspice.py"), os.path.join(bin_dir, "ngspice"))
        self.run_dir = os.path.join(self.folder, "run")
        os.makedirs(self.run_dir)
        header = os.path.join(self.folder, "header.spice")
        with open(header, "w") as handle:
            handle.write("* tt fast=1.0\n.temp 27\n.param vdd=1.2\n.param fast=1.0\n")
        self.calls = os.path.join(self.folder, "calls.txt")
        self.table = os.path.join(self.folder, "table.txt")
        codes_table(self.table, TRANSISTORS)
        self.saved = dict(os.environ)
        os.environ.update({"PATH": bin_dir + os.pathsep + os.environ["PATH"], "SIGNOFF_DIR": self.run_dir,
                           "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": "/r/cells.spice", "SIGNOFF_VDD": "1.2",
                           "SIGNOFF_FAST": "1.0", "SIGNOFF_VREFP": "0.85", "SIGNOFF_VREFN": "0.35",
                           "CONVERT_FAKE_CALLS": self.calls, "CONVERT_FAKE_TABLE": self.table,
                           "CONVERT_FAKE_LOG": os.path.join(CASES, "convert_run.log")})
        self.param_runs, self.model_runs = [], []

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.saved)
        shutil.rmtree(self.folder)

    def params(self, folder, at_once=2):
        self.param_runs.append(at_once)
        with open(os.path.join(folder, "params.txt"), "w") as handle:
            handle.write("vcm 0.6001   # V\nvrefp 0.8487   # V\nvrefn 0.3512   # V\na.gain 1.98\n")
        return dict(PARAMS)

    def model(self, command, params, work, log):
        self.model_runs.append((command, params))
        return model_output(MODEL)

    def main(self, **environ):
        os.environ.update(environ)
        out, err = io.StringIO(), io.StringIO()
        with mock.patch.object(modelparams, "run", self.params), \
                mock.patch.object(modelbench, "model_output", self.model), \
                contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = convert.main(["convert.py"])
        return code, out.getvalue(), err.getvalue()

    def figures(self, text):
        return {line.split(" = ")[0]: line.split(" = ")[1] for line in text.splitlines() if " = " in line}

    def test_fast_range_gives_known_figures(self):
        code, out, err = self.main()
        self.assertEqual(code, 0, err)
        self.assertEqual(self.figures(out), {
            "bad_steps": "3", "inl_lsb": "9", "missing": "1", "reversed": "1",
            "i_vdd": "-0.0002055148", "i_refp": "-3.457053e-06", "i_refn": "3.409157e-06",
            "i_vcm": "-3.114557e-09", "p_uw": "248.36491883",
            "gain_a": "1.98", "vcm_v": "0.6001", "codes_differ": "3", "diff_max_lsb": "9"})
        # the parameter runs one at a time beside the staircase: two ngspice processes at most
        self.assertEqual(self.param_runs, [1])
        self.assertEqual(len(self.model_runs), 1)
        command, params = self.model_runs[0]
        self.assertEqual(command, "staircase")
        with open(params) as handle:
            self.assertIn("vrefp 0.85 ", handle.read())
        self.assertIn("step 20  code 155  fit  164.00  error  -9.00 LSB  reversed", out)
        self.assertIn("step  3  vin 0.40518 V  transistors  28  model  29  difference -1", out)
        with open(self.calls) as handle:
            self.assertEqual(handle.read().split(), [self.run_dir])
        for name in ("run.sp", "run.log", "codes.txt", "sequencer.spice", "params.txt", "staircase_params.txt"):
            self.assertTrue(os.path.exists(os.path.join(self.run_dir, name)), name)

    def test_slow_range_prints_no_agreement(self):
        codes_table(self.table, TRANSISTORS, period=4e-6)
        code, out, err = self.main(SIGNOFF_FAST="0.0")
        self.assertEqual(code, 0, err)
        self.assertEqual(set(self.figures(out)), {"bad_steps", "inl_lsb", "missing", "reversed", *DECK_FIGURES})
        self.assertNotIn("model", out)
        self.assertEqual(self.param_runs, [])
        self.assertEqual(self.model_runs, [])

    def test_slow_range_needs_no_references(self):
        codes_table(self.table, IDEAL, period=4e-6)
        del os.environ["SIGNOFF_VREFP"], os.environ["SIGNOFF_VREFN"]
        code, out, err = self.main(SIGNOFF_FAST="0")
        self.assertEqual(code, 0, err)
        self.assertIn("bad_steps = 0", out)

    def test_supply_not_the_corners_fails(self):
        code, out, err = self.main(SIGNOFF_VDD="1.32")
        self.assertEqual(code, 1)
        self.assertIn("ran at 1.2 V, the corner's supply is 1.32 V", err)
        self.assertEqual(out, "")

    def test_failed_simulation_fails(self):
        code, out, err = self.main(CONVERT_FAKE_EXIT="1")
        self.assertEqual(code, 1)
        self.assertIn("failed (exit 1)", err)
        self.assertEqual(out, "")

    def test_error_in_the_log_fails(self):
        log = os.path.join(self.folder, "error.log")
        with open(log, "w") as handle:
            handle.write("doAnalyses: TRAN:  Timestep too small; time = 2.033e-05\n" + read_case("convert_run.log"))
        code, out, err = self.main(CONVERT_FAKE_LOG=log)
        self.assertEqual(code, 1)
        self.assertIn("Timestep too small", err)

    def test_missing_table_fails(self):
        code, out, err = self.main(CONVERT_FAKE_TABLE="")
        self.assertEqual(code, 1)
        self.assertIn("cannot read", err)
        self.assertEqual(out, "")

    def test_garbled_log_fails(self):
        code, out, err = self.main(CONVERT_FAKE_LOG=os.path.join(CASES, "convert_run_garbled.log"))
        self.assertEqual(code, 1)
        self.assertIn("is not a number", err)
        self.assertEqual(out, "")

    def test_garbled_model_fails(self):
        self.model = lambda *given: read_case("convert_model_garbled.txt")
        code, out, err = self.main()
        self.assertEqual(code, 1)
        self.assertIn("model output, line 3", err)

    def test_range_neither_fails(self):
        code, _, err = self.main(SIGNOFF_FAST="0.5")
        self.assertEqual(code, 1)
        self.assertIn("SIGNOFF_FAST is 0.5", err)

    def test_without_signoff_it_fails(self):
        del os.environ["SIGNOFF_DIR"]
        code, _, err = self.main()
        self.assertEqual(code, 1)
        self.assertIn("run under signoff", err)


if __name__ == "__main__":
    unittest.main()
