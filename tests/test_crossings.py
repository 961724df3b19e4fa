import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402


class Crossings(unittest.TestCase):
    def test_tables_are_stitched_and_a_missing_one_fails(self):
        root = tempfile.mkdtemp()
        os.makedirs(os.path.join(root, "ss_x", "spec"))
        with open(os.path.join(root, "ss_x", "spec", "table.md"), "w") as handle:
            handle.write("| Row | Status |\n|---|---|\n| a | met |\n")
        with open(os.path.join(root, "ff_y.log"), "w") as handle:
            handle.write("line\nSIGNOFF ERROR: no such bench\n")
        out = io.StringIO()
        with redirect_stdout(out):
            status = crossings.main(["crossings", os.path.join(root, "ss_x"), os.path.join(root, "ff_y")])
        self.assertEqual(status, 1)
        self.assertIn("## ss_x", out.getvalue())
        self.assertIn("| a | met |", out.getvalue())
        self.assertIn("SIGNOFF ERROR: no such bench", out.getvalue())

    def test_no_folder_is_a_usage_error(self):
        self.assertEqual(crossings.main(["crossings"]), 2)


if __name__ == "__main__":
    unittest.main()
