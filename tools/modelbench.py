#!/usr/bin/env python3
"""Command bench `model`: the real-number model's SNDR with the parameters that this run measures.

In $SIGNOFF_DIR it measures both halves on transistors at the run's corner (tools/modelparams.py,
two ngspice runs at once) into params.txt, then runs
`python3 tools/model.py sine params.txt --dir model`, whose sine is centred on the model's own
measured mid-scale at -0.05 dB of its own measured range (DR8), and
`python3 tools/model.py ramp params.txt`, the model's transition ramp over every code with the same
parameters (DNL and INL from code transitions, for the datasheet; no row holds them). It prints the parameters, mid_v, amp_v, sndr_db, dnl_max_lsb, inl_max_lsb,
missing_codes and reversed as figures, and exits non-zero if a simulation or the model fails, or if
the model prints any of them twice, not at all or not as a finite number.
"""

import math
import os
import re
import subprocess
import sys

import modelparams

MODEL = os.path.join("tools", "model.py")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
WANTED = ("mid_v", "amp_v", "sndr_db")
RAMP_WANTED = ("dnl_max_lsb", "inl_max_lsb", "missing_codes", "reversed")


class ModelError(Exception):
    pass


def model_figures(text, wanted=WANTED):
    """The wanted figures from the model's output: each once, each a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ModelError(f"the model printed {name} = {word}, not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"the model printed {name} = {word}")
        if name in found:
            raise ModelError(f"the model printed {name} twice")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return found


def model_output(command, params, work, log):
    """Runs `tools/model.py COMMAND PARAMS --dir WORK`, keeps its output in LOG and returns its
    standard output; a failed run raises ModelError. The model and convert benches both call it."""
    result = subprocess.run([sys.executable, MODEL, command, params, "--dir", work],
                            cwd=modelparams.ROOT, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model's {command} failed (exit {result.returncode}): {result.stderr.strip()[-400:]}")
    return result.stdout


def run_model(folder, command="sine", wanted=WANTED):
    text = model_output(command, os.path.join(folder, "params.txt"), os.path.join(folder, command),
                        os.path.join(folder, f"model_{command}.log"))
    return model_figures(text, wanted)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("modelbench: SIGNOFF_DIR is not set: run under signoff", file=sys.stderr)
        return 2
    try:
        figures = modelparams.run(folder)
        figures.update(run_model(folder))
        figures.update(run_model(folder, "ramp", RAMP_WANTED))
    except (modelparams.ParamError, modelparams.TableError, ModelError, OSError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
