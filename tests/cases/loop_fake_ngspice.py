#!/usr/bin/env python3
"""loop case: stands in for ngspice in tests/test_loop.py. `ngspice -b run.sp` in a folder: a deck
with wrnodev is a settling run, a deck with the control part "unity gain" the unity-gain state's
measuring run, others the amplify state's. LOOP_FAKE picks what it does:
ok          settling runs write tests/cases/loop_nodes.txt, the measuring runs print
            tests/cases/loop_run2.log (amplify) and loop_run3.log (unity gain);
tran_stops  settling runs log "timestep too small" and writes its nodes file of the stop time, exit 0;
exit_1      settling runs exit 1;
no_nodes    settling runs write no nodes file;
early       settling runs write loop_nodes_early.txt (recorded at 10 us);
short       the amplify run prints vo_err_mv twice only;
amp_no_op   the amplify run logs a failed source stepping (its levels still print);
az_fails    the unity-gain run exits 1;
az_twice    the unity-gain run prints the amplify run's figures too;
az_no_op    the unity-gain run logs a failed source stepping, prints its figure and exits 0;
notes       the measuring runs write a note on stderr before each piece of stdout, as ngspice does:
            under stdbuf -oL (which sets _STDBUF_O=L) the pieces are whole lines, else the 64-byte
            blocks of a full buffer (ngspice's are 4 KiB), which split figures.
Each run appends its folder to $LOOP_FAKE_CALLS."""
import os
import shutil
import sys


def emit(text):
    """Prints a measuring run's log, in LOOP_FAKE=notes with stderr notes between its pieces."""
    if mode != "notes":
        print(text, end="")
        return
    data = text.encode()
    if os.environ.get("_STDBUF_O") == "L":
        pieces = data.splitlines(keepends=True)
    else:
        pieces = [data[at:at + 64] for at in range(0, len(data), 64)]
    for piece in pieces:
        os.write(2, b"Note: vdd: dc value used for op instead of transient time=0 value.\n")
        os.write(1, piece)


CASES = os.path.dirname(os.path.realpath(__file__))
mode = os.environ.get("LOOP_FAKE", "ok")
with open(os.environ["LOOP_FAKE_CALLS"], "a") as calls:
    calls.write(os.getcwd() + "\n")
with open(sys.argv[-1]) as handle:
    deck = handle.read()
if "wrnodev" in deck:
    if mode == "exit_1":
        sys.exit(1)
    if mode == "tran_stops":
        print("doAnalyses: TRAN:  Timestep too small; time = 3.1e-06, timestep = 1.25e-21: trouble with node \"xbias.fastb\"")
        print("tran simulation(s) aborted")
    if mode == "early":
        shutil.copy(os.path.join(CASES, "loop_nodes_early.txt"), "loop_nodes.txt")
    elif mode not in ("no_nodes",):
        shutil.copy(os.path.join(CASES, "loop_nodes.txt"), "loop_nodes.txt")
    print("Note: Simulation executed from .control section")
    sys.exit(0)
if "* PART unity gain" in deck:
    if mode == "az_fails":
        print("Error: no convergence in op")
        sys.exit(1)
    with open(os.path.join(CASES, "loop_run3.log")) as handle:
        text = handle.read()
    if mode == "az_no_op":
        text = "Warning: source stepping failed\n" + text
    if mode == "az_twice":
        with open(os.path.join(CASES, "loop_run2.log")) as handle:
            text += handle.read()
    emit(text)
    sys.exit(0)
with open(os.path.join(CASES, "loop_run2.log")) as handle:
    text = handle.read()
if mode == "amp_no_op":
    text = "Warning: source stepping failed\n" + text
if mode == "short":
    text = text.replace("vo_err_mv = 4.0000000000e+01\n", "")
emit(text)
