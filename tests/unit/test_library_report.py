#!/usr/bin/python3
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from decimal import Decimal

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "library_report.py")
CASES = os.path.join(ROOT, "tests", "cases", "library_report")
TT = "tt_025C_1v80"
NBTI = "nbti_10y_sine25C125C_p50"
PREFIX = "sky130_fd_sc_hd__"
RUN = "Fixture tests/cases/library_report, unit test."

sys.path.insert(0, os.path.join(ROOT, "tools"))
import library_report  # noqa: E402


def run(folder, cases=CASES, families="inv nand2", signoff=True, reference=True, extra=()):
    out = os.path.join(folder, "library.md")
    fragment = os.path.join(folder, "throughput.md")
    command = [sys.executable, SCRIPT, "--cells", os.path.join(cases, "cells.txt"), "--families", families,
               "--build", os.path.join(cases, "library"), "--missions", f"{TT} {NBTI}", "--fresh", TT,
               "--pending", os.path.join(cases, "pending"), "--run", RUN, "--out", out, "--throughput", fragment]
    if signoff:
        command += ["--signoff", "library_tt=" + os.path.join(cases, "library_tt.json"),
                    "--signoff", "library_nbti=" + os.path.join(cases, "library_nbti.json")]
    if reference:
        command += ["--reference", os.path.join(cases, "reference.tt_025C_1v80.csv")]
    result = subprocess.run(command + list(extra), capture_output=True, text=True, timeout=60)
    texts = []
    for path in (out, fragment):
        if os.path.exists(path):
            with open(path) as stream:
                texts.append(stream.read())
        else:
            texts.append(None)
    return result, texts[0], texts[1]


def sections(text):
    """Markdown table rows keyed by their first column, per section heading."""
    found, heading = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            heading = line[3:]
            found[heading] = {}
        elif line.startswith("| ") and not line.startswith("| Family |") and not line.startswith("| Cell |") \
                and not line.startswith("| Check |") and not line.startswith("| Reason |"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            found[heading].setdefault(cells[0], []).append(cells[1:])
    return found


def copy_cases(folder):
    """A copy of the fixture that a test may change."""
    cases = os.path.join(folder, "cases")
    shutil.copytree(CASES, cases)
    return cases


def cell_file(cases, corner, cell, suffix):
    return os.path.join(cases, "library", corner, "cells", PREFIX + cell + suffix)


def rewrite(path, change):
    with open(path) as stream:
        text = stream.read()
    with open(path, "w") as stream:
        stream.write(change(text))


# WORKED-OUT FIXTURE
#
# tests/cases/library_report: families inv (inv_1, inv_2) and nand2 (nand2_1); nor2_1 is listed but not built.
#   inv_1    written at both corners.
#   inv_2    withheld at tt by its pending row (fragment present), written at nbti.
#   nand2_1  written at tt; failed at nbti (a .failed note, no fragment, the last round left open).
# Deck times (finish less start, two workers unless stated), transients run:
#   inv_1 tt     arc-2 10, arc-1 30, cap-1 35, cap-2 40 done: starts 0 0 10 30, so 30 + 10 + 25 + 10 = 75;
#                centres 20 + 25 = 45. 120 s, 102 transients.
#   inv_1 nbti   arc-1 10, arc-2 30, cap-2 35, cap-1 40 done: 10 + 30 + 30 + 5 = 75; points 12 + 18 = 30.
#                105 s, 62 transients.
#   inv_2 tt     arc-1 20, cap-1 26, arc-2 30 done: 20 + 30 + 6 = 56; centres-0-arc-1 from cache (0 s, its 30
#                transients not run), centres-0-arc-2 31. 87 s, 72 transients.
#   inv_2 nbti   one worker, arc-1 15, arc-2 40 done: 15 + 25 = 40; an empty round. 40 s, 10 transients.
#   nand2_1 tt   cap-1 5, arc-1 60: 65; centres 50 + 55 = 105. 170 s, 132 transients.
#   nand2_1 nbti cap-1 4, arc-1 62: 66; open round 40 (failed) + 50 = 90. 156 s, 132 transients.
# Families: inv tt 174 transients, 207 s = 3.45 min (3.5 half up); inv nbti 72, 145 s = 2.4 min;
#   nand2 tt 132, 2.8 min; nand2 nbti 132, 2.6 min; all tt 306, 377 s = 6.3 min; all nbti 204, 301 s = 5.0 min.
# Per cell corner: inv tt 87 and 103.5 s = 1.725 min (1.73); inv nbti 36 and 1.21; nand2 132 and 2.83, 132 and 2.60;
#   all tt 102 and 2.09, all nbti 68 and 1.67. Four listed cells: 408 transients and 377 * 4 / 3 s = 0.1 CPU-hours
#   at tt, 272 and 0.1 at nbti.
# Final shares (delay, slew per edge): tt inv_1 (0.5, 0.7) (0.6, 0.4), waveform 1.5 left out, so 0.70;
#   inv_2 (0.9, 0.2) (0.3, 0.85), so 0.90, later cell greater. nbti inv_1 (0.95, 0.1) (0.2, 0.3), so 0.95;
#   inv_2 (0.4, 0.6) (0.1, 0.2), so 0.60, earlier cell greater. nand2_1 tt (0.8, 0.81).
# |error| in % at tt: inv_1 cell_rise 1 2, cell_fall 4, rise_transition 10, fall_transition 3 (median 3.0);
#   inv_2 (withheld) cell_rise 10, cell_fall 15 (own median 12.5); nand2_1 3, 5, 5, 12 (median 5.0);
#   nor2_1 100 (not built, ignored). All written: 1 2 3 3 4 5 5 10 12, median 4.0. Per table over written cells:
#   cell_rise 1 2 3 (2.0), cell_fall 4 5 (4.5), rise_transition 10 5 (7.5), fall_transition 3 12 (7.5);
#   inv alone 1.5, 4.0, 10.0, 3.0.

class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            result, cls.text, cls.fragment = run(folder)
        if result.returncode != 0:
            raise AssertionError(result.stderr)
        cls.found = sections(cls.text)

    def test_states_per_family_and_corner(self):
        families = self.found["Families"]
        self.assertEqual(families["inv"][0][:7], ["2", "1", "1", "0", "2", "0", "0"])
        self.assertEqual(families["nand2"][0][:7], ["1", "1", "0", "0", "0", "0", "1"])
        self.assertEqual(families["all families"][0][:7], ["3", "2", "1", "0", "2", "0", "1"])
        self.assertNotIn("nor2", families)

    def test_kit_median_per_family_over_written_cells(self):
        families = self.found["Families"]
        self.assertEqual([families[name][0][7] for name in ("inv", "nand2", "all families")], ["3.0", "5.0", "4.0"])

    def test_kit_median_per_table_class(self):
        tables = self.found[f"Kit median per table at {TT}"]
        self.assertEqual(tables["inv"][0], ["1.5", "4.0", "10.0", "3.0"])
        self.assertEqual(tables["nand2"][0], ["3.0", "5.0", "5.0", "12.0"])
        self.assertEqual(tables["all families"][0], ["2.0", "4.5", "7.5", "7.5"])

    def test_worst_share_is_the_greatest_in_both_orders(self):
        families = self.found["Families"]
        self.assertEqual(families["inv"][0][8:10], ["0.90 (inv_2)", "0.95 (inv_1)"])
        self.assertEqual(families["nand2"][0][8:10], ["0.81 (nand2_1)", "none, every cell failed"])
        self.assertEqual(families["all families"][0][8:10], ["0.90 (inv_2)", "0.95 (inv_1)"])

    def test_transients_and_cpu_minutes_per_family(self):
        families = self.found["Families"]
        self.assertEqual(families["inv"][0][10:], ["174", "3.5", "72", "2.4"])
        self.assertEqual(families["nand2"][0][10:], ["132", "2.8", "132", "2.6"])
        self.assertEqual(families["all families"][0][10:], ["306", "6.3", "204", "5.0"])

    def test_cost_per_cell_corner_and_estimate(self):
        cost = self.found["Cost"]
        self.assertEqual(cost["inv"][0], ["3", "102", "2.00", "36", "1.21"])
        self.assertEqual(cost["nand2"][0], ["2", "132", "2.83", "132", "2.60"])
        self.assertEqual(cost["all families"][0], ["5", "117", "2.42", "68", "1.67"])
        self.assertIn("One cell corner took decks from the cache, so its logs understate the cost.", self.text)
        self.assertIn(f"In all, 2 cell corners ran 234 transients in 4.8 CPU-minutes at {TT} and 3 cell corners ran "
                      f"204 transients in 5.0 CPU-minutes at {NBTI}.", self.text)
        self.assertIn(f"The whole library of 4 cells would take about 468 transients and 0.2 CPU-hours at {TT} and "
                      f"about 272 transients and 0.1 CPU-hours at {NBTI}.", self.text)

    def test_withheld_and_failed_cells(self):
        rows = self.found["Cells withheld or failed"]
        self.assertEqual(rows["inv_2"], [[TT, "withheld", "own median 12.5 %",
                                          f"`library_tt:liberty:{PREFIX}inv_2/{TT}/present`"]])
        self.assertEqual(len(rows["nand2_1"]), 1)
        corner, state, detail, key = rows["nand2_1"][0]
        self.assertEqual((corner, state, key), (NBTI, "failed", f"`build:liberty:{PREFIX}nand2_1/{NBTI}/present`"))
        self.assertTrue(detail.startswith(f"last line: duty-corner: {PREFIX}nand2_1 at {NBTI}: deck centres-0-arc-1 "
                                          "failed: ngspice exited with status 1"))
        self.assertNotIn("inv_1", rows)

    def test_signoff_verdicts_and_items(self):
        self.assertIn("gives the verdict PASS.", self.text)
        self.assertIn("gives the verdict FAIL.", self.text)
        signoff = self.found["Signoff"]
        self.assertEqual(signoff["liberty"], [["pass", "2 pass"]])
        self.assertEqual(signoff["lock"], [["n/a", "no items"]])
        self.assertEqual(signoff["arcs"], [["fail", "3 pass, 1 fail, 1 fail under a pending row, 1 pending"]])

    def test_cells_outside_the_scope_by_reason(self):
        scope = self.found["Cells outside the scope"]
        self.assertEqual(scope["sequential (ff); no timing"], [["2", "dfxtp_1, dfrtp_1"]])
        self.assertEqual(scope["three-state (Z)"], [["1", "ebufn_1"]])

    def test_opening_names_the_run_and_corners(self):
        self.assertTrue(self.text.startswith("# "))
        self.assertIn(RUN, self.text)
        self.assertIn(f"at 2 corners ({TT}, {NBTI})", self.text)
        self.assertIn("the sum of its decks' run times", self.text)

    def test_throughput_fragment(self):
        self.assertIn("| all families | 5 | 117 | 2.42 | 68 | 1.67 |", self.fragment)
        self.assertIn("The whole library of 4 cells would take about 468 transients", self.fragment)

    def test_without_signoff_and_reference(self):
        with tempfile.TemporaryDirectory() as folder:
            result, text, _ = run(folder, signoff=False, reference=False)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("No signoff report was given", text)
        self.assertIn(f"No reference CSV was given, so no kit median is reported at {TT}.", text)
        self.assertNotIn("Kit median per table", text)

    def test_corner_taken_from_the_cache(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = copy_cases(folder)
            for cell, suffix in (("inv_1", ".characterise.log"), ("inv_2", ".characterise.log"),
                                 ("nand2_1", ".characterise.log"), ("nand2_1", ".failed")):
                rewrite(cell_file(cases, NBTI, cell, suffix),
                        lambda text: text.replace(") run,", ") from cache,").replace(") failed,", ") from cache,"))
            result, text, _ = run(folder, cases=cases)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = sections(text)
        self.assertEqual(found["Families"]["all families"][0][12:], ["0", "0.0"])
        self.assertEqual(found["Cost"]["all families"][0], ["2", "117", "2.42", "none measured", "none measured"])
        self.assertIn("4 cell corners took decks from the cache, so their logs understate the cost.", text)
        self.assertIn(f"CPU-hours at {TT} and an unknown cost at {NBTI} (no cell corner measured there).", text)

    def test_no_corner_measured(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = copy_cases(folder)
            for corner in (TT, NBTI):
                for cell, suffix in (("inv_1", ".characterise.log"), ("inv_2", ".characterise.log"),
                                     ("nand2_1", ".characterise.log"), ("nand2_1", ".failed")):
                    if os.path.exists(cell_file(cases, corner, cell, suffix)):
                        rewrite(cell_file(cases, corner, cell, suffix), lambda text: text.replace(
                            ") run,", ") from cache,").replace(") failed,", ") from cache,"))
            result, text, _ = run(folder, cases=cases)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("The cost of the whole library of 4 cells cannot be estimated from this build, because no "
                      "cell corner was measured.", text)
        self.assertNotIn("would take", text)

    def test_families_follow_the_cell_list(self):
        with tempfile.TemporaryDirectory() as folder:
            result, text, _ = run(folder, families="nand2 inv")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(list(sections(text)["Families"]), ["inv", "nand2", "all families"])


# DECK TIMES

class DeckTimes(unittest.TestCase):
    def times(self, workers, decks):
        decks = [(name, status, Decimal(finish)) for name, status, finish in decks]
        return {name: str(value) for name, value in library_report.deck_times(workers, decks, "test").items()}

    def test_four_decks_on_two_workers_second_arc_first(self):
        # starts 0, 0, then at the first and second finish (10 and 30)
        self.assertEqual(self.times(2, [("arc-2", "run", "10.0"), ("arc-1", "run", "30.0"),
                                        ("capacitance-1", "run", "35.0"), ("capacitance-2", "run", "40.0")]),
                         {"arc-1": "30.0", "arc-2": "10.0", "capacitance-1": "25.0", "capacitance-2": "10.0"})

    def test_four_decks_on_two_workers_later_decks_swapped(self):
        self.assertEqual(self.times(2, [("arc-1", "run", "10.0"), ("arc-2", "run", "30.0"),
                                        ("capacitance-2", "run", "35.0"), ("capacitance-1", "run", "40.0")]),
                         {"arc-1": "10.0", "arc-2": "30.0", "capacitance-1": "30.0", "capacitance-2": "5.0"})

    def test_list_order_of_prefixed_decks(self):
        self.assertEqual(self.times(2, [("centres-1-arc-2", "run", "4.0"), ("centres-1-arc-10", "run", "5.0"),
                                        ("centres-1-arc-1", "run", "9.0")]),
                         {"centres-1-arc-1": "9.0", "centres-1-arc-2": "4.0", "centres-1-arc-10": "1.0"})

    def test_deck_from_cache_counts_nothing(self):
        self.assertEqual(self.times(1, [("arc-1", "from cache", "0.1"), ("arc-2", "run", "3.1")]),
                         {"arc-1": "0", "arc-2": "3.0"})

    def test_deck_done_before_its_start_fails(self):
        with self.assertRaises(library_report.InputError):
            self.times(1, [("arc-3", "run", "2.0"), ("arc-1", "run", "5.0"), ("arc-2", "run", "6.0")])

    def test_round_with_two_prefixes_fails(self):
        with self.assertRaises(library_report.InputError):
            self.times(2, [("centres-1-arc-1", "run", "5.0"), ("points-1-arc-2", "run", "6.0")])


# INPUTS THAT MUST FAIL

class Failures(unittest.TestCase):
    def expect_failure(self, change, message, **options):
        with tempfile.TemporaryDirectory() as folder:
            cases = copy_cases(folder)
            change(cases)
            result, text, fragment = run(folder, cases=cases, **options)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn(message, result.stderr)
        self.assertIsNone(text)
        self.assertIsNone(fragment)

    def test_missing_fragment_without_row(self):
        self.expect_failure(lambda cases: os.remove(cell_file(cases, TT, "inv_1", ".lib")),
                            f"inv_1 at {TT}: no fragment")

    def test_missing_fragment_with_row_is_withheld(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = copy_cases(folder)
            os.remove(cell_file(cases, TT, "inv_2", ".lib"))
            result, text, _ = run(folder, cases=cases)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(sections(text)["Families"]["inv"][0][:4], ["2", "1", "1", "0"])

    def test_withheld_cell_takes_its_median_from_the_trial_library(self):
        # inv_2 off by 20 % and 12 %: its own median is 16 %, reported at both corners
        with tempfile.TemporaryDirectory() as folder:
            trial = os.path.join(folder, "trial.csv")
            without = os.path.join(folder, "without.csv")
            with open(os.path.join(CASES, "reference.tt_025C_1v80.csv")) as stream:
                text = "".join(line for line in stream if "__inv_2," not in line)
            with open(without, "w") as stream:
                stream.write(text)
            with open(trial, "w") as stream:
                stream.write(text + "sky130_fd_sc_hd__inv_2,A-Y,combinational,cell_rise,0 0,120,100\n"
                             "sky130_fd_sc_hd__inv_2,A-Y,combinational,cell_fall,0 0,112,100\n")
            result, text, _ = run(folder, extra=["--trial-reference", trial])
            self.assertEqual(result.returncode, 0, result.stderr)
            rows = sections(text)["Cells withheld or failed"]["inv_2"]
            self.assertEqual(rows[0][2], "own median 16.0 % in the trial library")
            # a trial library without the withheld cell is no trial of it
            result, text, _ = run(folder, extra=["--trial-reference", without])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no entry of inv_2, which is withheld", result.stderr)

    def test_failed_before_any_deck_ran(self):
        # A note without a log is what a failed extraction leaves
        with tempfile.TemporaryDirectory() as folder:
            cases = copy_cases(folder)
            os.remove(cell_file(cases, NBTI, "nand2_1", ".characterise.log"))
            result, text, _ = run(folder, cases=cases)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = sections(text)
        self.assertEqual(found["Families"]["nand2"][0][10:], ["132", "2.8", "0", "0.0"])
        self.assertEqual(found["Cost"]["nand2"][0], ["1", "132", "2.83", "none measured", "none measured"])
        self.assertEqual(found["Cost"]["all families"][0], ["4", "117", "2.42", "36", "1.21"])
        self.assertIn("One failed cell corner has no characterise log", text)
        self.assertIn(f"2 cell corners ran 72 transients in 2.4 CPU-minutes at {NBTI}", text)
        self.assertIn(f"about 468 transients and 0.2 CPU-hours at {TT} and about 144 transients and 0.1 CPU-hours "
                      f"at {NBTI}", text)

    def test_note_that_is_not_the_end_of_its_log(self):
        self.expect_failure(lambda cases: rewrite(cell_file(cases, NBTI, "nand2_1", ".failed"),
                                                  lambda text: "duty-corner: extraction failed\n"),
                            "is not the end of")

    def test_note_beside_fragment(self):
        self.expect_failure(lambda cases: shutil.copy(cell_file(cases, NBTI, "nand2_1", ".failed"),
                                                      cell_file(cases, TT, "nand2_1", ".failed")),
                            "sits beside the fragment")

    def test_missing_log(self):
        self.expect_failure(lambda cases: os.remove(cell_file(cases, NBTI, "inv_2", ".characterise.log")),
                            f"inv_2 at {NBTI}: no log")

    def test_fragment_without_table(self):
        self.expect_failure(lambda cases: os.remove(cell_file(cases, TT, "nand2_1", ".unseen.tsv")),
                            "has no")

    def test_garbled_deck_line(self):
        path = lambda cases: cell_file(cases, TT, "inv_1", ".characterise.log")
        self.expect_failure(lambda cases: rewrite(path(cases), lambda text: text.replace("done at 30.0 s",
                                                                                         "done at 30 s")),
                            "inv_1.characterise.log:4: the line does not read as duty-corner characterise writes it")

    def test_deck_count_out_of_step(self):
        path = lambda cases: cell_file(cases, TT, "inv_1", ".characterise.log")
        self.expect_failure(lambda cases: rewrite(path(cases), lambda text: text.replace("3 of 4 decks",
                                                                                         "4 of 4 decks")),
                            "inv_1.characterise.log:5: deck 4 of 4 follows deck 2")

    def test_deck_done_before_the_line_above(self):
        path = lambda cases: cell_file(cases, TT, "inv_1", ".characterise.log")
        self.expect_failure(lambda cases: rewrite(path(cases), lambda text: text.replace("done at 35.0 s",
                                                                                         "done at 25.0 s")),
                            "inv_1.characterise.log:5: deck capacitance-1 is done at 25.0 s, before the deck on the "
                            "line above")

    def test_round_total_that_disagrees(self):
        path = lambda cases: cell_file(cases, NBTI, "inv_1", ".characterise.log")
        self.expect_failure(lambda cases: rewrite(path(cases), lambda text: text.replace("20 transients in 18.0 s",
                                                                                         "21 transients in 18.0 s")),
                            "counts 20 transients, its decks 20 and its total 21")

    def test_line_of_another_cell(self):
        path = lambda cases: cell_file(cases, TT, "inv_2", ".characterise.log")
        self.expect_failure(lambda cases: rewrite(path(cases), lambda text: text.replace(
            f"{PREFIX}inv_2 at {TT}: deck arc-2", f"{PREFIX}inv_1 at {TT}: deck arc-2")),
            f"not of {PREFIX}inv_2 at {TT}")

    def test_open_round_of_a_written_cell(self):
        path = lambda cases: cell_file(cases, TT, "nand2_1", ".characterise.log")
        self.expect_failure(lambda cases: rewrite(path(cases), lambda text: text.replace(
            f"{PREFIX}nand2_1 at {TT}: 80 transients in 55.0 s wall\n", "")),
            "the last round has no total line, though the cell was not reported failed")

    def test_report_without_verdict(self):
        def change(cases):
            path = os.path.join(cases, "library_nbti.json")
            with open(path) as stream:
                report = json.load(stream)
            del report["verdict"]
            with open(path, "w") as stream:
                json.dump(report, stream)
        self.expect_failure(change, "library_nbti.json: the report has no verdict")

    def test_report_that_is_not_json(self):
        self.expect_failure(lambda cases: rewrite(os.path.join(cases, "library_tt.json"), lambda text: text[:40]),
                            "library_tt.json: not JSON")

    def test_item_without_status(self):
        self.expect_failure(lambda cases: rewrite(os.path.join(cases, "library_nbti.json"),
                                                  lambda text: text.replace('"status": "pending"', '"state": "x"')),
                            "item 4 of check arcs has no status")

    def test_reference_row_with_a_bad_number(self):
        self.expect_failure(lambda cases: rewrite(os.path.join(cases, "reference.tt_025C_1v80.csv"),
                                                  lambda text: text.replace("0 0,206,200", "0 0,2o6,200")),
                            "reference.tt_025C_1v80.csv:9: own_ps is '2o6', not a number")

    def test_reference_without_a_written_cell(self):
        self.expect_failure(lambda cases: rewrite(os.path.join(cases, "reference.tt_025C_1v80.csv"),
                                                  lambda text: "\n".join(line for line in text.split("\n")
                                                                         if "nand2_1" not in line)),
                            f"no entry of nand2_1, which is written at {TT}")

    def test_cell_list_line_that_does_not_parse(self):
        self.expect_failure(lambda cases: rewrite(os.path.join(cases, "cells.txt"),
                                                  lambda text: text.replace("nand2_1 nand2", "nand2_1")),
                            "cells.txt:3: the line does not read 'SHORT_NAME FAMILY'")

    def test_family_without_cells(self):
        self.expect_failure(lambda cases: None, "--families names nokit, which has no cell", families="inv nokit")

    def test_fresh_corner_not_built(self):
        self.expect_failure(lambda cases: None, "--fresh ss_100C_1v60 is not one of --missions",
                            extra=("--fresh", "ss_100C_1v60"))


if __name__ == "__main__":
    unittest.main()
