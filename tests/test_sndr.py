import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sndr  # noqa: E402

SAMPLES = 4096
CYCLES = 1021


def sine(amplitude=1.0, cycles=CYCLES, samples=SAMPLES, harmonic=0, harmonic_amplitude=0.0, offset=0.0):
    phase = [2 * math.pi * cycles * index / samples for index in range(samples)]
    return [offset + amplitude * math.sin(angle) + harmonic_amplitude * math.sin(harmonic * angle)
            for angle in phase]


def quantised(bits):
    """Ideal rounding quantiser of `bits` driven by a full-scale sine."""
    half_scale = 2 ** (bits - 1) - 0.5
    return [round(half_scale + value) for value in sine(half_scale)]


class KnownAnswers(unittest.TestCase):
    def test_ideal_rounding_of_known_bits(self):
        # 6.02 N + 1.76 dB, less the amplitude's shortfall from 2^(N - 1) LSB
        for bits in (8, 12):
            with self.subTest(bits=bits):
                amplitude = 2 ** (bits - 1) - 0.5
                expected = 6.02 * bits + 1.76 + 20 * math.log10(amplitude / 2 ** (bits - 1))
                self.assertAlmostEqual(sndr.sndr_db(quantised(bits), CYCLES), expected, delta=0.15)

    def test_second_harmonic_at_minus_40_db(self):
        record = sine(harmonic=2, harmonic_amplitude=0.01)
        self.assertAlmostEqual(sndr.sndr_db(record, CYCLES), 40.0, places=6)

    def test_aliased_third_harmonic_counts(self):
        # 3 x 1021 = 3063 folds to bin 1033, inside the band
        record = sine(harmonic=3, harmonic_amplitude=0.02)
        self.assertAlmostEqual(sndr.sndr_db(record, CYCLES), 20 * math.log10(50), places=6)

    def test_nyquist_tone_counts_once(self):
        # a tone at fs/2 has the power of its amplitude squared, a sine half of it
        record = [value + 0.01 * (-1) ** index for index, value in enumerate(sine())]
        self.assertAlmostEqual(sndr.sndr_db(record, CYCLES), 10 * math.log10(0.5 / 1e-4), places=6)

    def test_dc_is_left_out(self):
        record = sine(harmonic=2, harmonic_amplitude=0.01, offset=100.0)
        self.assertAlmostEqual(sndr.sndr_db(record, CYCLES), 40.0, places=6)

    def test_odd_record_length(self):
        record = sine(samples=4095, cycles=1021, harmonic=2, harmonic_amplitude=0.01)
        self.assertAlmostEqual(sndr.sndr_db(record, 1021), 40.0, places=6)


class BadInput(unittest.TestCase):
    def test_wrong_bin_is_refused(self):
        with self.assertRaisesRegex(sndr.SndrError, "strongest tone is in bin 1021, not in the sine's bin 1031"):
            sndr.sndr_db(quantised(8), 1031)

    def test_swapped_arguments(self):
        with self.assertRaises(sndr.SndrError):
            sndr.sndr_db(CYCLES, quantised(8))

    def test_garbled_samples(self):
        for record in (quantised(8)[:-1] + ["12a"], quantised(8)[:-1] + [float("nan")],
                       [quantised(8)[:100], quantised(8)[:100]]):
            with self.subTest(record=record[-1]):
                with self.assertRaises(sndr.SndrError):
                    sndr.sndr_db(record, 7)

    def test_too_few_samples(self):
        with self.assertRaisesRegex(sndr.SndrError, "32 samples"):
            sndr.sndr_db(sine(samples=32, cycles=7), 7)

    def test_cycles_out_of_range(self):
        for cycles in (0, -3, 2048, 5000, 2.5, True):
            with self.subTest(cycles=cycles):
                with self.assertRaises(sndr.SndrError):
                    sndr.sndr_db(quantised(8), cycles)


if __name__ == "__main__":
    unittest.main()
