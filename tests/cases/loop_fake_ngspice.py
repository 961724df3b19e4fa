#!/usr/bin/env python3
"""loop case: stands in for ngspice in tests/test_loop.py. `ngspice -b run.sp` in a folder: a deck
with wrnodev is run 1, others run 2. LOOP_FAKE picks what it does:
ok          run 1 writes tests/cases/loop_nodes.txt, run 2 prints tests/cases/loop_run2.log;
tran_stops  run 1 logs "timestep too small" and writes its nodes file of the stop time, exit 0;
exit_1      run 1 exits 1;
no_nodes    run 1 writes no nodes file;
early       run 1 writes loop_nodes_early.txt (recorded at 10 us);
short       run 2 prints vo_err_mv twice only.
Each run appends its folder to $LOOP_FAKE_CALLS."""
import os
import shutil
import sys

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
with open(os.path.join(CASES, "loop_run2.log")) as handle:
    text = handle.read()
if mode == "short":
    text = text.replace("vo_err_mv = 4.0000000000e+01\n", "")
print(text, end="")
