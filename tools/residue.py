#!/usr/bin/env python3
"""Residue error of half A after one amplification, from the table that benches/residue.sp writes.

A cycle is one PH period: A samples while PH is high and amplifies while it is low. Only cycles that
sampled VIN (SELIN high when PH falls) count. VIN is read when PH falls, the output, VCM and the
references when PH rises again, and D in the middle of the amplify phase.
"""

import os
import sys

from staircase import TableError, read_table as read_rows

COLUMNS = ["time", "vdd", "ph", "selin", "vin", "voa", "dpa", "dna", "vcm", "vrefp", "vrefn"]
FULL_SCALE = 0.5
LEAST_LEVELS = 10


def read_table(path):
    """The columns of the bench's table by name, read as the staircase's table is."""
    rows = read_rows(path, COLUMNS)
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def at(table, name, time):
    """Linear interpolation of a column at a time inside the run."""
    times, values = table["time"], table[name]
    low, high = 0, len(times) - 1
    if not times[0] <= time <= times[-1]:
        raise TableError(f"time {time:.4g} s is outside the run")
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if times[middle] <= time else (low, middle)
    span = times[high] - times[low]
    share = (time - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def edges(table, name):
    """Times of rising and falling crossings of half of vdd."""
    rising, falling = [], []
    times, values, vdd = table["time"], table[name], table["vdd"]
    for index in range(1, len(times)):
        before, after = values[index - 1] - vdd[index - 1] / 2, values[index] - vdd[index] / 2
        if before < 0 <= after or before >= 0 > after:
            time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            (rising if after >= 0 else falling).append(time)
    return rising, falling


def levels(table):
    """(vin, D, vo, vcm, vr) of each cycle that sampled VIN."""
    rising, falling = edges(table, "ph")
    found = []
    for start in rising:
        fall = next((time for time in falling if time > start), None)
        end = next((time for time in rising if time > start), None)
        if fall is None or end is None or fall > end:
            continue
        if at(table, "selin", fall) < at(table, "vdd", fall) / 2:
            continue
        middle = (fall + end) / 2
        half_vdd = at(table, "vdd", middle) / 2
        up, down = at(table, "dpa", middle) > half_vdd, at(table, "dna", middle) > half_vdd
        if up and down:
            raise TableError(f"both decisions are high at {middle:.4g} s")
        vr = (at(table, "vrefp", end) - at(table, "vrefn", end)) / 2
        found.append((at(table, "vin", fall), int(up) - int(down), at(table, "voa", end), at(table, "vcm", end), vr))
    return found


def errors(cycles):
    """Each cycle's output off the ideal residue vcm + 2 (vin - vcm) - D vr, in V."""
    return [vo - (vcm + 2 * (vin - vcm) - d * vr) for vin, d, vo, vcm, vr in cycles]


def judge(cycles):
    if len(cycles) < LEAST_LEVELS:
        raise TableError(f"{len(cycles)} input levels were converted; at least {LEAST_LEVELS} are needed")
    errors_v = errors(cycles)
    xs = [vin - vcm for vin, _, _, vcm, _ in cycles]
    ys = [vo - vcm + d * vr for _, d, vo, vcm, vr in cycles]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise TableError("every cycle sampled the same input")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    offset = mean_y - gain * mean_x
    figures = {"err_pct_fs": (max(errors_v) - min(errors_v)) / 2 / FULL_SCALE * 100, "gain": gain, "offset_mv": offset * 1e3,
               "levels": len(cycles)}
    lines = [f"level {vin:.5f} V  D {d:+d}  vo {vo:.5f} V  error {error * 1e3:+8.3f} mV"
             for (vin, d, vo, _, _), error in zip(cycles, errors_v)]
    return figures, lines


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "residue.txt")
    try:
        figures, lines = judge(levels(read_table(path)))
    except TableError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
