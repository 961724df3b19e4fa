#!/usr/bin/env python3
"""Prints the wall time of each bench run under a sign-off output folder, and the sum in core-minutes.

A run's time is from its deck being written (run.sp) to the last write of its log (run.log); the
ngspice runs of a command bench (model, convert) sit in folders of their own under its run and are
counted so. A command bench's own wall time, from its command line (command.log.cmd) to the last
write of its output (command.log), is printed after them and not added again: it holds those runs.
"""

import os
import sys


def runs(root):
    for folder, _, files in sorted(os.walk(root)):
        if "run.sp" in files and "run.log" in files:
            seconds = os.path.getmtime(os.path.join(folder, "run.log")) - os.path.getmtime(os.path.join(folder, "run.sp"))
            yield os.path.relpath(folder, root), seconds


def commands(root):
    for folder, _, files in sorted(os.walk(root)):
        if "command.log.cmd" in files and "command.log" in files:
            seconds = (os.path.getmtime(os.path.join(folder, "command.log"))
                       - os.path.getmtime(os.path.join(folder, "command.log.cmd")))
            yield os.path.relpath(folder, root), seconds


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print("usage: runtimes.py SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    found = list(runs(argv[1]))
    if not found:
        print(f"runtimes: no bench run under {argv[1]}", file=sys.stderr)
        return 1
    print("Bench run times (wall seconds, one ngspice thread each):")
    for name, seconds in found:
        print(f"  {seconds:8.1f}  {name}")
    print(f"  {sum(seconds for _, seconds in found) / 60:8.1f}  core-minutes in all")
    wrapped = list(commands(argv[1]))
    if wrapped:
        print("Command benches (wall seconds, their ngspice runs above included):")
        for name, seconds in wrapped:
            print(f"  {seconds:8.1f}  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
