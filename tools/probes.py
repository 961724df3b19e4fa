#!/usr/bin/env python3
"""Checks that every hierarchical net a deck names on its element lines exists in the cells it ran.

ngspice takes an unknown dotted name such as xa.xmdac.ext_t as a new, floating node, so a keeper
or a probe on a net that the netlist does not hold would go unnoticed. Run as a bench's post step:
it reads run.sp and cells.spice in the run's folder ($SIGNOFF_DIR, or the first argument), walks
each dotted node down its instances (xa is an instance of the deck, xmdac one inside its cell, or
xmdac_ext_t a net of a flat extracted cell) and exits 1 naming the first that is missing.
"""

import os
import sys

from stress import StressError, read_run

# nodes on an element line, by its first letter; X and the rest: every plain word but the last
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "m": 4, "e": 4, "g": 4}


def nodes_of(words):
    """The node names of one element line (lower case, words already split)."""
    plain = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
    count = NODE_COUNTS.get(words[0][0])
    if count is None:
        return plain[:-1]
    return plain[:count]


def nets_of(cells, model):
    """Every net of a cell: its ports and each node of its element lines."""
    ports, lines = cells[model]
    nets = set(ports)
    for words in lines:
        nets.update(nodes_of(words))
    return nets


def check(cells, top, node):
    """Raises StressError unless the dotted `node` names a net under the deck's instances."""
    parts = node.split(".")
    lines = top
    for depth, name in enumerate(parts[:-1]):
        instance = next((words for words in lines if words[0] == name), None)
        if instance is None or not instance[0].startswith("x"):
            raise StressError(f"{node}: no instance {'.'.join(parts[:depth + 1])}")
        plain = [word for word in instance[1:] if "=" not in word]
        if not plain or plain[-1] not in cells:
            raise StressError(f"{node}: instance {'.'.join(parts[:depth + 1])} has no cell here")
        model = plain[-1]
        lines = cells[model][1]
    if parts[-1] not in nets_of(cells, model):
        raise StressError(f"{node}: no net {parts[-1]} in cell {model}")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        cells, top = read_run(folder)
        dotted = sorted({node for words in top if not words[0].startswith(".")
                         for node in nodes_of(words) if "." in node})
        for node in dotted:
            check(cells, top, node)
    except StressError as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1
    print(f"probes: {len(dotted)} hierarchical nets of the deck found in its cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
