import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import runtimes  # noqa: E402


def make_run(root, name, start, end):
    folder = os.path.join(root, name)
    os.makedirs(folder)
    for file, stamp in (("run.sp", start), ("run.log", end)):
        path = os.path.join(folder, file)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


class Runtimes(unittest.TestCase):
    def test_known_times_and_sum(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "spec/convert/tt", 1000.0, 1090.0)
            make_run(root, "spec/loop/ss_cold", 1000.0, 1030.0)
            self.assertEqual(dict(runtimes.runs(root)), {"spec/convert/tt": 90.0, "spec/loop/ss_cold": 30.0})
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(runtimes.main(["runtimes", root]), 0)
            self.assertIn("2.0  core-minutes", output.getvalue())

    def test_command_bench_wall_time_is_listed_and_not_summed(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "spec/agree/tt/convert", 1000.0, 1600.0)
            make_run(root, "spec/agree/tt/params/a", 1000.0, 1120.0)
            folder = os.path.join(root, "spec/agree/tt")
            for file, stamp in (("command.log.cmd", 990.0), ("command.log", 1605.0)):
                open(os.path.join(folder, file), "w").close()
                os.utime(os.path.join(folder, file), (stamp, stamp))
            self.assertEqual(dict(runtimes.commands(root)), {"spec/agree/tt": 615.0})
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(runtimes.main(["runtimes", root]), 0)
            self.assertIn("  12.0  core-minutes", output.getvalue())
            self.assertIn("   615.0  spec/agree/tt\n", output.getvalue())

    def test_folder_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as root:
            self.assertEqual(runtimes.main(["runtimes", root]), 1)

    def test_missing_folder_fails(self):
        self.assertEqual(runtimes.main(["runtimes", "/nonexistent/signoff"]), 2)


if __name__ == "__main__":
    unittest.main()
