#!/usr/bin/env python3
"""The real-number model's parameters of both halves, measured on transistors at the run's corner.

Runs benches/model_residue.sp twice, as two ngspice processes at once (or one after the other, for
the convert bench in the fast range): half A measured (its input select high, B sampling its
residue) and half B measured (B's own select high, A sampling B's residue), each in its own folder
under $SIGNOFF_DIR/params. Each run takes one warm-up cycle and
twelve counted cycles of one sample and one amplification (fast range: 125 ns phases). From each
table it takes:

- vcm, vrefp, vrefn: the macro's pins, averaged over the counted cycles at the ends of the amplify
  phases (both runs).
- gain, dac, offset: a least-squares fit of residue - vcm = gain (vs - vcm) - D dac + offset over
  the twelve cycles, vs the level sampled (the source before its 1 kohm, steady through the
  sampling phase), D the half's latched decision in the middle of its amplify phase, the residue
  the half's settled output: its output as the other half's sample freezes (1 ns before that
  half's early clock falls), taken back along the measured settling to where it would settle,
  vx + (read - vx) / (1 - settle). The model applies settle once, to the settled residue, so its
  output at the converter's time is the read one. The levels lie near both thresholds and near
  both ends, so D = -1, 0 and +1 all appear.
- vthh, vthl: input-referred thresholds (ladder tap, comparator offset and kickback together):
  the middle of the narrowest bracket between a level decided above and one decided below. The deck
  searches each threshold from its nominal tap in steps of 16, 8, 4 and 2 mV, so the bracket is
  2 mV wide (+-1 mV).
- vx: the half's op-amp output at the end of its sampling phases (unity gain at the VX tap).
- settle: the last cycle (a level near the bottom, a step of about 0.4 V from VX) amplifies for
  three phases instead of one; it is measured before the fit. A line through its output from 1.5
  phases on is the settled value (the held output drifts slowly); the times after which the error
  against it stays below 0.1 % and 0.01 % of the step give the time constant of the settling's
  tail, and the fraction left at the converter's time (where the residues are read) is 0.01 %
  times exp(-(time from the 0.01 % point) / tau), negative where the tail comes from beyond the
  final value. The time constant is printed too (settle_tau_a_ns);
  if the error is still above 0.01 % at the converter's time, the fraction is read there directly
  and no time constant is printed.

Writes $SIGNOFF_DIR/params.txt (the model's input) and prints every parameter as a figure.
"""

import math
import os
import subprocess
import sys

from residue import at, edges
from staircase import TableError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "model_residue.sp")
TABLE = "model_residue.txt"
COLUMNS = ["time", "vdd", "ph", "ck1e", "ck2e", "lvl", "voa", "vob", "dpa", "dna", "dpb", "dnb", "vcm", "vrefp",
           "vrefn", "vthh", "vthl", "vx"]
HALVES = ("a", "b")
# cycles of the deck: one warm-up (the first residue after the rest reads 0.56 mV low at tt), then
# twelve counted; the last amplifies for three phases
CYCLES = 13
# the threshold searches end on 2 mV steps; a wider bracket means the search did not close
BRACKET_MAX = 4e-3
# the residue is read this long before the other half's early clock falls: as that clock falls the
# other half's summing-node switch opens and its comparators fire, and this half's output, joined to
# the other half's plates through its mux, moves by about 1 mV (tt, extracted); that kick belongs to
# the other half's own sample, which its own fit holds
READ_BEFORE = 1e-9
KEYS = ["vcm", "vrefp", "vrefn"] + [f"{half}.{name}" for half in HALVES
                                    for name in ("gain", "dac", "offset", "vthh", "vthl", "settle", "vx")]
UNITS = {"gain": "", "dac": "V", "offset": "V", "vthh": "V", "vthl": "V", "settle": "", "vx": "V"}


class ParamError(Exception):
    pass


# ---------------------------------------------------------------- the deck


def stdcell_path():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def fill(template, header, netlist, stdcell, measure_b):
    """The run's deck: the template's three placeholder includes by absolute paths, and meas_b."""
    wanted = {".include header.spice": f".include {header}", ".include cells.spice": f".include {netlist}",
              ".include sg13g2_stdcell.spice": f".include {stdcell}", ".param meas_b=0": f".param meas_b={int(measure_b)}"}
    lines, found = [], set()
    for line in template.splitlines():
        key = line.strip()
        if key in wanted:
            found.add(key)
            line = wanted[key]
        lines.append(line)
    missing = sorted(set(wanted) - found)
    if missing:
        raise ParamError(f"the deck template lacks the line(s) {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def failed_run(log):
    """The first line of an ngspice log that voids the run, or None."""
    marks = ("error", "cannot", "failed", "timestep too small", "simulation interrupted", "aborted")
    for line in log.splitlines():
        lower = line.lower()
        if any(mark in lower for mark in marks) and "warning" not in lower:
            return line.strip()
    return None


# ngspice's stdout, into a file, goes out in 4 KiB blocks and its stderr at once, so a note on stderr
# can land inside a printed figure (the loop bench's faulty deck at ss_cold, fast range: "boost_v =
# 1.079503489Note: vdd: dc value used ..." at stdout's byte 73728). Line-buffered, every printed line
# goes out whole (signoff runs its own decks so too).
NGSPICE = ["stdbuf", "-oL", "ngspice", "-b", "run.sp"]


def start(folder, deck, table=TABLE):
    """Starts one ngspice run (one thread, as the run's .spiceinit sets) in its own folder, with
    its table and log of an earlier run removed; returns the process and its log handle."""
    os.makedirs(folder, exist_ok=True)
    for name in (table, "run.log"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    log = open(os.path.join(folder, "run.log"), "w")
    return subprocess.Popen(NGSPICE, cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(folder, process, log, table=TABLE):
    """Waits for a run; raises ParamError unless it ran clean. Returns the path of its table."""
    code = process.wait()
    log.close()
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    bad = failed_run(text)
    if code != 0 or bad:
        raise ParamError(f"ngspice in {folder} failed (exit {code}): {bad or 'see run.log'}")
    return os.path.join(folder, table)


# ---------------------------------------------------------------- the measurement


def columns(path):
    rows = read_table(path, COLUMNS)
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def cycles(table, half):
    """(level, D, vo at the converter's time, vx, freeze time, end time) of each cycle of `half`.

    A samples while PH is high and its sample freezes when ck1e falls; B samples while PH is low
    and freezes when ck2e falls. The residue is read 1 ns before the other half's early clock
    falls; the last cycle, which amplifies on, is read as long after its freeze as the others."""
    rising, falling = edges(table, "ph")
    starts = rising if half == "a" else falling
    own, other = ("ck1e", "ck2e") if half == "a" else ("ck2e", "ck1e")
    _, own_falls = edges(table, own)
    _, other_falls = edges(table, other)
    output, up, down = ("voa", "dpa", "dna") if half == "a" else ("vob", "dpb", "dnb")
    found = []
    for begin in starts:
        freeze = next((time for time in own_falls if time > begin), None)
        if freeze is None:
            continue
        end = next((time for time in other_falls if time > freeze), None)
        middle = freeze + (end - freeze) / 2 if end is not None else None
        found.append({"freeze": freeze, "end": end, "middle": middle, "begin": begin})
    if len(found) != CYCLES:
        raise TableError(f"half {half.upper()}: {len(found)} sampling phases in the table, expected {CYCLES}")
    counted = found[1:]
    spans = [cycle["end"] - cycle["freeze"] for cycle in counted[:-1] if cycle["end"] is not None]
    if len(spans) != CYCLES - 2:
        raise TableError(f"half {half.upper()}: a cycle before the last has no end of its amplify phase")
    span = sum(spans) / len(spans)
    last = counted[-1]
    # the long amplification: the converter's time is the mean span after the freeze
    last["end"], last["middle"] = last["freeze"] + span, last["freeze"] + span / 2
    result = []
    for cycle in counted:
        half_vdd = at(table, "vdd", cycle["middle"]) / 2
        high, low = at(table, up, cycle["middle"]) > half_vdd, at(table, down, cycle["middle"]) > half_vdd
        if high and low:
            raise TableError(f"half {half.upper()}: both decisions are high at {cycle['middle']:.4g} s")
        before = cycle["freeze"] - 0.05 * span
        result.append({"level": at(table, "lvl", cycle["freeze"]), "d": int(high) - int(low),
                       "vo": at(table, output, cycle["end"] - READ_BEFORE), "vx": at(table, output, before),
                       "freeze": cycle["freeze"], "end": cycle["end"],
                       "pins": [at(table, name, cycle["end"]) for name in ("vcm", "vrefp", "vrefn")]})
    return result, span


def solve3(matrix, vector):
    """Gaussian elimination with partial pivoting for a 3 x 3 system."""
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-18:
            raise TableError("the residue fit is singular: the levels do not set gain, dac and offset apart")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, 3):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    solution = [0.0] * 3
    for row in range(2, -1, -1):
        solution[row] = (rows[row][3] - sum(rows[row][k] * solution[k] for k in range(row + 1, 3))) / rows[row][row]
    return solution


def fit(points, vcm):
    """gain, dac, offset of residue - vcm = gain (vs - vcm) - D dac + offset, least squares over
    (vs, D, residue) points, and the largest misfit. D = -1, 0 and +1 must each appear."""
    seen = {d for _, d, _ in points}
    if seen != {-1, 0, 1}:
        raise TableError(f"the fit needs decisions -1, 0 and +1; the levels gave {sorted(seen)}")
    basis = [(vs - vcm, -d, 1.0) for vs, d, _ in points]
    targets = [vo - vcm for _, _, vo in points]
    normal = [[sum(b[i] * b[j] for b in basis) for j in range(3)] for i in range(3)]
    right = [sum(b[i] * y for b, y in zip(basis, targets)) for i in range(3)]
    gain, dac, offset = solve3(normal, right)
    misfit = max(abs(gain * b[0] + dac * b[1] + offset - y) for b, y in zip(basis, targets))
    return gain, dac, offset, misfit


def threshold(points, name):
    """The middle of the bracket between the highest level decided below and the lowest decided
    above, from (level, above) pairs."""
    above = [level for level, high in points if high]
    below = [level for level, high in points if not high]
    if not above or not below:
        raise TableError(f"{name}: no level decided on {'both sides' if not above and not below else 'one side'}")
    low, high = max(below), min(above)
    if low >= high:
        raise TableError(f"{name}: decisions out of order: {low:.5f} V decided below, {high:.5f} V above")
    if high - low > BRACKET_MAX:
        raise TableError(f"{name}: the search did not close: bracket {low:.5f} to {high:.5f} V")
    return (low + high) / 2


def drift_line(times, values):
    """Least-squares line through (time, value) points: a function of time."""
    count = len(times)
    if count < 3:
        raise TableError("the long amplify phase holds too few points for its drift")
    mean_t, mean_v = sum(times) / count, sum(values) / count
    spread = sum((time - mean_t) ** 2 for time in times)
    slope = sum((time - mean_t) * (value - mean_v) for time, value in zip(times, values)) / spread
    return lambda time: mean_v + slope * (time - mean_t)


def settled_at(times, errors, level):
    """The time after which |error| stays below `level` (interpolated), and the sign of the error
    just before it; None if the error is still at or above `level` at the last time."""
    if abs(errors[-1]) >= level:
        return None
    for index in range(len(errors) - 1, 0, -1):
        before, after = abs(errors[index - 1]), abs(errors[index])
        if before >= level > after:
            share = (before - level) / (before - after)
            return times[index - 1] + (times[index] - times[index - 1]) * share, math.copysign(1.0, errors[index - 1])
    return times[0], math.copysign(1.0, errors[0])


def settle_fraction(times, values, vx, freeze, end, tail_start):
    """(fraction, tau): the fraction of the step from vx still left at `end`, from an amplification
    that runs on past it, and the time constant it was taken along (None if read directly).

    The output drifts slowly once settled (about 2.5 mV/us at tt, extracted), so the settled value
    is a line fitted from `tail_start` on, not one late sample. A large step slews, overshoots and
    then creeps in from the far side, so the time constant comes from the tail: the times after
    which the error against the line stays below 0.1 % and below 0.01 % of the step. The fraction
    at `end` is 0.01 % taken along that exponential, with the sign of the side the tail comes from
    (negative: beyond the final value). If the error is still above 0.01 % at `end`, the fraction
    is that error itself."""
    tail = [(time, value) for time, value in zip(times, values) if time >= tail_start]
    line = drift_line([time for time, _ in tail], [value for _, value in tail])
    step = line(end) - vx
    if abs(step) < 0.05:
        raise TableError(f"the settling step from VX is only {step * 1e3:.1f} mV")
    window = [(time, value) for time, value in zip(times, values) if freeze <= time <= end]
    if len(window) < 3:
        raise TableError("the amplify phase of the settling run holds too few points")
    errors = [(line(time) - value) / step for time, value in window]
    if errors[0] < 0.5:
        raise TableError(f"the settling run starts only {errors[0] * 100:.0f} % of its step away from VX")
    moments = [time for time, _ in window]
    coarse, fine = settled_at(moments, errors, 1e-3), settled_at(moments, errors, 1e-4)
    if fine is None:
        return (line(end) - at({"time": times, "v": values}, "v", end)) / step, None
    tau = (fine[0] - coarse[0]) / math.log(10)
    if tau <= 0:
        raise TableError("the settling run's error falls through 0.1 % and 0.01 % of its step at once")
    return fine[1] * 1e-4 * math.exp(-(end - fine[0]) / tau), tau


def measure(table, half):
    """The parameters of one half from its run's table."""
    found, span = cycles(table, half)
    pins = [sum(cycle["pins"][k] for cycle in found) / len(found) for k in range(3)]
    vcm = pins[0]
    vx = sum(c["vx"] for c in found) / len(found)
    last = found[-1]
    output = "voa" if half == "a" else "vob"
    settle, tau = settle_fraction(table["time"], table[output], vx, last["freeze"], last["end"] - READ_BEFORE,
                                  last["freeze"] + 1.5 * span)
    if not -0.5 < settle < 0.5:
        raise TableError(f"half {half.upper()}: {settle * 100:.0f} % of the step is left at the converter's time")
    # settled residues: the model applies settle itself, so each read is taken back along it
    settled = [vx + (c["vo"] - vx) / (1 - settle) for c in found]
    gain, dac, offset, misfit = fit([(c["level"], c["d"], vo) for c, vo in zip(found, settled)], vcm)
    vthh = threshold([(c["level"], c["d"] > 0) for c in found], f"half {half.upper()}, upper threshold")
    vthl = threshold([(c["level"], c["d"] >= 0) for c in found], f"half {half.upper()}, lower threshold")
    values = {"gain": gain, "dac": dac, "offset": offset, "vthh": vthh, "vthl": vthl, "settle": settle, "vx": vx}
    return values, pins, {"misfit": misfit, "tau": tau}


def write_params(path, pins, values):
    lines = [f"vcm {pins[0]:.6f}          # V, signal ground at the pin",
             f"vrefp {pins[1]:.6f}        # V", f"vrefn {pins[2]:.6f}        # V"]
    for half in HALVES:
        for name, unit in UNITS.items():
            lines.append(f"{half}.{name} {values[half][name]:.7g}" + (f"   # {unit}" if unit else ""))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, at_once=2):
    """Both runs, their measurement and params.txt in `folder`; returns the figures. at_once is 2
    for the two runs side by side, 1 for one after the other (the convert bench, whose transistor
    staircase runs beside them: the machine's budget is two ngspice processes a bench)."""
    if at_once not in (1, 2):
        raise ParamError(f"at_once is {at_once}: 1 or 2 runs at a time")
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise ParamError(f"{error.args[0]} is not set: run under signoff") from None
    with open(TEMPLATE) as handle:
        template = handle.read()
    started, tables = {}, {}
    try:
        for half in HALVES:
            deck = fill(template, header, netlist, stdcell_path(), half == "b")
            where = os.path.join(folder, "params", half)
            started[half] = (where, *start(where, deck))
            if at_once == 1:
                tables[half] = finish(*started.pop(half))
        for half in list(started):
            tables[half] = finish(*started.pop(half))
    finally:
        # a run left behind by a failure is ended, not orphaned
        for _, process, log in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
    values, pins, extras = {}, [], {}
    for half in HALVES:
        values[half], half_pins, extras[half] = measure(columns(tables[half]), half)
        pins.append(half_pins)
    mean_pins = [(pins[0][k] + pins[1][k]) / 2 for k in range(3)]
    write_params(os.path.join(folder, "params.txt"), mean_pins, values)
    figures = {"vcm_v": mean_pins[0], "vrefp_v": mean_pins[1], "vrefn_v": mean_pins[2]}
    for half in HALVES:
        given = values[half]
        figures.update({f"gain_{half}": given["gain"], f"dac_{half}_v": given["dac"],
                        f"offset_{half}_mv": given["offset"] * 1e3, f"vthh_{half}_v": given["vthh"],
                        f"vthl_{half}_v": given["vthl"], f"settle_{half}": given["settle"],
                        f"vx_{half}_v": given["vx"], f"fit_err_{half}_mv": extras[half]["misfit"] * 1e3})
        if extras[half]["tau"] is not None:
            figures[f"settle_tau_{half}_ns"] = extras[half]["tau"] * 1e9
    return figures


def main(argv):
    """modelparams.py [FOLDER]: measures both halves, writes FOLDER/params.txt ($SIGNOFF_DIR)."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("modelparams: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = run(folder)
    except (ParamError, TableError, OSError) as error:
        print(f"modelparams: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
