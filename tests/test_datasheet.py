# ==============================================================================
# test_datasheet.py -- sign-off record and the datasheet's tables
# ==============================================================================

import contextlib
import io
import json
import tempfile
import unittest
from pathlib import Path

from reports import datasheet

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "datasheet_config.toml"


def run_folder(base, values=None, table=None, report=None):
    """A sign-off output folder made from the cases, with any file's text replaced."""
    folder = Path(tempfile.mkdtemp(dir=base))
    (folder / "spec").mkdir()
    for name, text, target in (("values.csv", values, "spec/values.csv"), ("table.md", table, "spec/table.md"),
                               ("report.json", report, "report.json")):
        (folder / target).write_text(text if text is not None else case(name))
    return folder


def case(name):
    return (CASES / f"datasheet_{name}").read_text()


# ------------------------------------------------------------------------------
# Worst figure
# ------------------------------------------------------------------------------

class Worst(unittest.TestCase):

    def test_min_row_both_orders(self):
        for values in ([(6.5, "tt"), (6.1, "ss_hot")], [(6.1, "ss_hot"), (6.5, "tt")]):
            with self.subTest(values=values):
                self.assertEqual(datasheet.worst(values, 6.0, None), (6.1, "ss_hot"))

    def test_max_row_both_orders(self):
        for values in ([(3.1, "ff"), (2.4, "ss_hot")], [(2.4, "ss_hot"), (3.1, "ff")]):
            with self.subTest(values=values):
                self.assertEqual(datasheet.worst(values, None, 8.0), (3.1, "ff"))

    def test_negative_limit_keeps_its_sign(self):
        # -33 dB lies 2 dB inside a floor of -35 dB, -30 dB lies 5 dB inside
        values = [(-30.0, "tt"), (-33.0, "ff")]
        self.assertEqual(datasheet.worst(values, -35.0, None), (-33.0, "ff"))
        self.assertEqual(datasheet.worst(values[::-1], -35.0, None), (-33.0, "ff"))

    def test_window_row_takes_the_nearer_edge(self):
        self.assertEqual(datasheet.worst([(3.1, "a"), (3.45, "b"), (3.2, "c")], 3.0, 3.5), (3.45, "b"))

    def test_no_limit_takes_the_first(self):
        self.assertEqual(datasheet.worst([(30.0, "tt"), (28.2, "ss_hot")], None, None), (30.0, "tt"))

    def test_no_values_fails(self):
        with self.assertRaises(datasheet.RecordError):
            datasheet.worst([], 6.0, None)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

class Record(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def record(self, **texts):
        return datasheet.build_record(run_folder(self.folder.name, **texts), "test run", CONFIG, 1234.0)

    def rows(self, **texts):
        return {row["name"]: row for row in self.record(**texts)["rows"]}

    def test_known_answer(self):
        rows = self.rows()
        self.assertEqual(list(rows), ["boost_max", "residual", "fext", "flow_period", "raw_sigma", "margin",
                                      "train_long"])
        self.assertEqual(rows["boost_max"]["worst"], {"value": 6.1, "where": "ss_hot"})
        self.assertEqual(rows["boost_max"]["corners"], {"tt": 6.5, "ss_hot": 6.1, "ff": 6.4})
        self.assertEqual(rows["residual"]["worst"], {"value": 3.1, "where": "ff"})
        self.assertEqual(rows["residual"]["least"], {"value": 2.4, "where": "ss_hot"})
        self.assertEqual(rows["fext"]["worst"], {"value": -27.0, "where": "tt"})
        self.assertEqual(rows["margin"]["outcome"], "missed")
        self.assertTrue(rows["margin"]["stretch"])
        self.assertEqual(rows["raw_sigma"]["outcome"], "measured")

    def test_sources(self):
        rows = self.rows()
        self.assertEqual(rows["boost_max"]["source"], "schematic")
        self.assertEqual(rows["fext"]["source"], "channel models")
        self.assertEqual(rows["margin"]["source"], "model")
        self.assertEqual(rows["train_long"]["source"], "logic around the model")
        self.assertEqual(rows["flow_period"]["source"], "flow (layout)")

    def test_bench_not_in_run(self):
        row = self.rows()["flow_period"]
        self.assertFalse(row["in_run"])
        self.assertEqual(row["values"], [])
        self.assertEqual(row["pending"], "the flow is not built yet")
        self.assertEqual(datasheet.worst_text(row), "not in this run")
        self.assertEqual(datasheet.status_text(row), "not in this run")

    def test_run_faults_and_time(self):
        found = self.record()
        self.assertEqual(found["verdict"], "OPEN")
        self.assertEqual(found["cpu_seconds"], 1234.0)
        self.assertEqual(found["check_seconds"], {"lock": 0.0, "spec": 600.0, "faults": 120.0})
        self.assertEqual(found["faults"]["items"][0]["name"], "boost_return")
        self.assertEqual(datasheet.fault_parts(found["faults"]["items"][0]),
                         ("boost_max", "2.06 dB (at least 6) at ss_hot", "caught"))

    def test_flow_figures_read_when_the_flow_ran(self):
        folder = run_folder(self.folder.name)
        self.assertEqual(datasheet.read_flow_figures(folder), {})
        (folder / "spec" / "flow" / "tt").mkdir(parents=True)
        (folder / "spec" / "flow" / "tt" / "command.log").write_text(case("flow.txt"))
        figures = datasheet.read_flow_figures(folder)
        self.assertEqual(figures[datasheet.FLOW_CELLS], 18250)
        self.assertEqual(figures[datasheet.FLOW_AREA], 5120.5)
        self.assertEqual(figures["hold_slack_slow_ns"], 0.0105)

    def test_garbled_flow_figure_fails(self):
        folder = run_folder(self.folder.name)
        (folder / "spec" / "flow" / "tt").mkdir(parents=True)
        (folder / "spec" / "flow" / "tt" / "command.log").write_text(case("flow.txt").replace("= 18250", "= 18k"))
        with self.assertRaises(datasheet.RecordError):
            datasheet.read_flow_figures(folder)

    def test_missing_file_fails(self):
        for name in ("spec/values.csv", "spec/table.md", "report.json"):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as base:
                folder = run_folder(base)
                (folder / name).unlink()
                with self.assertRaises(datasheet.RecordError):
                    datasheet.build_record(folder, "test run", CONFIG)

    def test_missing_file_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as base, contextlib.redirect_stderr(io.StringIO()):
            folder = run_folder(base)
            (folder / "spec" / "values.csv").unlink()
            status = datasheet.main(["record", str(folder), "--run", "test", "--config", str(CONFIG),
                                     "--out", str(Path(base) / "record.json")])
        self.assertEqual(status, 1)
        self.assertFalse((Path(base) / "record.json").exists())

    def test_garbled_value_fails(self):
        for bad in ("boost_max,ss_hot,six,dB,schematic", "boost_max,ss_hot,nan,dB,schematic",
                    "boost_max,ss_hot,6.1,dB", "boost_max,ss_hot,6.1,dB,drawn"):
            with self.subTest(bad=bad), self.assertRaises(datasheet.RecordError):
                self.record(values=case("values.csv").replace("boost_max,ss_hot,6.1,dB,schematic", bad))

    def test_garbled_table_line_fails(self):
        text = case("table.md").replace("| 2.4 | 3.1 | met on the schematic |", "| 2.4 | 3.1")
        with self.assertRaises(datasheet.RecordError):
            self.record(table=text)

    def test_garbled_report_fails(self):
        with self.assertRaises(datasheet.RecordError):
            self.record(report=case("report.json")[:400])

    def test_row_without_figure_fails(self):
        text = "\n".join(line for line in case("values.csv").splitlines() if not line.startswith("residual,"))
        with self.assertRaises(datasheet.RecordError):
            self.record(values=text + "\n")

    def test_row_not_measured_for_another_reason_fails(self):
        report = json.loads(case("report.json"))
        report["checks"]["spec"]["items"][3]["text"] = "1 of 1 runs gave no value: the command of bench flow exited with 1"
        with self.assertRaises(datasheet.RecordError):
            self.record(report=json.dumps(report))

    def test_unknown_status_fails(self):
        text = case("table.md").replace("| 3.1 | met on the schematic |", "| 3.1 | passed |")
        with self.assertRaises(datasheet.RecordError):
            self.record(table=text)

    def test_worst_unlike_the_table_fails(self):
        text = case("table.md").replace("| 6.1 | dB | ss_hot |", "| 6.6 | dB | tt |")
        with self.assertRaises(datasheet.RecordError):
            self.record(table=text)

    def test_row_unknown_to_the_configuration_fails(self):
        with self.assertRaises(datasheet.RecordError):
            self.record(values=case("values.csv") + "gain,tt,3.0,dB,schematic\n")


# ------------------------------------------------------------------------------
# Words and documents
# ------------------------------------------------------------------------------

class Write(unittest.TestCase):

    def setUp(self):
        with tempfile.TemporaryDirectory() as base:
            self.record = datasheet.build_record(run_folder(base), "test run", CONFIG)
        self.rows = {row["name"]: row for row in self.record["rows"]}

    def test_figures_in_words(self):
        self.assertEqual(datasheet.figure(95.7745, "mV"), "95.77 mV")
        self.assertEqual(datasheet.figure(0.0, "bits"), "0 bits")
        self.assertEqual(datasheet.figure(-0.0394502, "dB"), "-0.03945 dB")
        self.assertEqual(datasheet.figure(15.9987, "us"), "16.00 us")
        self.assertEqual(datasheet.figure(0.756, "UI"), "0.756 UI")
        self.assertEqual(datasheet.bar(1.3334, "ns"), "1.3334 ns")
        self.assertEqual(datasheet.worst_text(self.rows["boost_max"]), "6.1 dB at ss_hot")
        self.assertEqual(datasheet.range_text(self.rows["residual"]), "2.4 mV (ss_hot) to 3.1 mV (ff)")
        self.assertEqual(datasheet.range_text(self.rows["fext"]), "-27 dB at tt")
        self.assertEqual(datasheet.limit_text(self.rows["flow_period"]), "at most 1.3334 ns")
        self.assertEqual(datasheet.limit_text(self.rows["fext"]), "at least -35 dB")
        self.assertEqual(datasheet.status_text(self.rows["margin"]), "**missed** (stretch, gates nothing)")
        self.assertEqual(datasheet.worst_text(self.rows["raw_sigma"]), "—")

    def test_unmet_items_carry_their_figure(self):
        pending = datasheet.read_pending(CASES / "datasheet_pending")
        text = "\n".join(datasheet.block_unmet(self.record, pending, CASES))
        self.assertIn("   * - margin\n     - 0.017 UI at ss_cold\n", text)
        self.assertIn("   * - flow_period\n     - not in this run\n", text)
        self.assertIn("Parts of the specification not built", text)

    def test_area_from_the_flow_or_not_in_this_run(self):
        self.record["rows"] = [row for row in self.record["rows"] if not row["name"].startswith("train")]
        for row in self.record["rows"][:2]:
            self.record["rows"].append(dict(row, name=f"energy_per_bit{'_short' if row['name'] == 'residual' else ''}",
                                            unit="pJ"))
        without = "\n".join(datasheet.block_energy(self.record, "rst"))
        self.assertEqual(without.count("not in this run"), len(datasheet.FLOW_EXTRAS))
        self.record["flow_figures"] = {"cells": 18250, "flip_flops": 3140, "tie_cells": 107, "core_area_um2": 5120.5,
                                       "cpu_s": 5851.2, "peak_memory_gb": 8.5}
        text = "\n".join(datasheet.block_energy(self.record, "rst"))
        self.assertIn("18250", text)
        self.assertIn("3140", text)
        self.assertIn("5120 um2", text)
        self.assertIn("5851 s", text)
        self.assertIn("8.5 GB", text)
        self.assertNotIn("not in this run", text)
        del self.record["flow_figures"]["tie_cells"]
        text = "\n".join(datasheet.block_energy(self.record, "rst"))
        self.assertEqual(text.count("not in this run"), 1)

    def test_cpu_block_known_answer(self):
        self.record["cpu_seconds"] = 9806.4
        self.record["check_seconds"] = {"lock": 0.0, "spec": 1788.0, "faults": 36.0}
        text = "\n".join(datasheet.block_cpu(self.record, "rst"))
        self.assertRegex(text, r"(?m)^The record's run\s+9,806\s+30\.4$")
        self.assertRegex(text, r"(?m)^Plan budget, 8 cores, on the machine of the last runs\s+about 19,000\s+30$")
        self.assertIn("29.8 minutes in its spec check and 0.6 minutes in its faults check", text)
        self.assertNotIn("lock check", text)

    def test_cpu_block_without_cpu_seconds(self):
        self.record["cpu_seconds"] = None
        self.assertRegex("\n".join(datasheet.block_cpu(self.record, "rst")), r"(?m)^The record's run\s+not recorded\s+")

    def test_garbled_pending_fails(self):
        with tempfile.TemporaryDirectory() as base:
            path = Path(base) / "pending"
            path.write_text("havrix:spec:flow_period\n")
            with self.assertRaises(datasheet.RecordError):
                datasheet.read_pending(path)

    def test_blocks_replaced_between_markers(self):
        begin, end = datasheet.markers("md", "results", "record.json")
        text = f"before\n{begin}\n\nold\n\n{end}\nafter\n"
        new = datasheet.replace_blocks(text, {"results": "new"}, "md", "record.json")
        self.assertEqual(new, f"before\n{begin}\n\nnew\n\n{end}\nafter\n")

    def test_missing_marker_fails(self):
        with self.assertRaises(datasheet.RecordError):
            datasheet.replace_blocks("no markers here\n", {"results": "new"}, "md")


class Committed(unittest.TestCase):

    def test_committed_tables_follow_the_record(self):
        # make datasheet rewrites them; a table edited by hand or an open list changed since shows here
        self.assertEqual(datasheet.write(check=True), [])


if __name__ == "__main__":
    unittest.main()
