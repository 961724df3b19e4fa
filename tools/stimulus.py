#!/usr/bin/env python3
"""Writes the input sources of the convert, edges, residue and ready benches as ngspice PWL cards.

Times and levels stay expressions of the decks' parameters (tc, tcf, tcs, tfirst, vdd, vrefp, vrefn,
vcm), so one card serves both ranges and every corner. Input edges take 2 ns, clock edges 1 ns.
"""

import sys

EDGE = "2n"
STEPS = 32
RESIDUE_LEVELS = 10
# the ready benches alternate between these codes' centres, a near full-scale step each conversion
READY_CODES = (8, 247)
# range-switch run: reset in fast clocks, then conversions in each range in turn
READY_RESET = 80
READY_SEGMENTS = ("tcf", "tcs", "tcf")
READY_CONVERSIONS = 3
# power-up run: conversions from the release of reset at the end of the supply ramp; eight near
# full-scale steps (READY_CODES in turn), then two levels beyond the range inside the rails, where an
# op-amp can rail in a later phase and the code must stay at its end, then the ready codes again
POWER_READY = 8
OVER_RANGE = (("0.1", 0), ("1.0", 255))
# edges run: the two major transitions, where the first decision changes (code 96, input at VCM - VR/4)
# and (code 160, VCM + VR/4); levels from code - 1.5 to code + 1.5 LSB in 0.5 LSB steps cross both
# transitions of each code, whose ideal levels (code - 0.25 and code + 0.75 LSB) fall midway between two
EDGE_CODES = (96, 160)
EDGE_STEP_LSB = 0.5
EDGE_SPAN_LSB = 1.5


def edge_levels():
    """Input levels of the edges run in LSB above vrefn, in the order converted."""
    count = int(round(2 * EDGE_SPAN_LSB / EDGE_STEP_LSB)) + 1
    return [code - EDGE_SPAN_LSB + EDGE_STEP_LSB * index for code in EDGE_CODES for index in range(count)]


def pwl(name, points):
    body = "\n".join(f"+ {time} {level}" for time, level in points)
    return f"{name} {name}_src 0 pwl(\n{body})\n"


def conversion_levels(name, levels):
    """One conversion a level (in LSB above vrefn): each level moves to the next when SAMPLE rises in
    its conversion (the middle of its phase 2)."""
    points = [("0", f"{{vrefn+{levels[0]}*lsb}}")]
    for step in range(1, len(levels)):
        start = f"tfirst+{8 * (step - 1)}*tc+1.5*tc"
        points += [(f"{{{start}}}", f"{{vrefn+{levels[step - 1]}*lsb}}"),
                   (f"{{{start}+{EDGE}}}", f"{{vrefn+{levels[step]}*lsb}}")]
    return pwl(name, points)


def staircase():
    """VIN_k = vrefn + (8k + 4.25) LSB, the centre of code 8k + 4, one conversion a step."""
    return conversion_levels("vstair", [8 * step + 4.25 for step in range(STEPS)])


def edges():
    """The levels of edge_levels(), one conversion each; nconv sets the deck's stop time."""
    levels = edge_levels()
    return f".param nconv={len(levels)}\n" + conversion_levels("vedges", levels)


def residue():
    """Level k is sampled in PH period k (from tfirst + 2k tc) and amplified in its second half; in the
    middle of the amplify phase VIN moves to the next level, the edge at which SAMPLE allows it. The
    levels alternate between the two ends of the range, so the first steps are full scale."""
    ordered = [f"{{vrefn+0.005+{k}*(vrefp-vrefn-0.01)/{RESIDUE_LEVELS - 1}}}" for k in range(RESIDUE_LEVELS)]
    levels = [ordered[k // 2] if k % 2 == 0 else ordered[-1 - k // 2] for k in range(RESIDUE_LEVELS)]
    points = [("0", levels[0])]
    for k in range(RESIDUE_LEVELS - 1):
        edge = f"tfirst+{2 * k}*tc+1.5*tc"
        points += [(f"{{{edge}}}", levels[k]), (f"{{{edge}+{EDGE}}}", levels[k + 1])]
    return pwl("vlevels", points)


def ready_level(conversion):
    return f"{{vrefn+{READY_CODES[conversion % 2] + 0.25}*lsb}}"


def ready():
    """Clock, range pin and input of the range-switch run. Reset is released between clock edges and
    phase 1 starts on the third edge after it; each segment's first phase 1 starts on the edge where
    the clock period and FAST change. VIN moves at each conversion's mid phase 2."""
    periods = ["tcf"] * (READY_RESET + 2)
    for period in READY_SEGMENTS:
        periods += [period] * (8 * READY_CONVERSIONS)
    periods += ["tcf"] * 3
    counts = {"tcf": 0.5, "tcs": 0.0}
    edges = []
    for period in periods:
        edges.append((f"{counts['tcf']}*tcf+{counts['tcs']}*tcs", period))
        counts[period] += 1
    clock = [("0", "0")]
    for time, period in edges:
        clock += [(f"{{{time}-0.5n}}", "0"), (f"{{{time}+0.5n}}", "{vdd}"),
                  (f"{{{time}+0.5*{period}-0.5n}}", "{vdd}"), (f"{{{time}+0.5*{period}+0.5n}}", "0")]
    first = READY_RESET + 2
    starts = [first + 8 * conversion for conversion in range(len(READY_SEGMENTS) * READY_CONVERSIONS)]
    fast = [("0", "{vdd}")]
    level = "{vdd}"
    for segment, period in enumerate(READY_SEGMENTS[1:], 1):
        time = edges[first + 8 * READY_CONVERSIONS * segment][0]
        new = "{vdd}" if period == "tcf" else "0"
        fast += [(f"{{{time}}}", level), (f"{{{time}+{EDGE}}}", new)]
        level = new
    vin = [("0", ready_level(0))]
    for conversion, start in enumerate(starts):
        time, period = edges[start + 1]
        vin += [(f"{{{time}+0.5*{period}}}", ready_level(conversion)),
                (f"{{{time}+0.5*{period}+{EDGE}}}", ready_level(conversion + 1))]
    tstop = f".param tstop={{{edges[-1][0]}+tcf}}\n"
    return tstop + pwl("vclock", clock) + pwl("vfast", fast) + pwl("vready", vin)


def power_conversions():
    """(level, code it must read) of each conversion of the power-up run, in order."""
    ready = [(ready_level(index), READY_CODES[index % 2]) for index in range(POWER_READY + 2)]
    return ready[:POWER_READY] + [(level, code) for level, code in OVER_RANGE] + ready[:2]


def power():
    """Input of the power-up run: the levels of power_conversions() in turn, moving at each conversion's
    mid phase 2; nconv sets the deck's stop time."""
    levels = [level for level, _ in power_conversions()]
    points = [("0", levels[0])]
    for conversion in range(1, len(levels)):
        edge = f"tfirst+{8 * (conversion - 1)}*tc+1.5*tc"
        points += [(f"{{{edge}}}", levels[conversion - 1]), (f"{{{edge}+{EDGE}}}", levels[conversion])]
    return f".param nconv={len(levels)}\n" + pwl("vpower", points)


def main(argv):
    cards = {"staircase": staircase, "edges": edges, "residue": residue, "ready": ready, "power": power}
    if len(argv) != 3 or argv[1] not in cards:
        print(f"usage: stimulus.py {{{'|'.join(cards)}}} OUTPUT", file=sys.stderr)
        return 2
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} input, written by tools/stimulus.py\n" + cards[argv[1]]())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
