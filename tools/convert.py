#!/usr/bin/env python3
"""Command bench `convert`: the 32-step staircase through the whole converter on transistors, and in
the fast range the real-number model against it, in one run at the run's corner.

In $SIGNOFF_DIR it
  (a) runs benches/convert.sp on transistors, rewritten as run.sp with the run's header, netlist,
      the kit's standard cells and the deck's own includes by absolute paths (its log run.log and
      its tables codes.txt and timing.txt lie where the deck bench left them, for tools/plots.py);
      reads its codes with tools/staircase.py's reader, after checking that the table's supply
      column is the corner's and that its conversions come at the range's rate, and judges them as
      staircase.py does
      (bad_steps, inl_lsb, missing, reversed and a line a step); it passes on, under the same names,
      the figures that the deck measures or prints in its control section (i_vdd, i_refp, i_refn,
      i_vcm, p_uw), read from its log, each once and a finite number;
  (b) fast range only, meanwhile: measures the model's parameters of both halves
      (tools/modelparams.py, its two ngspice runs one after the other beside the staircase, so that
      no more than two run at once) into params.txt;
  (c) fast range only: runs `python3 tools/model.py staircase staircase_params.txt --dir model`,
      params.txt with the sources' vrefp and vrefn, from which the deck's staircase places its levels;
  (d) fast range only: prints one line a step, the parameters, codes_differ (steps whose codes
      differ) and diff_max_lsb (the largest difference).
The slow range runs (a) alone and prints no parameter and no agreement figure. It exits non-zero if a
simulation or the model fails, a figure is missing, twice or not a number, a line can't be parsed,
or the transistors and the model give different step counts.
"""

import math
import os
import re
import signal
import sys

import modelbench
import modelparams
from staircase import STEPS, TableError, judge, read_table, valid_codes

ROOT = modelparams.ROOT
CONVERT = os.path.join(ROOT, "benches", "convert.sp")
TABLE = "codes.txt"
STEP_LINE = re.compile(r"^step\s+(\d+)\s+vin_v\s+(\S+)\s+code\s+(-?\d+)\s*$")
NAME = re.compile(r"^[A-Za-z_]\w*$")
# a figure in the log: `print` writes "name = value", `meas` "name  =  value from= ... to= ..."
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+\w+=.*)?$")
# benches/convert.sp: a clock of 125 ns (fast) or 500 ns (slow), one conversion every 8 clocks
CONVERSION_S = {1: 8 * 125e-9, 0: 8 * 500e-9}


class ConvertError(Exception):
    pass


# ---------------------------------------------------------------- (a) the transistor staircase


def convert_deck(text, header, netlist, stdcell, benches, sequencer_copy):
    """benches/convert.sp as a deck of this run: the header, netlist and standard cells after the
    title; each of the deck's includes by absolute path (spice/sequencer.spice by its copy with $ROOT
    filled in, which a plain include leaves unexpanded); the header's .param lines again before
    .end, since the deck's own defaults follow the header and the last definition wins."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ConvertError("the convert deck has no title line")
    with open(header) as handle:
        params = [line.rstrip() for line in handle if line.lower().startswith(".param")]
    if not params:
        raise ConvertError(f"{header} holds no .param line")
    body = [lines[0], f".include {header}", f".include {netlist}", f".include {stdcell}"]
    ends = 0
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise ConvertError(f"the convert deck's include line is not plain: {line}")
            path = os.path.normpath(os.path.join(benches, words[1]))
            if path.endswith(os.path.join("spice", "sequencer.spice")):
                path = sequencer_copy
            line = f".include {path}"
        elif words and words[0].lower() == ".end":
            body += params
            ends += 1
        body.append(line)
    if ends != 1:
        raise ConvertError(f"the convert deck has {ends} .end lines, expected one")
    return "\n".join(body) + "\n"


def deck_figures(text):
    """The names that the deck's control section measures (meas) or prints (print): the figures its
    log holds. A print of anything but one plain name, or an echo, is not read."""
    names, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        command = words[0].lower()
        if command == ".control":
            inside = True
        elif command == ".endc":
            inside = False
        elif inside and command in ("meas", "measure"):
            if len(words) < 3 or not NAME.match(words[2]):
                raise ConvertError(f"the convert deck's measure line names no figure: {line.strip()}")
            names.append(words[2].lower())
        elif inside and command == "print":
            if len(words) != 2 or not NAME.match(words[1]):
                raise ConvertError(f"the convert deck prints something other than one name: {line.strip()}")
            names.append(words[1].lower())
        elif inside and command == "echo":
            raise ConvertError(f"the convert deck echoes a line that this bench does not read: {line.strip()}")
    if not names:
        raise ConvertError("the convert deck measures and prints no figure")
    if len(set(names)) != len(names):
        raise ConvertError(f"the convert deck names a figure twice: {', '.join(names)}")
    return names


def log_figures(text, names):
    """{name: value} of each of `names` in the deck's log: each once, each a finite number."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        first = re.split(r"[\s=]", stripped, maxsplit=1)[0].lower()
        if first not in names:
            continue
        match = FIGURE_LINE.match(stripped)
        if not match:
            raise ConvertError(f"convert log, line {number}: not 'name = number': {stripped}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ConvertError(f"convert log, line {number}: {first} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise ConvertError(f"convert log, line {number}: {first} = {match.group(2)}")
        if first in found:
            raise ConvertError(f"convert log, line {number}: {first} printed twice")
        found[first] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ConvertError(f"the convert log holds no {', '.join(missing)}")
    return {name: found[name] for name in names}


def start_convert(folder):
    """Writes and starts the staircase run in `folder` ($SIGNOFF_DIR); returns the process, its log
    handle and the names of the figures that its log must hold."""
    os.makedirs(folder, exist_ok=True)
    sequencer = os.path.join(folder, "sequencer.spice")
    with open(os.path.join(ROOT, "spice", "sequencer.spice")) as handle:
        text = handle.read()
    with open(sequencer, "w") as handle:
        handle.write(text.replace("$ROOT", ROOT))
    with open(CONVERT) as handle:
        text = handle.read()
    names = deck_figures(text)
    deck = convert_deck(text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        modelparams.stdcell_path(), os.path.dirname(CONVERT), sequencer)
    return (*modelparams.start(folder, deck, TABLE), names)


def transistor_codes(path, vdd, fast):
    """The staircase's codes, one a conversion, from the convert deck's table. Its supply column must
    read the corner's `vdd` (within 1 %) and its conversions must come at the rate of the range
    (`fast` 1 or 0, within 5 %): the deck's own .param vdd=1.2 and fast=1 come after the header,
    and only the header's lines repeated before .end make the run's values win."""
    rows = read_table(path)
    supply = sum(row[1] for row in rows) / len(rows)
    if abs(supply - vdd) > 0.01 * vdd:
        raise ConvertError(f"the transistor staircase ran at {supply:.4g} V, the corner's supply is {vdd:.4g} V")
    found = valid_codes(rows)[:STEPS]
    if len(found) > 1:
        period = (found[-1][0] - found[0][0]) / (len(found) - 1)
        if abs(period - CONVERSION_S[fast]) > 0.05 * CONVERSION_S[fast]:
            raise ConvertError(f"the transistor staircase converts every {period * 1e6:.4g} us, the "
                               f"{'fast' if fast else 'slow'} range every {CONVERSION_S[fast] * 1e6:.4g} us")
    return [code for _, code in found]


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
            raise ConvertError(f"model output, line {number}: not 'step K vin_v X code C': {line.strip()}")
        step, vin, code = int(match.group(1)), match.group(2), int(match.group(3))
        if step != len(steps):
            raise ConvertError(f"model output, line {number}: step {step} where step {len(steps)} was due")
        try:
            level = float(vin)
        except ValueError:
            raise ConvertError(f"model output, line {number}: vin_v {vin} is not a number") from None
        if not 0 <= code <= 255:
            raise ConvertError(f"model output, line {number}: code {code} is outside 0..255")
        steps.append((level, code))
    if not steps:
        raise ConvertError("the model printed no step")
    return steps


def run_model(folder, params):
    text = modelbench.model_output("staircase", params, os.path.join(folder, "model"),
                                   os.path.join(folder, "model.log"))
    return model_codes(text)


# ---------------------------------------------------------------- (d) the comparison


def compare(transistor, model, vrefn=0.35, vrefp=0.85):
    """Lines a step and the figures; codes are lists of ints, model steps (vin, code) pairs."""
    if len(transistor) != len(model):
        raise ConvertError(f"the transistors gave {len(transistor)} codes, the model {len(model)} steps")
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


# ---------------------------------------------------------------- the run


def report(table, log, names, vdd, fast):
    """Lines and figures of the transistor staircase from its table and log text: the staircase's
    judgement and the deck's own figures. Returns (lines, figures, codes)."""
    codes = transistor_codes(table, vdd, fast)
    judged, lines = judge(codes)
    figures = {name: f"{value:.4g}" for name, value in judged.items()}
    figures.update({name: repr(value) for name, value in log_figures(log, names).items()})
    return lines, figures, codes


def environment():
    """(folder, vdd, fast, vrefp, vrefn) from signoff's variables; vrefp and vrefn are None in the
    slow range, which does not use them."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        raise ConvertError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run under signoff")
    try:
        vdd, fast = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_FAST"])
    except (KeyError, ValueError) as error:
        raise ConvertError(f"SIGNOFF_VDD and SIGNOFF_FAST must be numbers ({error})") from None
    if fast not in (0.0, 1.0):
        raise ConvertError(f"SIGNOFF_FAST is {fast:g}: 1 for the fast range, 0 for the slow")
    if not fast:
        return folder, vdd, 0, None, None
    try:
        vrefp, vrefn = float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"])
    except (KeyError, ValueError) as error:
        raise ConvertError(f"SIGNOFF_VREFP and SIGNOFF_VREFN must be numbers ({error})") from None
    return folder, vdd, 1, vrefp, vrefn


def run(folder, vdd, fast, vrefp, vrefn):
    """The staircase (and in the fast range the parameter runs beside it and the model's staircase);
    returns the lines and figures to print."""
    process = log = None
    try:
        process, log, names = start_convert(folder)
        params = modelparams.run(folder, at_once=1) if fast else {}
        table = modelparams.finish(folder, process, log, TABLE)
        with open(os.path.join(folder, "run.log")) as handle:
            text = handle.read()
        lines, figures, codes = report(table, text, names, vdd, fast)
        if fast:
            measured = staircase_params(os.path.join(folder, "params.txt"), folder, vrefp, vrefn)
            steps, judged = compare(codes, run_model(folder, measured), vrefn, vrefp)
            lines += ["", "model against transistors"] + steps
            figures.update({name: f"{value:.7g}" for name, value in params.items()})
            figures.update({name: str(value) for name, value in judged.items()})
    finally:
        # a staircase left behind by a failure or a time-out is ended, not orphaned
        if process is not None and process.poll() is None:
            process.kill()
            process.wait()
        if log is not None and not log.closed:
            log.close()
    return lines, figures


def stop(number, frame):
    raise SystemExit(f"convert: stopped by signal {number}")


def main(argv):
    signal.signal(signal.SIGTERM, stop)
    try:
        lines, figures = run(*environment())
    except (ConvertError, modelbench.ModelError, modelparams.ParamError, TableError, OSError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
