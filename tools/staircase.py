#!/usr/bin/env python3
"""Codes of the staircase conversion, judged against their endpoint fit.

Reads the table that benches/convert.sp writes (time, vdd, valid, code7..code0, one time column) and
prints bad_steps, inl_lsb, missing and reversed, with one line a step.
"""

import math
import os
import sys

STEPS = 32
CODE_BITS = 8
COLUMNS = ["time", "vdd", "valid"] + [f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1)]


class TableError(Exception):
    pass


def read_table(path, columns=COLUMNS):
    """Rows of floats under a header that names exactly `columns`."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise TableError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    if header != columns:
        raise TableError(f"{path}: header {' '.join(lines[0])} is not {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path}, line {number}: not a number in {' '.join(words)}") from None
        if len(row) != len(columns) or not all(map(math.isfinite, row)):
            raise TableError(f"{path}, line {number}: {len(row)} values, expected {len(columns)} finite ones")
        rows.append(row)
    if len(rows) < 2:
        raise TableError(f"{path} holds no waveform")
    return rows


def valid_codes(rows):
    """(time, code) in the middle of each VALID pulse, logic levels taken at half of vdd; the code
    bits are the eight columns after valid."""
    found, start = [], None
    for index, row in enumerate(rows):
        high = row[2] > row[1] / 2
        if high and start is None:
            start = index
        elif not high and start is not None:
            middle = rows[(start + index - 1) // 2]
            bits = [value > middle[1] / 2 for value in middle[3:3 + CODE_BITS]]
            found.append((middle[0], sum(bit << (CODE_BITS - 1 - place) for place, bit in enumerate(bits))))
            start = None
    return found


def codes_at_valid(rows):
    """The code read in the middle of each VALID pulse."""
    return [code for _, code in valid_codes(rows)]


def endpoint_fit(codes):
    """The endpoint fit of `codes`, one a step: the line through the first and the last."""
    if len(codes) < 2:
        raise TableError(f"only {len(codes)} conversions were read; the endpoint fit needs two")
    first, last = codes[0], codes[-1]
    span = (last - first) / (len(codes) - 1)
    return [first + span * step for step in range(len(codes))]


def judge(codes, steps=STEPS):
    """Figures of the first `steps` codes: a step without a code counts as missing and bad."""
    codes = codes[:steps]
    fit = endpoint_fit(codes)
    inl, bad, missing, reversed_steps, lines = 0.0, 0, steps - len(codes), 0, []
    for step, code in enumerate(codes):
        error = code - fit[step]
        repeated = step > 0 and code == codes[step - 1]
        below = step > 0 and code < codes[step - 1]
        inl = max(inl, abs(error))
        missing += repeated
        reversed_steps += below
        bad += abs(error) > 1 or repeated or below
        lines.append(f"step {step:2d}  code {code:3d}  fit {fit[step]:7.2f}  error {error:+6.2f} LSB"
                     + "  repeated" * repeated + "  reversed" * below)
    for step in range(len(codes), steps):
        lines.append(f"step {step:2d}  no code")
    bad += steps - len(codes)
    return {"bad_steps": bad, "inl_lsb": inl, "missing": missing, "reversed": reversed_steps}, lines


def main(argv):
    """staircase.py [TABLE]: the codes at each rise of VALID, judged against the staircase."""
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt")
    try:
        figures, lines = judge(codes_at_valid(read_table(path)))
    except TableError as error:
        print(f"staircase: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
