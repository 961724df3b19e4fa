#!/usr/bin/env python3
"""Ready time of the converter after an event, from the codes table of a ready bench.

The table holds time, vdd, valid, code7..code0 and mark; an event is a crossing of mark through half
of the full supply (the end of the supply ramp, or an edge of the range pin). A code within 1 LSB of
its conversion's code is right.

  ready.py power [TABLE]   the codes of stimulus.power_conversions() in turn: near full-scale steps,
                           two levels beyond the range (codes 0 and 255), two steps more;
                           ready_us: from the first event to the first right code after which every
                           code is right (1000 if the last code is wrong); conversions count
                           from the first event, and one more than the stimulus holds fails
  ready.py switch [TABLE]  the input alternates between the centres of the codes in
                           stimulus.READY_CODES from the first conversion on;
                           wrong_codes: every conversion judged; ready_us: the longest time from an
                           event to the first right code of a conversion that started after it.
                           Events fall on a phase 1, so the first VALID after one still carries the
                           conversion before it, and is passed over.
"""

import os
import sys

from staircase import CODE_BITS, TableError, read_table, valid_codes
from stimulus import READY_CODES, power_conversions

COLUMNS = ["time", "vdd", "valid"] + [f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1)] + ["mark"]
NEVER_US = 1000.0


def events(rows):
    """Times at which mark crosses half of the full supply, either way."""
    half = max(row[1] for row in rows) / 2
    found = []
    for before, after in zip(rows, rows[1:]):
        low, high = before[-1] - half, after[-1] - half
        if (low < 0) != (high < 0):
            found.append(before[0] + (after[0] - before[0]) * low / (low - high))
    return found


def judged(rows, expected, after=None):
    """(time, code, right) of each conversion, those after `after` alone if it is given (on a
    ramping supply VALID can read high before the ramp ends); `expected` gives the code of each."""
    conversions = [(time, code) for time, code in valid_codes(rows) if after is None or time > after]
    if not conversions:
        raise TableError("no VALID pulse was read")
    return [(time, code, abs(code - expected(index)) <= 1) for index, (time, code) in enumerate(conversions)]


def power_code(index):
    codes = [code for _, code in power_conversions()]
    if index >= len(codes):
        raise TableError(f"conversion {index} after the ramp, the stimulus holds {len(codes)}")
    return codes[index]


def switch_code(index):
    return READY_CODES[index % 2]


def power(rows):
    marks = events(rows)
    if not marks:
        raise TableError("the table has no event on mark")
    conversions = judged(rows, power_code, marks[0])
    ready = NEVER_US
    for index, (time, _, _) in enumerate(conversions):
        if all(right for _, _, right in conversions[index:]):
            ready = max(0.0, (time - marks[0]) * 1e6)
            break
    return {"ready_us": ready}, conversions


def switch(rows):
    marks = events(rows)
    if not marks:
        raise TableError("the table has no event on mark")
    conversions = judged(rows, switch_code)
    ready = 0.0
    for mark in marks:
        started = [(time, right) for time, _, right in conversions if time > mark][1:]
        first = next((time for time, right in started if right), None)
        ready = max(ready, NEVER_US if first is None else (first - mark) * 1e6)
    wrong = sum(not right for _, _, right in conversions)
    return {"wrong_codes": wrong, "ready_us": ready}, conversions


def main(argv):
    modes = {"power": power, "switch": switch}
    if len(argv) not in (2, 3) or argv[1] not in modes:
        print("usage: ready.py power|switch [TABLE]", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt")
    try:
        figures, conversions = modes[argv[1]](read_table(path, COLUMNS))
        expected = power_code if argv[1] == "power" else switch_code
    except TableError as error:
        print(f"ready: {error}", file=sys.stderr)
        return 1
    for index, (time, code, right) in enumerate(conversions):
        print(f"conversion {index:2d}  {time * 1e6:9.4f} us  code {code:3d}  expected {expected(index):3d}"
              + ("" if right else "  wrong"))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
