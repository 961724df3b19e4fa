#!/usr/bin/env python3
"""The model against the transistors on the 32-step staircase, in one run at the run's corner.

Command bench `agree` (signoff/adc.toml). In $SIGNOFF_DIR it
  (a) runs benches/convert.sp itself on transistors, rewritten into convert/ with the run's header,
      netlist, the kit's standard cells and the deck's own includes by absolute paths, and reads its
      codes with tools/staircase.py's reader;
  (b) meanwhile measures the model's parameters of both halves (tools/modelparams.py, its two
      ngspice runs one after the other, so that no more than two run at once) into params.txt;
  (c) runs `python3 tools/model.py staircase staircase_params.txt --dir model`, params.txt with
      the sources' vrefp and vrefn, from which the deck's staircase places its levels;
  (d) prints one line a step and codes_differ (steps whose codes differ) and diff_max_lsb (the
      largest difference).
It exits non-zero if a simulation or the model fails, or if the two give different step counts.
"""

import os
import re
import sys

import modelbench
import modelparams
from staircase import STEPS, TableError, codes_at_valid, read_table

ROOT = modelparams.ROOT
CONVERT = os.path.join(ROOT, "benches", "convert.sp")
STEP_LINE = re.compile(r"^step\s+(\d+)\s+vin_v\s+(\S+)\s+code\s+(-?\d+)\s*$")


class AgreeError(Exception):
    pass


# ---------------------------------------------------------------- (a) the transistor staircase


def convert_deck(text, header, netlist, stdcell, benches, sequencer_copy):
    """benches/convert.sp as a deck of this run: the header, netlist and standard cells after the
    title; each of the deck's includes by absolute path (spice/sequencer.spice by its copy with $ROOT
    filled in, which a plain include leaves unexpanded); the header's .param lines again before
    .end, since the deck's own defaults follow the header and the last definition wins."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise AgreeError("the convert deck has no title line")
    with open(header) as handle:
        params = [line.rstrip() for line in handle if line.lower().startswith(".param")]
    if not params:
        raise AgreeError(f"{header} holds no .param line")
    body = [lines[0], f".include {header}", f".include {netlist}", f".include {stdcell}"]
    ends = 0
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise AgreeError(f"the convert deck's include line is not plain: {line}")
            path = os.path.normpath(os.path.join(benches, words[1]))
            if path.endswith(os.path.join("spice", "sequencer.spice")):
                path = sequencer_copy
            line = f".include {path}"
        elif words and words[0].lower() == ".end":
            body += params
            ends += 1
        body.append(line)
    if ends != 1:
        raise AgreeError(f"the convert deck has {ends} .end lines, expected one")
    return "\n".join(body) + "\n"


def start_convert(folder):
    """Writes and starts the staircase run in `folder`; returns the process and its log handle."""
    os.makedirs(folder, exist_ok=True)
    sequencer = os.path.join(folder, "sequencer.spice")
    with open(os.path.join(ROOT, "spice", "sequencer.spice")) as handle:
        text = handle.read()
    with open(sequencer, "w") as handle:
        handle.write(text.replace("$ROOT", ROOT))
    with open(CONVERT) as handle:
        deck = convert_deck(handle.read(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            modelparams.stdcell_path(), os.path.dirname(CONVERT), sequencer)
    return modelparams.start(folder, deck, "codes.txt")


def transistor_codes(path, vdd):
    """The staircase's codes, one a conversion, from the convert deck's table. Its supply column must
    read the corner's `vdd` (within 1 %): the deck's own .param vdd=1.2 comes after the header, and
    only the header's lines repeated before .end make the run's values win."""
    rows = read_table(path)
    supply = sum(row[1] for row in rows) / len(rows)
    if abs(supply - vdd) > 0.01 * vdd:
        raise AgreeError(f"the transistor staircase ran at {supply:.4g} V, the corner's supply is {vdd:.4g} V")
    return codes_at_valid(rows)[:STEPS]


def staircase_params(measured, folder, vrefp, vrefn):
    """The model's parameter file for the staircase: the measured one with vrefp and vrefn set to
    the sources' values, from which benches/convert.sp's staircase places its levels (vrefn +
    (8k + 4.25) LSB); the model's runner places its levels from these two alone, and the measured
    pins sit behind the sources' 50 ohm."""
    lines = []
    with open(measured) as handle:
        for line in handle:
            words = line.split("#", 1)[0].split()
            if words and words[0] == "vrefp":
                line = f"vrefp {vrefp!r}          # V, the source's value: the staircase's reference\n"
            elif words and words[0] == "vrefn":
                line = f"vrefn {vrefn!r}          # V, the source's value\n"
            lines.append(line)
    path = os.path.join(folder, "staircase_params.txt")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path


# ---------------------------------------------------------------- (c) the model's staircase


def model_codes(text):
    """(vin, code) of each step from the model's output; steps must run 0, 1, 2, ..."""
    steps = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip().startswith("step"):
            continue
        match = STEP_LINE.match(line.strip())
        if not match:
            raise AgreeError(f"model output, line {number}: not 'step K vin_v X code C': {line.strip()}")
        step, vin, code = int(match.group(1)), match.group(2), int(match.group(3))
        if step != len(steps):
            raise AgreeError(f"model output, line {number}: step {step} where step {len(steps)} was due")
        try:
            level = float(vin)
        except ValueError:
            raise AgreeError(f"model output, line {number}: vin_v {vin} is not a number") from None
        if not 0 <= code <= 255:
            raise AgreeError(f"model output, line {number}: code {code} is outside 0..255")
        steps.append((level, code))
    if not steps:
        raise AgreeError("the model printed no step")
    return steps


def run_model(folder, params):
    text = modelbench.model_output("staircase", params, os.path.join(folder, "model"),
                                   os.path.join(folder, "model.log"))
    return model_codes(text)


# ---------------------------------------------------------------- (d) the comparison


def compare(transistor, model, vrefn=0.35, vrefp=0.85):
    """Lines a step and the figures; codes are lists of ints, model steps (vin, code) pairs."""
    if len(transistor) != len(model):
        raise AgreeError(f"the transistors gave {len(transistor)} codes, the model {len(model)} steps")
    lsb = (vrefp - vrefn) / 256
    lines, differ, largest = [], 0, 0
    for step, (code, (vin, expected)) in enumerate(zip(transistor, model)):
        difference = code - expected
        differ += difference != 0
        largest = max(largest, abs(difference))
        # code c spans vrefn + [c - 0.25, c + 0.75) LSB in the ideal transfer
        place = ((vin - vrefn) / lsb + 0.25) % 1
        lines.append(f"step {step:2d}  vin {vin:.5f} V  transistors {code:3d}  model {expected:3d}  "
                     f"difference {difference:+d}  ideal edge {min(place, 1 - place):.2f} LSB away")
    return lines, {"codes_differ": differ, "diff_max_lsb": largest}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("agree: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run under signoff", file=sys.stderr)
        return 2
    try:
        supply, vrefp, vrefn = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VREFP", "SIGNOFF_VREFN"))
    except (KeyError, ValueError) as error:
        print(f"agree: SIGNOFF_VDD, SIGNOFF_VREFP and SIGNOFF_VREFN must be numbers ({error})", file=sys.stderr)
        return 2
    where = os.path.join(folder, "convert")
    process = log = None
    try:
        process, log = start_convert(where)
        figures = modelparams.run(folder, at_once=1)
        table = modelparams.finish(where, process, log, "codes.txt")
        process = None
        codes = transistor_codes(table, supply)
        params = staircase_params(os.path.join(folder, "params.txt"), folder, vrefp, vrefn)
        steps = run_model(folder, params)
        lines, judged = compare(codes, steps, vrefn, vrefp)
    except (AgreeError, modelbench.ModelError, modelparams.ParamError, TableError, OSError) as error:
        if process is not None and process.poll() is None:
            process.kill()
            process.wait()
        print(f"agree: {error}", file=sys.stderr)
        return 1
    finally:
        if log is not None and not log.closed:
            log.close()
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    for name, value in judged.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
