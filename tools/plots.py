#!/usr/bin/env python3
"""The datasheet's main curves, drawn from the run folders of sign-off runs.

  plots.py RUN [RUN ...] OUT [--params FILE] [--gds FILE] [--only NAME[,NAME...]]

A RUN is the output folder of `signoff run signoff/adc.toml` (build/signoff/adc, what `make check`
leaves) or of `signoff sim signoff/adc.toml BENCH` (build/signoff/adc.sim.BENCH), or the spec folder
inside either. Each bench is taken from the one RUN that holds it; two RUNs holding the same bench
is an error. Its runs are RUN/spec/BENCH/<corner>_fast_<0|1>[.0][_sample_<n>]; a folder of another
name there stops the plot. OUT is the folder of the PNGs (doc/plots):

  staircase.png    codes of the 32-step staircase and their INL   convert/<corner>_fast_<0|1>/codes.txt
  residue.png      residue error against input level, tt          residue/tt_fast_1[_sample_<n>]/residue.txt
  loop.png         op-amp loop gain and phase                      loop/<corner>_fast_1/loop_*.txt
  timing.png       one conversion of the staircase, tt             convert/tt_fast_1/timing.txt, codes.txt
  spectrum.png     the model's spectrum of its sine test           `tools/model.py sine PARAMS`, PARAMS from
                                                                   --params, else model/tt_fast_1/params.txt
                                                                   of a RUN, else the ideal halves
  half_layout.png  the drawn half                                  --gds, else build/extracted/half.gds
                                                                   (make all writes it), by tools/layout_png.py

Each PNG's caption names its generator and the run folders it was drawn from. A corner without a run
is named in the caption. A plot with no run at all, or with a missing or garbled input, is not drawn:
its message goes to stderr and the exit status is 1. The readers and the run finding need no
matplotlib (tests/test_plots.py runs without it); only the drawing imports it.
"""

import argparse
import glob
import os
import re
import subprocess
import sys
import tempfile

# nothing is written into the source tree, not even compiled readers
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import residue  # noqa: E402
import sndr  # noqa: E402  (before numpy: it keeps numpy's BLAS on one thread)
import staircase  # noqa: E402
import numpy  # noqa: E402
from staircase import TableError  # noqa: E402

TOOLS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TOOLS)
GENERATOR = "tools/plots.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
RANGES = (("1", "fast"), ("0", "slow"))
LOOP_LEVELS = ("0.35", "0.6", "0.85")
LOOP_COLUMNS = ["frequency", "tdb", "tdeg"]
TIMING_COLUMNS = ["time", "vdd", "clk", "ph", "selin", "sample", "valid", "dpa", "dna", "dpb", "dnb",
                  "vin", "voa", "vob"]
TIMING_LOGIC = ["clk", "ph", "selin", "sample", "valid", "dpa", "dna", "dpb", "dnb"]
PHASES = 8                             # clocks of one conversion
SINE_CODES = "sine_sine_codes.txt"     # tools/model.py sine: the codes of its run "sine_sine"
SAMPLE_RATE = 1e6                      # fast range, one conversion a microsecond
DEFAULT_GDS = "build/extracted/half.gds"
WIDTH, HEIGHT, DPI = 8.0, 5.0, 100     # 800 x 500 px
LAYOUT_PX = 600                        # the layout's own picture, inside a 620 x 700 px figure
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
RUN_NAME = re.compile(r"^(?P<corner>[a-z0-9]+(?:_[a-z0-9]+)*?)_fast_(?P<fast>[01])(?:\.0)?"
                      r"(?:_sample_(?P<sample>[0-9]+))?$")


class PlotError(Exception):
    pass


# RUN FOLDERS
def spec_folder(run):
    """The spec folder of a sign-off output folder (RUN/spec), or RUN when it is a spec folder."""
    inner = os.path.join(run, "spec")
    if os.path.isdir(inner):
        return inner
    if os.path.isdir(run) and os.path.basename(os.path.normpath(run)) == "spec":
        return run
    raise PlotError(f"{run}: no sign-off run folder (neither {inner} nor a spec folder)")


def bench_folder(specs, bench):
    """SPEC/bench of the one spec folder that holds the bench, or None; two holding it is an error."""
    found = [os.path.join(spec, bench) for spec in specs if os.path.isdir(os.path.join(spec, bench))]
    if len(found) > 1:
        raise PlotError(f"bench {bench} is in more than one run: {', '.join(found)}")
    return found[0] if found else None


def bench_runs(folder):
    """{(corner, fast, sample or None): path} of every run folder of a bench; a folder whose name is
    not a run's stops the plot, so that a renamed layout is never read as 'no run'."""
    runs = {}
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name)
        if not os.path.isdir(path):
            continue
        match = RUN_NAME.match(name)
        if not match:
            raise PlotError(f"{path}: not a run folder's name (<corner>_fast_<0|1>[_sample_<n>])")
        sample = match["sample"]
        key = (match["corner"], match["fast"], int(sample) if sample is not None else None)
        if key in runs:
            raise PlotError(f"{path} and {runs[key]} are the same run")
        runs[key] = path
    return runs


def half_source(folder):
    """How the run simulated the half, from the header of its cells.spice (for the caption)."""
    try:
        with open(os.path.join(folder, "cells.spice")) as handle:
            head = [next(handle, "") for _ in range(5)]
    except OSError:
        return "half of unknown source (no cells.spice)"
    return "extracted half" if any(line.startswith("* half, extracted") for line in head) else "schematic half"


def run_name(path):
    """The run that wrote `path`, as a caption names it: the commit of the checkout that holds it
    (and whether that tree had uncommitted changes), never a folder of the machine that drew it."""
    folder = path if os.path.isdir(path) else os.path.dirname(os.path.abspath(path))
    try:
        head = subprocess.run(["git", "-C", folder, "rev-parse", "--short=7", "HEAD"],
                              capture_output=True, text=True, timeout=60)
        if head.returncode != 0:
            return "a run outside any git checkout"
        changes = subprocess.run(["git", "-C", folder, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, timeout=60)
    except OSError as error:
        raise PlotError(f"git for the caption of {folder}: {error}") from None
    if changes.returncode != 0:
        raise PlotError(f"git status in {folder} failed: {changes.stderr.strip()}")
    return f"the run of commit {head.stdout.strip()}" + (" with uncommitted changes" if changes.stdout.strip() else "")


def corners_of(keys):
    """The corners of a plot's runs, in the order tt, ss_cold, ff_hot."""
    found = {key[0] if isinstance(key, tuple) else key for key in keys}
    return ", ".join(corner for corner in CORNERS if corner in found)


def table_end(rows):
    return rows[-1][0] if rows else 0.0


# STAIRCASE
def staircase_curve(path):
    """(codes, INL in LSB, end of the run in s) of one convert run, with staircase.py's reader and
    endpoint fit; fewer than 32 codes are those the run reached."""
    rows = staircase.read_table(path)
    codes = staircase.codes_at_valid(rows)[:staircase.STEPS]
    fit = staircase.endpoint_fit(codes)
    return codes, [code - line for code, line in zip(codes, fit)], table_end(rows)


def gather_staircase(specs):
    folder = bench_folder(specs, "convert")
    if folder is None:
        raise PlotError("no run holds the convert bench")
    runs = bench_runs(folder)
    curves, notes, sources = {}, [], set()
    slow_run = any(fast == "0" for _, fast, _ in runs)
    for fast, name in RANGES:
        for corner in CORNERS:
            path = runs.get((corner, fast, None))
            if path is None:
                if fast == "1" or slow_run:
                    notes.append(f"{corner} {name}: no run")
                continue
            codes_path = os.path.join(path, "codes.txt")
            if not os.path.isfile(codes_path):
                raise PlotError(f"{path}: no codes.txt")
            codes, inl, end = staircase_curve(codes_path)
            if len(codes) < staircase.STEPS:
                notes.append(f"{corner} {name}: {len(codes)} of {staircase.STEPS} codes, run ended at {end * 1e6:.1f} us")
            curves[(corner, name)] = (codes, inl)
            sources.add(half_source(path))
    if not curves:
        raise PlotError(f"no run of tt, ss_cold or ff_hot in {folder}")
    return curves, notes, folder, sorted(sources)


# RESIDUE
def residue_curve(path):
    """(input levels in V, rising, error in mV with its mid-range removed, levels found, end of the
    run), with residue.py's reader: the mid-range is the constant offset that err_pct_fs leaves out."""
    table = residue.read_table(path)
    cycles = residue.levels(table)
    if not cycles:
        raise TableError(f"{path}: no cycle sampled VIN")
    errors = residue.errors(cycles)
    middle = (max(errors) + min(errors)) / 2
    pairs = sorted((vin, (error - middle) * 1e3) for (vin, *_), error in zip(cycles, errors))
    return [vin for vin, _ in pairs], [error for _, error in pairs], len(cycles), table["time"][-1]


def gather_residue(specs):
    folder = bench_folder(specs, "residue")
    if folder is None:
        raise PlotError("no run holds the residue bench")
    runs = {sample: path for (corner, fast, sample), path in bench_runs(folder).items()
            if corner == "tt" and fast == "1"}
    if not runs:
        raise PlotError(f"no run of tt, fast range, in {folder}")
    curves, notes, sources = {}, [], set()
    if None not in runs:
        notes.append("no run without mismatch")
    for sample in sorted(runs, key=lambda number: -1 if number is None else number):
        label = "no mismatch" if sample is None else f"sample {sample}"
        path = os.path.join(runs[sample], "residue.txt")
        if not os.path.isfile(path):
            raise PlotError(f"{runs[sample]}: no residue.txt")
        curves[label] = residue_curve(path)
        sources.add(half_source(runs[sample]))
        count, end = curves[label][2], curves[label][3]
        if count < residue.LEAST_LEVELS:
            notes.append(f"{label}: {count} of {residue.LEAST_LEVELS} levels, run ended at {end * 1e6:.2f} us")
    return curves, notes, folder, sorted(sources)


# LOOP
def read_loop(path):
    """(frequency, gain dB, phase deg) of a loop_*.txt of benches/loop.sp, frequency rising."""
    rows = staircase.read_table(path, LOOP_COLUMNS)
    frequency = [row[0] for row in rows]
    if frequency[0] <= 0 or any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise TableError(f"{path}: the frequencies do not rise from above 0")
    return frequency, [row[1] for row in rows], [row[2] for row in rows]


def unity_gain(frequency, gain_db, phase_deg):
    """(unity-gain frequency, phase margin) where the gain first falls through 0 dB, interpolated
    linearly in frequency as the deck's meas does; None when it never does."""
    for index in range(1, len(frequency)):
        before, after = gain_db[index - 1], gain_db[index]
        if before > 0 >= after:
            share = before / (before - after)
            crossing = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return crossing, 180 + phase
    return None


def gather_loop(specs):
    folder = bench_folder(specs, "loop")
    if folder is None:
        raise PlotError("no run holds the loop bench")
    runs = bench_runs(folder)
    curves, notes, sources = {}, [], set()
    for corner in CORNERS:
        path = runs.get((corner, "1", None))
        if path is None:
            notes.append(f"{corner}: no run")
            continue
        found = {}
        for level in LOOP_LEVELS + ("az",):
            table = os.path.join(path, f"loop_{level}.txt")
            if os.path.isfile(table):
                found[level] = read_loop(table)
        # the deck skips the AC analysis of a level whose DC point it missed (vo_err_mv > 20)
        missing = [level for level in LOOP_LEVELS + ("az",) if level not in found]
        if missing:
            notes.append(f"{corner}: no loop at {', '.join(missing)}")
        if found:
            curves[corner] = found
            sources.add(half_source(path))
    if not curves:
        raise PlotError(f"no loop_*.txt of the fast range in {folder}")
    return curves, notes, folder, sorted(sources)


# TIMING
def read_timing(path):
    rows = staircase.read_table(path, TIMING_COLUMNS)
    return {name: [row[index] for row in rows] for index, name in enumerate(TIMING_COLUMNS)}


def clock_period(table):
    """The median spacing of the clock's rising edges."""
    clock, _ = residue.edges(table, "clk")
    if len(clock) < 2:
        raise TableError("fewer than two rising clock edges")
    periods = sorted(high - low for low, high in zip(clock, clock[1:]))
    return periods[len(periods) // 2]


def timing_window(table):
    """(start, phase 1, end, clock period) of the conversion shown: its phase 1 starts at a rise of
    PH while SELIN is high, the one nearest the middle of the table whose window fits in it. The
    window runs from half a clock before phase 1 to a quarter clock after the end of phase 2 of the
    next conversion, which holds this conversion's VALID."""
    period = clock_period(table)
    rises, _ = residue.edges(table, "ph")
    starts = [time for time in rises if residue.at(table, "selin", time) > residue.at(table, "vdd", time) / 2]
    first, last = table["time"][0], table["time"][-1]
    span = (PHASES + 2.25) * period
    fitting = [time for time in starts if time - period / 2 >= first and time + span <= last]
    if not fitting:
        raise TableError("no whole conversion (phase 1 to its VALID) in the table")
    middle = (first + last) / 2
    start = min(fitting, key=lambda time: abs(time - middle))
    return start - period / 2, start, start + span, period


def window_rows(table, start, end):
    """The table's columns between two times."""
    keep = [index for index, time in enumerate(table["time"]) if start <= time <= end]
    return {name: [values[index] for index in keep] for name, values in table.items()}


def gather_timing(specs):
    folder = bench_folder(specs, "convert")
    path = folder and bench_runs(folder).get(("tt", "1", None))
    if not path:
        raise PlotError("no run of the convert bench at tt, fast range")
    timing_path, codes_path = os.path.join(path, "timing.txt"), os.path.join(path, "codes.txt")
    for needed in (timing_path, codes_path):
        if not os.path.isfile(needed):
            raise PlotError(f"{path}: no {os.path.basename(needed)}")
    table = read_timing(timing_path)
    try:
        start, phase1, end, period = timing_window(table)
    except TableError as error:
        raise TableError(f"{timing_path}: {error}") from None
    # the conversion's code is read in the VALID of phase 2 of the next conversion (the VALID in its
    # own phase 2 is the conversion before); its place among all the run's VALID pulses is its step
    valid = staircase.valid_codes(staircase.read_table(codes_path))
    inside = [(step, code) for step, (time, code) in enumerate(valid) if phase1 + PHASES * period < time < end]
    if len(inside) != 1:
        raise PlotError(f"{codes_path}: {len(inside)} VALID pulses in the window {start * 1e6:.3f} to {end * 1e6:.3f} us")
    step, code = inside[0]
    return window_rows(table, start, end), phase1, period, code, step, path, half_source(path)


# SPECTRUM
def model_params(specs, chosen=None):
    """(parameter file, what it is) for the model's sine test: the one chosen, else the model
    bench's params.txt of tt, fast range, in a run, else None for the ideal halves."""
    if chosen:
        if not os.path.isfile(chosen):
            raise PlotError(f"no parameter file {chosen}")
        return chosen, f"parameters of {os.path.basename(chosen)}, {run_name(chosen)}"
    folder = bench_folder(specs, "model")
    if folder is None:
        return None, "ideal halves: no run holds the model bench"
    path = bench_runs(folder).get(("tt", "1", None))
    if path is None:
        raise PlotError(f"no run of tt, fast range, in {folder}")
    found = sorted(glob.glob(os.path.join(path, "params.txt")) + glob.glob(os.path.join(path, "*", "params.txt")))
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} files params.txt, expected one")
    return found[0], f"parameters that the model bench measured on the half at tt in {run_name(found[0])}"


def spectrum_dbfs(codes):
    """One-sided spectrum of the codes in dB of a full-scale sine (128 LSB amplitude), DC left out:
    (bins 1 to N/2, levels)."""
    values = numpy.array(codes, dtype=float)
    amplitude = numpy.abs(numpy.fft.rfft(values - values.mean())) * 2 / len(values)
    if len(values) % 2 == 0:
        amplitude[-1] /= 2          # the Nyquist bin has no mirror
    full_scale = model.CODES / 2
    levels = 20 * numpy.log10(numpy.maximum(amplitude[1:], 1e-12) / full_scale)
    return numpy.arange(1, len(amplitude)), levels


def printed_figure(text, name):
    """The value of `name = value` in a command's output; missing or twice is an error."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"tools/model.py printed {len(found)} lines '{name} = ...'")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"tools/model.py printed {name} = {found[0]}") from None


def gather_spectrum(specs, chosen=None):
    """Runs `tools/model.py sine` in a scratch folder and reads its codes; the SNDR that the model
    printed must be the one of the codes read."""
    params, what = model_params(specs, chosen)
    with tempfile.TemporaryDirectory(prefix="plots-model-") as work:
        if params is None:
            params = os.path.join(work, "ideal.txt")
            model.write_params(params, model.ideal_params())
        command = [sys.executable, os.path.join(TOOLS, "model.py"), "sine", params, "--dir", work]
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise PlotError(f"tools/model.py sine failed: {(result.stdout + result.stderr).strip()[-600:]}")
        printed = printed_figure(result.stdout, "sndr_db")
        try:
            codes = model.read_codes(os.path.join(work, SINE_CODES), model.SINE_SAMPLES)
            value = sndr.sndr_db(codes, model.SINE_CYCLES)
        except (model.ModelError, sndr.SndrError) as error:
            raise PlotError(str(error)) from None
    if abs(value - printed) > 0.01:
        raise PlotError(f"the codes give {value:.3f} dB, tools/model.py printed {printed:.3f} dB")
    bins, levels = spectrum_dbfs(codes)
    return bins, levels, value, what


# LAYOUT
def gather_layout(gds):
    if not os.path.isfile(gds):
        raise PlotError(f"no {gds} (make all writes build/extracted/half.gds)")
    return gds


# DRAWING (matplotlib only from here)
def figure(rows=1, ratios=None, sharex=True, size=(WIDTH, HEIGHT)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8})
    fig, axes = plt.subplots(rows, 1, figsize=size, dpi=DPI, sharex=sharex,
                             gridspec_kw={"height_ratios": ratios} if ratios else None, squeeze=False)
    return fig, [row[0] for row in axes]


def caption(fig, text, notes):
    """The caption line: the generator, the sources, and what is missing."""
    text = f"{GENERATOR}: {text}"
    if notes:
        text += ". Missing: " + "; ".join(notes)
    fig.text(0.01, 0.008, text, fontsize=7, ha="left", va="bottom", wrap=True)


def save(fig, path, bottom=0.07):
    """The figure as a PNG of 256 colours, which keeps a plot of many lines within ~80 kB."""
    import matplotlib.pyplot as plt
    from PIL import Image
    fig.tight_layout(rect=(0, bottom, 1, 1))
    fig.canvas.draw()
    image = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba()).convert("RGB")
    image.quantize(colors=256, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)
    plt.close(fig)


def draw_staircase(data, path):
    curves, notes, folder, sources = data
    fig, (codes_axis, inl_axis) = figure(2, [1, 1])
    for (corner, name), (codes, inl) in curves.items():
        style = {"color": COLOURS[corner], "linestyle": "-" if name == "fast" else "--",
                 "marker": "o" if name == "fast" else "x", "markersize": 3, "linewidth": 1}
        label = f"{corner} {name}, INL {max(abs(error) for error in inl):.2f} LSB"
        codes_axis.plot(range(len(codes)), codes, label=label, **style)
        inl_axis.plot(range(len(inl)), inl, **style)
    codes_axis.plot(range(staircase.STEPS), [8 * step + 4 for step in range(staircase.STEPS)], color="grey",
                    linewidth=0.6, linestyle=":", label="ideal, code 8k + 4")
    codes_axis.set_ylabel("code")
    codes_axis.set_title("32-step staircase: codes and their error from the endpoint fit")
    codes_axis.legend(loc="upper left", ncol=2)
    for limit in (-1, 1):
        inl_axis.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    inl_axis.set_ylim(-1.5, 1.5)
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("step k (input at code 8k + 4.25)")
    for axis in (codes_axis, inl_axis):
        axis.grid(True, linewidth=0.3)
    caption(fig, f"convert bench of {run_name(folder)} at {corners_of(curves)} ({', '.join(sources)}), codes read at VALID as "
            "tools/staircase.py reads them; dashed lines: the 1 LSB of a bad step", notes)
    save(fig, path)


def draw_residue(data, path):
    curves, notes, folder, sources = data
    fig, (axis,) = figure()
    for label, (levels, errors, _, _) in curves.items():
        nominal = label == "no mismatch"
        spread = (max(errors) - min(errors)) / 2 / 1e3 / residue.FULL_SCALE * 100
        axis.plot(levels, errors, marker="o", markersize=3 if nominal else 2, linewidth=1.6 if nominal else 0.6,
                  color="black" if nominal else None, label=f"{label}, {spread:.3f} % FS")
    limit = 0.3 / 100 * residue.FULL_SCALE * 1e3
    for sign in (-1, 1):
        axis.axhline(sign * limit, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(-1.3 * limit, 1.3 * limit)
    axis.set_xlabel("input level (V)")
    axis.set_ylabel("residue error (mV), offset removed")
    per_mv = 1e-3 / residue.FULL_SCALE * 100
    axis.secondary_yaxis("right", functions=(lambda mv: mv * per_mv, lambda pct: pct / per_mv)).set_ylabel("% of full scale")
    axis.set_title("Residue error of half A after one amplification, tt, fast range")
    axis.legend(loc="upper left", ncol=3, fontsize=7)
    axis.grid(True, linewidth=0.3)
    caption(fig, f"residue bench of {run_name(folder)} at tt, fast range ({', '.join(sources)}), levels as tools/residue.py "
            "reads them, mismatch samples of fixed seeds; dashed: the 0.3 % FS limit", notes)
    save(fig, path)


def draw_loop(data, path):
    curves, notes, folder, sources = data
    fig, (gain_axis, phase_axis) = figure(2, [1, 1])
    styles = {"0.35": "--", "0.6": "-", "0.85": ":", "az": "-."}
    for corner, found in curves.items():
        margins = []
        for level, (frequency, gain, phase) in found.items():
            gain_axis.semilogx(frequency, gain, color=COLOURS[corner], linestyle=styles[level], linewidth=1)
            phase_axis.semilogx(frequency, phase, color=COLOURS[corner], linestyle=styles[level], linewidth=1)
            crossing = unity_gain(frequency, gain, phase)
            if crossing and level != "az":
                margins.append(crossing)
        if margins:
            label = (f"{corner}: PM {min(pm for _, pm in margins):.1f} to {max(pm for _, pm in margins):.1f} deg at "
                     f"{min(f for f, _ in margins) / 1e6:.1f} to {max(f for f, _ in margins) / 1e6:.1f} MHz")
        else:
            label = f"{corner}: no unity-gain crossing while amplifying"
        gain_axis.plot([], [], color=COLOURS[corner], label=label)
    for level, style in styles.items():
        phase_axis.plot([], [], color="grey", linestyle=style,
                        label="unity gain, sampling" if level == "az" else f"amplifying, voa {level} V")
    gain_axis.axhline(0, color="grey", linewidth=0.6)
    phase_axis.axhline(-180, color="grey", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title("Op-amp loop of half A, loaded by half B, fast range (Tian probe)")
    gain_axis.legend(loc="lower left")
    phase_axis.legend(loc="lower left", ncol=2)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    caption(fig, f"loop bench of {run_name(folder)} at {corners_of(curves)}, fast range ({', '.join(sources)}); PM of the three amplifying "
            "levels", notes)
    save(fig, path)


def draw_timing(data, path):
    table, phase1, period, code, step, folder, source = data
    fig, (logic_axis, analogue_axis) = figure(2, [2, 1])
    times = [(time - phase1) * 1e9 for time in table["time"]]
    for place, name in enumerate(TIMING_LOGIC):
        base = len(TIMING_LOGIC) - 1 - place
        levels = [base * 1.5 + value / vdd for value, vdd in zip(table[name], table["vdd"])]
        logic_axis.plot(times, levels, linewidth=0.9, color="tab:blue" if place < 5 else "tab:purple")
    logic_axis.set_yticks([(len(TIMING_LOGIC) - 1 - place) * 1.5 + 0.5 for place in range(len(TIMING_LOGIC))])
    logic_axis.set_yticklabels(TIMING_LOGIC)
    period *= 1e9
    for phase in range(PHASES + 2):
        logic_axis.text((phase + 0.5) * period, len(TIMING_LOGIC) * 1.5 - 0.2, str(phase % PHASES + 1),
                        ha="center", fontsize=8)
        for axis in (logic_axis, analogue_axis):
            axis.axvline(phase * period, color="grey", linewidth=0.3)
    logic_axis.set_title(f"One conversion at tt, fast range: phases 1 to 8 of step {step}, then its code {code} at VALID")
    for name, colour in (("vin", "black"), ("voa", "tab:orange"), ("vob", "tab:green")):
        analogue_axis.plot(times, table[name], color=colour, linewidth=1, label=name)
    analogue_axis.set_ylabel("V")
    analogue_axis.set_xlabel("time from phase 1 (ns)")
    analogue_axis.legend(loc="upper right", ncol=3)
    analogue_axis.set_xlim(times[0], times[-1])
    caption(fig, f"convert bench of {run_name(folder)} at tt, fast range (timing.txt, codes.txt; {source}, co-simulated sequencer), "
            f"step {step} of the staircase" + (f"; the VALID in phase 2 is the code of step {step - 1}" if step else ""), [])
    save(fig, path)


def draw_spectrum(data, path):
    bins, levels, value, what = data
    fig, (axis,) = figure()
    frequency = bins / model.SINE_SAMPLES * SAMPLE_RATE / 1e3
    axis.plot(frequency, levels, linewidth=0.6, color="tab:blue")
    axis.set_xlim(0, SAMPLE_RATE / 2e3)
    axis.set_ylim(min(-120, float(levels.min()) - 5), 5)
    axis.set_xlabel("frequency at 1 MS/s (kHz)")
    axis.set_ylabel("dBFS")
    enob = (value - 1.76) / 6.02
    axis.set_title(f"Real-number model, sine test: {model.SINE_SAMPLES} codes, {model.SINE_CYCLES} cycles, "
                   f"SNDR {value:.2f} dB ({enob:.2f} bits)")
    axis.grid(True, linewidth=0.3)
    caption(fig, f"tools/model.py sine with the {what}; {model.BACKOFF_DB} dB below the transfer's own range, "
            "no window", [])
    save(fig, path)


def draw_layout(gds, path):
    """KLayout's picture of the GDS (tools/layout_png.py, the kit's layer colours) with a caption."""
    import matplotlib.image
    with tempfile.TemporaryDirectory(prefix="plots-layout-") as work:
        picture = os.path.join(work, "layout.png")
        result = subprocess.run([sys.executable, os.path.join(TOOLS, "layout_png.py"), gds, picture, str(LAYOUT_PX)],
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or not os.path.isfile(picture):
            raise PlotError(f"tools/layout_png.py failed: {(result.stdout + result.stderr).strip()[-600:]}")
        image = matplotlib.image.imread(picture)
    fig, (axis,) = figure(size=(6.2, 7.0))
    axis.imshow(image)
    axis.set_axis_off()
    axis.set_title("Half (one stage of the cyclic converter) as drawn in Magic")
    caption(fig, f"{os.path.basename(gds)} of {run_name(gds)}, the GDS that signoff extract writes in make all, drawn by KLayout "
            "(tools/layout_png.py) with the kit's layer colours", [])
    save(fig, path, bottom=0.05)


# COMMAND
PLOTS = ("staircase", "residue", "loop", "timing", "spectrum", "half_layout")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py", description="Draws the datasheet's curves from sign-off runs.")
    parser.add_argument("runs", nargs="+", metavar="RUN",
                        help="sign-off output folders (build/signoff/adc, build/signoff/adc.sim.BENCH) or their spec folders")
    parser.add_argument("out", help="folder of the PNGs, e.g. doc/plots")
    parser.add_argument("--params", help="model parameter file for the spectrum (default: the model bench's, else ideal)")
    parser.add_argument("--gds", default=DEFAULT_GDS, help=f"layout of the half (default {DEFAULT_GDS})")
    parser.add_argument("--only", help="these plots, with commas between them: " + ", ".join(PLOTS))
    args = parser.parse_args(argv)
    chosen = args.only.split(",") if args.only else list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    try:
        specs = [spec_folder(run) for run in args.runs]
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    gather = {"staircase": gather_staircase, "residue": gather_residue, "loop": gather_loop,
              "timing": gather_timing, "spectrum": lambda specs: gather_spectrum(specs, args.params),
              "half_layout": lambda specs: gather_layout(args.gds)}
    draw = {"staircase": draw_staircase, "residue": draw_residue, "loop": draw_loop, "timing": draw_timing,
            "spectrum": draw_spectrum, "half_layout": draw_layout}
    failed = 0
    for name in chosen:
        try:
            data = gather[name](specs)
            os.makedirs(args.out, exist_ok=True)
            path = os.path.join(args.out, f"{name}.png")
            draw[name](data, path)
        except (PlotError, TableError, OSError, subprocess.TimeoutExpired) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        notes = data[1] if name in ("staircase", "residue", "loop") else []
        print(f"{path}, {os.path.getsize(path) / 1e3:.0f} kB" + (f" (missing: {'; '.join(notes)})" if notes else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
