import io
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import seqbench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "tools", "seqbench.py")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


class Figure(unittest.TestCase):
    def test_known_count(self):
        # the failure lines hold "is" and "read", never "name = N"
        self.assertEqual(seqbench.figure(case("seqbench_bench.log"), "failures"), 2)

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(seqbench.BenchError, "no 'unknown_outputs = N'"):
            seqbench.figure(case("seqbench_bench.log"), "unknown_outputs")

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(seqbench.BenchError, "unparsed line"):
            seqbench.figure(case("seqbench_garbled.log"), "failures")

    def test_negative_count_is_garbled(self):
        with self.assertRaisesRegex(seqbench.BenchError, "unparsed line"):
            seqbench.figure("failures = -1\n", "failures")

    def test_two_lines_fail(self):
        with self.assertRaisesRegex(seqbench.BenchError, "2 times"):
            seqbench.figure("failures = 0\nfailures = 3\n", "failures")


class Run(unittest.TestCase):
    def test_unknown_bench_is_a_usage_error(self):
        with redirect_stdout(io.StringIO()):
            self.assertEqual(seqbench.main(["seqbench", "flow"]), 2)

    def test_compile_error_exits_nonzero(self):
        # a bench that does not compile: the script must stop with status 1 and no figure
        with tempfile.TemporaryDirectory() as root:
            for folder in ("tools", "rtl", "benches"):
                os.makedirs(os.path.join(root, folder))
            with open(SCRIPT) as f, open(os.path.join(root, "tools", "seqbench.py"), "w") as g:
                g.write(f.read())
            with open(os.path.join(root, "rtl", "sequencer.sv"), "w") as g:
                g.write("module sequencer; this is not verilog\n")
            with open(os.path.join(root, "benches", "seq_reset.sv"), "w") as g:
                g.write("module seq_reset; initial $display(\"unknown_outputs = 0\"); endmodule\n")
            done = subprocess.run([sys.executable, os.path.join(root, "tools", "seqbench.py"), "reset"],
                                  cwd=root, capture_output=True, text=True,
                                  env=dict(os.environ, SIGNOFF_DIR=os.path.join(root, "run")))
            self.assertEqual(done.returncode, 1)
            self.assertIn("iverilog ended with status", done.stderr)
            self.assertNotIn("unknown_outputs", done.stdout)

    def test_bench_without_figure_exits_nonzero(self):
        # a bench that runs but stops before its figure (as seq_reset does when a reset was not applied)
        with tempfile.TemporaryDirectory() as root:
            for folder in ("tools", "rtl", "benches"):
                os.makedirs(os.path.join(root, folder))
            with open(SCRIPT) as f, open(os.path.join(root, "tools", "seqbench.py"), "w") as g:
                g.write(f.read())
            with open(os.path.join(root, "rtl", "sequencer.sv"), "w") as g:
                g.write("module sequencer; endmodule\n")
            with open(os.path.join(root, "benches", "seq_reset.sv"), "w") as g:
                g.write("module seq_reset; initial $display(\"ERROR: 3 resets applied, 4 planned\"); endmodule\n")
            done = subprocess.run([sys.executable, os.path.join(root, "tools", "seqbench.py"), "reset"],
                                  cwd=root, capture_output=True, text=True,
                                  env=dict(os.environ, SIGNOFF_DIR=os.path.join(root, "run")))
            self.assertEqual(done.returncode, 1)
            self.assertIn("printed no 'unknown_outputs = N' line", done.stderr)

    def test_missing_source_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as root:
            os.makedirs(os.path.join(root, "tools"))
            with open(SCRIPT) as f, open(os.path.join(root, "tools", "seqbench.py"), "w") as g:
                g.write(f.read())
            done = subprocess.run([sys.executable, os.path.join(root, "tools", "seqbench.py"), "bench"],
                                  cwd=root, capture_output=True, text=True,
                                  env=dict(os.environ, SIGNOFF_DIR=os.path.join(root, "run")))
            self.assertEqual(done.returncode, 1)
            self.assertIn("missing source", done.stderr)


if __name__ == "__main__":
    unittest.main()
