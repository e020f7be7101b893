#!/usr/bin/python3
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "waveform_passes.py")
CASES = os.path.join("tests", "cases", "waveform_passes")
BEFORE = os.path.join(CASES, "before")
AFTER = os.path.join(CASES, "after")
EXPECTED = os.path.join(ROOT, CASES, "expected.md")
SS, NBTI = "ss_100C_1v60", "nbti_10y_sine25C125C_p50"
CORNERS = f"{SS} {NBTI}"
CELLS = "clkinv_8 a21oi_1"
RUN_BEFORE = "Fixture tests/cases/waveform_passes/before, unit test."
RUN_AFTER = "Fixture tests/cases/waveform_passes/after, unit test."
PREFIX = "sky130_fd_sc_hd__"


def run(folder, before=BEFORE, after=AFTER, corners=CORNERS, cells=CELLS):
    out = os.path.join(folder, "report.md")
    result = subprocess.run([sys.executable, SCRIPT, "--before", before, "--after", after, "--corners", corners,
                             "--cells", cells, "--run-before", RUN_BEFORE, "--run-after", RUN_AFTER, "--out", out],
                            capture_output=True, text=True, timeout=60, cwd=ROOT)
    text = None
    if os.path.exists(out):
        with open(out) as stream:
            text = stream.read()
    return result, text


def tables(text):
    """Rows of every Markdown table, under the heading of their section."""
    found = {}
    section = None
    for line in text.splitlines():
        if line.startswith("## "):
            section = line[3:]
        elif line.startswith("| ") and not line.startswith("|---"):
            found.setdefault(section, []).append([cell.strip() for cell in line.strip("|").split("|")])
    return found


def copy_builds(folder):
    """Copies of both fixture builds that a test may change."""
    before = os.path.join(folder, "before")
    after = os.path.join(folder, "after")
    shutil.copytree(os.path.join(ROOT, BEFORE), before)
    shutil.copytree(os.path.join(ROOT, AFTER), after)
    return before, after


def cell_file(build, corner, cell, suffix):
    return os.path.join(build, corner, "cells", PREFIX + cell + suffix)


def rewrite(path, change):
    with open(path) as stream:
        lines = stream.read().split("\n")
    with open(path, "w") as stream:
        stream.write("\n".join(change(lines)))


# WORKED-OUT FIXTURE
#
# Transients of an edge are grid + added + centre.
# ss_100C_1v60
#   clkinv_8  A rise 49 + 56 + 132 = 237 in both builds, share 1.0 before and 1 after, so met in both.
#             A fall 49 + 214 + 420 = 683 before, share 1.214. After waveform passes 3 and 4 it is
#             49 + 320 + 630 = 999 at share 1.001, left out as the same state after 2 waveform passes.
#             920 before, 1236 after, (1236 - 920) / 920 = +34.35 %, so +34.3 %.
#   a21oi_1   A1 rise 180 and B1 rise 297 in both. A1 fall 717 at 1.229 before, waveform pass 3 to 20x24,
#             1087 at 0.808 after. B1 fall 846 at 1.466 in both, a state switch with no waveform pass.
#             2040 before, 2410 after, +18.14 %, so +18.1 %.
#   All cells 2960 before, 3646 after, +23.18 %, so +23.2 %; swapped, -686 / 3646 = -18.8 %.
# nbti_10y_sine25C125C_p50
#   clkinv_8  A fall 683 at 1.063 before, waveform pass 3 to 17x20, 732 at 0.7843 after. 920 to 969, +5.3 %.
#   a21oi_1   B1 fall 827 at 1.3 before, waveform pass 3 to 20x23, 1027 at 1.05 after, left out as a state
#             switch after 1 waveform passes. 1943 to 2143, +10.29 %, so +10.3 %.
#   All cells 2863 before, 3112 after, +8.70 %, so +8.7 %; swapped, -249 / 3112 = -8.0 %.

class Report(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            cls.result, cls.text = run(folder)
            cls.out = os.path.join(folder, "report.md")
        if cls.result.returncode != 0:
            raise AssertionError(cls.result.stderr)
        cls.tables = tables(cls.text)

    def test_hand_checked_report(self):
        with open(EXPECTED) as stream:
            self.assertEqual(self.text, stream.read())

    def test_prints_only_the_output_path(self):
        self.assertEqual(self.result.stdout, self.out + "\n")
        self.assertEqual(self.result.stderr, "")

    def test_corner_tables(self):
        self.assertEqual(self.tables[SS][1:], [
            ["clkinv_8", "1", "1", "1", "0", "1", "920", "1236", "+34.3 %"],
            ["a21oi_1", "2", "1", "0", "1", "1", "2040", "2410", "+18.1 %"],
            ["All cells", "3", "2", "1", "1", "2", "2960", "3646", "+23.2 %"],
        ])
        self.assertEqual(self.tables[NBTI][1:], [
            ["clkinv_8", "1", "0", "0", "0", "1", "920", "969", "+5.3 %"],
            ["a21oi_1", "1", "1", "0", "1", "1", "1943", "2143", "+10.3 %"],
            ["All cells", "2", "1", "0", "1", "2", "2863", "3112", "+8.7 %"],
        ])

    def test_edge_table(self):
        self.assertEqual(self.tables["Tables that missed or took a waveform pass"][1:], [
            [SS, "clkinv_8", "A to Y (negative_unate) fall", "1.214", "same state", "2", "1.001", "17x19",
             "20x24", "683", "999"],
            [SS, "a21oi_1", "A1 to Y (negative_unate) fall", "1.229", "same state", "1", "0.808", "17x20",
             "20x24", "717", "1087"],
            [SS, "a21oi_1", "B1 to Y (negative_unate) fall", "1.466", "state switch", "0", "1.466", "18x20",
             "18x20", "846", "846"],
            [NBTI, "clkinv_8", "A to Y (negative_unate) fall", "1.063", "same state", "1", "0.7843", "17x19",
             "17x20", "683", "732"],
            [NBTI, "a21oi_1", "B1 to Y (negative_unate) fall", "1.3", "state switch", "1", "1.05", "18x20",
             "20x23", "827", "1027"],
        ])

    def test_share_of_exactly_one_is_met(self):
        # clkinv_8 A rise at ss_100C_1v60 has 1.0 before and 1 after
        rows = self.tables["Tables that missed or took a waveform pass"]
        self.assertNotIn(["A to Y (negative_unate) rise"], [row[2:3] for row in rows])

    def test_share_just_above_one_is_left_out(self):
        rows = self.tables["Tables that missed or took a waveform pass"]
        self.assertEqual(rows[1][6], "1.001")
        self.assertEqual(self.tables[SS][1][2], "1")

    def test_kinds(self):
        kinds = {(row[0], row[1], row[2]): row[4] for row in self.tables["Tables that missed or took a waveform pass"]}
        # From the left-out line, from the waveform pass alone, a state switch with and without a pass
        self.assertEqual(kinds[(SS, "clkinv_8", "A to Y (negative_unate) fall")], "same state")
        self.assertEqual(kinds[(SS, "a21oi_1", "A1 to Y (negative_unate) fall")], "same state")
        self.assertEqual(kinds[(SS, "a21oi_1", "B1 to Y (negative_unate) fall")], "state switch")
        self.assertEqual(kinds[(NBTI, "a21oi_1", "B1 to Y (negative_unate) fall")], "state switch")

    def test_runs(self):
        self.assertIn(f"- Before: {RUN_BEFORE}\n- After: {RUN_AFTER}\n", self.text)


class SwappedBuilds(unittest.TestCase):
    def test_sign_of_the_change_follows_the_order(self):
        with tempfile.TemporaryDirectory() as folder:
            result, text = run(folder, before=AFTER, after=BEFORE)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = tables(text)
        self.assertEqual(found[SS][-1], ["All cells", "2", "3", "2", "1", "0", "3646", "2960", "-18.8 %"])
        self.assertEqual(found[NBTI][-1], ["All cells", "1", "2", "2", "0", "0", "3112", "2863", "-8.0 %"])
        self.assertEqual(found[SS][1][-1], "-25.6 %")


class Refusals(unittest.TestCase):
    def refused(self, change, *messages, **options):
        """Runs on changed copies of the builds and checks the failure, its messages and that nothing is written."""
        with tempfile.TemporaryDirectory() as folder:
            before, after = copy_builds(folder)
            change(before, after)
            result, text = run(folder, before=before, after=after, **options)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIsNone(text)
        self.assertEqual(result.stdout, "")
        for message in messages:
            self.assertIn(message, result.stderr)
        return result.stderr

    def test_missing_table(self):
        def change(before, after):
            os.remove(cell_file(after, NBTI, "a21oi_1", ".unseen.tsv"))
        self.refused(change, cell_file("after", NBTI, "a21oi_1", ".unseen.tsv") + ": no such file")

    def test_missing_log(self):
        def change(before, after):
            os.remove(cell_file(after, SS, "clkinv_8", ".characterise.log"))
        self.refused(change, cell_file("after", SS, "clkinv_8", ".characterise.log") + ": no such file")

    def test_header_differs(self):
        def change(before, after):
            rewrite(cell_file(before, SS, "a21oi_1", ".unseen.tsv"),
                    lambda lines: [lines[0].replace("waveform_share_after", "waveform_after")] + lines[1:])
        self.refused(change, cell_file("before", SS, "a21oi_1", ".unseen.tsv") + ":1: the header differs")

    def test_garbled_row(self):
        def change(before, after):
            rewrite(cell_file(after, SS, "a21oi_1", ".unseen.tsv"),
                    lambda lines: lines[:3] + [lines[3].replace("0.4248", "0.42x8")] + lines[4:])
        self.refused(change, cell_file("after", SS, "a21oi_1", ".unseen.tsv") + ":4: waveform_share_after")

    def test_edge_missing_after(self):
        def change(before, after):
            rewrite(cell_file(after, SS, "a21oi_1", ".unseen.tsv"), lambda lines: lines[:3] + lines[4:])
        self.refused(change, cell_file("before", SS, "a21oi_1", ".unseen.tsv") +
                     ":4: B1 to Y (negative_unate) rise is missing from")

    def test_edge_missing_before(self):
        def change(before, after):
            rewrite(cell_file(before, NBTI, "clkinv_8", ".unseen.tsv"), lambda lines: lines[:1] + lines[2:])
        self.refused(change, cell_file("after", NBTI, "clkinv_8", ".unseen.tsv") +
                     ":2: A to Y (negative_unate) rise is missing from")

    def test_garbled_waveform_pass_line(self):
        def change(before, after):
            rewrite(cell_file(after, NBTI, "clkinv_8", ".characterise.log"),
                    lambda lines: [line.replace("to 17x20", "to 17x") for line in lines])
        self.refused(change, cell_file("after", NBTI, "clkinv_8", ".characterise.log") +
                     ":4: a waveform-pass line that does not parse")

    def test_garbled_left_out_line(self):
        def change(before, after):
            rewrite(cell_file(after, SS, "a21oi_1", ".characterise.log"),
                    lambda lines: [line.replace("state switch: the slowest", "state switch: slowest")
                                   for line in lines])
        self.refused(change, cell_file("after", SS, "a21oi_1", ".characterise.log") +
                     ":7: a left-out line that does not parse")

    def test_log_of_another_cell(self):
        def change(before, after):
            rewrite(cell_file(after, NBTI, "clkinv_8", ".characterise.log"),
                    lambda lines: [line.replace("clkinv_8", "clkinv_4") for line in lines])
        self.refused(change, "names sky130_fd_sc_hd__clkinv_4 at nbti_10y_sine25C125C_p50, not "
                             "sky130_fd_sc_hd__clkinv_8 at nbti_10y_sine25C125C_p50")

    def test_left_out_line_without_a_miss(self):
        def change(before, after):
            left_out = ("ECSM left out: sky130_fd_sc_hd__clkinv_8 at nbti_10y_sine25C125C_p50: A to Y "
                        "(negative_unate) fall_transition ECSM waveform at 0.95 of vdd at the grid-cell centre slew "
                        "1.394 ns, load 132.2 fF [] gives -11.4 ps from the table against -9.275 ps from ngspice, "
                        "-22.9 %, 1.06 of the bound (5 % or 2 ps) after 1 waveform passes; same state: [] is "
                        "slowest at the centre and its four corners; crossings at that level: [] -9.275 ps")
            rewrite(cell_file(after, NBTI, "clkinv_8", ".characterise.log"), lambda lines: lines[:-1] + [left_out])
        self.refused(change, cell_file("after", NBTI, "clkinv_8", ".characterise.log") +
                     ":6: A to Y (negative_unate) fall is left out", "0.7843, within the bound")

    def test_miss_without_a_left_out_line(self):
        def change(before, after):
            rewrite(cell_file(after, NBTI, "a21oi_1", ".characterise.log"),
                    lambda lines: [line for line in lines if not line.startswith("ECSM left out")])
        self.refused(change, cell_file("after", NBTI, "a21oi_1", ".unseen.tsv") +
                     ":5: the waveform share 1.05 of B1 to Y (negative_unate) fall is past the bound")

    def test_old_miss_without_pass_or_left_out_line(self):
        def change(before, after):
            rewrite(cell_file(after, SS, "a21oi_1", ".characterise.log"),
                    lambda lines: [line for line in lines if not line.startswith("ECSM left out")])
        self.refused(change, cell_file("after", SS, "a21oi_1", ".unseen.tsv") +
                     ":5: B1 to Y (negative_unate) fall missed before, took no waveform pass and has no left-out "
                     "line")

    def test_share_just_above_one_needs_its_left_out_line(self):
        def change(before, after):
            rewrite(cell_file(after, SS, "clkinv_8", ".unseen.tsv"),
                    lambda lines: lines[:1] + [lines[1][:-1] + "1.0001"] + lines[2:])
        self.refused(change, cell_file("after", SS, "clkinv_8", ".unseen.tsv") +
                     ":2: the waveform share 1.0001 of A to Y (negative_unate) rise is past the bound")

    def test_left_out_line_counts_other_passes(self):
        def change(before, after):
            rewrite(cell_file(after, SS, "clkinv_8", ".characterise.log"),
                    lambda lines: [line.replace("after 2 waveform passes", "after 1 waveform passes")
                                   for line in lines])
        self.refused(change, "counts 1 waveform passes, the log has 2")

    def test_log_of_another_run(self):
        def change(before, after):
            rewrite(cell_file(after, NBTI, "clkinv_8", ".unseen.tsv"),
                    lambda lines: lines[:2] + [lines[2].replace("\t17\t20\t3\t", "\t19\t22\t3\t")] + lines[3:])
        self.refused(change, cell_file("after", NBTI, "clkinv_8", ".characterise.log") +
                     ":4: waveform pass 3 leaves A to Y (negative_unate) fall at 17x20")

    def test_every_problem_is_named(self):
        def change(before, after):
            os.remove(cell_file(after, SS, "clkinv_8", ".characterise.log"))
            os.remove(cell_file(before, NBTI, "a21oi_1", ".unseen.tsv"))
        stderr = self.refused(change)
        self.assertEqual(len(stderr.splitlines()), 2, stderr)


if __name__ == "__main__":
    unittest.main()
