#!/usr/bin/env python3
"""convert case: stands in for ngspice in tests/test_convert.py. `ngspice -b run.sp` in a folder
copies $CONVERT_FAKE_TABLE (if set) to codes.txt, prints $CONVERT_FAKE_LOG and exits with
$CONVERT_FAKE_EXIT (0 if unset). Each run appends its folder to $CONVERT_FAKE_CALLS."""
import os
import shutil
import sys

with open(os.environ["CONVERT_FAKE_CALLS"], "a") as calls:
    calls.write(os.getcwd() + "\n")
if not os.path.exists(sys.argv[-1]):
    print(f"Error: cannot open {sys.argv[-1]}")
    sys.exit(1)
if os.environ.get("CONVERT_FAKE_TABLE"):
    shutil.copy(os.environ["CONVERT_FAKE_TABLE"], "codes.txt")
with open(os.environ["CONVERT_FAKE_LOG"]) as handle:
    print(handle.read(), end="")
sys.exit(int(os.environ.get("CONVERT_FAKE_EXIT", "0")))
