"""SNDR of a coherently sampled sine over the whole Nyquist band.

No window: the record must hold a whole number of cycles. The DC bin is left out, the sine's bin is
the signal, and every other bin up to Nyquist is noise and distortion.
"""

import math
import operator
import os

# one FFT needs no BLAS threads, which would start on every core when numpy is imported
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy  # noqa: E402

MIN_SAMPLES = 64


class SndrError(Exception):
    pass


def sndr_db(samples, cycles):
    """SNDR in dB of `samples`, a record of exactly `cycles` periods of one sine."""
    try:
        values = numpy.array(samples, dtype=float)
    except (TypeError, ValueError):
        raise SndrError("the samples are not all numbers") from None
    if values.ndim != 1:
        raise SndrError("the samples must be one flat record")
    count = len(values)
    if count < MIN_SAMPLES:
        raise SndrError(f"{count} samples; the spectrum needs at least {MIN_SAMPLES}")
    if not numpy.all(numpy.isfinite(values)):
        raise SndrError("the samples hold a value that is not finite")
    try:
        whole = operator.index(cycles)
    except TypeError:
        whole = None
    if whole is None or isinstance(cycles, bool) or not 0 < whole < count / 2:
        raise SndrError(f"{cycles!r} cycles in {count} samples: need a whole number from 1 to {(count - 1) // 2}")
    cycles = whole

    # one-sided power: bins below Nyquist count twice, DC and Nyquist once
    power = numpy.abs(numpy.fft.rfft(values)) ** 2
    power[1:(count + 1) // 2] *= 2.0
    power[0] = 0.0

    strongest = int(numpy.argmax(power))
    if strongest != cycles:
        raise SndrError(f"the strongest tone is in bin {strongest}, not in the sine's bin {cycles}")
    signal = power[cycles]
    noise = power.sum() - signal
    if noise <= 0.0:
        raise SndrError("no noise or distortion at all: not a quantised record")
    return 10.0 * math.log10(signal / noise)

