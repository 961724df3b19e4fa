import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import modelparams  # noqa: E402
from staircase import TableError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "modelparams.py")
VDD, VCM, VREFP, VREFN = 1.2, 0.6, 0.85, 0.35
TC, LEAD, TNOV, STEP = 125e-9, 1.25e-9, 2e-9, 0.5e-9


def decide(level, vthh, vthl):
    return 1 if level > vthh else -1 if level < vthl else 0


def levels(vthh, vthl):
    """The deck's sequence: warm-up, two 5-step searches from the nominal taps, two ends."""
    found = [VCM]
    for start, true, upper in ((VCM + 0.0625, vthh, True), (VCM - 0.0625, vthl, False)):
        level, step = start, 16e-3
        for _ in range(5):
            found.append(level)
            above = level > true
            level += (-step if above else step) if upper else (step if not above else -step)
            step /= 2
    return found + [VCM + 0.23, VCM - 0.23]


def table(half="a", gain=1.98, dac=0.248, offset=0.0015, vthh=0.6641, vthl=0.5362, vx=0.7883, tau=2e-9,
          drift=0.0, swap=False):
    """The deck's table: a half samples while PH is high (A) or low (B), freezes when its early
    clock falls and settles from vx towards its residue while it amplifies; the last cycle
    amplifies for three phases. swap records the opposite decision from the one the output used."""
    inputs = levels(vthh, vthl)
    tfirst = 3 * TC
    own, other = ("ck1e", "ck2e") if half == "a" else ("ck2e", "ck1e")
    out, up, down = ("voa", "dpa", "dna") if half == "a" else ("vob", "dpb", "dnb")
    rows = []
    for index in range(int((tfirst + 28 * TC) / STEP) + 1):
        time = index * STEP
        cycle = min(math.floor((time - tfirst) / (2 * TC)), len(inputs) - 1)
        into = time - tfirst - 2 * TC * cycle
        level = inputs[min(max(cycle, 0), len(inputs) - 1)]
        started = cycle >= 0
        sampling = started and into < TC
        amplify_start = tfirst + 2 * TC * cycle + TC + TNOV
        d = decide(level, vthh, vthl)
        recorded = -d if swap else d
        final = VCM + gain * (level - VCM) - d * dac + offset
        settling = started and not sampling and time >= amplify_start
        vo = final - (final - vx) * math.exp(-(time - amplify_start) / tau) + drift * (time - amplify_start) \
            if settling else vx
        # A's pulse starts at tfirst, B's a phase earlier; the last amplify phase is held
        ph_high = (started and into < TC) if half == "a" else (cycle >= -1 and into >= TC)
        last = cycle == len(inputs) - 1
        own_high = sampling and into < TC - LEAD
        other_high = started and not sampling and into >= TC + TNOV and (into < 2 * TC - LEAD or last)
        row = {"time": time, "vdd": VDD, "ph": VDD * ph_high, own: VDD * own_high, other: VDD * other_high,
               "lvl": level, "voa": 0.6, "vob": 0.6, "dpa": 0.0, "dna": 0.0, "dpb": 0.0, "dnb": 0.0,
               "vcm": VCM, "vrefp": VREFP, "vrefn": VREFN, "vthh": 0.6625, "vthl": 0.5375, "vx": 0.7875}
        row[out] = vo
        row[up] = VDD * (started and not sampling and recorded > 0)
        row[down] = VDD * (started and not sampling and recorded < 0)
        rows.append([row[name] for name in modelparams.COLUMNS])
    return {name: [row[index] for row in rows] for index, name in enumerate(modelparams.COLUMNS)}


def write(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(modelparams.COLUMNS) + "\n")
        for index in range(len(columns["time"])):
            handle.write(" ".join(f"{columns[name][index]:.9e}" for name in modelparams.COLUMNS) + "\n")


class Fit(unittest.TestCase):
    def test_known_gain_dac_offset_from_the_table(self):
        for half in ("a", "b"):
            values, pins, extras = modelparams.measure(table(half), half)
            self.assertAlmostEqual(values["gain"], 1.98, places=6)
            self.assertAlmostEqual(values["dac"], 0.248, places=6)
            self.assertAlmostEqual(values["offset"], 0.0015, places=6)
            self.assertAlmostEqual(values["vx"], 0.7883, places=6)
            self.assertLess(extras["misfit"], 1e-6)
            self.assertAlmostEqual(pins[0], VCM, places=9)

    def test_swapped_decisions_fail(self):
        """Decisions recorded the wrong way round put the thresholds out of order."""
        with self.assertRaisesRegex(TableError, "out of order"):
            modelparams.measure(table("a", swap=True), "a")

    def test_dac_sign_follows_the_decision(self):
        points = [(vs, decide(vs, 0.6625, 0.5375)) for vs in (0.37, 0.5, 0.55, 0.6, 0.65, 0.7, 0.83)]
        points = [(vs, -d, VCM + 2.0 * (vs - VCM) - d * 0.25) for vs, d in points]
        self.assertAlmostEqual(modelparams.fit(points, VCM)[1], -0.25, places=9)

    def test_fit_alone_catches_a_factor_of_two(self):
        points = [(vs, decide(vs, 0.6625, 0.5375), 0.0) for vs in (0.37, 0.5, 0.55, 0.6, 0.65, 0.7, 0.83)]
        points = [(vs, d, VCM + 2.0 * (vs - VCM) - d * 0.25 - 0.002) for vs, d, _ in points]
        gain, dac, offset, misfit = modelparams.fit(points, VCM)
        self.assertAlmostEqual(gain, 2.0, places=9)
        self.assertAlmostEqual(dac, 0.25, places=9)
        self.assertAlmostEqual(offset, -0.002, places=9)

    def test_fit_needs_every_decision(self):
        points = [(vs, 1, VCM + 2 * (vs - VCM) - 0.25) for vs in (0.7, 0.75, 0.8)]
        points += [(vs, 0, VCM + 2 * (vs - VCM)) for vs in (0.58, 0.62)]
        with self.assertRaisesRegex(TableError, "decisions -1, 0 and \\+1"):
            modelparams.fit(points, VCM)


class Thresholds(unittest.TestCase):
    def test_searched_thresholds_within_a_millivolt(self):
        for vthh, vthl in ((0.6641, 0.5362), (0.6500, 0.5480), (0.6700, 0.5300)):
            values, _, _ = modelparams.measure(table("a", vthh=vthh, vthl=vthl), "a")
            self.assertLessEqual(abs(values["vthh"] - vthh), 1.0e-3)
            self.assertLessEqual(abs(values["vthl"] - vthl), 1.0e-3)
            self.assertGreater(values["vthh"], values["vthl"])

    def test_bracket_in_either_order(self):
        pairs = [(0.664, True), (0.662, False), (0.83, True), (0.54, False)]
        self.assertAlmostEqual(modelparams.threshold(pairs, "x"), 0.663, places=9)
        self.assertAlmostEqual(modelparams.threshold(list(reversed(pairs)), "x"), 0.663, places=9)

    def test_decisions_out_of_order_fail(self):
        with self.assertRaisesRegex(TableError, "out of order"):
            modelparams.threshold([(0.664, False), (0.662, True)], "x")

    def test_wide_bracket_fails(self):
        with self.assertRaisesRegex(TableError, "did not close"):
            modelparams.threshold([(0.70, True), (0.66, False)], "x")

    def test_one_side_only_fails(self):
        with self.assertRaisesRegex(TableError, "one side"):
            modelparams.threshold([(0.70, True), (0.66, True)], "x")


class Settle(unittest.TestCase):
    def waveform(self, tau, drift=0.0, final=0.39, vx=0.7883, start=10e-9, step=0.25e-9, length=400e-9):
        times = [index * step for index in range(int(length / step) + 1)]
        values = [vx if time < start else final - (final - vx) * math.exp(-(time - start) / tau) + drift * (time - start)
                  for time in times]
        return times, values

    def test_exponential_gives_its_fraction(self):
        times, values = self.waveform(tau=12e-9)
        fraction, tau = modelparams.settle_fraction(times, values, 0.7883, 5e-9, 130e-9, 200e-9)
        self.assertAlmostEqual(fraction / math.exp(-120 / 12), 1.0, delta=0.02)
        self.assertAlmostEqual(tau, 12e-9, delta=0.1e-9)

    def test_time_constant_twice_as_long_is_seen(self):
        times, values = self.waveform(tau=24e-9, length=500e-9)
        fraction, _ = modelparams.settle_fraction(times, values, 0.7883, 5e-9, 130e-9, 350e-9)
        self.assertAlmostEqual(fraction / math.exp(-120 / 24), 1.0, delta=0.02)

    def test_drift_after_settling_is_not_settling(self):
        times, values = self.waveform(tau=12e-9, drift=2.6e3)
        fraction, _ = modelparams.settle_fraction(times, values, 0.7883, 5e-9, 130e-9, 200e-9)
        self.assertAlmostEqual(fraction / math.exp(-120 / 12), 1.0, delta=0.05)

    def test_slow_settling_is_read_directly(self):
        times, values = self.waveform(tau=40e-9, length=800e-9)
        fraction, tau = modelparams.settle_fraction(times, values, 0.7883, 5e-9, 130e-9, 500e-9)
        self.assertAlmostEqual(fraction / math.exp(-120 / 40), 1.0, delta=0.02)
        self.assertIsNone(tau)

    def test_upward_step_gives_the_same_fraction(self):
        times, values = self.waveform(tau=12e-9, final=0.83, vx=0.7)
        fraction, _ = modelparams.settle_fraction(times, values, 0.7, 5e-9, 130e-9, 200e-9)
        self.assertAlmostEqual(fraction / math.exp(-120 / 12), 1.0, delta=0.02)

    def test_slow_tail_beyond_the_final_value(self):
        """A fast ring (3 ns) and a tail of 1 % of the step from beyond the final value (20 ns)."""
        step, start, vx, final = 0.25e-9, 10e-9, 0.7883, 0.39
        times = [index * step for index in range(int(400e-9 / step) + 1)]
        values = []
        for time in times:
            t = max(time - start, 0.0)
            error = 1.01 * math.exp(-t / 3e-9) * math.cos(2 * math.pi * t / 30e-9) - 0.01 * math.exp(-t / 20e-9)
            values.append(final - (final - vx) * error)
        fraction, tau = modelparams.settle_fraction(times, values, vx, 5e-9, 130e-9, 200e-9)
        self.assertAlmostEqual(tau, 20e-9, delta=0.3e-9)
        self.assertAlmostEqual(fraction / (-0.01 * math.exp(-120 / 20)), 1.0, delta=0.03)

    def test_through_the_table(self):
        values, _, _ = modelparams.measure(table("b", tau=10e-9, drift=2e3), "b")
        expected = math.exp(-(TC - LEAD - TNOV - modelparams.READ_BEFORE) / 10e-9)
        self.assertAlmostEqual(values["settle"] / expected, 1.0, delta=0.1)
        self.assertAlmostEqual(values["gain"], 1.98, delta=0.002)

    def test_no_step_fails(self):
        times, values = self.waveform(tau=5e-9, final=0.78)
        with self.assertRaisesRegex(TableError, "step from VX"):
            modelparams.settle_fraction(times, values, 0.7883, 5e-9, 130e-9, 200e-9)


class Inputs(unittest.TestCase):
    def test_template_is_filled(self):
        with open(modelparams.TEMPLATE) as handle:
            deck = modelparams.fill(handle.read(), "/h/header.spice", "/h/cells.spice", "/k/cells.spice", True)
        self.assertIn(".include /h/header.spice\n", deck)
        self.assertIn(".include /h/cells.spice\n", deck)
        self.assertIn(".include /k/cells.spice\n", deck)
        self.assertIn(".param meas_b=1\n", deck)
        self.assertNotIn(".include header.spice", deck)

    def test_template_without_a_placeholder_fails(self):
        with self.assertRaisesRegex(modelparams.ParamError, "cells.spice"):
            modelparams.fill("* t\n.include header.spice\n.include sg13g2_stdcell.spice\n.param meas_b=0\n.end\n",
                             "h", "c", "s", False)

    def test_error_in_the_log_voids_the_run(self):
        with open(os.path.join(CASES, "modelparams_error.log")) as handle:
            self.assertIn("Timestep too small", modelparams.failed_run(handle.read()))
        self.assertIsNone(modelparams.failed_run("Circuit: * t\nOSDI(debug) x: WARNING: V(i1,c) too large\n"))

    def test_garbled_table_fails(self):
        with self.assertRaisesRegex(TableError, "not a number"):
            modelparams.columns(os.path.join(CASES, "modelparams_garbled.txt"))

    def test_missing_table_fails(self):
        with self.assertRaisesRegex(TableError, "cannot read"):
            modelparams.columns(os.path.join(CASES, "modelparams_absent.txt"))

    def test_short_run_fails(self):
        columns = table("a")
        cut = columns["time"].index(next(t for t in columns["time"] if t > 2.2e-6))
        short = {name: values[:cut] for name, values in columns.items()}
        with self.assertRaisesRegex(TableError, "sampling phases"):
            modelparams.measure(short, "a")

    def test_failed_process_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = open(os.path.join(folder, "run.log"), "w")
            process = subprocess.Popen([sys.executable, "-c", "import sys; sys.exit(3)"], stdout=log)
            with self.assertRaisesRegex(modelparams.ParamError, "exit 3"):
                modelparams.finish(folder, process, log)

    def test_written_table_reads_back(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model_residue.txt")
            write(path, table("a"))
            values, _, _ = modelparams.measure(modelparams.columns(path), "a")
        self.assertAlmostEqual(values["gain"], 1.98, places=5)

    def test_params_file_has_every_key(self):
        values = {half: modelparams.measure(table(half), half)[0] for half in ("a", "b")}
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            modelparams.write_params(path, [VCM, VREFP, VREFN], values)
            with open(path) as handle:
                keys = [line.split()[0] for line in handle if line.strip()]
        self.assertEqual(keys, modelparams.KEYS)

    def test_more_than_two_runs_at_once_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(modelparams.ParamError, "1 or 2 runs"):
                modelparams.run(folder, at_once=3)

    def test_without_signoff_it_fails(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, TOOL, folder], env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_HEADER is not set", result.stderr)


if __name__ == "__main__":
    unittest.main()


class OnePole(unittest.TestCase):
    """A one-pole half whose step settles to 1e-2 at the converter's time: the model built from the
    measured parameters (model/half.sv in Icarus) gives the table's residue there within 1e-4 of
    the step, which a fit to the reads plus settle applied again misses by settle x (vo - vx)."""

    def test_model_output_matches_the_table(self):
        read_time = TC - LEAD - TNOV - modelparams.READ_BEFORE
        columns = table("a", tau=read_time / math.log(100))
        values, pins, _ = modelparams.measure(columns, "a")
        found, _ = modelparams.cycles(columns, "a")
        outputs = self.half_model(values, pins[0], [cycle["level"] for cycle in found])
        self.assertEqual(len(outputs), len(found))
        for cycle, output in zip(found, outputs):
            step = cycle["vo"] - values["vx"]
            final = VCM + 1.98 * (cycle["level"] - VCM) - cycle["d"] * 0.248 + 0.0015
            self.assertAlmostEqual((final - cycle["vo"]) / (final - values["vx"]), 1e-2, delta=1e-4)
            self.assertLess(abs(output - cycle["vo"]), 1e-4 * abs(step))
            # settle applied to the reads themselves misses by about 1 % of the step
            twice = cycle["vo"] - values["settle"] * (cycle["vo"] - values["vx"])
            self.assertGreater(abs(twice - cycle["vo"]), 5e-3 * abs(step))

    def half_model(self, values, vcm, levels):
        """vo of model/half.sv after each level is sampled (ps falls), from Icarus."""
        root = os.path.join(os.path.dirname(__file__), "..")
        with tempfile.TemporaryDirectory() as work:
            bench = os.path.join(work, "one_half.sv")
            steps = "".join(f"    vin_ext = {level:.9f}; ps = 1'b1; #10; ps = 1'b0; #0.5;"
                            f" $display(\"vo %.9f\", vo);\n" for level in levels)
            with open(bench, "w") as handle:
                handle.write("`timescale 1ns / 1ps\nmodule one_half;\n  logic ps = 1'b1, selin = 1'b1, dp, dn;\n"
                             "  real vin_ext = 0.6, vin_loop = 0.6, vo;\n  half_model dut (.*);\n  initial begin\n"
                             f"    dut.set_params({values['gain']:.9g}, {values['dac']:.9g}, {values['offset']:.9g}, "
                             f"{values['vthh']:.9g}, {values['vthl']:.9g}, {values['settle']:.9g}, "
                             f"{values['vx']:.9g}, {vcm:.9g});\n    #5;\n{steps}    $finish;\n  end\nendmodule\n")
            compiled = os.path.join(work, "one_half.vvp")
            subprocess.run(["iverilog", "-g2012", "-s", "one_half", "-o", compiled, bench,
                            os.path.join(root, "model", "half.sv")], check=True, timeout=60)
            result = subprocess.run(["vvp", "-n", compiled], capture_output=True, text=True, timeout=60, check=True)
        return [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("vo ")]
