#!/usr/bin/env python3
"""Compiles and runs one of the sequencer's Icarus benches and prints its figure.

    python3 tools/seqbench.py bench    benches/seq_bench.sv with the real-number halves: failures
    python3 tools/seqbench.py reset    benches/seq_reset.sv, the sequencer alone: unknown_outputs

Run from the project's root. It builds and runs in $SIGNOFF_DIR (build/seq_NAME without it),
never in the source tree, keeps the simulator's output in NAME.log there, prints the bench's
failure lines and then the figure. It exits with status 1 if compilation or simulation fails,
or if the bench did not print its figure exactly once.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

BENCHES = {
    "bench": {
        "figure": "failures",
        "sources": ["rtl/sequencer.sv", "model/half.sv", "model/adc_model.sv", "benches/seq_bench.sv"],
    },
    "reset": {
        "figure": "unknown_outputs",
        "sources": ["rtl/sequencer.sv", "benches/seq_reset.sv"],
    },
}

# lines of the benches' own that are passed on: failures, unknown outputs, errors, summaries
ECHO = re.compile(r"^(FAIL|unknown:|ERROR|reset \d|.*: \d+ levels|codes read|samples taken)")


class BenchError(Exception):
    pass


def figure(text, name):
    """The integer of the one line "name = N" in the simulator's output."""
    values = []
    for line in text.splitlines():
        if line.split("=")[0].strip() != name:
            continue
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", line)
        if not match:
            raise BenchError(f"unparsed line: {line!r}")
        values.append(int(match.group(1)))
    if not values:
        raise BenchError(f"the bench printed no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"the bench printed '{name} = N' {len(values)} times")
    return values[0]


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: seqbench.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name = argv[1]
    bench = BENCHES[name]
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", f"seq_{name}"))
    os.makedirs(out, exist_ok=True)
    sources = [os.path.join(ROOT, s) for s in bench["sources"]]
    missing = [s for s in sources if not os.path.isfile(s)]
    if missing:
        raise BenchError(f"missing source: {', '.join(missing)}")

    vvp = os.path.join(out, f"seq_{name}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", vvp] + sources,
                              cwd=out, capture_output=True, text=True)
    with open(os.path.join(out, f"seq_{name}_compile.log"), "w") as f:
        f.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog ended with status {compiled.returncode}")

    ran = subprocess.run(["vvp", "-n", vvp], cwd=out, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    with open(os.path.join(out, f"seq_{name}.log"), "w") as f:
        f.write(text)
    if ran.returncode != 0:
        sys.stderr.write(text[-3000:])
        raise BenchError(f"vvp ended with status {ran.returncode}")
    if "internal error" in text:
        raise BenchError(f"the simulator reported an internal error (see {out}/seq_{name}.log)")
    value = figure(text, bench["figure"])
    for line in text.splitlines():
        if ECHO.match(line):
            print(line)
    print(f"{bench['figure']} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as error:
        print(f"seqbench: {error}", file=sys.stderr)
        sys.exit(1)
