#!/usr/bin/env python3
"""Runs the sequencer through the kit's stock OpenROAD flow and prints its sign-off figures.

    python3 tools/seqflow.py          (from the project's root; writes only under $SIGNOFF_DIR,
                                       or build/seqflow without it)

The flow: make --file=$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<out>/orfs
NUM_CORES=2, run from <out>/orfs, so that nothing is written into $FLOW_HOME or the source tree.
Then flow/sta.tcl times the routed design (6_final.odb with the flow's RCX parasitics, 6_final.spef,
and flow/constraint.sdc) in one OpenROAD session for each Liberty corner of the flow's own
SLOW_LIB_FILES, FAST_LIB_FILES and TYP_LIB_FILES.

Figures: setup_slack_ns and hold_slack_ns, the worst of the slow and fast corners (recovery and
removal included); violations, detailed routing's DRC count after its last iteration plus the
nets that the last antenna check after routing finds; power_uw, at the typical corner; area_um2,
the standard cells without fillers, and die_area_um2. Any failed step, missing report or
unparsed line ends the run with a message and exit status 1.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PLATFORM, DESIGN, VARIANT = "ihp-sg13g2", "sequencer", "base"
THREADS = "2"
STA_KEYS = ("corner", "setup_ns", "hold_ns", "power_w", "cell_area_um2", "die_area_um2")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_report(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report: {path}")
    with open(path, errors="replace") as f:
        return f.read()


def parse_sta(text, source="STA log"):
    """The SEQFLOW lines of one corner's session of flow/sta.tcl, as a dict."""
    found = {}
    ended = False
    for line in text.splitlines():
        if not line.startswith("SEQFLOW"):
            continue
        fields = line.split()
        if fields == ["SEQFLOW", "end"]:
            ended = True
            continue
        if len(fields) != 3 or fields[1] not in STA_KEYS:
            raise FlowError(f"{source}: unparsed line: {line!r}")
        key, value = fields[1], fields[2]
        if key in found:
            raise FlowError(f"{source}: {key} given twice")
        if key != "corner":
            if not re.fullmatch(NUMBER, value):
                raise FlowError(f"{source}: unparsed value in {line!r}")
            value = float(value)
        found[key] = value
    missing = [key for key in STA_KEYS if key not in found]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    if not ended:
        raise FlowError(f"{source}: the session did not reach its end")
    return found


def worst(corners):
    """Worst setup and hold slack (ns) over the slow and fast corners, with the corner of each."""
    by_name = {c["corner"]: c for c in corners}
    for name in ("slow", "fast"):
        if name not in by_name:
            raise FlowError(f"no timing of the {name} corner")
    judged = [by_name["slow"], by_name["fast"]]
    setup = min(judged, key=lambda c: c["setup_ns"])
    hold = min(judged, key=lambda c: c["hold_ns"])
    return (setup["setup_ns"], setup["corner"]), (hold["hold_ns"], hold["corner"])


def parse_route_log(text, source="route log"):
    """DRC count after detailed routing's last iteration and antenna nets of its last check."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc:
        raise FlowError(f"{source}: no DRC count of detailed routing (DRT-0199)")
    if not antenna:
        raise FlowError(f"{source}: no antenna check (ANT-0002)")
    return int(drc[-1]), int(antenna[-1])


def parse_make_vars(text, names):
    """Values printed by ORFS's print-NAME targets ("NAME: value")."""
    values = {}
    for line in text.splitlines():
        name, sep, value = line.partition(": ")
        if sep and name in names:
            values[name] = value.split()
    missing = [n for n in names if not values.get(n)]
    if missing:
        raise FlowError(f"the flow gave no {', '.join(missing)}")
    return values


def run(cmd, log, cwd, env=None):
    print(f"run: {' '.join(cmd)}  (log: {log})", flush=True)
    with open(log, "w") as f:
        status = subprocess.run(cmd, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT).returncode
    if status != 0:
        with open(log, errors="replace") as f:
            tail = f.readlines()[-30:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{cmd[0]} ended with status {status} (see {log})")


def main():
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seqflow"))
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"FLOW_HOME ({flow_home!r}) holds no ORFS Makefile")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    work = os.path.join(out, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    make = ["make", "--no-print-directory", f"--file={flow_home}/Makefile",
            f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}", f"NUM_CORES={THREADS}",
            f"FLOW_VARIANT={VARIANT}"]

    libs_log = os.path.join(out, "flow_libs.log")
    run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", "print-TYP_LIB_FILES"], libs_log, work)
    libs = parse_make_vars(read_report(libs_log), ["SLOW_LIB_FILES", "FAST_LIB_FILES", "TYP_LIB_FILES"])

    run(make, os.path.join(out, "flow.log"), work)

    results = os.path.join(work, "results", PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    for name in ("6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow wrote no {name} in {results}")

    corners = []
    for corner, key in (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES"), ("typ", "TYP_LIB_FILES")):
        env = dict(os.environ, SEQ_CORNER=corner, SEQ_LIB=" ".join(libs[key]),
                   SEQ_ODB=os.path.join(results, "6_final.odb"),
                   SEQ_SPEF=os.path.join(results, "6_final.spef"),
                   SEQ_SDC=os.path.join(ROOT, "flow", "constraint.sdc"))
        log = os.path.join(out, f"sta_{corner}.log")
        run(["openroad", "-exit", "-no_splash", "-threads", THREADS, os.path.join(ROOT, "flow", "sta.tcl")],
            log, work, env)
        corners.append(parse_sta(read_report(log), log))

    (setup, setup_corner), (hold, hold_corner) = worst(corners)
    route_log = os.path.join(logs, "5_2_route.log")
    drc, antenna = parse_route_log(read_report(route_log), route_log)
    typ = next(c for c in corners if c["corner"] == "typ")

    for c in corners:
        print(f"{c['corner']}: setup slack {c['setup_ns']:.3f} ns, hold slack {c['hold_ns']:.3f} ns, "
              f"power {c['power_w'] * 1e6:.2f} uW")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}; DRC {drc}, antenna nets {antenna}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {drc + antenna}")
    print(f"power_uw = {typ['power_w'] * 1e6:.2f}")
    print(f"area_um2 = {typ['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {typ['die_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        sys.exit(1)
