#!/usr/bin/python3
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "unseen_report.py")
BUILD = os.path.join(ROOT, "tests", "cases", "unseen_report", "small")
CORNER = "tt_025C_1v80"
CELLS = "inv_1 inv_2 nand2_1 buf_1 nor2_1 nor2_2 fa_1"
RUN = "Fixture tests/cases/unseen_report/small, unit test."
PREFIX = "sky130_fd_sc_hd__"


def run(folder, build=BUILD, corners=CORNER, cells=CELLS):
    out = os.path.join(folder, "report.md")
    result = subprocess.run([sys.executable, SCRIPT, "--build", build, "--corners", corners, "--cells", cells,
                             "--run", RUN, "--out", out], capture_output=True, text=True, timeout=60)
    text = None
    if os.path.exists(out):
        with open(out) as stream:
            text = stream.read()
    return result, text


def table_rows(text):
    """Markdown table rows keyed by their first column."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def copy_build(folder):
    """A copy of the fixture build that a test may change."""
    build = os.path.join(folder, "build")
    shutil.copytree(BUILD, build)
    return build


def cell_file(build, cell, suffix):
    return os.path.join(build, CORNER, "cells", PREFIX + cell + suffix)


def rewrite(path, change):
    with open(path) as stream:
        lines = stream.read().split("\n")
    with open(path, "w") as stream:
        stream.write("\n".join(change(lines)))


# WORKED-OUT FIXTURE
#
# tests/cases/unseen_report/small/tt_025C_1v80/cells, columns of the table after the cell name:
#   inv_1    rows rise then fall. Delay before 1.074 first, slew before 0.547 second, waveform before 0.6
#            second, delay after 0.4496 first, slew after 0.2832 second, waveform after 0.4 first, grid 9x10 first. Grid 49 + 49 = 98, added 41 + 15 = 56 (57.1 %),
#            centres 96 + 60 = 156 (159.2 %).
#   inv_2    the same rows in the other order, so the same figures.
#   nand2_1  grid 147 + 147 + 49 = 343, added 0 + 266 + 83 = 349 (101.7 %), centres 36 + 217 + 144 = 397 (115.7 %),
#            largest grid 13x14 = 182 against 11x12 = 132.
#   buf_1    grid 200, added 1 (0.5 %, so 1 half up), centres 5 (2.5 %, so 3 half up), delay shares 0.345 (0.35).
#   Every other cell has waveform shares of 0.1 before and after.
#   nor2_1   final shares of exactly 1 and 1.0, written.
#   nor2_2   final delay share 1.001 on its second edge, withheld with a .failed note and no fragment.
#   fa_1     a .failed note and no table.
# Totals over the six cells with figures: grid 98 + 98 + 343 + 200 + 98 + 98 = 935, added 657 (70.3 %),
# centres 1134 (121.3 %), worst final share 1.001 at nor2_2.

class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            result, cls.text = run(folder)
        if result.returncode != 0:
            raise AssertionError(result.stderr)
        cls.rows = table_rows(cls.text)

    def test_worst_share_in_both_orders_of_rows(self):
        expected = ["2", "9x10", "1.07", "0.55", "0.60", "0.45", "0.28", "0.40", "57", "159", "written"]
        self.assertEqual(self.rows["inv_1"], expected)
        self.assertEqual(self.rows["inv_2"], expected)

    def test_percentages_and_largest_grid(self):
        self.assertEqual(self.rows["nand2_1"], ["3", "13x14", "0.91", "0.82", "0.10", "0.35", "0.85", "0.10", "102", "116", "written"])

    def test_halves_round_up(self):
        self.assertEqual(self.rows["buf_1"], ["2", "7x8", "0.35", "0.20", "0.10", "0.35", "0.20", "0.10", "1", "3", "written"])

    def test_share_of_exactly_one_is_written(self):
        self.assertEqual(self.rows["nor2_1"], ["2", "9x9", "0.90", "0.50", "0.10", "1.00", "1.00", "0.10", "61", "163", "written"])

    def test_share_just_above_one_is_withheld(self):
        row = self.rows["nor2_2"]
        self.assertEqual(row[:10], ["2", "13x13", "2.10", "0.90", "0.10", "1.00", "0.70", "0.10", "138", "265"])
        self.assertEqual(row[10], "withheld: B to Y (negative_unate) fall, delay share 1.001 at slew 0.0116313 ns "
                                 "and load 0.000574284 pF")

    def test_failed_cell_with_note(self):
        self.assertEqual(self.rows["fa_1"], ["none"] * 10 +
                         ["failed: ngspice found no crossing of COUT in deck fa_1_A_COUT_rise_3"])

    def test_totals(self):
        self.assertIn("Totals at tt_025C_1v80 over 6 cells with figures: 935 grid transients, 657 added (70 %) and "
                      "1134 at the centres (121 %). The worst final share is 1.001, the delay of nor2_2 B to Y "
                      "(negative_unate) fall.", self.text)

    def test_title_run_and_corner(self):
        lines = self.text.splitlines()
        self.assertTrue(lines[0].startswith("# "))
        self.assertIn(RUN, lines)
        self.assertIn("## tt_025C_1v80", lines)
        self.assertIn("5 % of the ngspice value or 2 ps", self.text)

    def test_rows_follow_the_cell_list(self):
        with tempfile.TemporaryDirectory() as folder:
            result, text = run(folder, cells="fa_1 nor2_2 inv_1")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(list(table_rows(text))[1:], ["fa_1", "nor2_2", "inv_1"])

    def test_worst_cell_in_both_orders(self):
        for cells in ("nand2_1 buf_1", "buf_1 nand2_1"):
            with tempfile.TemporaryDirectory() as folder:
                result, text = run(folder, cells=cells)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("The worst final share is 0.8515, the slew of nand2_1 A to Y (negative_unate) fall.", text)

    def test_corner_where_every_cell_failed(self):
        with tempfile.TemporaryDirectory() as folder:
            result, text = run(folder, cells="fa_1")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("No cell at tt_025C_1v80 has figures", text)


# INPUTS THAT MUST FAIL

class Failures(unittest.TestCase):
    def expect_failure(self, change, message, cells=CELLS, corners=CORNER):
        with tempfile.TemporaryDirectory() as folder:
            build = copy_build(folder)
            change(build)
            result, text = run(folder, build=build, corners=corners, cells=cells)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn(message, result.stderr)
        self.assertIsNone(text)

    def test_missing_files(self):
        self.expect_failure(lambda build: None, "nand4_1 at tt_025C_1v80: neither", cells="inv_1 nand4_1")

    def test_failed_cell_loses_its_note(self):
        self.expect_failure(lambda build: os.remove(cell_file(build, "fa_1", ".failed")),
                            "fa_1 at tt_025C_1v80: neither")

    def test_row_short_of_a_column(self):
        path = lambda build: cell_file(build, "inv_1", ".unseen.tsv")
        self.expect_failure(lambda build: rewrite(path(build), lambda lines: [lines[0], lines[1].rsplit("\t", 1)[0]]
                                                  + lines[2:]),
                            "inv_1.unseen.tsv:2: the row has 19 fields, the header 20")

    def test_row_with_an_extra_column(self):
        path = lambda build: cell_file(build, "nand2_1", ".unseen.tsv")
        self.expect_failure(lambda build: rewrite(path(build), lambda lines: lines[:3] + [lines[3] + "\t0.1"]
                                                  + lines[4:]),
                            "nand2_1.unseen.tsv:4: the row has 21 fields, the header 20")

    def test_not_a_number(self):
        path = lambda build: cell_file(build, "nand2_1", ".unseen.tsv")
        self.expect_failure(lambda build: rewrite(path(build), lambda lines: lines[:2] +
                                                  [lines[2].replace("0.8515", "0.85x")] + lines[3:]),
                            "nand2_1.unseen.tsv:3: slew_share_after is '0.85x', not a number")

    def test_not_a_finite_number(self):
        path = lambda build: cell_file(build, "nand2_1", ".unseen.tsv")
        self.expect_failure(lambda build: rewrite(path(build), lambda lines: lines[:2] +
                                                  [lines[2].replace("0.8515", "nan")] + lines[3:]),
                            "slew_share_after is 'nan', not a number")

    def test_count_not_a_whole_number(self):
        path = lambda build: cell_file(build, "buf_1", ".unseen.tsv")
        self.expect_failure(lambda build: rewrite(path(build), lambda lines: [lines[0],
                                                  lines[1].replace("\t100\t1\t4\t", "\t100\t1.5\t4\t")] + lines[2:]),
                            "buf_1.unseen.tsv:2: added_transients is '1.5', not a whole number")

    def test_renamed_column_in_header(self):
        path = lambda build: cell_file(build, "inv_1", ".unseen.tsv")
        self.expect_failure(lambda build: rewrite(path(build), lambda lines: [lines[0].replace("passes", "rounds")]
                                                  + lines[1:]),
                            "inv_1.unseen.tsv:1: the header differs from the one duty-corner characterise writes "
                            "(no column passes; unknown column rounds)")

    def test_header_out_of_order(self):
        path = lambda build: cell_file(build, "inv_1", ".unseen.tsv")
        self.expect_failure(lambda build: rewrite(path(build), lambda lines: [lines[0].replace(
            "rows\tcolumns", "columns\trows")] + lines[1:]), "the columns are out of order")

    def test_header_without_rows(self):
        path = lambda build: cell_file(build, "inv_1", ".unseen.tsv")
        self.expect_failure(lambda build: rewrite(path(build), lambda lines: [lines[0], ""]),
                            "inv_1.unseen.tsv: the header has no data rows under it")

    def test_empty_table(self):
        path = lambda build: cell_file(build, "inv_1", ".unseen.tsv")
        self.expect_failure(lambda build: rewrite(path(build), lambda lines: []), "inv_1.unseen.tsv: the file is empty")

    def test_unknown_edge_word(self):
        path = lambda build: cell_file(build, "inv_1", ".unseen.tsv")
        self.expect_failure(lambda build: rewrite(path(build), lambda lines: [lines[0],
                                                  lines[1].replace("\trise\t", "\trising\t")] + lines[2:]),
                            "inv_1.unseen.tsv:2: edge is 'rising', neither rise nor fall")

    def test_missing_corner_folder(self):
        self.expect_failure(lambda build: None, "nbti_10y_sine25C125C_p50/cells: no such folder",
                            corners="tt_025C_1v80 nbti_10y_sine25C125C_p50")

    def test_missing_build_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result, text = run(folder, build=os.path.join(folder, "absent"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("absent: no such folder", result.stderr)
        self.assertIsNone(text)

    def test_table_without_fragment_or_note(self):
        self.expect_failure(lambda build: os.remove(cell_file(build, "inv_1", ".lib")),
                            "so the run may not have finished")

    def test_note_beside_a_table_within_the_bound(self):
        def change(build):
            shutil.copy(cell_file(build, "fa_1", ".failed"), cell_file(build, "inv_1", ".failed"))
        self.expect_failure(change, "the table may be left from an earlier run")

    def test_waveform_past_the_bound_leaves_ecsm_out_and_keeps_the_cell(self):
        def set_waveform_after(build, value):
            rewrite(cell_file(build, "buf_1", ".unseen.tsv"),
                    lambda lines: [lines[0], lines[1][:lines[1].rfind("\t") + 1] + value] + lines[2:])
        for value, expected in (("1.001", "written; ECSM waveforms left out of A to X (positive_unate) rise"),
                                ("1.0", "written")):
            with tempfile.TemporaryDirectory() as folder:
                build = copy_build(folder)
                set_waveform_after(build, value)
                result, text = run(folder, build=build)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertEqual(table_rows(text)["buf_1"][-1], expected)

    def test_row_on_the_pending_list_withholds_a_written_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            pending = os.path.join(folder, "pending")
            with open(pending, "w") as stream:
                stream.write("# a comment naming duty_corner:liberty:sky130_fd_sc_hd__buf_1/tt_025C_1v80/present\n"
                             "duty_corner_ss:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  median misses\n"
                             "duty_corner:liberty:sky130_fd_sc_hd__inv_2/other_corner/present  another corner\n")
            out = os.path.join(folder, "report.md")
            result = subprocess.run([sys.executable, SCRIPT, "--build", BUILD, "--corners", CORNER, "--cells", CELLS,
                                     "--run", RUN, "--out", out, "--pending", pending],
                                    capture_output=True, text=True, timeout=60)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(out) as stream:
                rows = table_rows(stream.read())
        self.assertEqual(rows["inv_1"][-1], "withheld by its row duty_corner_ss:liberty:sky130_fd_sc_hd__inv_1/"
                                            "tt_025C_1v80/present on signoff/pending")
        self.assertEqual(rows["inv_2"][-1], "written")
        self.assertEqual(rows["buf_1"][-1], "written")

    def test_missing_pending_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, "--build", BUILD, "--corners", CORNER, "--cells", CELLS,
                                     "--run", RUN, "--out", os.path.join(folder, "r.md"), "--pending",
                                     os.path.join(folder, "absent")], capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertIn("absent", result.stderr)

    def test_withheld_cell_with_a_fragment(self):
        def change(build):
            shutil.copy(cell_file(build, "inv_1", ".lib"), cell_file(build, "nor2_2", ".lib"))
        self.expect_failure(change, "is past the bound, yet")

    def test_withheld_cell_without_its_note(self):
        self.expect_failure(lambda build: os.remove(cell_file(build, "nor2_2", ".failed")),
                            "nor2_2.failed is missing")

    def test_every_problem_is_listed(self):
        def change(build):
            os.remove(cell_file(build, "fa_1", ".failed"))
            os.remove(cell_file(build, "inv_1", ".lib"))
        with tempfile.TemporaryDirectory() as folder:
            build = copy_build(folder)
            change(build)
            result, text = run(folder, build=build)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(len(result.stderr.splitlines()), 2, result.stderr)
        self.assertIsNone(text)


class PendingNames(unittest.TestCase):
    """A library reads only the rows of the configurations that judge it."""

    def rows_of(self, text, names):
        sys.path.insert(0, os.path.join(ROOT, "tools"))
        sys.dont_write_bytecode = True
        import unseen_report
        return unseen_report.rows_of(text, names)

    def test_rows_of_other_configurations_are_dropped(self):
        text = ("# comment\n"
                "library_tt:liberty:sky130_fd_sc_hd__buf_1/tt_025C_1v80/present  own median past the bound\n"
                "build:liberty:sky130_fd_sc_hd__xor3_1/ss_100C_1v60/present  median past the bound\n"
                "duty_corner_ss:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present  median past the bound\n")
        sample = self.rows_of(text, ["duty_corner", "duty_corner_ss", "build"])
        self.assertNotIn("library_tt:", sample)
        self.assertIn("build:liberty:sky130_fd_sc_hd__xor3_1", sample)
        self.assertIn("duty_corner_ss:liberty:sky130_fd_sc_hd__fa_1", sample)
        self.assertIn("# comment", sample)
        library = self.rows_of(text, ["library_tt", "build"])
        self.assertIn("library_tt:liberty:sky130_fd_sc_hd__buf_1", library)
        self.assertNotIn("duty_corner_ss:", library)
        # a name that only begins like a configuration's is another configuration
        self.assertNotIn("library_tt:", self.rows_of(text, ["library"]))
        self.assertEqual(self.rows_of(text, []), text)

    def test_a_withheld_cell_of_another_configuration_counts_as_written(self):
        # nor2_1 holds a fragment; a row of another configuration leaves it in this build
        with tempfile.TemporaryDirectory() as folder:
            pending = os.path.join(folder, "pending")
            with open(pending, "w") as stream:
                stream.write("library_tt:liberty:sky130_fd_sc_hd__nor2_1/tt_025C_1v80/present  reason\n")
            out = os.path.join(folder, "out.md")
            command = [sys.executable, SCRIPT, "--build", BUILD, "--corners", CORNER, "--cells", CELLS,
                       "--run", RUN, "--out", out, "--pending", pending]
            texts = []
            for extra in (["--pending-names", "duty_corner build"], []):
                result = subprocess.run(command + extra, capture_output=True, text=True, timeout=60)
                self.assertEqual(result.returncode, 0, result.stderr)
                with open(out) as stream:
                    texts.append(stream.read())
        row = "withheld by its row library_tt:liberty:sky130_fd_sc_hd__nor2_1/tt_025C_1v80/present"
        self.assertNotIn(row, texts[0])
        self.assertIn(row, texts[1])


if __name__ == "__main__":
    unittest.main()
