import io
import os
import sys
import unittest
from contextlib import redirect_stderr
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import seqflow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return seqflow.read_report(os.path.join(CASES, name))


def sta(name):
    return seqflow.parse_sta(case(name), name)


class Sta(unittest.TestCase):
    def test_known_corner(self):
        slow = sta("seqflow_sta_slow.log")
        self.assertEqual(slow["corner"], "slow")
        self.assertAlmostEqual(slow["setup_ns"], 39.5806)
        self.assertAlmostEqual(slow["hold_ns"], 0.3721)
        self.assertAlmostEqual(slow["power_w"], 1.858516e-05)
        self.assertAlmostEqual(slow["cell_area_um2"], 3287.69)

    def test_worst_slow_setup_fast_hold(self):
        corners = [sta("seqflow_sta_slow.log"), sta("seqflow_sta_fast.log")]
        for order in (corners, corners[::-1]):
            (setup, setup_at), (hold, hold_at) = seqflow.worst(order)
            self.assertEqual((setup, setup_at), (39.5806, "slow"))
            self.assertEqual((hold, hold_at), (0.153, "fast"))

    def test_worst_fast_setup_slow_hold_negative(self):
        corners = [sta("seqflow_sta_slow_b.log"), sta("seqflow_sta_fast_b.log")]
        for order in (corners, corners[::-1]):
            (setup, setup_at), (hold, hold_at) = seqflow.worst(order)
            self.assertEqual((setup, setup_at), (-1.25, "fast"))
            self.assertEqual((hold, hold_at), (-0.042, "slow"))

    def test_typical_corner_is_not_judged(self):
        typ = dict(sta("seqflow_sta_fast.log"), corner="typ", setup_ns=-5.0, hold_ns=-5.0)
        (setup, _), (hold, _) = seqflow.worst([sta("seqflow_sta_slow.log"), sta("seqflow_sta_fast.log"), typ])
        self.assertEqual((setup, hold), (39.5806, 0.153))

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(seqflow.FlowError, "fast corner"):
            seqflow.worst([sta("seqflow_sta_slow.log")])

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(seqflow.FlowError, "unparsed value"):
            sta("seqflow_sta_garbled.log")

    def test_unknown_line_fails(self):
        with self.assertRaisesRegex(seqflow.FlowError, "unparsed line"):
            seqflow.parse_sta(case("seqflow_sta_slow.log") + "SEQFLOW setup slack 3\n")

    def test_repeated_key_fails(self):
        with self.assertRaisesRegex(seqflow.FlowError, "twice"):
            seqflow.parse_sta(case("seqflow_sta_slow.log") + "SEQFLOW hold_ns 0.1\n")

    def test_truncated_session_fails(self):
        with self.assertRaisesRegex(seqflow.FlowError, "no power_w, cell_area_um2, die_area_um2"):
            sta("seqflow_sta_truncated.log")
        ended = case("seqflow_sta_slow.log").replace("SEQFLOW end\n", "")
        with self.assertRaisesRegex(seqflow.FlowError, "did not reach its end"):
            seqflow.parse_sta(ended)

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(seqflow.FlowError, "missing report"):
            seqflow.read_report(os.path.join(CASES, "seqflow_sta_none.log"))


class Route(unittest.TestCase):
    def test_last_drc_count_and_last_antenna_check(self):
        self.assertEqual(seqflow.parse_route_log(case("seqflow_route.log")), (3, 2))

    def test_unfinished_routing_fails(self):
        with self.assertRaisesRegex(seqflow.FlowError, "DRT-0199"):
            seqflow.parse_route_log(case("seqflow_route_unfinished.log"))

    def test_no_antenna_check_fails(self):
        text = "".join(l for l in case("seqflow_route.log").splitlines(True) if "ANT-" not in l)
        with self.assertRaisesRegex(seqflow.FlowError, "ANT-0002"):
            seqflow.parse_route_log(text)


class MakeVars(unittest.TestCase):
    def test_liberty_of_each_corner(self):
        libs = seqflow.parse_make_vars(case("seqflow_libs.log"), ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
        self.assertTrue(libs["SLOW_LIB_FILES"][0].endswith("sg13g2_stdcell_slow_1p08V_125C.lib"))
        self.assertTrue(libs["FAST_LIB_FILES"][0].endswith("sg13g2_stdcell_fast_1p32V_m40C.lib"))

    def test_missing_variable_fails(self):
        with self.assertRaisesRegex(seqflow.FlowError, "TYP_LIB_FILES"):
            seqflow.parse_make_vars("SLOW_LIB_FILES: a.lib\nTYP_LIB_FILES: \n", ["SLOW_LIB_FILES", "TYP_LIB_FILES"])


class Main(unittest.TestCase):
    def test_no_flow_fails_with_a_message(self):
        with mock.patch.dict(os.environ, {"FLOW_HOME": "/nonexistent/orfs"}):
            with self.assertRaisesRegex(seqflow.FlowError, "no ORFS Makefile"):
                seqflow.main()


if __name__ == "__main__":
    unittest.main()
