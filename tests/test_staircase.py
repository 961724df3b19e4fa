import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import staircase  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2


def table(codes, period=1e-6, points=20, valid_fraction=0.25, vdd=VDD):
    """A waveform in the bench's format: one VALID pulse a period, the code held over it."""
    rows = []
    for index, code in enumerate(codes):
        for point in range(points):
            time = (index + point / points) * period
            valid = vdd if point < points * valid_fraction else 0.0
            bits = [vdd * ((code >> bit) & 1) for bit in range(7, -1, -1)]
            rows.append([time, vdd, valid, *bits])
    return rows


def write(path, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(staircase.COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


IDEAL = [8 * step + 4 for step in range(32)]


class Staircase(unittest.TestCase):
    def figures(self, codes):
        return staircase.judge(staircase.codes_at_valid(table(codes)))[0]

    def test_ideal_staircase_is_clean(self):
        self.assertEqual(self.figures(IDEAL), {"bad_steps": 0, "inl_lsb": 0.0, "missing": 0, "reversed": 0})

    def test_codes_read_bit_by_bit(self):
        codes = [0, 1, 2, 128, 255, 170, 85] + IDEAL[7:]
        self.assertEqual(staircase.codes_at_valid(table(codes)), codes)

    def test_two_lsb_error_is_one_bad_step(self):
        codes = list(IDEAL)
        codes[10] += 2
        figures = self.figures(codes)
        self.assertEqual(figures["bad_steps"], 1)
        self.assertAlmostEqual(figures["inl_lsb"], 2.0)

    def test_one_lsb_error_is_not_bad(self):
        codes = list(IDEAL)
        codes[10] -= 1
        figures = self.figures(codes)
        self.assertEqual(figures["bad_steps"], 0)
        self.assertAlmostEqual(figures["inl_lsb"], 1.0)

    def test_worst_error_in_either_order(self):
        for first, second in ((+2, -3), (-3, +2)):
            codes = list(IDEAL)
            codes[5] += first
            codes[20] += second
            self.assertAlmostEqual(self.figures(codes)["inl_lsb"], 3.0)

    def test_gain_error_alone_is_removed_by_the_endpoint_fit(self):
        codes = [4 + 7 * step for step in range(32)]
        self.assertEqual(self.figures(codes)["bad_steps"], 0)

    def test_swapped_steps_are_reversed(self):
        codes = list(IDEAL)
        codes[12], codes[13] = codes[13], codes[12]
        figures = self.figures(codes)
        self.assertEqual(figures["reversed"], 1)
        self.assertGreaterEqual(figures["bad_steps"], 1)

    def test_repeated_code_is_missing(self):
        codes = list(IDEAL)
        codes[7] = codes[6]
        self.assertEqual(self.figures(codes)["missing"], 1)

    def test_absent_conversions_are_missing_and_bad(self):
        figures = self.figures(IDEAL[:30])
        self.assertEqual(figures["missing"], 2)
        self.assertEqual(figures["bad_steps"], 2)

    def test_logic_level_follows_vdd(self):
        rows = table(IDEAL, vdd=1.08)
        self.assertEqual(staircase.codes_at_valid(rows), IDEAL)


class BadInput(unittest.TestCase):
    def run_main(self, path):
        return staircase.main(["staircase", path])

    def test_missing_file_fails(self):
        self.assertEqual(self.run_main(os.path.join(CASES, "no_such_file.txt")), 1)

    def test_wrong_header_fails(self):
        self.assertEqual(self.run_main(os.path.join(CASES, "staircase_wrong_header.txt")), 1)

    def test_garbled_number_fails(self):
        self.assertEqual(self.run_main(os.path.join(CASES, "staircase_garbled.txt")), 1)

    def test_no_valid_pulse_fails(self):
        self.assertEqual(self.run_main(os.path.join(CASES, "staircase_no_valid.txt")), 1)

    def test_written_table_passes(self):
        path = os.path.join(os.environ.get("TMPDIR", "/tmp"), "staircase_ideal.txt")
        write(path, table(IDEAL))
        self.assertEqual(self.run_main(path), 0)


if __name__ == "__main__":
    unittest.main()
