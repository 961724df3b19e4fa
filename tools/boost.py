#!/usr/bin/env python3
"""Least overdrive of each bootstrapped gate over its switch's input while the switch is on, from the
table that benches/residue.sp writes (boost.txt).

A switch is on from its enabling clock edge to its disabling one (50 % of vdd); the first TURN_ON
seconds after the enabling edge are its turn-on and are left out. Only windows with both edges inside
the run count, and every switch must have at least one.
"""

import os
import sys

from staircase import TableError, read_table as read_rows

COLUMNS = ["time", "vdd", "ck1", "ck2", "vin", "voa", "vob", "vsa", "vsb",
           "ga_ext", "ga_smp", "ga_fb", "gb_loop", "gb_smp", "gb_fb"]
# switch: (gate, input, clock, on while the clock is high)
# A samples on ck1 and amplifies on ck2; B the other way round; A's mux is on while ck2 is low
# (SELIN high), B's loop mux while ck1 is low (B's SELIN is low)
SWITCHES = {
    "ext_a": ("ga_ext", "vin", "ck2", False),
    "smp_a": ("ga_smp", "vsa", "ck1", True),
    "fb_a": ("ga_fb", "voa", "ck2", True),
    "loop_b": ("gb_loop", "voa", "ck1", False),
    "smp_b": ("gb_smp", "vsb", "ck2", True),
    "fb_b": ("gb_fb", "vob", "ck1", True),
}
# the gate's rise: a quarter of the 15.6 ns settling budget (at ss_bcs_cold A's mux gate takes 2.5 ns)
TURN_ON = 4e-9


def read_table(path):
    rows = read_rows(path, COLUMNS)
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def crossings(table, name):
    """(time, rising) of each crossing of half of vdd."""
    found = []
    times, values, vdd = table["time"], table[name], table["vdd"]
    for index in range(1, len(times)):
        before, after = values[index - 1] - vdd[index - 1] / 2, values[index] - vdd[index] / 2
        if (before < 0) != (after < 0):
            time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            found.append((time, after >= 0))
    return found


def windows(table, clock, high):
    """(start, end) of each whole on-window of a switch enabled by `clock` high (or low)."""
    edges = crossings(table, clock)
    found = []
    for (start, rising), (end, _) in zip(edges, edges[1:]):
        if rising == high:
            found.append((start, end))
    return found


def least(table, gate, source, spans):
    """(overdrive, time) of the least gate-over-input voltage inside the spans, turn-on left out."""
    best = None
    times, gates, inputs = table["time"], table[gate], table[source]
    for start, end in spans:
        for time, vg, vin in zip(times, gates, inputs):
            if start + TURN_ON <= time <= end and (best is None or vg - vin < best[0]):
                best = (vg - vin, time)
    return best


def judge(table):
    figures, lines = {}, []
    for name, (gate, source, clock, high) in SWITCHES.items():
        spans = [(start, end) for start, end in windows(table, clock, high) if end - start > TURN_ON]
        found = least(table, gate, source, spans)
        if found is None:
            raise TableError(f"switch {name} is never on for longer than its turn-on")
        figures[f"ov_{name}_v"] = found[0]
        lines.append(f"{name}: least overdrive {found[0]:.4f} V at {found[1] * 1e9:.2f} ns, {len(spans)} on-phases")
    worst = min(figures, key=figures.get)
    figures = {"boost_ov_min_v": figures[worst], **figures}
    lines.append(f"worst: {worst[3:-2]}")
    return figures, lines


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "boost.txt")
    try:
        figures, lines = judge(read_table(path))
    except (TableError, OSError) as error:
        print(f"boost: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
