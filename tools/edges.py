#!/usr/bin/env python3
"""Transition levels and widths of codes 96 and 160, from the codes of the edges bench.

benches/edges.sp converts one level at a time, 0.5 LSB apart across each code named in
tools/stimulus.py (EDGE_CODES), and writes the table of the convert bench (time, vdd, valid,
code7..code0). Each transition is taken midway between the two levels whose codes differ, so it is
read to +-0.25 LSB and a code's width to +-0.5 LSB; no interpolation. Levels are in LSB of the
nominal references ((vrefp - vrefn)/256) above vrefn. Prints, for each code c, t{c}_lsb (the
transition into c), t{c+1}_lsb and dnl_{c}_lsb (the width of c less 1 LSB), and reversed, the
steps up the input at which the code fell.

The windows hold the first decision's thresholds (vcm -+ VR/4, 96 and 160 LSB above vrefn) to within
about 1.5 LSB: a threshold moved further by a comparator offset puts the step of the major transition
outside its window, where it is not seen. A transition outside its window fails the run.
"""

import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import staircase  # noqa: E402
import transitions  # noqa: E402
from stimulus import EDGE_CODES, edge_levels  # noqa: E402


def judge(codes, levels=None, centres=EDGE_CODES):
    """Figures and one line a conversion from the codes of the levels (LSB), one window a code."""
    levels = edge_levels() if levels is None else levels
    if len(codes) != len(levels):
        raise transitions.TransitionError(f"{len(codes)} conversions were read for {len(levels)} levels")
    size = len(levels) // len(centres)
    if size * len(centres) != len(levels):
        raise transitions.TransitionError(f"{len(levels)} levels do not split into {len(centres)} equal windows")
    lines = [f"conversion {index:2d}  vin {level:6.2f} LSB  code {code:3d}"
             for index, (level, code) in enumerate(zip(levels, codes))]
    figures = {}
    for window, centre in enumerate(centres):
        part = slice(window * size, (window + 1) * size)
        try:
            found = transitions.transitions(levels[part], codes[part], centre, centre + 1)
        except transitions.TransitionError as error:
            raise transitions.TransitionError(f"around code {centre}: {error}") from None
        figures[f"t{centre}_lsb"] = found[centre]
        figures[f"t{centre + 1}_lsb"] = found[centre + 1]
        figures[f"dnl_{centre}_lsb"] = transitions.dnl(found, 1.0)[centre]
        figures.setdefault("reversed", 0)
        figures["reversed"] += transitions.reversals(codes[part])
    return figures, lines


def main(argv):
    """edges.py [TABLE]: the codes at each VALID, their transitions and widths."""
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt")
    try:
        figures, lines = judge(staircase.codes_at_valid(staircase.read_table(path)))
    except (staircase.TableError, transitions.TransitionError) as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("transitions midway between the two levels whose codes differ: +-0.25 LSB each, widths +-0.5 LSB")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
