"""tools/plots.py without matplotlib: its run finding, its readers and the figures in its labels.

The run folders are built in a scratch folder by each test; the garbled inputs are in tests/cases.
"""

import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plots  # noqa: E402
import residue  # noqa: E402
import staircase  # noqa: E402
from test_residue import LEVELS, cycles_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
T = 125e-9
IDEAL = [8 * step + 4 for step in range(staircase.STEPS)]


def write_table(path, columns, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def codes_rows(codes, period=8 * T, points=16, first_valid=1, offset=0.0):
    """The convert bench's codes.txt: code k is shown by a VALID pulse of one clock in phase 2 of the
    conversion after its own, as the sequencer does; conversions start at `offset`."""
    rows = []
    for index in range(len(codes) + 1):
        for point in range(points):
            time = offset + (index + point / points) * period
            phase = point * 8 // points          # 0 is phase 1
            shown = index - first_valid
            valid = VDD if phase == 1 and 0 <= shown < len(codes) else 0.0
            code = codes[shown] if 0 <= shown < len(codes) else 0
            rows.append([time, VDD, valid] + [VDD * ((code >> bit) & 1) for bit in range(7, -1, -1)])
    return rows


def timing_rows(clocks, start=2, points=20):
    """timing.txt over `clocks` clocks: conversions from clock `start` on, phase 1 at each clock
    start + 8 c; PH high in phases 1 3 5 7, SELIN from mid phase 8 to mid phase 2."""
    rows = []
    for clock in range(clocks):
        for point in range(points):
            time = (clock + point / points) * T
            phase = (clock - start) % 8           # 0 is phase 1
            high_half = point < points // 2
            ph = VDD if phase % 2 == 0 else 0.0
            selin = VDD if phase == 0 or (phase == 1 and high_half) or (phase == 7 and not high_half) else 0.0
            clk = VDD if high_half else 0.0
            rows.append([time, VDD, clk, ph, selin, 0.0, VDD if phase == 1 else 0.0, 0, 0, 0, 0, 0.6, 0.6, 0.6])
    return rows


class Scratch(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp(prefix="test-plots-")
        self.addCleanup(shutil.rmtree, self.root)

    def run_dir(self, name="adc"):
        path = os.path.join(self.root, name, "spec")
        os.makedirs(path, exist_ok=True)
        return os.path.join(self.root, name)

    def spec(self, run, bench, folder, *files):
        """A run folder RUN/spec/bench/folder holding copies of `files` (source, name)."""
        path = os.path.join(run, "spec", bench, folder)
        os.makedirs(path, exist_ok=True)
        for source, name in files:
            shutil.copy(source, os.path.join(path, name))
        return path


class RunFinding(Scratch):
    def test_spec_folder_of_run_and_sim_and_spec_itself(self):
        run = self.run_dir("adc")
        sim = self.run_dir("adc.sim.convert")
        self.assertEqual(plots.spec_folder(run), os.path.join(run, "spec"))
        self.assertEqual(plots.spec_folder(sim), os.path.join(sim, "spec"))
        self.assertEqual(plots.spec_folder(os.path.join(sim, "spec")), os.path.join(sim, "spec"))

    def test_missing_run_folder_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.spec_folder(os.path.join(self.root, "no_such_run"))
        os.makedirs(os.path.join(self.root, "not_a_run"))
        with self.assertRaises(plots.PlotError):
            plots.spec_folder(os.path.join(self.root, "not_a_run"))

    def test_bench_in_one_run_of_two(self):
        first, second = self.run_dir("adc.sim.loop"), self.run_dir("adc.sim.convert")
        self.spec(second, "convert", "tt_fast_1.0")
        specs = [plots.spec_folder(first), plots.spec_folder(second)]
        self.assertEqual(plots.bench_folder(specs, "convert"), os.path.join(second, "spec", "convert"))
        self.assertIsNone(plots.bench_folder(specs, "loop"))

    def test_bench_in_two_runs_fails(self):
        first, second = self.run_dir("adc"), self.run_dir("adc.sim.loop")
        self.spec(first, "loop", "tt_fast_1")
        self.spec(second, "loop", "tt_fast_1.0")
        with self.assertRaises(plots.PlotError):
            plots.bench_folder([plots.spec_folder(first), plots.spec_folder(second)], "loop")

    def test_run_names(self):
        run = self.run_dir()
        for name in ("tt_fast_1", "ss_cold_fast_0.0", "ff_wcs_low_hot_fast_1", "tt_fast_1.0_sample_2",
                     "tt_fast_1_sample_10"):
            self.spec(run, "residue", name)
        with open(os.path.join(run, "spec", "residue", "notes.txt"), "w") as handle:
            handle.write("a file beside the runs is not a run\n")
        runs = plots.bench_runs(os.path.join(run, "spec", "residue"))
        self.assertEqual(sorted(runs, key=str), sorted([("tt", "1", None), ("ss_cold", "0", None),
                                                        ("ff_wcs_low_hot", "1", None), ("tt", "1", 2),
                                                        ("tt", "1", 10)], key=str))

    def test_unknown_run_name_fails(self):
        run = self.run_dir()
        self.spec(run, "loop", "tt_fast_1")
        self.spec(run, "loop", "tt_slow")
        with self.assertRaises(plots.PlotError):
            plots.bench_runs(os.path.join(run, "spec", "loop"))

    def test_same_run_twice_fails(self):
        run = self.run_dir()
        self.spec(run, "loop", "tt_fast_1")
        self.spec(run, "loop", "tt_fast_1.0")
        with self.assertRaises(plots.PlotError):
            plots.bench_runs(os.path.join(run, "spec", "loop"))

    def test_half_source_from_cells(self):
        folder = os.path.join(self.root, "one")
        os.makedirs(folder)
        self.assertIn("no cells.spice", plots.half_source(folder))
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write("* The cells of bench loop\n* half, extracted by the project\n.subckt half a b\n")
        self.assertEqual(plots.half_source(folder), "extracted half")
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write("* The cells of bench loop\n* half\n.subckt half a b\n")
        self.assertEqual(plots.half_source(folder), "schematic half")

    def test_no_run_exits_one(self):
        self.assertEqual(plots.main([os.path.join(self.root, "no_such_run"), os.path.join(self.root, "out")]), 1)
        self.assertFalse(os.path.exists(os.path.join(self.root, "out")))

    def test_run_without_benches_exits_one(self):
        run = self.run_dir()
        out = os.path.join(self.root, "out")
        for name in ("staircase", "residue", "loop", "timing"):
            self.assertEqual(plots.main([run, out, "--only", name]), 1)
        self.assertFalse(os.path.exists(out))

    def test_unknown_plot_is_refused(self):
        with self.assertRaises(SystemExit):
            plots.main([self.run_dir(), os.path.join(self.root, "out"), "--only", "loop,bode"])


class Staircase(Scratch):
    def write_codes(self, run, folder, codes):
        path = os.path.join(run, "spec", "convert", folder, "codes.txt")
        write_table(path, staircase.COLUMNS, codes_rows(codes))
        return path

    def test_ideal_codes_have_no_inl(self):
        run = self.run_dir()
        codes, inl, _ = plots.staircase_curve(self.write_codes(run, "tt_fast_1", IDEAL))
        self.assertEqual(codes, IDEAL)
        self.assertEqual(max(abs(error) for error in inl), 0.0)

    def test_inl_keeps_its_sign_and_step(self):
        run = self.run_dir()
        for change, sign in ((+2, 1), (-3, -1)):
            codes = list(IDEAL)
            codes[10] += change
            _, inl, _ = plots.staircase_curve(self.write_codes(run, "tt_fast_1", codes))
            self.assertAlmostEqual(inl[10], change)
            self.assertEqual(max(range(len(inl)), key=lambda step: sign * inl[step]), 10)

    def test_missing_corners_are_named(self):
        run = self.run_dir()
        self.write_codes(run, "tt_fast_1.0", IDEAL)
        curves, notes, _, _ = plots.gather_staircase([plots.spec_folder(run)])
        self.assertEqual(list(curves), [("tt", "fast")])
        self.assertEqual(notes, ["ss_cold fast: no run", "ff_hot fast: no run"])

    def test_slow_range_missing_corners_are_named_once_one_ran(self):
        run = self.run_dir()
        for corner in plots.CORNERS:
            self.write_codes(run, f"{corner}_fast_1", IDEAL)
        self.write_codes(run, "ss_cold_fast_0", IDEAL)
        curves, notes, _, _ = plots.gather_staircase([plots.spec_folder(run)])
        self.assertEqual(len(curves), 4)
        self.assertEqual(notes, ["tt slow: no run", "ff_hot slow: no run"])

    def test_short_run_is_named(self):
        run = self.run_dir()
        self.write_codes(run, "tt_fast_1", IDEAL[:20])
        curves, notes, _, _ = plots.gather_staircase([plots.spec_folder(run)])
        self.assertEqual(len(curves[("tt", "fast")][0]), 20)
        self.assertIn("tt fast: 20 of 32 codes", notes[0])

    def test_run_without_codes_fails(self):
        run = self.run_dir()
        self.spec(run, "convert", "tt_fast_1")
        with self.assertRaises(plots.PlotError):
            plots.gather_staircase([plots.spec_folder(run)])

    def test_only_other_corners_fail(self):
        run = self.run_dir()
        self.write_codes(run, "ss_hot_fast_1", IDEAL)
        with self.assertRaises(plots.PlotError):
            plots.gather_staircase([plots.spec_folder(run)])

    def test_garbled_codes_fail(self):
        run = self.run_dir()
        self.spec(run, "convert", "tt_fast_1", (os.path.join(CASES, "staircase_garbled.txt"), "codes.txt"))
        with self.assertRaises(staircase.TableError):
            plots.gather_staircase([plots.spec_folder(run)])
        self.assertEqual(plots.main([run, os.path.join(self.root, "out"), "--only", "staircase"]), 1)


class Residue(Scratch):
    def write_residue(self, run, folder, **change):
        table = cycles_table(LEVELS, **change)
        rows = list(zip(*(table[name] for name in residue.COLUMNS)))
        write_table(os.path.join(run, "spec", "residue", folder, "residue.txt"), residue.COLUMNS, rows)

    def test_gain_error_with_its_sign_and_offset_removed(self):
        run = self.run_dir()
        self.write_residue(run, "tt_fast_1", gain=2.02, offset=0.004)
        self.write_residue(run, "tt_fast_1_sample_1", gain=1.98)
        curves, notes, _, _ = plots.gather_residue([plots.spec_folder(run)])
        self.assertEqual(notes, [])
        levels, errors, count, _ = curves["no mismatch"]
        self.assertEqual(count, len(LEVELS))
        self.assertEqual(levels, sorted(levels))
        # 0.02 (vin - vcm) at 0.84 V and 0.36 V: +-4.8 mV about a mid-range of 4 mV, taken out
        self.assertAlmostEqual(errors[-1], 4.8, places=3)
        self.assertAlmostEqual(errors[0], -4.8, places=3)
        self.assertAlmostEqual(curves["sample 1"][1][-1], -4.8, places=3)

    def test_samples_in_number_order_and_no_nominal_is_named(self):
        run = self.run_dir()
        for sample in (10, 2, 1):
            self.write_residue(run, f"tt_fast_1.0_sample_{sample}")
        self.write_residue(run, "ss_cold_fast_1")
        curves, notes, _, _ = plots.gather_residue([plots.spec_folder(run)])
        self.assertEqual(list(curves), ["sample 1", "sample 2", "sample 10"])
        self.assertEqual(notes, ["no run without mismatch"])

    def test_run_without_table_fails(self):
        run = self.run_dir()
        self.write_residue(run, "tt_fast_1")
        self.spec(run, "residue", "tt_fast_1_sample_1")
        with self.assertRaises(plots.PlotError):
            plots.gather_residue([plots.spec_folder(run)])

    def test_no_tt_run_fails(self):
        run = self.run_dir()
        self.write_residue(run, "ff_hot_fast_1")
        with self.assertRaises(plots.PlotError):
            plots.gather_residue([plots.spec_folder(run)])

    def test_garbled_table_fails(self):
        run = self.run_dir()
        self.spec(run, "residue", "tt_fast_1", (os.path.join(CASES, "residue_garbled.txt"), "residue.txt"))
        with self.assertRaises(staircase.TableError):
            plots.gather_residue([plots.spec_folder(run)])


def loop_rows(gain_1k=60.0, phase=-100.0, decades=(1, 7)):
    """One pole below 1 kHz: -20 dB a decade, 20 points a decade, a constant phase."""
    rows = []
    for index in range(20 * decades[0], 20 * decades[1] + 1):
        frequency = 10 ** (index / 20)
        rows.append([frequency, gain_1k - 20 * math.log10(frequency / 1e3) if frequency > 1e3 else gain_1k, phase])
    return rows


class Loop(Scratch):
    def write_loop(self, run, folder, levels=plots.LOOP_LEVELS + ("az",), **shape):
        for level in levels:
            write_table(os.path.join(run, "spec", "loop", folder, f"loop_{level}.txt"), plots.LOOP_COLUMNS,
                        loop_rows(**shape))

    def test_unity_gain_and_margin(self):
        frequency, gain, phase = zip(*loop_rows(gain_1k=60.0, phase=-120.0))
        crossing, margin = plots.unity_gain(frequency, gain, phase)
        self.assertAlmostEqual(crossing, 1e6, delta=1e3)
        self.assertAlmostEqual(margin, 60.0)

    def test_first_falling_crossing_is_taken(self):
        frequency = [1e3, 1e4, 1e5, 1e6, 1e7]
        gain = [-5.0, 10.0, 10.0, -10.0, -30.0]      # rises through 0 dB first, then falls
        phase = [-10.0, -20.0, -60.0, -140.0, -170.0]
        crossing, margin = plots.unity_gain(frequency, gain, phase)
        self.assertAlmostEqual(crossing, 5.5e5)
        self.assertAlmostEqual(margin, 80.0)

    def test_no_crossing(self):
        frequency, gain, phase = zip(*loop_rows(gain_1k=60.0, decades=(1, 5)))
        self.assertIsNone(plots.unity_gain(frequency, gain, phase))

    def test_read_loop(self):
        run = self.run_dir()
        self.write_loop(run, "tt_fast_1", levels=("0.6",))
        frequency, gain, phase = plots.read_loop(os.path.join(run, "spec", "loop", "tt_fast_1", "loop_0.6.txt"))
        self.assertAlmostEqual(frequency[0], 10.0)
        self.assertAlmostEqual(gain[0], 60.0)
        self.assertAlmostEqual(phase[0], -100.0)

    def test_missing_levels_and_corners_are_named(self):
        run = self.run_dir()
        self.write_loop(run, "tt_fast_1.0", levels=("0.35", "0.6"))
        self.write_loop(run, "ff_hot_fast_1.0")
        self.write_loop(run, "ss_cold_fast_0.0")
        curves, notes, _, _ = plots.gather_loop([plots.spec_folder(run)])
        self.assertEqual(sorted(curves), ["ff_hot", "tt"])
        self.assertEqual(sorted(curves["tt"]), ["0.35", "0.6"])
        self.assertEqual(notes, ["tt: no loop at 0.85, az", "ss_cold: no run"])

    def test_run_without_tables_fails(self):
        run = self.run_dir()
        self.spec(run, "loop", "tt_fast_1")
        with self.assertRaises(plots.PlotError):
            plots.gather_loop([plots.spec_folder(run)])

    def test_garbled_and_falling_tables_fail(self):
        for case in ("loop_garbled.txt", "loop_frequency_falling.txt", "staircase_wrong_header.txt"):
            with self.assertRaises(staircase.TableError):
                plots.read_loop(os.path.join(CASES, case))
        run = self.run_dir()
        self.spec(run, "loop", "tt_fast_1", (os.path.join(CASES, "loop_garbled.txt"), "loop_0.6.txt"))
        self.assertEqual(plots.main([run, os.path.join(self.root, "out"), "--only", "loop"]), 1)


class Timing(Scratch):
    def write_convert(self, run, clocks=24, codes=(3, 77, 200)):
        folder = os.path.join(run, "spec", "convert", "tt_fast_1.0")
        write_table(os.path.join(folder, "timing.txt"), plots.TIMING_COLUMNS, timing_rows(clocks))
        write_table(os.path.join(folder, "codes.txt"), staircase.COLUMNS, codes_rows(list(codes), offset=2 * T))
        return folder

    def test_window_is_a_conversion_at_a_rise_of_ph_with_selin(self):
        table = plots.read_timing(os.path.join(self.write_convert(self.run_dir()), "timing.txt"))
        start, phase1, end, period = plots.timing_window(table)
        self.assertAlmostEqual(period, T, delta=T / 1000)
        # phases 1 start at 2 T and 10 T; only the one at 10 T fits with its next phase 2, and the
        # rise of PH at 12 T, nearer the middle, is phase 3 with SELIN low
        # (edges fall between two points of the table, T / 40 early)
        self.assertAlmostEqual(phase1, 10 * T, delta=T / 20)
        self.assertAlmostEqual(start, 9.5 * T, delta=T / 20)
        self.assertAlmostEqual(end, 20.25 * T, delta=T / 20)

    def test_code_and_step_of_the_conversion(self):
        run = self.run_dir()
        self.write_convert(run)
        rows, phase1, _, code, step, _, _ = plots.gather_timing([plots.spec_folder(run)])
        # conversion 1 (phase 1 at 10 T) shows its code in phase 2 of conversion 2, at 19 T
        self.assertEqual((code, step), (77, 1))
        self.assertAlmostEqual(rows["time"][0], 9.5 * T, delta=T / 20)
        self.assertAlmostEqual(rows["time"][-1], 20.25 * T, delta=T / 20)

    def test_table_without_a_whole_conversion_fails(self):
        run = self.run_dir()
        self.write_convert(run, clocks=12)
        with self.assertRaises(staircase.TableError):
            plots.gather_timing([plots.spec_folder(run)])

    def test_missing_codes_or_timing_fail(self):
        run = self.run_dir()
        folder = self.write_convert(run)
        os.remove(os.path.join(folder, "codes.txt"))
        with self.assertRaises(plots.PlotError):
            plots.gather_timing([plots.spec_folder(run)])
        self.write_convert(run)
        os.remove(os.path.join(folder, "timing.txt"))
        with self.assertRaises(plots.PlotError):
            plots.gather_timing([plots.spec_folder(run)])

    def test_codes_without_valid_in_the_window_fail(self):
        run = self.run_dir()
        folder = self.write_convert(run, codes=(3,))
        self.assertTrue(os.path.isfile(os.path.join(folder, "codes.txt")))
        with self.assertRaises(plots.PlotError):
            plots.gather_timing([plots.spec_folder(run)])

    def test_wrong_header_fails(self):
        with self.assertRaises(staircase.TableError):
            plots.read_timing(os.path.join(CASES, "timing_wrong_header.txt"))
        run = self.run_dir()
        self.spec(run, "convert", "tt_fast_1", (os.path.join(CASES, "timing_wrong_header.txt"), "timing.txt"))
        self.assertEqual(plots.main([run, os.path.join(self.root, "out"), "--only", "timing"]), 1)


class Spectrum(Scratch):
    def test_full_scale_sine_is_zero_dbfs(self):
        samples, cycles = 256, 5
        for amplitude, level in ((128.0, 0.0), (64.0, -6.0206)):
            codes = [128 + amplitude * math.sin(2 * math.pi * cycles * index / samples) for index in range(samples)]
            bins, levels = plots.spectrum_dbfs(codes)
            self.assertEqual(int(bins[0]), 1)
            self.assertEqual(len(bins), samples // 2)
            self.assertAlmostEqual(float(levels[cycles - 1]), level, places=3)
            self.assertLess(float(max(levels[:cycles - 1].max(), levels[cycles:].max())), -100)

    def test_printed_figure(self):
        self.assertEqual(plots.printed_figure("mid_v = 0.6\nsndr_db = 49.818\n", "sndr_db"), 49.818)
        for text in ("mid_v = 0.6\n", "sndr_db = 49.8\nsndr_db = 49.9\n", "sndr_db = nope\n"):
            with self.assertRaises(plots.PlotError):
                plots.printed_figure(text, "sndr_db")

    def test_parameter_files(self):
        run = self.run_dir()
        specs = [plots.spec_folder(run)]
        self.assertIsNone(plots.model_params(specs)[0])
        with self.assertRaises(plots.PlotError):
            plots.model_params(specs, os.path.join(CASES, "no_such_params.txt"))
        chosen = os.path.join(CASES, "model_ideal.txt")
        self.assertEqual(plots.model_params(specs, chosen)[0], chosen)
        folder = self.spec(run, "model", "tt_fast_1.0", (chosen, "params.txt"))
        self.assertEqual(plots.model_params(specs)[0], os.path.join(folder, "params.txt"))
        self.spec(run, "model", "tt_fast_1.0/model", (chosen, "params.txt"))
        with self.assertRaises(plots.PlotError):
            plots.model_params(specs)

    def test_model_bench_without_params_fails(self):
        run = self.run_dir()
        self.spec(run, "model", "tt_fast_1")
        with self.assertRaises(plots.PlotError):
            plots.model_params([plots.spec_folder(run)])

    def test_ideal_model_spectrum(self):
        bins, levels, value, what = plots.gather_spectrum([plots.spec_folder(self.run_dir())])
        self.assertIn("ideal halves", what)
        self.assertTrue(49.7 < value < 50.1)
        self.assertEqual(int(bins[int(levels.argmax())]), plots.model.SINE_CYCLES)

    def test_garbled_parameters_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.gather_spectrum([plots.spec_folder(self.run_dir())], os.path.join(CASES, "model_garbled.txt"))


class Layout(Scratch):
    def test_missing_gds_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.gather_layout(os.path.join(self.root, "half.gds"))
        self.assertEqual(plots.main([self.run_dir(), os.path.join(self.root, "out"), "--only", "half_layout",
                                     "--gds", os.path.join(self.root, "half.gds")]), 1)


if __name__ == "__main__":
    unittest.main()


class RunName(unittest.TestCase):
    """Captions name a run by its commit, never by a folder of the machine that drew it."""

    def git(self, folder, *args):
        import subprocess
        subprocess.run(["git", "-C", folder, *args], check=True, capture_output=True)

    def test_commit_and_uncommitted_changes(self):
        with tempfile.TemporaryDirectory() as work:
            self.git(work, "init", "-q")
            with open(os.path.join(work, "deck.sp"), "w") as handle:
                handle.write("* deck\n")
            self.git(work, "add", "deck.sp")
            self.git(work, "-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-qm", "deck")
            run = os.path.join(work, "build", "signoff", "adc", "spec", "convert")
            os.makedirs(run)
            name = plots.run_name(run)
            self.assertRegex(name, r"^the run of commit [0-9a-f]{7}$")
            self.assertNotIn(work, name)
            with open(os.path.join(work, "deck.sp"), "a") as handle:
                handle.write("* changed\n")
            self.assertTrue(plots.run_name(run).endswith("with uncommitted changes"))

    def test_outside_a_checkout(self):
        with tempfile.TemporaryDirectory() as work:
            self.assertEqual(plots.run_name(work), "a run outside any git checkout")

    def test_corners_in_their_order(self):
        self.assertEqual(plots.corners_of({("ff_hot", "fast"): 1, ("tt", "slow"): 2}), "tt, ff_hot")
        self.assertEqual(plots.corners_of(["ss_cold", "tt"]), "tt, ss_cold")
