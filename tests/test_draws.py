# ==============================================================================
# test_draws.py -- lane runs over mismatch draws: logs, open items, document
# ==============================================================================

import contextlib
import datetime
import io
import json
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from reports import draws

CASES = Path(__file__).resolve().parent / "cases"
RAN = (CASES / "draws_ran.txt").read_text()
ERRORS = (CASES / "draws_errors.txt").read_text()
STOPPED = (CASES / "draws_stopped.txt").read_text()
CRASHED = (CASES / "draws_crashed.txt").read_text()
TRUNCATED = (CASES / "draws_truncated.txt").read_text()


# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------

class Selection(unittest.TestCase):

    def test_whole_run_covers_every_corner_and_draw(self):
        selected = draws.runs()
        self.assertEqual(len(selected), 8 * 4 + 1)
        self.assertEqual({run.corner for run in selected}, {"tt", "ss_hot", "ss_cold", "ff"})
        self.assertTrue({1, 2} <= {run.draw for run in selected})
        self.assertEqual([(run.corner, run.draw) for run in selected if run.pattern == "prbs15"], [("ss_hot", 1)])

    def test_smaller_run_keeps_the_second_pattern_only_where_selected(self):
        self.assertEqual([run.key for run in draws.runs(("tt",), (1, 2))], ["tt_draw1", "tt_draw2"])
        self.assertIn("ss_hot_draw1_prbs15", [run.key for run in draws.runs(("ss_hot",), (1,))])

    def test_options_pick_corners_and_draws(self):
        self.assertEqual(draws.corner_list("tt, ff,tt"), ("tt", "ff"))
        self.assertEqual(draws.draw_list("2,1,2"), (2, 1))

    def test_unknown_corner_or_garbled_draws_fail(self):
        for text in ("", "tt,fs", "TT"):
            with self.subTest(text=text), self.assertRaises(SystemExit):
                draws.corner_list(text)
        for text in ("", "1,x", "0", "-2", "1.5"):
            with self.subTest(text=text), self.assertRaises(SystemExit):
                draws.draw_list(text)

    def test_benches_do_not_take_the_project_bench_names(self):
        with tempfile.TemporaryDirectory() as folder:
            text = draws.configuration(Path(folder), draws.runs(("ss_hot",), (1, 2))).read_text()
        self.assertIn('name    = "draw2"', text)
        self.assertIn('command = "python3 benches/lane.py lane --draw 1 --pattern prbs15"', text)
        self.assertNotIn('"lane_draw2"', text)
        self.assertEqual(text.count("[[bench]]"), 3)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

class Logs(unittest.TestCase):

    def test_clean_run_known_answer(self):
        figures, cause = draws.outcome(RAN, 0)
        self.assertEqual(cause, "")
        self.assertEqual(figures["errors"], 0)
        self.assertEqual(figures["bits"], 256)
        self.assertAlmostEqual(figures["eye_height_mv"], 120.428)
        self.assertAlmostEqual(figures["eye_width_ui"], 0.744)
        self.assertAlmostEqual(figures["model_gap_pct"], 8.56546)
        self.assertEqual((figures["eout_mismatches"], figures["eout_checked"]), (0, 29))

    def test_run_with_errors_keeps_its_figures(self):
        figures, cause = draws.outcome(ERRORS, 1)
        self.assertEqual(cause, "")
        self.assertEqual((figures["errors"], figures["eout_mismatches"]), (3, 2))

    def test_stopped_run_gives_the_bench_failure(self):
        self.assertEqual(draws.outcome(STOPPED, 1),
                         (None, "the odd slicer did not decide both ways on the clock decks"))

    def test_failure_after_figures_still_stops(self):
        figures, cause = draws.outcome(RAN + "lane.py failed: lane: the transient stopped at 3.1 ns of 27.4\n", 1)
        self.assertIsNone(figures)
        self.assertEqual(cause, "lane: the transient stopped at 3.1 ns of 27.4")

    def test_crash_gives_its_last_line(self):
        self.assertEqual(draws.outcome(CRASHED, 1), (None, "crashed: KeyError: 'lane'"))

    def test_cut_off_log_names_what_is_missing(self):
        figures, cause = draws.outcome(TRUNCATED, None)
        self.assertIsNone(figures)
        self.assertTrue(cause.startswith("eye_height_mv, eye_width_ui, model_gap_pct"), cause)
        self.assertTrue(cause.endswith("the log ends: eye_hei"), cause)

    def test_garbled_figure_stops_the_run(self):
        for bad in ("eye_height_mv = 120.4mV", "eye_height_mv = nan", "eye_height_mv = inf", "eye_height_mv ="):
            with self.subTest(bad=bad):
                figures, cause = draws.outcome(RAN.replace("eye_height_mv = 120.428", bad), 0)
                self.assertIsNone(figures)
                self.assertTrue(cause.startswith("log not read"), cause)

    def test_figure_printed_twice_differently_stops_the_run(self):
        figures, cause = draws.outcome(RAN + "errors = 1\n", 0)
        self.assertIsNone(figures)
        self.assertIn("printed twice", cause)

    def test_empty_or_missing_log_stops_the_run(self):
        self.assertEqual(draws.outcome(" \n", 0), (None, "log not read: the log is empty"))
        self.assertEqual(draws.outcome(None, 1), (None, "signoff left no log of the bench"))

    def test_signoff_failure_after_the_figures_stops_the_run(self):
        self.assertEqual(draws.outcome(RAN, 2), (None, "signoff exited with 2 after the figures"))


class Folder(unittest.TestCase):
    """result() on a run folder laid out as signoff sim leaves it."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="havrix-draws-"))
        self.run = draws.Run("tt", 3)

    def write(self, log=None, output="signoff sim ...\n", status=0):
        (self.folder / f"{self.run.key}.txt").write_text(output)
        (self.folder / f"{self.run.key}.status").write_text(f"{status}\n")
        if log is not None:
            path = self.folder / self.run.key / "spec" / "draw3" / "tt" / "command.log"
            path.parent.mkdir(parents=True)
            path.write_text(log)

    def test_run_read_from_its_bench_log(self):
        self.write(RAN)
        found = draws.result(self.folder, self.run)
        self.assertEqual((found["figures"]["bits"], found["cause"], found["status"]), (256, "", 0))

    def test_run_not_made_is_listed(self):
        self.assertEqual(draws.result(self.folder, self.run)["cause"], "not run")

    def test_run_without_a_bench_log_takes_signoff_words(self):
        self.write(None, "SIGNOFF ERROR: no bench draw3 in draws.toml\n", 2)
        found = draws.result(self.folder, self.run)
        self.assertIsNone(found["figures"])
        self.assertIn("SIGNOFF ERROR: no bench draw3", found["cause"])


class Report(unittest.TestCase):
    """main() --report on a folder of runs: the record of the run, the document and the exit status."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="havrix-draws-"))
        record = {"command": "python3 reports/draws.py build/x --corners tt --draws 1,3", "tree": "abc1234",
                  "started": "2026-12-21T13:00:00+00:00", "finished": "2026-12-21T13:20:00+00:00",
                  "corners": ["tt"], "draws": [1, 3]}
        (self.folder / draws.RECORD).write_text(json.dumps(record))
        for run, log in ((draws.Run("tt", 1), RAN), (draws.Run("tt", 3), STOPPED)):
            (self.folder / f"{run.key}.txt").write_text("signoff sim ...\n")
            (self.folder / f"{run.key}.status").write_text("0\n")
            path = self.folder / run.key / "spec" / run.bench / "tt" / "command.log"
            path.parent.mkdir(parents=True)
            path.write_text(log)

    def main(self, *options):
        document = self.folder / "draws.rst"
        output = io.StringIO()
        with mock.patch.object(sys, "argv", ["draws.py", str(self.folder), "--report", "--document", str(document),
                                             *options]), contextlib.redirect_stdout(output):
            try:
                draws.main()
                status = 0
            except SystemExit as stop:
                status = stop.code
        return status, output.getvalue(), document.read_text() if document.is_file() else None

    def test_stop_is_written_and_listed_and_fails(self):
        status, output, text = self.main()
        self.assertEqual(status, 1)
        self.assertIn("draws:tt_draw3  the lane at tt on draw 3 stopped: the odd slicer did not decide", output)
        self.assertIn("python3 reports/draws.py build/x --corners tt --draws 1,3", text)
        self.assertIn("2026-12-21 13:00 to 2026-12-21 13:20 UTC on the tree abc1234", text)
        self.assertRegex(text, r"(?m)^tt\s+3\s+PRBS7\s+the odd slicer did not decide both ways on the clock decks$")

    def test_selection_comes_from_the_record(self):
        _, output, _ = self.main("--corners", "ff", "--draws", "7")
        self.assertIn("tt_draw1 ", output)
        self.assertNotIn("ff_draw7", output)

    def test_missing_or_garbled_record_fails(self):
        (self.folder / draws.RECORD).write_text("{garbled")
        self.assertIsInstance(self.main()[0], str)
        record = {"command": "python3 reports/draws.py 'build/x --jobs 2", "tree": "abc1234",
                  "started": "2026-12-21T13:00:00+00:00", "corners": ["tt"], "draws": [1]}
        (self.folder / draws.RECORD).write_text(json.dumps(record))
        self.assertIn("can't be read", self.main()[0])
        (self.folder / draws.RECORD).unlink()
        status, _, text = self.main()
        self.assertIn("can't be read", status)
        self.assertIsNone(text)


# ------------------------------------------------------------------------------
# Open items and document
# ------------------------------------------------------------------------------

def results():
    return [{"run": draws.Run("tt", 1), "figures": draws.outcome(RAN)[0], "cause": "", "status": 0},
            {"run": draws.Run("ss_hot", 5), "figures": None, "status": 1,
             "cause": "the odd slicer did not decide both ways on the clock decks"},
            {"run": draws.Run("ff", 4), "figures": draws.outcome(ERRORS)[0], "cause": "", "status": 0},
            {"run": draws.Run("ss_hot", 1, "prbs15"), "figures": draws.outcome(RAN)[0], "cause": "", "status": 0}]


class OpenItems(unittest.TestCase):

    def test_every_stop_and_every_run_with_errors_is_listed(self):
        rows = draws.pending_lines(results())
        self.assertEqual([row.split()[0] for row in rows], ["draws:ss_hot_draw5", "draws:ff_draw4", "draws:ff_draw4_eout"])
        self.assertIn("stopped: the odd slicer did not decide both ways on the clock decks", rows[0])
        self.assertIn("3 errors in 256 bits at ff on draw 4", rows[1])
        self.assertIn("2 of 29 error bits", rows[2])

    def test_rows_read_as_pending_rows(self):
        for row in draws.pending_lines(results()):
            key, _, cause = row.partition("  ")
            self.assertRegex(key, r"^draws:\w+$")
            self.assertTrue(cause.strip())

    def test_clean_runs_give_no_row(self):
        self.assertEqual(draws.pending_lines(results()[:1]), [])


LIMITS = """
[[spec]]
name = "prbs_long"
figure = "lane.errors"
max = 0

[[spec]]
name = "eye_height_slow"
figure = "lane.eye_height_mv"
min = 50
corners = ["ss_hot", "ss_cold"]

[[spec]]
name = "model_agreement"
figure = "lane.model_gap_pct"
max = 20

[[spec]]
name = "eye_height_wire2x"
figure = "lane.eye_height_mv"
min = 200
at = { wirefactor = 2 }

[[spec]]
name = "ctle_boost_max"
figure = "ctle.boost_max_db"
min = 6
"""


class LaneRows(unittest.TestCase):

    def setUp(self):
        self.rows = draws.lane_rows(LIMITS)
        self.figures = dict(draws.outcome(RAN)[0])

    def test_only_lane_rows_without_settings_are_judged(self):
        self.assertEqual([row["name"] for row in self.rows], ["eye_height_slow", "model_agreement"])

    def test_a_gap_over_its_bound_is_listed_and_one_under_is_not(self):
        self.figures["model_gap_pct"] = 24.2
        rows = draws.pending_lines([{"run": draws.Run("tt", 5), "figures": self.figures, "cause": "", "status": 0}],
                                   self.rows)
        self.assertEqual([row.split()[0] for row in rows], ["draws:tt_draw5_model_agreement"])
        self.assertIn("model_gap_pct 24.2 against at most 20", rows[0])
        self.figures["model_gap_pct"] = 19.9
        self.assertEqual(draws.missed_rows(self.figures, "tt", self.rows), [])

    def test_a_row_applies_only_at_its_own_corners(self):
        self.figures["eye_height_mv"] = 40.0
        self.assertEqual(draws.missed_rows(self.figures, "tt", self.rows), [])
        missed = draws.missed_rows(self.figures, "ss_cold", self.rows)
        self.assertEqual([(row["name"], value) for row, value in missed], [("eye_height_slow", 40.0)])

    def test_a_figure_missing_for_a_row_fails(self):
        del self.figures["model_gap_pct"]
        with self.assertRaises(draws.DrawsError):
            draws.missed_rows(self.figures, "tt", self.rows)

    def test_limits_with_no_lane_row_fail(self):
        with self.assertRaises(draws.DrawsError):
            draws.lane_rows('[[spec]]\nname = "a"\nfigure = "ctle.boost_max_db"\nmin = 6\n')


class Document(unittest.TestCase):

    def setUp(self):
        start = datetime.datetime(2026, 12, 21, 13, 0, tzinfo=datetime.timezone.utc)
        self.text = draws.document(results(), "python3 reports/draws.py build/robust/draws --jobs 2",
                                   draws.ROOT / "build" / "robust" / "draws", start,
                                   start + datetime.timedelta(hours=3), "abc1234")

    def test_names_its_generator_command_date_and_tree(self):
        self.assertIn("``make draws`` (``reports/draws.py``)", self.text)
        self.assertIn("\n    python3 reports/draws.py build/robust/draws --jobs 2\n", self.text)
        self.assertIn("in build/robust/draws by the command below", self.text)
        self.assertIn("2026-12-21 13:00 to 2026-12-21 16:00 UTC on the tree abc1234", self.text)

    def test_folder_outside_the_project_is_named_relative_to_it(self):
        start = datetime.datetime(2026, 12, 21, 13, 0, tzinfo=datetime.timezone.utc)
        folder = draws.ROOT.parent / "elsewhere" / "draws"
        text = draws.document(results(), f"python3 reports/draws.py {folder} --jobs 6", folder, start, start,
                              "abc1234")
        self.assertIn("in ../elsewhere/draws by the command below", text)
        self.assertIn("\n    python3 reports/draws.py ../elsewhere/draws --jobs 6\n", text)
        self.assertNotIn(str(draws.ROOT.parent), text)

    def test_command_keeps_every_other_word(self):
        folder = draws.ROOT / "build" / "robust" / "draws"
        self.assertEqual(draws.project_command(f"python3 reports/draws.py {folder} --corners tt --draws 1,2", folder),
                         "python3 reports/draws.py build/robust/draws --corners tt --draws 1,2")
        self.assertEqual(draws.project_command("python3 reports/draws.py /elsewhere/draws --jobs 2", folder),
                         "python3 reports/draws.py /elsewhere/draws --jobs 2")

    def test_every_run_has_a_row_and_the_stop_its_cause(self):
        lines = self.text.split("\n")
        self.assertEqual(len([line for line in lines if line.startswith(("tt ", "ss_hot ", "ff "))]), 5)
        self.assertRegex(self.text, r"(?m)^ss_hot\s+5\s+PRBS7\s+stopped$")
        self.assertRegex(self.text, r"(?m)^ss_hot\s+5\s+PRBS7\s+the odd slicer did not decide both ways")
        self.assertRegex(self.text, r"(?m)^ff\s+4\s+PRBS7\s+3\s+256\s+120\.4\s+0\.744\s+8\.6\s+2\s+29\s+368$")
        self.assertRegex(self.text, r"(?m)^ss_hot\s+1\s+PRBS15\s+0\s+256")

    def test_no_stop_says_so(self):
        text = draws.document(results()[:1], "c", draws.ROOT, datetime.datetime.now(datetime.timezone.utc),
                              datetime.datetime.now(datetime.timezone.utc), "t")
        self.assertIn("Every run gave its figures.", text)


if __name__ == "__main__":
    unittest.main()
