import os
import re
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
RUNNER = os.path.join(ROOT, "tools", "model.py")
LSB = 0.5 / 256
IDEAL_CODES = [8 * step + 4 for step in range(32)]


def case(name):
    return os.path.join(CASES, f"model_{name}.txt")


def run(*args):
    return subprocess.run([sys.executable, RUNNER, *args], capture_output=True, text=True, timeout=120)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


class CompiledModel(unittest.TestCase):
    """Tests that drive the compiled model directly; it is built once."""

    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        cls.model = model.Model(cls.scratch.name)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def staircase(self, params):
        return self.model.convert(params, model.staircase_levels(params), "staircase")


class Conversion(CompiledModel):
    def test_ideal_staircase_is_8k_plus_4(self):
        self.assertEqual(self.staircase(model.read_params(case("ideal"))), IDEAL_CODES)

    def test_faulty_half_changes_the_codes(self):
        for name in ("dac_double", "thresholds_swapped", "gain_negative"):
            with self.subTest(case=name):
                codes = self.staircase(model.read_params(case(name)))
                differ = sum(code != ideal for code, ideal in zip(codes, IDEAL_CODES))
                self.assertGreaterEqual(differ, 4, codes)

    def test_half_b_has_its_own_parameters(self):
        for key, value in (("b.dac", 0.5), ("b.gain", -2.0), ("b.vthh", 0.5375)):
            with self.subTest(key=key):
                params = model.ideal_params()
                params[key] = value
                if key == "b.vthh":
                    params["b.vthl"] = 0.6625
                self.assertNotEqual(self.staircase(params), IDEAL_CODES)

    def test_offset_moves_the_transfer(self):
        # A's four residues each 3 LSB high: 3 (1/2 + 1/8 + 1/32 + 1/128) = 1.99 LSB at the input
        params = model.ideal_params()
        params["a.offset"] = 3 * LSB
        codes = self.staircase(params)
        self.assertEqual(codes[1:-1], [code + 2 for code in IDEAL_CODES[1:-1]])

    def test_settling_shortfall_pulls_toward_vx(self):
        # 1 % of each step left: the residues of both halves fall short, the codes move
        params = model.ideal_params()
        params["a.settle"] = params["b.settle"] = 0.01
        self.assertNotEqual(self.staircase(params), IDEAL_CODES)

    def test_architecture_figures_on_its_own_sine(self):
        # the architecture's check: a 127.9 LSB sine 0.25 LSB below VCM, all gains equal
        levels = model.sine_levels(0.6 - 0.25 * LSB, 127.9 * LSB)
        for gain, expected in ((2.0, 49.93), (1.85, 33.9), (2.15, 26.7)):
            with self.subTest(gain=gain):
                codes = self.model.convert(model.ideal_params(gain), levels, "fixed")
                self.assertAlmostEqual(model.sndr.sndr_db(codes, model.SINE_CYCLES), expected, delta=0.15)

    def test_transfer_ends_of_ideal_halves(self):
        first, last = model.transfer_ends(self.model, model.ideal_params(), "ends")
        self.assertAlmostEqual(first, 0.35 + 0.75 * LSB, delta=LSB / 64)
        self.assertAlmostEqual(last, 0.35 + 254.75 * LSB, delta=LSB / 64)

    def test_failed_run_is_an_error(self):
        with tempfile.TemporaryDirectory() as work:
            broken = model.Model(work)
            with open(broken.compiled, "w") as handle:
                handle.write("not a compiled model\n")
            with self.assertRaisesRegex(model.ModelError, "the model run staircase failed"):
                broken.convert(model.ideal_params(), [0.6], "staircase")

    def test_missing_plusarg_stops_the_testbench(self):
        params = model.ideal_params()
        plusargs = [f"+{key}={params[key]!r}" for key in model.KEYS if key not in ("vrefp", "vrefn", "b.vx")]
        levels = os.path.join(self.scratch.name, "one_level.txt")
        with open(levels, "w") as handle:
            handle.write("0.6\n")
        result = subprocess.run(["vvp", "-n", self.model.compiled, *plusargs, f"+levels={levels}",
                                 f"+codes={os.path.join(self.scratch.name, 'one_code.txt')}"],
                                capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("parameter +b.vx= is missing", result.stdout + result.stderr)

    def test_half_without_parameters_stops(self):
        bench = os.path.join(self.scratch.name, "no_params.sv")
        with open(bench, "w") as handle:
            handle.write("`timescale 1ns / 1ps\nmodule no_params;\n  logic clk = 1'b0, rst_n = 1'b0;\n"
                         "  logic ph, selin, rest, valid, sample;\n  logic [7:0] code;\n  real vin = 0.6;\n"
                         "  adc_model dut (.*);\n  always #62.5 clk = ~clk;\n"
                         "  initial begin #500 rst_n = 1'b1; #5000 $finish; end\nendmodule\n")
        compiled = os.path.join(self.scratch.name, "no_params.vvp")
        sources = [os.path.join(ROOT, name) for name in ("model/adc_model.sv", "model/half.sv", "rtl/sequencer.sv")]
        subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "no_params", "-o", compiled, bench, *sources],
                       check=True, timeout=60)
        result = subprocess.run(["vvp", "-n", compiled], capture_output=True, text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("set_params was not called", result.stdout + result.stderr)


class Runner(unittest.TestCase):
    def test_ideal_command(self):
        with tempfile.TemporaryDirectory() as work:
            result = run("ideal", "--dir", work)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertTrue(os.path.exists(os.path.join(work, "model.vvp")))
        values = figures(result.stdout)
        self.assertEqual(list(values), ["sndr_db", "sndr_gain_1p85_db", "sndr_gain_2p15_db"])
        self.assertGreaterEqual(values["sndr_db"], 49.7)
        self.assertLessEqual(values["sndr_db"], 50.1)
        # on the stimulus fitted to each transfer's own ends, neither gain clips: 31.4 and 32.3 dB
        self.assertLess(values["sndr_gain_1p85_db"], 40.0)
        self.assertLess(values["sndr_gain_2p15_db"], 40.0)

    def test_sine_command(self):
        result = run("sine", case("ideal"))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(list(values), ["mid_v", "amp_v", "sndr_db"])
        self.assertAlmostEqual(values["mid_v"], 0.6 - 0.25 * LSB, delta=LSB / 32)
        self.assertAlmostEqual(values["amp_v"], 128 * LSB * 10 ** (-0.05 / 20), delta=LSB / 32)
        self.assertGreaterEqual(values["sndr_db"], 49.7)
        self.assertLessEqual(values["sndr_db"], 50.1)

    def test_staircase_command(self):
        with tempfile.TemporaryDirectory() as work:
            result = run("staircase", case("ideal"), "--dir", work)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(os.path.join(work, "model_staircase.txt")) as handle:
                written = [int(line) for line in handle]
        steps = re.findall(r"^step (\d+) vin_v (\S+) code (\d+)$", result.stdout, re.M)
        self.assertEqual([int(step) for step, _, _ in steps], list(range(32)))
        for step, vin, code in steps:
            self.assertAlmostEqual(float(vin), 0.35 + (8 * int(step) + 4.25) * LSB, places=6)
        self.assertEqual([int(code) for _, _, code in steps], IDEAL_CODES)
        self.assertEqual(written, IDEAL_CODES)

    def ramp(self, params_path):
        with tempfile.TemporaryDirectory() as work:
            result = run("ramp", params_path, "--dir", work)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(os.path.join(work, "model_transitions.txt")) as handle:
                rows = [line.split() for line in handle if not line.startswith("#")]
        return figures(result.stdout), rows

    def test_ramp_command_on_ideal_halves(self):
        values, rows = self.ramp(case("ideal"))
        self.assertEqual(values, {"dnl_max_lsb": 0.0, "inl_max_lsb": 0.0, "missing_codes": 0, "reversed": 0})
        self.assertEqual([int(row[0]) for row in rows], list(range(1, 256)))
        for row in rows:
            # code c spans vrefn + [c - 0.25, c + 0.75) LSB
            self.assertAlmostEqual(float(row[1]), 0.35 + (int(row[0]) - 0.25) * LSB, delta=1e-7, msg=row)
        self.assertLessEqual({row[2] for row in rows[:-1]} | {row[3] for row in rows}, {"+0.0000", "-0.0000"})
        self.assertEqual(rows[-1][2], "-")

    def test_ramp_command_reads_an_offset(self):
        # A's four residues each 3 LSB high move the transfer 3 (1/2 + 1/8 + 1/32 + 1/128) = 1.992 LSB down
        with tempfile.TemporaryDirectory() as work:
            path = os.path.join(work, "offset.txt")
            params = model.ideal_params()
            params["a.offset"] = 3 * LSB
            model.write_params(path, params)
            values, rows = self.ramp(path)
        self.assertLess(values["dnl_max_lsb"], 0.02)
        self.assertLess(values["inl_max_lsb"], 0.02)
        for row in (rows[0], rows[95], rows[-1]):
            self.assertAlmostEqual(float(row[1]), 0.35 + (int(row[0]) - 0.25 - 1.9922) * LSB, delta=LSB / 64, msg=row)

    def test_ramp_command_finds_a_missing_code(self):
        # both gains 1.95: code 159, just below the first decision's upper threshold (160 LSB), never appears
        with tempfile.TemporaryDirectory() as work:
            path = os.path.join(work, "gain.txt")
            model.write_params(path, model.ideal_params(1.95))
            values, rows = self.ramp(path)
        self.assertEqual(values["missing_codes"], 1)
        self.assertAlmostEqual(values["dnl_max_lsb"], 1.0, places=3)
        self.assertEqual(rows[158][1], rows[159][1])
        self.assertEqual(rows[158][2], "-1.0000")

    def test_bad_parameter_files_fail(self):
        for name, message in (("nonexistent", r"cannot read .*model_nonexistent\.txt"),
                              ("missing_key", r"model_missing_key\.txt: missing b\.settle"),
                              ("garbled", r"model_garbled\.txt, line 8: value '0\.0\.1' of a\.offset is not a number"),
                              ("repeated", r"model_repeated\.txt, line 15: key 'b\.gain' repeated \(first on line 14\)"),
                              ("unknown_key", r"model_unknown_key\.txt, line 13: unknown key 'a\.vy'"),
                              ("not_finite", r"model_not_finite\.txt, line 20: value '1e999' of b\.vx is not finite")):
            for command in ("sine", "staircase", "ramp"):
                with self.subTest(case=name, command=command):
                    result = run(command, case(name))
                    self.assertNotEqual(result.returncode, 0)
                    self.assertRegex(result.stderr, message)
                    self.assertEqual(result.stdout, "")

    def test_no_parameter_file_given(self):
        self.assertNotEqual(run("sine").returncode, 0)


class Parameters(unittest.TestCase):
    def test_ideal_file_reads_as_ideal(self):
        read, ideal = model.read_params(case("ideal")), model.ideal_params()
        self.assertEqual(list(read), model.KEYS)
        for key in model.KEYS:
            self.assertAlmostEqual(read[key], ideal[key], places=12, msg=key)

    def test_bad_lines(self):
        with tempfile.TemporaryDirectory() as work:
            path = os.path.join(work, "params.txt")
            for line, message in (("a.gain", "expected `key value`"), ("a.gain 2 3", "expected `key value`"),
                                  ("a.gain nan", "not a number"), ("a.gain 2,0", "not a number"),
                                  ("A.GAIN 2", "unknown key"), ("vrefp 0.3", "vrefp 0.3 is not above vrefn")):
                with self.subTest(line=line):
                    params = dict(model.ideal_params())
                    text = "".join(f"{key} {value}\n" for key, value in params.items() if key != line.split()[0])
                    with open(path, "w") as handle:
                        handle.write(text + line + "\n")
                    with self.assertRaisesRegex(model.ModelError, message):
                        model.read_params(path)


class Codes(unittest.TestCase):
    def read(self, text, count):
        with tempfile.TemporaryDirectory() as work:
            path = os.path.join(work, "codes.txt")
            with open(path, "w") as handle:
                handle.write(text)
            return model.read_codes(path, count)

    def test_codes_read(self):
        self.assertEqual(self.read("0\n17\n255\n", 3), [0, 17, 255])

    def test_short_or_garbled_output_fails(self):
        for text, message in (("0\n17\n", "2 codes for 3 levels"), ("0\n1x\n255\n", "line 2: '1x'"),
                              ("0\n256\n3\n", "line 2: '256'"), ("0\n-1\n3\n", "line 2: '-1'"),
                              ("", "0 codes for 3 levels")):
            with self.subTest(text=text):
                with self.assertRaisesRegex(model.ModelError, message):
                    self.read(text, 3)


class RampLevels(unittest.TestCase):
    def test_grid_is_half_a_step_off_the_transitions(self):
        params = model.ideal_params()
        levels = model.ramp_levels(params, 0.35 + 0.75 * LSB, 0.35 + 254.75 * LSB, per_lsb=4, margin=2)
        steps = [(level - 0.35) / LSB * 4 for level in levels]
        self.assertAlmostEqual(steps[0], 3 - 8 + 0.5)
        self.assertAlmostEqual(steps[-1], 1019 + 8 + 0.5)
        for step in steps:
            self.assertAlmostEqual(step % 1, 0.5)


class Transitions(unittest.TestCase):
    LEVELS = [0.1 * index for index in range(8)]

    def test_ends_of_a_ramp(self):
        codes = [0, 0, 1, 2, 254, 255, 255, 255]
        self.assertEqual(model.first_transition(self.LEVELS, codes), 1)
        self.assertEqual(model.last_transition(self.LEVELS, codes), 4)

    def test_first_step_off_zero_and_last_onto_full_scale(self):
        codes = [0, 3, 0, 2, 255, 254, 255, 255]
        self.assertEqual(model.first_transition(self.LEVELS, codes), 0)
        self.assertEqual(model.last_transition(self.LEVELS, codes), 5)

    def test_ramp_that_misses_an_end_fails(self):
        with self.assertRaisesRegex(model.ModelError, "starts at code 1"):
            model.first_transition(self.LEVELS, [1, 2, 3, 4, 5, 6, 7, 255])
        with self.assertRaisesRegex(model.ModelError, "ends at code 254"):
            model.last_transition(self.LEVELS, [0, 2, 3, 4, 5, 6, 7, 254])
        with self.assertRaisesRegex(model.ModelError, "stays at code 0"):
            model.first_transition(self.LEVELS, [0] * 8)


if __name__ == "__main__":
    unittest.main()
