# ==============================================================================
# test_crossed.py -- crossed-corner report: folder and runs
# ==============================================================================

import datetime
import tempfile
import unittest
from pathlib import Path

from reports import crossed

START = datetime.datetime(2026, 12, 21, 20, 18, tzinfo=datetime.timezone.utc)
FINISH = datetime.datetime(2026, 12, 21, 20, 36, tzinfo=datetime.timezone.utc)


def folder_line(text):
    return next(line for line in text.split("\n") if " UTC on the tree " in line)


class Folder(unittest.TestCase):

    def test_folder_inside_the_project(self):
        text = crossed.document(crossed.ROOT / "build" / "robust" / "crossed", [], START, FINISH, "728dfd3")
        self.assertEqual(folder_line(text), "in build/robust/crossed, from 2026-12-21 20:18 to 20:36 UTC on the tree 728dfd3.")

    def test_folder_outside_the_project(self):
        text = crossed.document(crossed.ROOT.parent / "elsewhere" / "crossed", [], START, FINISH, "728dfd3")
        self.assertEqual(folder_line(text), "in ../elsewhere/crossed, from 2026-12-21 20:18 to 20:36 UTC on the tree 728dfd3.")
        self.assertNotIn(str(crossed.ROOT.parent), text)

    def test_project_path_of_a_relative_folder(self):
        self.assertEqual(crossed.project_path(crossed.ROOT / "build" / ".." / "build" / "x"), "build/x")
        self.assertEqual(crossed.project_path(crossed.ROOT), ".")


class Runs(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="havrix-crossed-"))

    def test_run_not_made_is_listed_as_not_run(self):
        found = crossed.run(self.folder, "fast_hot_low", "ff", {"vdd": 0.665}, "ctle", again=False)
        self.assertEqual(found["status"], "not run")
        self.assertTrue(crossed.stopped(found))

    def test_run_without_its_table_is_a_stop(self):
        (self.folder / "fast_hot_low_ctle.txt").write_text("signoff sim ...\nctle.sp failed: no convergence\n")
        (self.folder / "fast_hot_low_ctle.status").write_text("1\n")
        found = crossed.run(self.folder, "fast_hot_low", "ff", {"vdd": 0.665}, "ctle", again=False)
        self.assertTrue(crossed.stopped(found))
        self.assertEqual(crossed.failure(found), "ctle.sp failed: no convergence")
        text = crossed.document(self.folder, [found], START, FINISH, "t")
        self.assertIn("Stopped (exit status 1):", text)
        self.assertIn("No row was judged.", text)


if __name__ == "__main__":
    unittest.main()
