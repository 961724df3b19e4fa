#!/usr/bin/env python3
"""Largest voltages across the MOS devices of one half, from a run's binary raw file.

The run's deck (run.sp) and cells (cells.spice, schematic or extracted) are flattened, so that each
MOS has the full names of its drain, gate and source nets, and the devices under half A are kept.
Every node of the run is in the raw file. Prints vgs_max_v, vgd_max_v and vds_max_v, each with the
device and time where it occurs.
"""

import array
import os
import re
import sys

MOS_MODELS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
INSTANCE = "xadc.xa"
GROUND = ("0", "gnd")


class StressError(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice binary raw file with real data, by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    for line in header:
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise StressError(f"{path} holds complex data")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count in the header") from None
    start = next((index for index, line in enumerate(header) if line.strip().lower() == "variables:"), None)
    if start is None or len(header) < start + 1 + count:
        raise StressError(f"{path}: the variable list is short")
    names = []
    for line in header[start + 1:start + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise StressError(f"{path}: unreadable variable line '{line.strip()}'")
        name = words[1].lower()
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    values = array.array("d")
    body = data[marker + len("Binary:\n"):]
    if len(body) < 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values.frombytes(body[:8 * count * points])
    if sys.byteorder != "little":
        values.byteswap()
    return {name: values[index::count] for index, name in enumerate(names)}


def read_netlist(path, cells, top):
    """Adds the subcircuits of a SPICE file to `cells` ({name: (ports, lines)}) and its other
    instance lines to `top`; continuation lines are joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(words)
        elif words[0] == ".control":
            break
        else:
            top.append(words)


def read_run(folder):
    """The cells of a run's folder (cells.spice, then the deck's own subcircuits in run.sp) and the
    deck's top-level lines."""
    cells, top = {}, []
    read_netlist(os.path.join(folder, "cells.spice"), cells, top)
    top = []
    read_netlist(os.path.join(folder, "run.sp"), cells, top)
    return cells, top


def devices(cells, lines, prefix, nets):
    """(name, drain, gate, source) of every MOS in `lines` and below, nets by their full names."""
    found = []
    for words in lines:
        if not words[0].startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise StressError(f"unreadable instance line in {prefix or 'the deck'}: {' '.join(words)}")
        model, nodes = nodes[-1], nodes[:-1]
        path = f"{prefix}{words[0]}"
        full = [nets.get(node, node if node in GROUND else f"{prefix}{node}") for node in nodes]
        if MOS_MODELS.match(model):
            if len(full) != 4:
                raise StressError(f"{path}: a MOS needs four nodes")
            found.append((path, full[0], full[1], full[2]))
        elif model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(full):
                raise StressError(f"{path}: {len(full)} nodes for the {len(inner_ports)} ports of {model}")
            found += devices(cells, cells[model][1], path + ".", dict(zip(inner_ports, full)))
    return found


def worst(vectors, mosfets):
    """{figure: (value, device, time)} of the largest |Vgs|, |Vgd| and |Vds|."""
    if "time" not in vectors:
        raise StressError("the raw file has no time vector")
    times = vectors["time"]

    def voltage(net):
        if net in GROUND:
            return None
        if net not in vectors:
            raise StressError(f"net {net} is not in the raw file")
        return vectors[net]

    figures = {"vgs_max_v": (-1.0, "", 0.0), "vgd_max_v": (-1.0, "", 0.0), "vds_max_v": (-1.0, "", 0.0)}
    for name, drain, gate, source in mosfets:
        v_d, v_g, v_s = voltage(drain), voltage(gate), voltage(source)
        for figure, high, low in (("vgs_max_v", v_g, v_s), ("vgd_max_v", v_g, v_d), ("vds_max_v", v_d, v_s)):
            if high is None and low is None:
                continue
            for index in range(len(times)):
                across = abs((high[index] if high is not None else 0.0) - (low[index] if low is not None else 0.0))
                if across > figures[figure][0]:
                    figures[figure] = (across, name, times[index])
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        cells, top = read_run(folder)
        mosfets = [mos for mos in devices(cells, top, "", {}) if mos[0].startswith(INSTANCE + ".")]
        if not mosfets:
            raise StressError(f"no MOS under {INSTANCE}")
        figures = worst(read_raw(os.path.join(folder, "stress.raw")), mosfets)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"{len(mosfets)} MOS of {INSTANCE}")
    for figure, (value, name, time) in figures.items():
        print(f"{figure} = {value:.4g}")
        print(f"  at {name}, {time * 1e6:.4f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
