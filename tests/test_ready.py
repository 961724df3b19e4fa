import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ready  # noqa: E402
from stimulus import READY_CODES, power_conversions  # noqa: E402

VDD = 1.2
LOW, HIGH = READY_CODES


def table(codes, marks, period=1e-6, points=20):
    """One VALID pulse a period (its middle at (index + 0.125) periods), mark toggling at `marks`."""
    rows = []
    for index, code in enumerate(codes):
        for point in range(points):
            time = (index + point / points) * period
            valid = VDD if point < points / 4 else 0.0
            bits = [VDD * ((code >> bit) & 1) for bit in range(7, -1, -1)]
            mark = VDD * (sum(time >= at for at in marks) % 2)
            rows.append([time, VDD, valid, *bits, mark])
    return rows


# a mark between two rows is read halfway between them: 0.52 us reads as 0.525 us
LATE = 0.005


def alternating(count):
    return [READY_CODES[index % 2] for index in range(count)]


POWER = [code for _, code in power_conversions()]


class Ready(unittest.TestCase):
    def test_power_codes_hold_the_over_range_levels(self):
        self.assertEqual(POWER, alternating(8) + [0, 255] + alternating(2))

    def test_power_judges_the_over_range_codes(self):
        figures, conversions = ready.power(table(POWER, [0.02e-6]))
        self.assertAlmostEqual(figures["ready_us"], 0.1 - (0.02 + LATE), places=3)
        self.assertTrue(all(right for _, _, right in conversions))
        wrapped = POWER[:8] + [255, 255] + POWER[10:]
        figures, conversions = ready.power(table(wrapped, [0.02e-6]))
        self.assertEqual([right for _, _, right in conversions][8:10], [False, True])
        self.assertAlmostEqual(figures["ready_us"], 9.1 - (0.02 + LATE), places=3)
        low = POWER[:9] + [0] + POWER[10:]
        self.assertAlmostEqual(ready.power(table(low, [0.02e-6]))[0]["ready_us"], 10.1 - (0.02 + LATE), places=3)

    def test_power_card_holds_every_level(self):
        import stimulus
        card = stimulus.power()
        self.assertIn(f".param nconv={len(POWER)}", card)
        self.assertIn("{tfirst+56*tc+1.5*tc+2n} 0.1", card)
        self.assertIn("{tfirst+64*tc+1.5*tc+2n} 1.0", card)
        self.assertIn(f"{{tfirst+72*tc+1.5*tc+2n}} {{vrefn+{LOW + 0.25}*lsb}}", card)

    def test_power_more_conversions_than_the_stimulus_fails(self):
        with self.assertRaises(ready.TableError):
            ready.power(table(POWER + [LOW], [0.02e-6]))

    def test_power_ready_at_first_right_code(self):
        codes = [3, 100, LOW, HIGH, LOW, HIGH]
        figures, _ = ready.power(table(codes, [0.02e-6]))
        self.assertAlmostEqual(figures["ready_us"], 2.1 - (0.02 + LATE), places=3)

    def test_power_ready_waits_for_a_later_wrong_code(self):
        codes = [LOW, HIGH, LOW + 5, HIGH, LOW, HIGH]
        figures, _ = ready.power(table(codes, [0.02e-6]))
        self.assertAlmostEqual(figures["ready_us"], 3.1 - (0.02 + LATE), places=3)

    def test_power_counts_from_the_ramp(self):
        codes = [255, LOW, HIGH, LOW, HIGH]
        figures, conversions = ready.power(table(codes, [0.52e-6]))
        self.assertEqual(len(conversions), 4)
        self.assertAlmostEqual(figures["ready_us"], 1.1 - (0.52 + LATE), places=3)

    def test_ramping_supply_makes_no_event(self):
        rows = table([255, LOW, HIGH, LOW], [0.52e-6])
        for row in rows:
            row[1] = VDD * min(1.0, row[0] / 0.5e-6)
        self.assertEqual(len(ready.events(rows)), 1)

    def test_power_never_ready(self):
        codes = POWER[:5] + [LOW + 7]
        self.assertEqual(ready.power(table(codes, [0.02e-6]))[0]["ready_us"], ready.NEVER_US)

    def test_one_lsb_is_right(self):
        codes = [LOW + 1, HIGH - 1, LOW - 1, HIGH + 1]
        figures, _ = ready.switch(table(codes, [1.52e-6]))
        self.assertEqual(figures["wrong_codes"], 0)

    def test_switch_counts_wrong_codes_and_worst_wait(self):
        codes = [LOW, HIGH, LOW, 50, 60, HIGH, LOW, HIGH, LOW]
        figures, _ = ready.switch(table(codes, [2.52e-6, 6.52e-6]))
        self.assertEqual(figures["wrong_codes"], 2)
        self.assertAlmostEqual(figures["ready_us"], 5.1 - (2.52 + LATE), places=3)

    def test_switch_passes_over_the_code_of_the_conversion_before(self):
        codes = [LOW, HIGH, LOW, HIGH, LOW, HIGH]
        figures, _ = ready.switch(table(codes, [2.52e-6]))
        self.assertAlmostEqual(figures["ready_us"], 4.1 - (2.52 + LATE), places=3)

    def test_switch_worst_in_other_order(self):
        codes = [LOW, HIGH, LOW, HIGH, LOW, HIGH, LOW, 70, 80, 90]
        figures, _ = ready.switch(table(codes, [2.52e-6, 6.52e-6]))
        self.assertEqual(figures["wrong_codes"], 3)
        self.assertEqual(figures["ready_us"], ready.NEVER_US)

    def test_no_mark_fails(self):
        with self.assertRaises(ready.TableError):
            ready.switch(table(alternating(4), []))

    def test_no_valid_fails(self):
        rows = [[time * 1e-7, VDD, 0.0] + [0.0] * 8 + [VDD * (time > 3)] for time in range(10)]
        with self.assertRaises(ready.TableError):
            ready.power(rows)

    def test_wrong_header_fails(self):
        path = os.path.join(tempfile.mkdtemp(), "codes.txt")
        with open(path, "w") as handle:
            handle.write("time vdd valid code7 code6 code5 code4 code3 code2 code1 code0\n0 1.2 0 0 0 0 0 0 0 0 0\n")
        self.assertEqual(ready.main(["ready", "switch", path]), 1)

    def test_written_table_passes(self):
        path = os.path.join(tempfile.mkdtemp(), "codes.txt")
        with open(path, "w") as handle:
            handle.write(" ".join(ready.COLUMNS) + "\n")
            for row in table(alternating(6), [2.52e-6]):
                handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
        self.assertEqual(ready.main(["ready", "switch", path]), 0)
        self.assertEqual(ready.main(["ready", "sideways", path]), 2)


if __name__ == "__main__":
    unittest.main()
