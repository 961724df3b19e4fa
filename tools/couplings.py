#!/usr/bin/env python3
"""Wiring capacitance from the summing node of the extracted half to the op-amp output and the
Cf-to-vf line (sum_out_ff), and to every line that carries a decision D (sum_d_ff).

Reads the half's subcircuit in the netlist named on the command line, or in $SIGNOFF_NETLIST.
"""

import os
import re
import sys

SUM = "sum"
OUT = {"vo", "vf"}
D_LINES = {"dp", "dn"} | {f"xmdac_{name}" for name in
                          ("dpb", "dpi", "dnb", "dni", "ap", "an", "bp", "bn", "apb", "anb", "bpb", "bnb")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$")


class CouplingError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text.lower())
    if not match or match.group(2)[:1] not in SCALE:
        raise CouplingError(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)[:1]]


def capacitors(path, cell="half"):
    """(net, net, farads) of every capacitor line in the subcircuit `cell`."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CouplingError(f"cannot read {path}: {error.strerror}") from None
    found, inside, seen = [], False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = seen = True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c") and "cap_" not in line.lower():
            if len(words) < 4:
                raise CouplingError(f"short capacitor line: {line}")
            found.append((words[1].lower(), words[2].lower(), farads(words[3])))
    if not seen:
        raise CouplingError(f"no subcircuit {cell} in {path}")
    if not found:
        raise CouplingError(f"the subcircuit {cell} holds no wiring capacitance: not an extracted netlist")
    return found


def couplings(caps):
    if not any(SUM in (a, b) for a, b, _ in caps):
        raise CouplingError("the summing node has no wiring capacitance in the netlist")
    out = sum(value for a, b, value in caps if {a, b} & {SUM} and ({a, b} - {SUM}) & OUT)
    lines = sum(value for a, b, value in caps if {a, b} & {SUM} and ({a, b} - {SUM}) & D_LINES)
    return {"sum_out_ff": out * 1e15, "sum_d_ff": lines * 1e15}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    try:
        if not path:
            raise CouplingError("no netlist given and SIGNOFF_NETLIST is not set")
        figures = couplings(capacitors(path))
    except CouplingError as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
