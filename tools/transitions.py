"""Code transition levels of a converter read on a rising input, and its DNL and INL from them.

T(c), the transition level of code c, is where the code first reaches c going up the input: midway
between the level before the first one whose code is c or more and that level, so a ramp of step s
reads each transition to within s/2. A code that never appears has T(c) = T(c + 1): its width, and
so its DNL, is -1 LSB. A code that falls from one level to the next (a reversal) is counted, and
the transitions are still taken where each code is first reached.
"""

import math

CODES = 256


class TransitionError(Exception):
    pass


def check(levels, codes):
    """Levels strictly rising and finite, codes whole numbers of 0 to 255, one a level."""
    if len(levels) != len(codes):
        raise TransitionError(f"{len(levels)} levels for {len(codes)} codes")
    if len(levels) < 2:
        raise TransitionError(f"{len(levels)} levels: a transition needs two")
    for index, (level, code) in enumerate(zip(levels, codes)):
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
            raise TransitionError(f"level {index} ({level!r}) is not a finite number")
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise TransitionError(f"code {index} ({code!r}) is not a code from 0 to {CODES - 1}")
        if index and level <= levels[index - 1]:
            raise TransitionError(f"level {index} ({level!r}) is not above level {index - 1} ({levels[index - 1]!r}):"
                                  " the levels must rise")


def transitions(levels, codes, first, last):
    """{c: T(c)} for c = first..last; fails where a code is never reached, or is reached at the first level
    (no level below the transition)."""
    check(levels, codes)
    found = {}
    for code in range(first, last + 1):
        index = next((index for index, read in enumerate(codes) if read >= code), None)
        if index is None:
            raise TransitionError(f"the codes never reach {code}: they end at {codes[-1]}, highest {max(codes)}")
        if index == 0:
            raise TransitionError(f"the first level already reads code {codes[0]}: no level below the"
                                  f" transition to {code}")
        found[code] = (levels[index - 1] + levels[index]) / 2
    return found


def reversals(codes):
    """Steps up the input at which the code falls."""
    return sum(after < before for before, after in zip(codes, codes[1:]))


def missing(codes, first, last):
    """Codes from first to last that no level reads."""
    seen = set(codes)
    return [code for code in range(first, last + 1) if code not in seen]


def dnl(found, lsb):
    """{c: (T(c + 1) - T(c))/lsb - 1} for every c whose two transitions are both in `found`."""
    return {code: (found[code + 1] - found[code]) / lsb - 1 for code in sorted(found) if code + 1 in found}


def endpoint_fit(found):
    """(LSB_avg, {c: INL(c)}) against the line through the lowest and highest transitions of `found`:
    LSB_avg = (T(last) - T(first))/(last - first), INL(c) = (T(c) - T(first))/LSB_avg - (c - first)."""
    first, last = min(found), max(found)
    if last == first:
        raise TransitionError("one transition: the endpoint fit needs two")
    step = (found[last] - found[first]) / (last - first)
    if step <= 0:
        raise TransitionError(f"the transition to {last} is not above the transition to {first}")
    return step, {code: (found[code] - found[first]) / step - (code - first) for code in sorted(found)}


def linearity(levels, codes, first=1, last=CODES - 1):
    """Figures of a ramp over the whole transfer: transitions first..last, DNL and INL against the
    endpoint fit, in LSB_avg."""
    found = transitions(levels, codes, first, last)
    step, inl = endpoint_fit(found)
    widths = dnl(found, step)
    return {"transitions": found, "lsb": step, "dnl": widths, "inl": inl,
            "dnl_max_lsb": max(abs(value) for value in widths.values()),
            "inl_max_lsb": max(abs(value) for value in inl.values()),
            "missing_codes": len(missing(codes, first, last - 1)), "reversed": reversals(codes)}
