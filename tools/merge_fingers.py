#!/usr/bin/env python3
"""Merges the fingers of each drawn MOS in an extracted netlist back into one device.

Magic extracts every gate finger of a multi-finger device as a device of its own (449 MOS in the
half against the schematic's 194 instances), and the simulator evaluates each. Fingers in parallel
(same model, gate, bulk, length and finger width, drain and source on the same two nets either
way round) become one device with w the sum, ng the count and the junction areas and perimeters
summed, which is how the kit's model takes a multi-finger device: its mismatch scales with the
total w and l as the schematic's does. A device with all four terminals on one net (a dummy tied
off) carries no current and no charge and is left out. Every other line (wiring capacitance,
resistors, capacitors, the subcircuit's ports) is kept as it is.

    python3 tools/merge_fingers.py EXTRACTED.spice OUT.spice
"""

import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"unreadable value '{text}'")
    scale = 1e6 if match.group(2) == "meg" else SCALE[match.group(2)]
    return float(match.group(1)) * scale


def merge(lines):
    """(merged lines, MOS read, MOS written, dummies left out)."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    groups, order, out = {}, [], []
    read = dummies = 0
    inside = False
    for line in joined:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        if head == ".ends":
            inside = False
            for key in order:
                out.append(written(groups[key]))
            groups, order = {}, []
        plain = [word for word in words[1:] if "=" not in word]
        if not (inside and head.startswith("x") and plain and MOS.match(plain[-1].lower())):
            out.append(line)
            continue
        if len(plain) != 5:
            raise MergeError(f"a MOS needs four nodes and a model: {line}")
        read += 1
        drain, gate, source, bulk, model = plain
        params = {}
        for word in words[1:]:
            if "=" in word:
                name, _, value = word.partition("=")
                params[name.lower()] = value
        if "w" not in params or "l" not in params:
            raise MergeError(f"a MOS without w or l: {line}")
        if int(number(params.get("ng", "1"))) != 1 or "m" in params:
            raise MergeError(f"a MOS already with ng or m: {line}")
        if drain == gate == source == bulk:
            dummies += 1
            continue
        key = (model, gate, bulk, tuple(sorted((drain, source))), params["l"], params["w"])
        if key not in groups:
            groups[key] = {"name": words[0], "d": drain, "g": gate, "s": source, "b": bulk,
                           "model": model, "params": params, "count": 0,
                           "sums": {name: 0.0 for name in SUMMED}, "rest": {}}
            order.append(key)
        group = groups[key]
        swapped = drain != group["d"]
        group["count"] += 1
        for name in SUMMED:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
            group["sums"][name] += number(params.get(own, "0"))
        for name, value in params.items():
            if name not in SUMMED:
                if group["rest"].setdefault(name, value) != value:
                    raise MergeError(f"fingers of {group['name']} differ in {name}")
    if inside:
        raise MergeError("a subcircuit has no .ends")
    written_count = sum(1 for line in out if is_mos(line))
    return out, read, written_count, dummies


def is_mos(line):
    plain = [word for word in line.split()[1:] if "=" not in word]
    return line[:1].lower() == "x" and bool(plain) and bool(MOS.match(plain[-1].lower()))


def written(group):
    sums = dict(group["sums"])
    # Magic gives all the diffusion of a device whose drain and source are one net (the summing
    # node's charge-injection dummies, the comparators' kickback devices) to one side; a zero left
    # on the other would make the kit's wrapper compute its own area, so the net's total is split
    if group["d"] == group["s"]:
        for one, other in (("ad", "as"), ("pd", "ps")):
            total = sums[one] + sums[other]
            sums[one] = sums[other] = total / 2
    zero = [name for name in SUMMED if sums[name] <= 0]
    if zero:
        raise MergeError(f"{group['name']} would be written with {', '.join(zero)} = 0, which the kit's "
                         "wrapper replaces by areas of its own")
    rest = " ".join(f"{name}={value}" for name, value in group["rest"].items() if name != "l")
    return (f"{group['name']} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']}"
            f" w={sums['w']:.6g} l={group['rest']['l']} ng={group['count']}"
            f" ad={sums['ad']:.6g} as={sums['as']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g}"
            + (f" {rest}" if rest else ""))


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        out, read, kept, dummies = merge(lines)
        if read == 0:
            raise MergeError(f"{argv[1]} holds no MOS")
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* written by tools/merge_fingers.py from {argv[1]}: {read} MOS fingers as {kept}"
                     f" devices, {dummies} tied-off dummies left out\n")
        handle.write("\n".join(out) + "\n")
    print(f"merge_fingers: {read} MOS fingers as {kept} devices, {dummies} tied-off dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
