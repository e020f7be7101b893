#!/usr/bin/python3
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "ecsm_report.py")
CASES = os.path.join(ROOT, "tests", "cases", "ecsm_report")
TT = "ecsm_tt_025C_1v80.tsv"
SS = "ecsm_ss_100C_1v60.tsv"
RUN = "Fixture tests/cases/ecsm_report, unit test."
COLUMNS = ("corner", "cell", "related", "output", "sense", "edge", "place", "slew_ns", "load_pf", "state", "level",
           "ours_ns", "direct_ns", "share", "met")
LEVELS = ["0.35", "0.36", "0.37", "0.38", "0.39", "0.40", "0.41", "0.42", "0.43", "0.44", "0.45"]


def run(folder, paths, text=RUN):
    out = os.path.join(folder, "report.md")
    command = [sys.executable, SCRIPT]
    for path in paths:
        command += ["--tsv", path]
    result = subprocess.run(command + ["--run", text, "--out", out], capture_output=True, text=True, timeout=60)
    report = None
    if os.path.exists(out):
        with open(out) as stream:
            report = stream.read()
    return result, report


def table_rows(text, corner):
    """Markdown table rows of one corner's section keyed by their first column."""
    section = text.split(f"## {corner}\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in section.splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def fixture(name=TT):
    """The lines of a fixture table split into fields, the header first."""
    with open(os.path.join(CASES, name)) as stream:
        return [line.split("\t") for line in stream.read().splitlines()]


def write(folder, lines, name=TT):
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write("".join("\t".join(fields) + "\n" for fields in lines))
    return path


def find(lines, **match):
    """Index of the first data line whose named columns hold the given words."""
    for index, fields in enumerate(lines[1:], start=1):
        if all(fields[COLUMNS.index(column)] == value for column, value in match.items()):
            return index
    raise AssertionError(f"no fixture row matches {match}")


def change(lines, match, **values):
    index = find(lines, **match)
    for column, value in values.items():
        lines[index][COLUMNS.index(column)] = value
    return index + 1


# WORKED-OUT FIXTURE
#
# tests/cases/ecsm_report/ecsm_tt_025C_1v80.tsv holds inv_1, inv_2, nand2_1, nor2_1 and a21oi_1 in that order,
# each with one rise and one fall arc and 12 rows (11 levels and the receiver) at first, middle and last, so 72
# rows a cell and 360 in all. The share of level number i (0 for 0.05 up to 10 for 0.95, 11 for the receiver) is
# 0.10 + 0.01 i, plus 0.10 at middle or 0.20 at last, plus 0.05 on the fall arc, so the worst share of a level is
# 0.35 + 0.01 i on the fall arc at last and the worst receiver share 0.46. The direct times run from -0.00125 ns
# to 1.114875 ns and ours_ns is direct_ns plus or minus share times the bound, both written out in full.
# Every receiver row at first is not run. Rows that differ:
#   inv_1    0.95 at last 0.87 rise then 0.62 fall, receiver at last 0.55 rise then 0.45 fall.
#   inv_2    the same with rise and fall swapped, so the larger share comes second.
#   nand2_1  A to Y rise, middle, 0.5 has share 1 and met yes; B to Y fall, last, receiver 0.665 (0.67 half up).
#   nor2_1   B to Y fall, last, 0.05 has share 1.001 and met no.
#   a21oi_1  every receiver row is not run.
# Not run 5 x 2 + 4 = 14, compared 346, misses 1, worst 1.001 at nor2_1.
# ecsm_ss_100C_1v60.tsv holds inv_1 alone with the plain rule, so 70 compared, 2 not run and worst 0.46 at
# A to Y fall, last, receiver.

class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            result, cls.text = run(folder, [os.path.join(CASES, TT), os.path.join(CASES, SS)])
        if result.returncode != 0:
            raise AssertionError(result.stderr)
        cls.rows = table_rows(cls.text, "tt_025C_1v80")

    def test_worst_share_in_both_orders_of_rows(self):
        self.assertEqual(self.rows["inv_1"], LEVELS[:10] + ["0.87", "0.55", "0.87 at A to Y rise, last, 0.95", "0"])
        self.assertEqual(self.rows["inv_2"], LEVELS[:10] + ["0.87", "0.55", "0.87 at A to Y fall, last, 0.95", "0"])

    def test_share_of_exactly_one_is_met(self):
        self.assertEqual(self.rows["nand2_1"], LEVELS[:5] + ["1.00"] + LEVELS[6:] +
                         ["0.67", "1.00 at A to Y rise, middle, 0.5", "0"])

    def test_share_just_above_one_misses(self):
        self.assertEqual(self.rows["nor2_1"], ["1.00"] + LEVELS[1:] + ["0.46", "1.00 at B to Y fall, last, 0.05", "1"])

    def test_receiver_that_was_never_run(self):
        self.assertEqual(self.rows["a21oi_1"], LEVELS + ["not run", "0.45 at B1 to Y fall, last, 0.95", "0"])

    def test_corner_lines(self):
        self.assertIn("At tt_025C_1v80, 346 rows were compared and 1 missed the bound, with 14 receiver rows not "
                      "run. The worst share is 1.001, at nor2_1 B to Y fall, last, 0.05.", self.text)
        self.assertIn("At ss_100C_1v60, 70 rows were compared and 0 missed the bound, with 2 receiver rows not run. "
                      "The worst share is 0.46, at inv_1 A to Y fall, last, receiver.", self.text)
        self.assertEqual(table_rows(self.text, "ss_100C_1v60")["inv_1"],
                         LEVELS + ["0.46", "0.46 at A to Y fall, last, receiver", "0"])

    def test_title_sentences_and_order(self):
        lines = self.text.splitlines()
        self.assertEqual(lines[0], "# ECSM playback against direct runs")
        self.assertIn(RUN, lines)
        self.assertIn("generated by tools/ecsm_report.py", self.text)
        self.assertIn("5 % of the direct time or 2 ps", self.text)
        self.assertLess(lines.index("## tt_025C_1v80"), lines.index("## ss_100C_1v60"))
        self.assertEqual(list(self.rows), ["Cell", "inv_1", "inv_2", "nand2_1", "nor2_1", "a21oi_1"])
        self.assertEqual(self.rows["Cell"][:2] + self.rows["Cell"][9:],
                         ["0.05", "0.1", "0.9", "0.95", "Receiver", "Worst", "Misses"])

    def test_corners_follow_the_files(self):
        with tempfile.TemporaryDirectory() as folder:
            result, text = run(folder, [os.path.join(CASES, SS), os.path.join(CASES, TT)])
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = text.splitlines()
        self.assertLess(lines.index("## ss_100C_1v60"), lines.index("## tt_025C_1v80"))

    def test_worst_cell_in_both_orders(self):
        # The fixture has nand2_1 (share 1) before nor2_1 (1.001), so moving nor2_1 first gives the other order
        lines = fixture()
        moved = [lines[0]] + [fields for fields in lines[1:] if fields[1] == "nor2_1"] + \
            [fields for fields in lines[1:] if fields[1] != "nor2_1"]
        with tempfile.TemporaryDirectory() as folder:
            result, text = run(folder, [write(folder, moved)])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(list(table_rows(text, "tt_025C_1v80"))[1:3], ["nor2_1", "inv_1"])
        self.assertIn("The worst share is 1.001, at nor2_1 B to Y fall, last, 0.05.", text)

    def test_level_with_a_trailing_zero(self):
        lines = fixture(SS)
        change(lines, {"edge": "fall", "place": "last", "level": "0.5"}, level="0.50", share="0.9")
        with tempfile.TemporaryDirectory() as folder:
            result, text = run(folder, [write(folder, lines, SS)])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(table_rows(text, "ss_100C_1v60")["inv_1"][5], "0.90")


# INPUTS THAT MUST FAIL

class LeftOut(unittest.TestCase):
    """A table whose waveforms were left out has one row in place of its points, and counts as its edge."""

    def test_left_out_edge_stands_for_its_arc(self):
        lines = fixture()
        fall = [fields for fields in lines if fields[1] == "nand2_1" and fields[5] == "fall"][0]
        lines = [fields for fields in lines if not (fields[1] == "nand2_1" and fields[5] == "fall")]
        lines.append(fall[:6] + ["-", "-", "-", "", "left-out", "-", "-", "-", "left-out"])
        with tempfile.TemporaryDirectory() as folder:
            result, text = run(folder, [write(folder, lines)])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("The waveforms of 1 table were left out, each with its row on signoff/pending: "
                      f"nand2_1 {fall[2]} to {fall[3]} fall.", text)


class Failures(unittest.TestCase):
    def expect_failure(self, edit, message, name=TT):
        """Run on a changed copy of one fixture; edit may return text to find in the message, such as a line."""
        lines = fixture(name)
        where = edit(lines)
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, lines, name)
            result, text = run(folder, [path])
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn(message.format(path=path, line=where), result.stderr)
        self.assertIsNone(text)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            absent = os.path.join(folder, "ecsm_ff_n40C_1v95.tsv")
            result, text = run(folder, [os.path.join(CASES, TT), absent])
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"{absent}: no such file", result.stderr)
        self.assertIsNone(text)

    def test_empty_file(self):
        self.expect_failure(lambda lines: lines.clear(), "{path}: the file is empty, with no header")

    def test_header_without_rows(self):
        self.expect_failure(lambda lines: lines.__delitem__(slice(1, None)),
                            "{path}: the header has no data rows under it")

    def test_renamed_column_in_header(self):
        def edit(lines):
            lines[0][COLUMNS.index("direct_ns")] = "spice_ns"
        self.expect_failure(edit, "{path}:1: the header differs from the one duty-corner ecsm-check writes "
                                  "(no column direct_ns; unknown column spice_ns)")

    def test_header_out_of_order(self):
        def edit(lines):
            lines[0][11], lines[0][12] = lines[0][12], lines[0][11]
        self.expect_failure(edit, "{path}:1: the header differs from the one duty-corner ecsm-check writes "
                                  "(the columns are out of order)")

    def test_row_short_of_a_field(self):
        def edit(lines):
            index = find(lines, cell="nand2_1", level="0.3")
            lines[index].pop()
            return index + 1
        self.expect_failure(edit, "{path}:{line}: the row has 14 fields, the header 15")

    def test_row_with_an_extra_field(self):
        def edit(lines):
            index = find(lines, cell="nor2_1", level="0.3")
            lines[index].append("0.1")
            return index + 1
        self.expect_failure(edit, "{path}:{line}: the row has 16 fields, the header 15")

    def test_empty_line_between_rows(self):
        self.expect_failure(lambda lines: lines.insert(5, [""]), "{path}:6: the row has 1 fields, the header 15")

    def test_not_a_number(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_2", "level": "0.7"}, direct_ns="0.015x"),
                            "{path}:{line}: direct_ns is '0.015x', not a number")

    def test_nan_share(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_2", "level": "0.7"}, share="nan"),
                            "{path}:{line}: share is 'nan', not a number")

    def test_infinite_time(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_2", "level": "0.8"}, ours_ns="inf"),
                            "{path}:{line}: ours_ns is 'inf', not a number")

    def test_dash_in_the_point(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "a21oi_1", "level": "receiver"}, load_pf="-"),
                            "{path}:{line}: load_pf is '-', not a number")

    def test_slew_of_zero(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "level": "0.2"}, slew_ns="0"),
                            "{path}:{line}: slew_ns is 0, not above zero")

    def test_share_below_zero(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "level": "0.2"}, share="-0.12"),
                            "{path}:{line}: share is -0.12, below zero")

    def test_empty_cell_name(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "level": "0.2"}, cell=""),
                            "{path}:{line}: cell is empty")

    def test_unknown_edge(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "level": "0.2"}, edge="rising"),
                            "{path}:{line}: edge is 'rising', neither rise nor fall")

    def test_unknown_place(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "place": "middle"}, place="centre"),
                            "{path}:{line}: place is 'centre', not first, middle or last")

    def test_level_that_is_not_stored(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "level": "0.2"}, level="0.15"),
                            "{path}:{line}: level is '0.15', neither a stored level")

    def test_unknown_level_word(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "level": "receiver", "place": "last"},
                                                 level="load"),
                            "{path}:{line}: level is 'load', neither a stored level")

    def test_unknown_met_word(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "level": "0.2"}, met="maybe"),
                            "{path}:{line}: met is 'maybe', not yes, no, not-run or left-out")

    def test_met_yes_above_one(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "nor2_1", "share": "1.001"}, met="yes"),
                            "{path}:{line}: share 1.001 is above 1, yet met is yes")

    def test_met_no_at_exactly_one(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "nand2_1", "share": "1"}, met="no"),
                            "{path}:{line}: share 1 is within 1, yet met is no")

    def test_met_no_well_within(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "level": "0.2"}, met="no"),
                            "{path}:{line}: share 0.12 is within 1, yet met is no")

    def test_dash_on_a_level_row(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "level": "0.6"}, ours_ns="-"),
                            "{path}:{line}: ours_ns is '-' outside a receiver row that was not run")

    def test_dash_on_a_receiver_row_that_ran(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "level": "receiver", "place": "last"},
                                                 share="-"),
                            "{path}:{line}: share is '-' outside a receiver row that was not run")

    def test_level_row_not_run(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "inv_1", "level": "0.6"}, ours_ns="-",
                                                 direct_ns="-", share="-", met="not-run"),
                            "{path}:{line}: met is not-run at level 0.6, but only a receiver row can be not run")

    def test_receiver_not_run_with_figures(self):
        self.expect_failure(lambda lines: change(lines, {"cell": "a21oi_1", "level": "receiver"}, direct_ns="0.97"),
                            "{path}:{line}: met is not-run, yet direct_ns is '0.97' rather than '-'")

    def test_two_corners_in_one_file(self):
        def edit(lines):
            for fields in lines[1:]:
                if fields[1] == "a21oi_1":
                    fields[0] = "ff_n40C_1v95"
        self.expect_failure(edit, "{path}: the rows name the corners tt_025C_1v80, ff_n40C_1v95, "
                                  "but a file holds one corner")

    def test_row_written_twice(self):
        def edit(lines):
            index = find(lines, cell="nand2_1", level="0.9")
            lines.insert(index + 1, list(lines[index]))
            return index + 2
        self.expect_failure(edit, "{path}:{line}: a second row for nand2_1 A to Y rise, first, state 'B=1' at level "
                                  "0.9 (the first is on line")

    def test_point_without_a_level(self):
        self.expect_failure(lambda lines: lines.pop(find(lines, cell="nor2_1", edge="fall", place="middle",
                                                         level="0.4")),
                            "{path}: nor2_1 B to Y fall, middle, state 'A=0' has no row at level 0.4")

    def test_point_without_its_receiver_row(self):
        self.expect_failure(lambda lines: lines.pop(find(lines, cell="a21oi_1", place="first", level="receiver")),
                            "{path}: a21oi_1 A1 to Y rise, first, state 'A2=1 B1=0' has no row at level receiver")

    def test_arc_without_a_place(self):
        def edit(lines):
            lines[:] = [fields for fields in lines if not (fields[1] == "inv_2" and fields[5] == "rise"
                                                            and fields[6] == "middle")]
        self.expect_failure(edit, "{path}: inv_2 A to Y rise has no middle point")

    def test_cell_without_a_fall_arc(self):
        def edit(lines):
            lines[:] = [fields for fields in lines if not (fields[1] == "nand2_1" and fields[5] == "fall")]
        self.expect_failure(edit, "{path}: nand2_1 has no fall arc")

    def test_left_out_row_with_a_figure(self):
        def edit(lines):
            fall = [fields for fields in lines if fields[1] == "nand2_1" and fields[5] == "fall"][0]
            lines[:] = [fields for fields in lines if not (fields[1] == "nand2_1" and fields[5] == "fall")]
            lines.append(fall[:6] + ["-", "-", "-", "", "left-out", "-", "0.1", "-", "left-out"])
            return len(lines)
        self.expect_failure(edit, "{path}:{line}: met is left-out, yet direct_ns is '0.1'")

    def test_arc_both_left_out_and_played(self):
        def edit(lines):
            fall = [fields for fields in lines if fields[1] == "nand2_1" and fields[5] == "fall"][0]
            lines.append(fall[:6] + ["-", "-", "-", "", "left-out", "-", "-", "-", "left-out"])
            return len(lines)
        self.expect_failure(edit, "{path}:{line}: nand2_1 B to Y fall is both left out and played back")

    def test_two_files_for_one_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            first = os.path.join(CASES, SS)
            second = write(folder, fixture(SS), "ecsm_ss_100C_1v60_again.tsv")
            result, text = run(folder, [first, second])
        self.assertEqual(result.returncode, 1)
        self.assertIn(f"{second}: corner ss_100C_1v60 was read already from {first}", result.stderr)
        self.assertIsNone(text)

    def test_same_file_twice(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(CASES, TT)
            result, text = run(folder, [path, path])
        self.assertEqual(result.returncode, 1)
        self.assertIn("corner tt_025C_1v80 was read already", result.stderr)
        self.assertIsNone(text)

    def test_empty_run_sentence(self):
        with tempfile.TemporaryDirectory() as folder:
            result, text = run(folder, [os.path.join(CASES, TT)], text=" ")
        self.assertEqual(result.returncode, 1)
        self.assertIn("--run is empty", result.stderr)
        self.assertIsNone(text)

    def test_every_problem_is_listed(self):
        lines = fixture()
        change(lines, {"cell": "inv_1", "level": "0.2"}, edge="rising")
        change(lines, {"cell": "nor2_1", "share": "1.001"}, met="yes", share="1.0x")
        with tempfile.TemporaryDirectory() as folder:
            result, text = run(folder, [write(folder, lines), os.path.join(folder, "absent.tsv")])
        self.assertEqual(result.returncode, 1)
        self.assertEqual(len(result.stderr.splitlines()), 3, result.stderr)
        self.assertIsNone(text)


if __name__ == "__main__":
    unittest.main()
