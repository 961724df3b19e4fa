#!/usr/bin/env python3
"""Writes doc/crossings.md from the runs of `make crossings`: one table a crossing, as signoff sim
left it in FOLDER/spec/table.md, or the end of FOLDER.log where the run left no table."""

import os
import sys

HEADER = """# Crossings

Written by tools/crossings.py from `make crossings`, which runs the sign-off configuration's block
benches (clkgen, comparator, switch, bias, startup, loop), the stress bench, the residue bench and
the whole converter's staircase in both ranges (convert) with the extracted half at the crossings of
mk/crossings.toml, outside CI and without mismatch samples. Each crossing has two tables, its
block benches (CORNER) and its converter benches, stress and convert (CORNER_converter), from two
runs that may be made apart (`make crossings-blocks`, `make crossings-converter`).
Each table is signoff sim's own for that crossing; a row reads met or missed against the
specification's limit or the project's own.
"""


def section(folder):
    name = os.path.basename(folder.rstrip("/"))
    table = os.path.join(folder, "spec", "table.md")
    if os.path.isfile(table):
        with open(table) as handle:
            return f"## {name}\n\n{handle.read().strip()}\n", True
    try:
        with open(folder.rstrip("/") + ".log") as handle:
            tail = handle.read().strip().splitlines()[-10:]
    except OSError:
        tail = ["no log either"]
    body = "\n".join("    " + line for line in tail)
    return f"## {name}\n\nThe run left no table. The end of its log:\n\n{body}\n", False


def main(argv):
    if len(argv) < 2:
        print("usage: crossings.py FOLDER...", file=sys.stderr)
        return 2
    parts, complete = [HEADER], True
    for folder in argv[1:]:
        text, found = section(folder)
        parts.append(text)
        complete = complete and found
    print("\n".join(parts))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
