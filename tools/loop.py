#!/usr/bin/env python3
"""Command bench `loop`: benches/loop.sp in four ngspice runs at the run's corner and range.

At ss_cold Newton's method finds no operating point of half A's amplify state from zero, and gmin
and source stepping fail too (doc/failures.md, DR22), and from the amplify state's point the
unity-gain state's fail at ss_cold, fast range. So, in $SIGNOFF_DIR, two pairs of runs at once:
  1. settle/run.sp and settle_az/run.sp: the deck with the summing node's DC path and the bootstrap
     keepers at 1 Mohm (rdc and rkeep), its own control section (a transient from uic, 10 us in the
     fast range and 20 us in the slow one) and no nodeset include; `wrnodev` writes the last time
     point as `.ic v(node) = value` lines. settle: the amplify state, the DC current into the
     summing node scaled to the middle level; settle_az: the unity-gain state (taz at half the
     transient, no current into the summing node);
  2. run.sp and az/run.sp: the deck as it stands, its include of loop_nodeset.spice filled with
     the lines of settle and of settle_az turned into `.nodeset` lines, and of its control section
     part "amplify" (the three DC levels of voa, 0.35, 0.6 and 0.85 V; loop_<level>.txt) or part
     "unity gain" (loop_az.txt) for tools/plots.py.
Both decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the header's .param lines again
before .end (the deck's own defaults follow the header, and the last definition wins). The deck's
hierarchical nets (xa.xmdac.ext_t) take the flat names of an extracted half (xa.xmdac_ext_t) where
the cell has those; tools/probes.py then checks every one in both decks. It prints pm_deg, ugf_mhz,
gain_db, vo_v, vo_err_mv, boost_v (the least boost of the bootstrapped switches closed in the
amplify state; the deck gives no margin under vdd/2) and pm_az_deg as the measuring runs printed them, and exits 1 if a run fails,
a nodes file is missing or garbled, or a figure is missing, repeated, garbled, not finite or in the wrong run.
ngspice runs with its stdout line-buffered (stdbuf -oL), so that a note on stderr can't split a figure.
"""

import math
import os
import re
import shutil
import sys

import modelparams
import probes
from stress import StressError, read_netlist

ROOT = modelparams.ROOT
DECK = os.path.join(ROOT, "benches", "loop.sp")
NODESET = "loop_nodeset.spice"
NODES = "loop_nodes.txt"
# settling runs: 1 Mohm settles in microseconds where the deck's 1 Gohm rdc would take milliseconds;
# its zero at 0.5 MHz is never part of a measuring run, which has the deck's own rdc and rkeep
SETTLE_OHM = 1e6
SETTLE_LEVEL = 0.6
SETTLE_US = {"fast": 10, "slow": 20}
# figures of each measuring run: how many values each must have (three levels; the unity-gain
# state once); ugf_mhz and gain_db are printed only at a level whose DC point the deck met
COUNTS = {"vo_v": 3, "vo_err_mv": 3, "boost_v": 3, "pm_deg": 3}
UP_TO = {"ugf_mhz": 3, "gain_db": 3}
AZ_COUNTS = {"pm_az_deg": 1}
FIGURES = {**COUNTS, **UP_TO, **AZ_COUNTS}
PARTS = ("amplify", "unity gain")
PART = re.compile(r"^\*\s*PART\s+(\S.*?)\s*$")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
NAMED = re.compile(r"^(\w+)\s*=")
IC_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
RECORDED = re.compile(r"^\*\s*Recorded at simulation time:\s*(\S+)\s*$")
# marks of a run that stopped, looked for in every line: ngspice's stderr and stdout share the log,
# and a device's warning can run into the same line (modelparams.failed_run skips warning lines)
STOPPED = ("timestep too small", "simulation(s) aborted")
# after its last resort, source stepping, fails ngspice goes on to the AC analysis from the point
# where Newton's method stopped (the unity-gain state at ss_cold read -78 dB at 10 Hz so); the
# unity-gain run has no DC level to show it, so there the mark fails the run. The amplify run's
# levels show a missed point in vo_err_mv (and then give no margin).
NO_OP = "source stepping failed"


class LoopError(Exception):
    pass


# ---------------------------------------------------------------- the decks


def nodesets(text, stop):
    """The `.nodeset` lines of wrnodev's `.ic v(node) = value` lines, which must be recorded at the
    transient's end, `stop` seconds (its comment line). Other comment lines are skipped; any other
    line, a value that is no finite number, an earlier time or a file with no node fails."""
    found, recorded = [], None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            match = RECORDED.match(stripped)
            if match:
                try:
                    recorded = float(match.group(1))
                except ValueError:
                    raise LoopError(f"nodes file line {number}: time {match.group(1)} is not a number") from None
            continue
        match = IC_LINE.match(stripped)
        if not match:
            raise LoopError(f"nodes file line {number} is not '.ic v(node) = value': {stripped[:80]}")
        node, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise LoopError(f"nodes file line {number}: {word} is not a number") from None
        if not math.isfinite(value):
            raise LoopError(f"nodes file line {number}: v({node}) = {word}")
        found.append(f".nodeset v({node})={word}")
    if not found:
        raise LoopError("the nodes file holds no node")
    if recorded is None:
        raise LoopError("the nodes file does not say when it was recorded")
    if not recorded >= stop * (1 - 1e-6):
        raise LoopError(f"the nodes file was recorded at {recorded:g} s, before the transient's end at {stop:g} s")
    return "\n".join(found) + "\n"


def flat_names(deck, cells):
    """The deck with each dotted node that its cells lack as written (xa.xmdac.ext_t) in the flat
    form of an extracted cell (xa.xmdac_ext_t) where that one exists; others are left for
    tools/probes.py to name."""
    top = []
    for line in deck.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith(("*", "+")):
            continue
        if words[0] == ".control":
            break
        if not words[0].startswith("."):
            top.append(words)
    probed = [[node.lower()] for node in re.findall(r"\bv\(([\w.]+)\)", deck, re.IGNORECASE)]
    renames = {}
    for words in top + probed:
        for node in (probes.nodes_of(words) if len(words) > 1 else words):
            if "." not in node or node in renames:
                continue
            try:
                probes.check(cells, top, node)
                continue
            except StressError:
                pass
            first, rest = node.split(".", 1)
            flat = f"{first}.{rest.replace('.', '_')}"
            try:
                probes.check(cells, top, flat)
            except StressError:
                continue
            renames[node] = flat
    if not renames:
        return deck
    pattern = re.compile(r"(?<![\w.])(" + "|".join(re.escape(node) for node in sorted(renames, key=len, reverse=True))
                         + r")(?![\w.])", re.IGNORECASE)
    return pattern.sub(lambda match: renames[match.group(1).lower()], deck)


def header_params(header):
    with open(header) as handle:
        params = [line.rstrip() for line in handle if line.lower().startswith(".param")]
    if not params:
        raise LoopError(f"{header} holds no .param line")
    return params


def base_deck(text, header, netlist, params):
    """benches/loop.sp as a deck of this run: header and netlist after the title, its includes by
    absolute path (loop_nodeset.spice stays relative: each run's folder has its own), the header's
    .param lines again before .end. Returns the lines."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise LoopError("the loop deck has no title line")
    body = [lines[0], f".include {header}", f".include {netlist}"]
    ends = nodeset = 0
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise LoopError(f"the loop deck's include line is not plain: {line}")
            if words[1] == NODESET:
                nodeset += 1
            else:
                line = f".include {os.path.normpath(os.path.join(os.path.dirname(DECK), words[1]))}"
        elif words and words[0].lower() == ".end":
            body += params
            ends += 1
        body.append(line)
    if ends != 1:
        raise LoopError(f"the loop deck has {ends} .end lines, expected one")
    if nodeset != 1:
        raise LoopError(f"the loop deck includes {NODESET} {nodeset} times, expected once")
    return body


def settle_control(stop_us, part):
    current = [f"let current = (0.7875 - {SETTLE_LEVEL})/rdc_ohm", "alter isum dc = $&current"]
    return ([".control", "set noaskquit"] + (current if part == "amplify" else [])
            + [f"tran 2n {stop_us}u uic", f"wrnodev {NODES}", ".endc"])


def settle_deck(lines, stop_us, part="amplify"):
    """A settling run of the state of control part `part`: no nodeset include, rdc and rkeep at
    1 Mohm (and for the unity-gain state taz at half the transient) after every other .param line,
    and the transient's control section in place of the deck's."""
    if part not in PARTS:
        raise LoopError(f"no state {part!r}: {' or '.join(PARTS)}")
    out, controls, inside = [], 0, False
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".include" and len(words) == 2 and words[1] == NODESET:
            continue
        if key == ".control":
            controls += 1
            inside = True
            out += settle_control(stop_us, part)
            continue
        if key == ".endc":
            inside = False
            continue
        if inside:
            continue
        if key == ".end":
            out.append(f".param rdc={SETTLE_OHM:g} rkeep={SETTLE_OHM:g}"
                       + (f" taz={stop_us / 2:g}u" if part != "amplify" else ""))
        out.append(line)
    if controls != 1 or inside:
        raise LoopError(f"the loop deck has {controls} control sections, expected one closed one")
    return "\n".join(out) + "\n"


def part_deck(lines, part):
    """A measuring run: the deck with its control section's lines before the first PART line and
    those of part `part` only. Each part must be there once, in the order of PARTS."""
    out, found, inside, current = [], [], False, None
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".control":
            inside = True
        elif key == ".endc":
            inside, current = False, None
        elif inside:
            match = PART.match(line.strip())
            if match:
                current = match.group(1).lower()
                found.append(current)
        if current is None or current == part:
            out.append(line)
    if found != list(PARTS):
        raise LoopError(f"the loop deck's control parts are {found}, expected {list(PARTS)}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- the runs


def run_pair(jobs, cells):
    """Writes each (folder, deck) of `jobs` as folder/run.sp and checks its hierarchical nets
    against the `cells` file, then runs them at once (two ngspice runs, one thread each) and returns
    their logs' texts; a failed run raises LoopError once all have ended."""
    for folder, deck in jobs:
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        check_nets(path, cells)
    started, errors, texts = [], [], []
    try:
        for folder, deck in jobs:
            started.append((folder,) + modelparams.start(folder, deck, NODES))
        for folder, process, log in started:
            try:
                modelparams.finish(folder, process, log, NODES)
            except modelparams.ParamError as error:
                errors.append(str(error))
    finally:
        for _, process, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()
    if errors:
        raise LoopError(errors[0])
    for folder, _ in jobs:
        with open(os.path.join(folder, "run.log")) as handle:
            text = handle.read()
        for line in text.splitlines():
            if any(mark in line.lower() for mark in STOPPED):
                raise LoopError(f"ngspice in {folder} stopped: {line.strip()[:160]}")
        texts.append(text)
    return texts


def check_nets(deck_path, cells_path):
    """tools/probes.py's check of every dotted node of a written deck: its element lines' and
    those its control section reads as v(node)."""
    cells, top = {}, []
    read_netlist(cells_path, cells, top)
    top = []
    read_netlist(deck_path, cells, top)
    with open(deck_path) as handle:
        probed = {node.lower() for node in re.findall(r"\bv\(([\w.]+)\)", handle.read(), re.IGNORECASE)}
    for node in sorted({node for words in top if not words[0].startswith(".")
                        for node in probes.nodes_of(words) if "." in node} | {node for node in probed if "." in node}):
        probes.check(cells, top, node)


def figures(log, counts=None, up_to=None):
    """The wanted figures of a measuring run's log, in order: {name: [values]}; by default those of
    part "amplify" (counts COUNTS, up_to UP_TO). A figure of the other part fails, as does a line
    that starts as a wanted figure and does not read as one (a figure split by another line)."""
    counts = COUNTS if counts is None else counts
    up_to = UP_TO if up_to is None else up_to
    found = {}
    for line in log.splitlines():
        stripped = line.strip()
        named = NAMED.match(stripped)
        if not named or named.group(1) not in FIGURES:
            continue
        match = FIGURE.match(stripped)
        if not match:
            raise LoopError(f"a run printed a garbled {named.group(1)} line: {stripped[:80]}")
        if match.group(1) not in {**counts, **up_to}:
            raise LoopError(f"a run printed {match.group(1)}, a figure of another run")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise LoopError(f"a run printed {name} = {word}, not a number") from None
        if not math.isfinite(value):
            raise LoopError(f"a run printed {name} = {word}")
        found.setdefault(name, []).append(value)
    for name, count in counts.items():
        if len(found.get(name, [])) != count:
            raise LoopError(f"a run printed {name} {len(found.get(name, []))} times, expected {count}")
    for name, count in up_to.items():
        if len(found.get(name, [])) > count:
            raise LoopError(f"a run printed {name} {len(found[name])} times, at most {count}")
    return found


def range_of(environ):
    try:
        fast = float(environ["SIGNOFF_FAST"])
    except KeyError:
        raise LoopError("SIGNOFF_FAST is not set: the bench runs at fast = 0 and 1") from None
    except ValueError:
        raise LoopError(f"SIGNOFF_FAST is {environ['SIGNOFF_FAST']!r}, not a number") from None
    if fast not in (0.0, 1.0):
        raise LoopError(f"SIGNOFF_FAST is {fast:g}: 0 or 1")
    return "fast" if fast else "slow"


def run(folder, environ):
    try:
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise LoopError(f"{error.args[0]} is not set: run under signoff") from None
    stop_us = SETTLE_US[range_of(environ)]
    cells, top = {}, []
    read_netlist(netlist, cells, top)
    with open(DECK) as handle:
        text = flat_names(handle.read(), cells)
    lines = base_deck(text, header, netlist, header_params(header))

    # (settling folder, measuring folder) of each part
    folders = {"amplify": (os.path.join(folder, "settle"), folder),
               "unity gain": (os.path.join(folder, "settle_az"), os.path.join(folder, "az"))}
    run_pair([(folders[part][0], settle_deck(lines, stop_us, part)) for part in PARTS], netlist)
    for part in PARTS:
        settle, measure = folders[part]
        nodes = os.path.join(settle, NODES)
        if not os.path.isfile(nodes):
            raise LoopError(f"the settling run in {settle} wrote no {NODES}")
        with open(nodes) as handle:
            text = nodesets(handle.read(), stop_us * 1e-6)
        os.makedirs(measure, exist_ok=True)
        with open(os.path.join(measure, NODESET), "w") as handle:
            handle.write(text)

    amplify, az = run_pair([(folders[part][1], part_deck(lines, part)) for part in PARTS], netlist)
    for line in az.splitlines():
        if NO_OP in line.lower():
            raise LoopError(f"the unity-gain state has no operating point: {line.strip()[:160]}")
    found = figures(amplify)
    found.update(figures(az, AZ_COUNTS, {}))
    # tools/plots.py reads every curve from the bench's folder
    table = os.path.join(folders["unity gain"][1], "loop_az.txt")
    if os.path.isfile(table):
        shutil.copy(table, folder)
    return found


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop: SIGNOFF_DIR is not set: run under signoff", file=sys.stderr)
        return 2
    try:
        found = run(folder, os.environ)
    except (LoopError, StressError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name in list(COUNTS) + list(UP_TO) + list(AZ_COUNTS):
        for value in found.get(name, []):
            print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
