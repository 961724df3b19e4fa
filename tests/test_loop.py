import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import loop  # noqa: E402
import modelparams  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Nodesets(unittest.TestCase):
    def test_ic_lines_become_nodesets(self):
        self.assertEqual(loop.nodesets(case("loop_nodes.txt"), 20e-6),
                         ".nodeset v(voa)=0.6\n.nodeset v(xa.xmdac_loop_t)=1.08\n.nodeset v(xbias.nb)=-0.0125\n")

    def test_garbled_line_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.nodesets(case("loop_nodes_garbled.txt"), 20e-6)

    def test_value_not_finite_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.nodesets(case("loop_nodes_nan.txt"), 20e-6)

    def test_recorded_before_the_end_fails(self):
        # recorded at 10 us: the slow range's 20 us transient stopped early; the fast range's ends there
        with self.assertRaises(loop.LoopError):
            loop.nodesets(case("loop_nodes_early.txt"), 20e-6)
        self.assertEqual(loop.nodesets(case("loop_nodes_early.txt"), 10e-6), ".nodeset v(voa)=0.6\n")

    def test_no_time_or_no_node_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.nodesets(".ic v(voa) = 0.6\n", 20e-6)
        with self.assertRaises(loop.LoopError):
            loop.nodesets("* Recorded at simulation time: 2e-05\n", 20e-6)
        with self.assertRaises(loop.LoopError):
            loop.nodesets("", 20e-6)


class Figures(unittest.TestCase):
    def test_run2_log(self):
        found = loop.figures(case("loop_run2.log"))
        self.assertEqual(found["vo_err_mv"], [1.149467e-4, 4.431926e-2, 40.0])
        self.assertEqual(found["pm_deg"], [78.537, 77.6522, 0.0])
        self.assertEqual(found["ugf_mhz"], [18.78892, 18.55762])
        self.assertEqual(found["boost_v"], [1.079, 1.078, 1.077])
        self.assertNotIn("pm_az_deg", found)

    def test_run3_log(self):
        found = loop.figures(case("loop_run3.log"), loop.AZ_COUNTS, {})
        self.assertEqual(found, {"pm_az_deg": [61.5045]})
        self.assertNotIn("ugf_az_hz", found)

    def test_figure_of_the_other_run_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.figures(case("loop_run2.log") + case("loop_run3.log"))
        with self.assertRaises(loop.LoopError):
            loop.figures(case("loop_run3.log") + case("loop_run2.log"), loop.AZ_COUNTS, {})

    def test_missing_or_repeated_or_nan_fails(self):
        text = case("loop_run2.log")
        for broken in (text.replace("pm_deg = 7.8537000000e+01\n", ""),
                       text + "pm_deg = 61\n",
                       text.replace("pm_deg = 7.7652200000e+01", "pm_deg = nan"),
                       text.replace("vo_v = 5.9995570000e-01", "vo_v = 0.6x")):
            with self.assertRaises(loop.LoopError):
                loop.figures(broken)

    def test_figure_split_by_a_note_fails(self):
        # tests/cases/loop_run2_split.log: the second boost_v split by stderr notes as the faulty
        # deck's log at ss_cold, fast range was ("boost_v = 1.079503489Note: vdd: ...")
        with self.assertRaisesRegex(loop.LoopError, "garbled boost_v"):
            loop.figures(case("loop_run2_split.log"))
        # a figure printed only where a level was met (up to three times) fails too when split
        text = case("loop_run2.log").replace("ugf_mhz = 1.8557620000e+01\n",
                                             "ugf_mhz = 1.85576Note: vdd: dc value used\n20000e+01\n")
        with self.assertRaisesRegex(loop.LoopError, "garbled ugf_mhz"):
            loop.figures(text)
        text = case("loop_run3.log").replace("pm_az_deg = 6.1504500000e+01\n", "pm_az_deg = 6.15Note: x\n04500000e+01\n")
        with self.assertRaisesRegex(loop.LoopError, "garbled pm_az_deg"):
            loop.figures(text, loop.AZ_COUNTS, {})


class Bench(unittest.TestCase):
    """tools/loop.py's main with a stand-in ngspice (tests/cases/loop_fake_ngspice.py)."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        bin_dir = os.path.join(self.folder, "bin")
        os.makedirs(bin_dir)
        os.symlink(os.path.join(CASES, "loop_fake_ngspice.py"), os.path.join(bin_dir, "ngspice"))
        self.run_dir = os.path.join(self.folder, "run")
        os.makedirs(self.run_dir)
        self.calls = os.path.join(self.folder, "calls.txt")
        self.saved = dict(os.environ)
        os.environ.update({"PATH": bin_dir + os.pathsep + os.environ["PATH"], "SIGNOFF_DIR": self.run_dir,
                           "SIGNOFF_HEADER": os.path.join(CASES, "loop_header.spice"),
                           "SIGNOFF_NETLIST": os.path.join(CASES, "loop_cells_extracted.spice"),
                           "SIGNOFF_FAST": "0.0", "LOOP_FAKE": "ok", "LOOP_FAKE_CALLS": self.calls})

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.saved)
        shutil.rmtree(self.folder)

    def main(self, **environ):
        os.environ.update(environ)
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = loop.main(["loop.py"])
        return code, out.getvalue(), err.getvalue()

    def read(self, *parts):
        with open(os.path.join(self.run_dir, *parts)) as handle:
            return handle.read()

    def called(self):
        if not os.path.exists(self.calls):
            return []
        with open(self.calls) as handle:
            return handle.read().split()

    def test_four_runs(self):
        code, out, _ = self.main()
        self.assertEqual(code, 0)
        # two settling runs at once, then two measuring runs at once
        calls = self.called()
        self.assertEqual(sorted(calls[:2]), [os.path.join(self.run_dir, "settle"), os.path.join(self.run_dir, "settle_az")])
        self.assertEqual(sorted(calls[2:]), [self.run_dir, os.path.join(self.run_dir, "az")])
        self.assertIn("vo_err_mv = 40\n", out)
        self.assertIn("pm_az_deg = 61.5045\n", out)
        self.assertEqual(out.count("pm_deg = "), 3)
        self.assertEqual(self.read("loop_nodeset.spice"), loop.nodesets(case("loop_nodes.txt"), 20e-6))
        self.assertEqual(self.read("az", "loop_nodeset.spice"), loop.nodesets(case("loop_nodes.txt"), 20e-6))
        settle, measure = self.read("settle", "run.sp"), self.read("run.sp")
        settle_az, az = self.read("settle_az", "run.sp"), self.read("az", "run.sp")
        # run 1: slow range 20 us from uic, 1 Mohm after the header's parameters, no nodeset include
        self.assertIn("tran 2n 20u uic", settle)
        self.assertIn("wrnodev loop_nodes.txt", settle)
        self.assertNotIn(".include loop_nodeset.spice", settle)
        self.assertNotIn("ac dec", settle)
        self.assertLess(settle.rindex(".param fast=0.0"), settle.index(".param rdc=1e+06 rkeep=1e+06\n"))
        self.assertIn("alter isum dc = $&current", settle)
        # the unity-gain state: back to unity gain at half the transient, no current into the summing node
        self.assertIn("tran 2n 20u uic", settle_az)
        self.assertLess(settle_az.rindex(".param fast=0.0"), settle_az.index(".param rdc=1e+06 rkeep=1e+06 taz=10u"))
        self.assertNotIn("alter isum", settle_az)
        self.assertNotIn("ac dec", settle_az)
        # run 2: the deck as it stands, the header's parameters last
        self.assertIn(".include loop_nodeset.spice", measure)
        self.assertNotIn("rdc=1e+06", measure)
        self.assertNotIn("wrnodev", measure)
        self.assertIn("ac dec", measure)
        self.assertLess(measure.index(".param rdc=1e9 rkeep=10e6"), measure.rindex(".param vdd=1.08"))
        self.assertTrue(measure.rstrip().endswith(".end"))
        # each measuring run has its own part of the control section
        self.assertIn("foreach target", measure)
        self.assertNotIn("alter vck1 dc", measure)
        self.assertIn("alter vck1 dc", az)
        self.assertNotIn("foreach target", az)
        self.assertIn(".include loop_nodeset.spice", az)
        self.assertIn("set wr_vecnames", az)

    def test_fast_range_settles_10us(self):
        self.assertEqual(self.main(SIGNOFF_FAST="1.0")[0], 0)
        self.assertIn("tran 2n 10u uic", self.read("settle", "run.sp"))
        self.assertIn("tran 2n 10u uic", self.read("settle_az", "run.sp"))
        self.assertIn(" taz=5u", self.read("settle_az", "run.sp"))

    def test_failed_unity_gain_run_fails(self):
        for mode in ("az_fails", "az_twice", "az_no_op"):
            with self.subTest(mode=mode):
                code, out, err = self.main(LOOP_FAKE=mode)
                self.assertEqual(code, 1)
                self.assertEqual(out, "")
                self.assertTrue(err.startswith("loop: "))

    def test_parts_must_be_there_in_order(self):
        lines = [".control", "set noaskquit", "* PART amplify", "op", "* PART unity gain", "ac", ".endc", ".end"]
        self.assertEqual(loop.part_deck(lines, "unity gain"), ".control\nset noaskquit\n* PART unity gain\nac\n.endc\n.end\n")
        self.assertEqual(loop.part_deck(lines, "amplify"), ".control\nset noaskquit\n* PART amplify\nop\n.endc\n.end\n")
        for broken in ([line for line in lines if line != "* PART unity gain"],
                       [lines[0], lines[1], lines[4], lines[5], lines[2], lines[3]] + lines[6:],
                       lines[:5] + ["* PART amplify"] + lines[5:]):
            with self.assertRaises(loop.LoopError):
                loop.part_deck(broken, "amplify")

    def test_extracted_names_are_flat(self):
        self.assertEqual(self.main()[0], 0)
        for deck in (self.read("run.sp"), self.read("settle", "run.sp")):
            self.assertIn("xa.xmdac_ext_t", deck)
            self.assertIn("xb.xmdac_fb_b", deck)
            self.assertNotIn("xa.xmdac.ext_t", deck)
        self.assertIn("v(xa.xmdac_fb_g)", self.read("run.sp"))

    def test_schematic_names_stay(self):
        self.assertEqual(self.main(SIGNOFF_NETLIST=os.path.join(CASES, "loop_cells_schematic.spice"))[0], 0)
        self.assertIn("xa.xmdac.ext_t", self.read("run.sp"))
        self.assertNotIn("xa.xmdac_ext_t", self.read("run.sp"))

    def test_missing_net_fails_before_ngspice(self):
        cells = os.path.join(self.folder, "cells.spice")
        with open(cells, "w") as handle:
            handle.write(case("loop_cells_extracted.spice").replace("xmdac_fb_t", "xmdac_fb_q"))
        code, _, err = self.main(SIGNOFF_NETLIST=cells)
        self.assertEqual(code, 1)
        self.assertIn("fb_t", err)
        self.assertEqual(self.called(), [])

    def test_missing_probed_net_fails_before_ngspice(self):
        cells = os.path.join(self.folder, "cells.spice")
        with open(cells, "w") as handle:
            handle.write(case("loop_cells_extracted.spice").replace("xmdac_smp_g", "xmdac_smp_q"))
        code, _, err = self.main(SIGNOFF_NETLIST=cells)
        self.assertEqual(code, 1)
        self.assertIn("smp_g", err)
        # the settling decks read no v(node); the measuring runs never start
        self.assertEqual(sorted(self.called()), [os.path.join(self.run_dir, "settle"), os.path.join(self.run_dir, "settle_az")])

    def test_failed_first_run_fails(self):
        for mode in ("exit_1", "tran_stops", "no_nodes", "early"):
            with self.subTest(mode=mode):
                if os.path.exists(self.calls):
                    os.remove(self.calls)
                code, out, err = self.main(LOOP_FAKE=mode)
                self.assertEqual(code, 1)
                self.assertEqual(out, "")
                self.assertTrue(err.startswith("loop: "))
                self.assertEqual(sorted(self.called()), [os.path.join(self.run_dir, "settle"),
                                                         os.path.join(self.run_dir, "settle_az")])

    def test_failed_op_of_the_amplify_run_shows_in_its_levels(self):
        code, out, _ = self.main(LOOP_FAKE="amp_no_op")
        self.assertEqual(code, 0)
        self.assertIn("vo_err_mv = 40\n", out)

    def test_stderr_notes_leave_the_figures_whole(self):
        # the stand-in writes a note on stderr before each piece of stdout; under stdbuf -oL the
        # pieces are lines, and the figures are those of loop_run2.log and loop_run3.log
        code, out, err = self.main(LOOP_FAKE="notes")
        self.assertEqual((code, err), (0, ""))
        self.assertEqual(out.count("boost_v = "), 3)
        self.assertIn("boost_v = 1.078\n", out)
        self.assertIn("vo_err_mv = 0.04431926\n", out)
        self.assertIn("pm_az_deg = 61.5045\n", out)
        log = self.read("run.log")
        self.assertIn("Note: vdd: dc value used for op instead of transient time=0 value.\nboost_v = 1.0780000000e+00\n", log)
        self.assertEqual(loop.figures(log), loop.figures(case("loop_run2.log")))

    def test_fully_buffered_ngspice_fails(self):
        # the same stand-in without stdbuf: its stdout in blocks, figures split by the notes
        saved = modelparams.NGSPICE
        modelparams.NGSPICE = [word for word in saved if word not in ("stdbuf", "-oL")]
        try:
            code, out, err = self.main(LOOP_FAKE="notes")
        finally:
            modelparams.NGSPICE = saved
        self.assertEqual((code, out), (1, ""))
        self.assertTrue(err.startswith("loop: a run printed"))
        self.assertEqual(saved[:2], ["stdbuf", "-oL"])

    def test_short_second_run_fails(self):
        code, out, _ = self.main(LOOP_FAKE="short")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_range_must_be_given(self):
        del os.environ["SIGNOFF_FAST"]
        self.assertEqual(self.main()[0], 1)
        self.assertEqual(self.main(SIGNOFF_FAST="0.5")[0], 1)
        self.assertEqual(self.called(), [])


if __name__ == "__main__":
    unittest.main()
