#!/usr/bin/env python3
"""The converter's real-number model (model/*.sv around rtl/sequencer.sv), run in Icarus.

The parameter file holds one `key value` a line, and `#` starts a comment: vcm, vrefp and vrefn,
then gain, dac, offset, vthh, vthl, settle and vx of each half (a., b.), every key exactly once.
The work folder (--dir, a temporary one by default) keeps the compiled model, levels and codes.
Commands: ideal (SNDR of ideal halves and of two gain errors), sine, staircase, and ramp (DNL and INL
from every code transition, tools/transitions.py).
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

# nothing is written into the source tree, not even a compiled sndr
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sndr  # noqa: E402
import transitions  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/tb.sv", "model/adc_model.sv", "model/half.sv", "rtl/sequencer.sv"]

HALF_KEYS = ["gain", "dac", "offset", "vthh", "vthl", "settle", "vx"]
KEYS = ["vcm", "vrefp", "vrefn"] + [f"{half}.{key}" for half in "ab" for key in HALF_KEYS]
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

CODES = 256
STEPS = 32
SINE_SAMPLES = 4096
SINE_CYCLES = 1021         # prime, so every sample falls on its own phase
BACKOFF_DB = 0.05          # sine amplitude below the measured range
COARSE_LSB = 0.25          # ramp step
FINE_STEPS = 16            # each coarse step at an end is read again in this many steps
RAMP_PER_LSB = 64         # levels a nominal LSB on the transition ramp: each T(c) to 1/128 LSB
RAMP_MARGIN_LSB = 2       # the transition ramp runs this far past the transfer's ends
VCM, VREFP, VREFN = 0.6, 0.85, 0.35
IDEAL_VX = 0.7875


class ModelError(Exception):
    pass


# PARAMETERS
def read_params(path):
    """The parameter file as {key: float}; every key of KEYS exactly once."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    params, seen = {}, {}
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}, line {number}"
        if len(words) != 2:
            raise ModelError(f"{where}: expected `key value`, read '{line.strip()}'")
        key, text = words
        if key not in KEYS:
            raise ModelError(f"{where}: unknown key '{key}'")
        if key in seen:
            raise ModelError(f"{where}: key '{key}' repeated (first on line {seen[key]})")
        if not NUMBER.fullmatch(text):
            raise ModelError(f"{where}: value '{text}' of {key} is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise ModelError(f"{where}: value '{text}' of {key} is not finite")
        seen[key] = number
        params[key] = value
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    if params["vrefp"] <= params["vrefn"]:
        raise ModelError(f"{path}: vrefp {params['vrefp']} is not above vrefn {params['vrefn']}")
    return params


def write_params(path, params):
    with open(path, "w") as handle:
        for key in KEYS:
            handle.write(f"{key} {params[key]!r}\n")


def ideal_params(gain=2.0):
    """Both halves ideal but for their gain: thresholds at VCM +- VR/4, DAC step VR."""
    vr = (VREFP - VREFN) / 2
    params = {"vcm": VCM, "vrefp": VREFP, "vrefn": VREFN}
    for half in "ab":
        params.update({f"{half}.gain": gain, f"{half}.dac": vr, f"{half}.offset": 0.0,
                       f"{half}.vthh": VCM + vr / 4, f"{half}.vthl": VCM - vr / 4,
                       f"{half}.settle": 0.0, f"{half}.vx": IDEAL_VX})
    return params


def lsb(params):
    return (params["vrefp"] - params["vrefn"]) / CODES


# SIMULATION
class Model:
    """The compiled model in a work folder; convert() runs one conversion a level."""

    def __init__(self, work):
        self.work = work
        self.compiled = os.path.join(work, "model.vvp")
        sources = [os.path.join(ROOT, source) for source in SOURCES]
        result = self.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_tb",
                           "-o", self.compiled, *sources], timeout=120)
        if result.returncode != 0:
            raise ModelError(f"iverilog failed:\n{tail(result)}")

    @staticmethod
    def run(command, timeout):
        try:
            return subprocess.run(command, capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise ModelError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"{command[0]} ran past {timeout} s") from None

    def convert(self, params, levels, name):
        """Codes of `levels`, one conversion each, with the halves of `params`."""
        levels_path = os.path.join(self.work, f"{name}_levels.txt")
        codes_path = os.path.join(self.work, f"{name}_codes.txt")
        with open(levels_path, "w") as handle:
            handle.writelines(f"{level!r}\n" for level in levels)
        if os.path.exists(codes_path):
            os.remove(codes_path)
        plusargs = [f"+{key}={params[key]!r}" for key in KEYS if key not in ("vrefp", "vrefn")]
        result = self.run(["vvp", "-n", self.compiled, *plusargs, f"+levels={levels_path}",
                           f"+codes={codes_path}"], timeout=60 + 0.01 * len(levels))
        if result.returncode != 0 or f"model_tb: {len(levels)} conversions" not in result.stdout:
            raise ModelError(f"the model run {name} failed:\n{tail(result)}")
        return read_codes(codes_path, len(levels))


def tail(result, lines=12):
    text = (result.stdout + result.stderr).strip().splitlines()
    return "\n".join(text[-lines:])


def read_codes(path, count):
    """Exactly `count` codes of 0 to 255, one a line."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    if lines and lines[-1] == "":
        lines.pop()
    if len(lines) != count:
        raise ModelError(f"{path}: {len(lines)} codes for {count} levels")
    codes = []
    for number, line in enumerate(lines, 1):
        if not line.isdigit() or int(line) >= CODES:
            raise ModelError(f"{path}, line {number}: '{line}' is not a code from 0 to {CODES - 1}")
        codes.append(int(line))
    return codes


# SINE TEST
def ramp(start, step, count):
    return [start + step * index for index in range(count)]


def first_transition(levels, codes):
    """Index i of the first step off code 0: codes[i] is 0 and codes[i + 1] is not."""
    if codes[0] != 0:
        raise ModelError(f"the ramp starts at code {codes[0]} at {levels[0]:.6f} V, not at 0")
    for index in range(len(codes) - 1):
        if codes[index + 1] != 0:
            return index
    raise ModelError(f"the ramp stays at code 0 up to {levels[-1]:.6f} V")


def last_transition(levels, codes):
    """Index i of the last step onto code 255: codes[i] is below 255 and codes[i + 1] is 255."""
    top = CODES - 1
    if codes[-1] != top:
        raise ModelError(f"the ramp ends at code {codes[-1]} at {levels[-1]:.6f} V, not at {top}")
    for index in range(len(codes) - 2, -1, -1):
        if codes[index] != top:
            return index
    raise ModelError(f"the ramp is at code {top} from {levels[0]:.6f} V on")


def transfer_ends(model, params, name):
    """Input levels (V) of the first (0 to 1) and last (254 to 255) transitions: a coarse ramp over
    twice the reference span finds them, and a fine ramp over each coarse step there reads them."""
    span = params["vrefp"] - params["vrefn"]
    step = COARSE_LSB * lsb(params)
    levels = ramp(params["vrefn"] - span / 2, step, int(round(2 * span / step)) + 1)
    codes = model.convert(params, levels, f"{name}_ramp")
    low = levels[first_transition(levels, codes)]
    high = levels[last_transition(levels, codes)]

    fine = step / FINE_STEPS
    low_levels = ramp(low, fine, FINE_STEPS + 1)
    high_levels = ramp(high, fine, FINE_STEPS + 1)
    codes = model.convert(params, low_levels + high_levels, f"{name}_fine")
    low_codes, high_codes = codes[:FINE_STEPS + 1], codes[FINE_STEPS + 1:]
    first = low_levels[first_transition(low_levels, low_codes)] + fine / 2
    last = high_levels[last_transition(high_levels, high_codes)] + fine / 2
    return first, last


def sine_levels(mid, amplitude, samples=SINE_SAMPLES, cycles=SINE_CYCLES):
    return [mid + amplitude * math.sin(2 * math.pi * cycles * index / samples) for index in range(samples)]


def sine_test(model, params, name):
    """(mid-scale, amplitude, SNDR) of a coherent sine centred on the transfer's own mid-scale, at
    BACKOFF_DB below its own range. The range spans 254 LSB between the two end transitions."""
    first, last = transfer_ends(model, params, name)
    mid = (first + last) / 2
    amplitude = (last - first) * CODES / (CODES - 2) / 2 * 10 ** (-BACKOFF_DB / 20)
    codes = model.convert(params, sine_levels(mid, amplitude), f"{name}_sine")
    return mid, amplitude, sndr.sndr_db(codes, SINE_CYCLES)


# COMMANDS
def staircase_levels(params):
    return [params["vrefn"] + (8 * step + 4.25) * lsb(params) for step in range(STEPS)]


def command_ideal(model, work):
    for name, gain, figure in (("ideal", 2.0, "sndr_db"), ("gain_1p85", 1.85, "sndr_gain_1p85_db"),
                               ("gain_2p15", 2.15, "sndr_gain_2p15_db")):
        path = os.path.join(work, f"{name}.txt")
        write_params(path, ideal_params(gain))
        _, _, value = sine_test(model, read_params(path), name)
        print(f"{figure} = {value:.3f}", flush=True)


def command_sine(model, params):
    mid, amplitude, value = sine_test(model, params, "sine")
    print(f"mid_v = {mid:.6f}")
    print(f"amp_v = {amplitude:.6f}")
    print(f"sndr_db = {value:.3f}")


def command_staircase(model, params, work):
    levels = staircase_levels(params)
    codes = model.convert(params, levels, "staircase")
    with open(os.path.join(work, "model_staircase.txt"), "w") as handle:
        handle.writelines(f"{code}\n" for code in codes)
    for step, (level, code) in enumerate(zip(levels, codes)):
        print(f"step {step} vin_v {level:.6f} code {code}")


def ramp_levels(params, first, last, per_lsb=RAMP_PER_LSB, margin=RAMP_MARGIN_LSB):
    """A fine ramp from `margin` LSB below `first` to `margin` LSB above `last`, on a grid of
    1/per_lsb LSB offset half a step from vrefn + k/per_lsb LSB, so no level sits on an ideal
    transition (vrefn + (c - 0.25) LSB) and each ideal transition is read exactly, midway."""
    step = lsb(params) / per_lsb
    low = math.floor((first - params["vrefn"]) / step) - margin * per_lsb
    high = math.ceil((last - params["vrefn"]) / step) + margin * per_lsb
    return [params["vrefn"] + (index + 0.5) * step for index in range(low, high + 1)]


def command_ramp(model, params, work):
    """Every transition T(1)..T(255) on a ramp over the transfer's ends (found by transfer_ends), DNL
    and INL against the endpoint fit; writes model_transitions.txt."""
    first, last = transfer_ends(model, params, "ends")
    levels = ramp_levels(params, first, last)
    codes = model.convert(params, levels, "ramp")
    figures = transitions.linearity(levels, codes)
    found, dnl, inl = figures["transitions"], figures["dnl"], figures["inl"]
    with open(os.path.join(work, "model_transitions.txt"), "w") as handle:
        handle.write(f"# code c, transition T(c) in V (midway between the first level reading c or more and the"
                     f" level before it, {lsb(params) / RAMP_PER_LSB:.4e} V apart), DNL(c) = (T(c+1) - T(c))/LSB_avg - 1 and"
                     f" INL(c) against the endpoint fit in LSB_avg = {figures['lsb']:.6e} V\n")
        for code in sorted(found):
            width = f"{dnl[code]:+.4f}" if code in dnl else "-"
            handle.write(f"{code} {found[code]:.7f} {width} {inl[code]:+.4f}\n")
    worst_dnl = max(dnl, key=lambda code: abs(dnl[code]))
    worst_inl = max(inl, key=lambda code: abs(inl[code]))
    print(f"{len(levels)} levels from {levels[0]:.6f} to {levels[-1]:.6f} V, {RAMP_PER_LSB} a nominal LSB")
    print(f"T(1) {found[1]:.6f} V, T(255) {found[255]:.6f} V, LSB_avg {figures['lsb'] * 1e3:.5f} mV")
    print(f"largest DNL at code {worst_dnl} ({dnl[worst_dnl]:+.4f}), largest INL at code {worst_inl}"
          f" ({inl[worst_inl]:+.4f})")
    for name in ("dnl_max_lsb", "inl_max_lsb", "missing_codes", "reversed"):
        value = figures[name]
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="work folder (default: a temporary one)")
    parser = argparse.ArgumentParser(prog="model.py", description="Runs the converter's real-number model.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("ideal", parents=[common],
                        help="SNDR with ideal halves, and with both gains at 1.85 and 2.15")
    for name, text in (("sine", "mid-scale, amplitude and SNDR of a near-full-scale sine"),
                       ("staircase", "codes of the 32-step staircase"),
                       ("ramp", "DNL and INL from every code transition on a fine ramp")):
        commands.add_parser(name, parents=[common], help=text).add_argument("params", help="parameter file")
    args = parser.parse_args(argv)

    try:
        params = read_params(args.params) if args.command != "ideal" else None
        with tempfile.TemporaryDirectory(prefix="model-") as scratch:
            work = os.path.abspath(args.dir) if args.dir else scratch
            os.makedirs(work, exist_ok=True)
            model = Model(work)
            if args.command == "ideal":
                command_ideal(model, work)
            elif args.command == "sine":
                command_sine(model, params)
            elif args.command == "ramp":
                command_ramp(model, params, work)
            else:
                command_staircase(model, params, work)
    except (ModelError, sndr.SndrError, transitions.TransitionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
