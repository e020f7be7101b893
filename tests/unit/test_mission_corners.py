#!/usr/bin/python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from decimal import ROUND_HALF_UP, Decimal

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "mission_corners.py")
CASES = os.path.join(ROOT, "tests", "cases", "mission_corners")
BUILD = os.path.join(CASES, "small")
PENDING = os.path.join(CASES, "pending")
CONST = "nbti_10y_const25C_p50"
SKEW = "nbti_10y_sine25C125C_skew"
FRESH = "tt_025C_1v80"
MISSIONS = f"{CONST} {SKEW}"
CELLS = "clkinv_8 a221oi_1 buf_1"
RUN = "Fixture tests/cases/mission_corners/small, unit test."
PREFIX = "sky130_fd_sc_hd__"
KIT_NETLIST = "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PLAIN_SENTENCE = ("Every mission here and its fresh twin were aged and characterised on the plain netlists, the kit's "
                  "SPICE netlists without layout parasitics.")


def run(folder, build=BUILD, missions=MISSIONS, cells=CELLS, fresh=FRESH, pending=PENDING, run_text=RUN):
    out = os.path.join(folder, "report", "mission_corners.md")
    result = subprocess.run([sys.executable, SCRIPT, "--build", build, "--missions", missions, "--fresh", fresh,
                             "--cells", cells, "--pending", pending, "--run", run_text, "--out", out],
                            capture_output=True, text=True, timeout=60)
    text = None
    if os.path.exists(out):
        with open(out) as stream:
            text = stream.read()
    return result, text


def sections(text):
    """Table rows under each heading, as lists of fields; an escaped bar stays inside its field."""
    found = {}
    heading = None
    for line in text.splitlines():
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
            found[heading] = []
        elif line.startswith("| ") and not line.startswith("|---"):
            found[heading].append([field.strip() for field in re.split(r"(?<!\\)\|", line.strip())[1:-1]])
    return found


def keyed(rows, width=1):
    return {tuple(row[:width]) if width > 1 else row[0]: row[width:] for row in rows}


def copy_build(folder):
    """A copy of the fixture build and its pending list that a test may change."""
    build = os.path.join(folder, "build")
    shutil.copytree(BUILD, build)
    pending = os.path.join(folder, "pending")
    shutil.copy(PENDING, pending)
    return build, pending


def shifts_file(build, mission, cell):
    return os.path.join(build, mission, f"{PREFIX}{cell}.shifts.md")


def check_file(build, mission):
    return os.path.join(build, "reports", f"shift_{mission}.md")


def library_file(build, corner):
    return os.path.join(build, "lib", corner, f"{PREFIX}{corner}.lib")


def note_file(build, corner, cell):
    return os.path.join(build, corner, "cells", f"{PREFIX}{cell}.failed")


def rewrite(path, change):
    with open(path) as stream:
        lines = stream.read().split("\n")
    with open(path, "w") as stream:
        stream.write("\n".join(change(lines)))


def replace_line(number, text):
    """A change that puts text on line number, counted from 1."""
    return lambda lines: lines[:number - 1] + [text] + lines[number:]


def replace_text(old, new):
    def change(lines):
        text = "\n".join(lines)
        if old not in text:
            raise AssertionError(f"'{old}' is not in the file")
        return text.replace(old, new, 1).split("\n")
    return change


def extracted(cell):
    """A change that moves a shifts report of cell from the kit's plain netlist to its extraction."""
    return replace_text("Netlist kind: plain, the kit's SPICE netlist, without layout parasitics, read from "
                        f"{KIT_NETLIST}.",
                        "Netlist kind: extracted, magic's C-only extraction of the kit's layout (duty-corner extract), "
                        f"read from build/extracted/{PREFIX}{cell}.sp.")


def shifts_of(path):
    """The last column of every pfet row, read apart from the tool."""
    with open(path) as stream:
        return [Decimal(line.split("|")[-2]) for line in stream if re.match(r"\| X[0-9]+ ", line)]


def tenth(value):
    return str(value.quantize(Decimal("0.1"), rounding=ROUND_HALF_UP))


# WORKED-OUT FIXTURE
#
# tests/cases/mission_corners/small holds the files of a build at two missions and their fresh twin; the shifts
# reports are those of a real build on the kit's plain netlist. Lines of every shifts report: 1 title, 5 netlist
# kind, 7 mission file, 8 model, 9 profile, 10 field factor, 11 recovery, 12 extrapolation, 13 shift limit,
# 15 probabilities, 17 table header, rows from 19. The fresh twin's reports give the title and netlist kind alike.
#   nbti_10y_const25C_p50    equivalent time 3.15576e+08 s over 10 years of 31557600 s, so 1.00. P = 0.5 everywhere.
#     clkinv_8  12 pfets, all 165.8383                      165.8
#     a221oi_1  5 pfets, 165.8383 147.7451 131.6259 165.8383 147.7451, so 131.6 to 165.8
#     buf_1     2 pfets, both 165.8383                      165.8
#   nbti_10y_sine25C125C_skew  2.46364e+09 / 3.15576e+08 = 7.8068, so 7.81. P per cell from the mission file.
#     clkinv_8  257.6177 on every pfet (A 0.1)              257.6
#     a221oi_1  178.6221 248.2127 233.8875 252.6098 206.6825, so 178.6 to 252.6
#     buf_1     233.5771 twice (A 0.5)                      233.6
# Shift checks (lines 1 title, 3 twin, 7 verdict, 9 header, rows from 11):
#   const  seven arcs, buf_1 A to X a listed miss at 1.84 (least 0.96) whose reason is cut at 60 characters
#   skew   clkinv_8 A to Y only, a221oi_1 and buf_1 left out
# Libraries: const and the fresh twin hold all three cells. The skew library holds clkinv_8. Its a221oi_1 is
# withheld by a row on the pending list, and buf_1 failed with a note and has its row too.

class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            result, cls.text = run(folder)
        if result.returncode != 0:
            raise AssertionError(result.stderr)
        cls.tables = sections(cls.text)

    def test_missions(self):
        rows = keyed(self.tables["Missions"])
        self.assertEqual(rows["Mission"], ["Stress", "Temperature profile", "Equivalent time at 25 C (s)",
                                           "Equivalent time over lifetime", "P(pin = 1)", "Extrapolation",
                                           "netlist"])
        self.assertEqual(rows[CONST], ["10 years at 1.8 V", "constant 25 C", "3.15576e+08", "1.00",
                                       "0.5 on every pin", "none", "plain"])
        self.assertEqual(rows[SKEW], ["10 years at 1.8 V", "sinusoid between 25 C and 125 C at 0.001 Hz",
                                      "2.46364e+09", "7.81", "per cell, given with the shifts", "none", "plain"])

    def test_netlist_kind_in_the_introduction(self):
        introduction = self.text.splitlines()[2]
        self.assertIn(f"of its fresh twin {FRESH}. {PLAIN_SENTENCE} The figures below", introduction)
        self.assertEqual(self.text.count("Every mission here"), 1)

    def test_equivalent_time_over_lifetime_by_hand(self):
        # Ten Julian years are 10 x 365.25 x 86400 = 315576000 s
        lifetime = Decimal(10) * Decimal("365.25") * 86400
        rows = keyed(self.tables["Missions"])
        for mission, equivalent in ((CONST, "3.15576e+08"), (SKEW, "2.46364e+09")):
            ratio = (Decimal(equivalent) / lifetime).quantize(Decimal("0.01"), rounding=ROUND_HALF_UP)
            self.assertEqual(rows[mission][3], str(ratio), mission)
        self.assertEqual(rows[SKEW][3], "7.81")

    def test_shifts(self):
        rows = keyed(self.tables["Shifts"])
        self.assertEqual(rows["Cell"], ["pfets", f"{CONST} (mV)", f"{SKEW} (mV)", f"P(pin = 1) at {SKEW}"])
        self.assertEqual(rows["clkinv_8"], ["12", "165.8", "257.6", "A 0.1"])
        self.assertEqual(rows["a221oi_1"], ["5", "131.6 to 165.8", "178.6 to 252.6",
                                            "A1 0.9, A2 0.2, B1 0.1, B2 0.7, C1 0.3"])
        self.assertEqual(rows["buf_1"], ["2", "165.8", "233.6", "A 0.5"])

    def test_shift_range_from_the_rows(self):
        rows = keyed(self.tables["Shifts"])
        for column, mission in enumerate((CONST, SKEW), start=1):
            for cell in CELLS.split():
                values = shifts_of(shifts_file(BUILD, mission, cell))
                least, greatest = tenth(min(values)), tenth(max(values))
                expected = least if least == greatest else f"{least} to {greatest}"
                self.assertEqual(rows[cell][column], expected, f"{cell} at {mission}")
                self.assertEqual(rows[cell][0], str(len(values)))

    def test_shift_check(self):
        rows = keyed(self.tables["Shift check"], 2)
        self.assertEqual(rows[("Cell", "Arc")], [CONST, SKEW])
        self.assertEqual(rows[("clkinv_8", "A to Y, negative_unate")], ["5.53 (least 1.02)", "10.09 (least 1.79)"])
        self.assertEqual(rows[("a221oi_1", "C1 to Y, negative_unate")], ["5.84 (least 4.12)", "left out"])
        self.assertEqual(rows[("buf_1", "A to X, positive_unate")],
                         ["1.84 (least 0.96), listed miss (the output pfet of buf_1 is driven by its first stage, "
                          "so ...)", "left out"])
        self.assertEqual(rows[("the check", "")], ["passes", "passes"])
        self.assertEqual([row[:2] for row in self.tables["Shift check"]][1:8],
                         [["clkinv_8", "A to Y, negative_unate"]] +
                         [["a221oi_1", f"{pin} to Y, negative_unate"] for pin in ("A1", "A2", "B1", "B2", "C1")] +
                         [["buf_1", "A to X, positive_unate"]])

    def test_written_libraries(self):
        rows = keyed(self.tables["Written libraries"])
        self.assertEqual(rows[CONST], ["clkinv_8, a221oi_1, buf_1", "none", "none"])
        self.assertEqual(rows[SKEW], ["clkinv_8", f"a221oi_1 (build:liberty:{PREFIX}a221oi_1/{SKEW}/present)",
                                      "buf_1"])
        self.assertEqual(rows[f"{FRESH} (fresh twin)"], ["clkinv_8, a221oi_1, buf_1", "none", "none"])

    def test_withheld_cell_shows_its_row_and_reason(self):
        self.assertIn(f"- a221oi_1 at {SKEW} is withheld by the row build:liberty:{PREFIX}a221oi_1/{SKEW}/present, "
                      "whose reason reads \"withheld from this corner: its A2 to Y cell_fall between grid points is "
                      "102.1 ps against 109.5 ps from ngspice (-6.7 %), past the 5 % bound\".", self.text)

    def test_failed_cell_shows_its_note(self):
        lines = self.text.splitlines()
        start = [index for index, line in enumerate(lines) if line.startswith(f"- buf_1 at {SKEW} failed.")]
        self.assertEqual(len(start), 1, self.text)
        self.assertIn(f"The row build:liberty:{PREFIX}buf_1/{SKEW}/present lets the merge leave it out.",
                      lines[start[0]])
        self.assertTrue(lines[start[0]].endswith(f"{PREFIX}buf_1.failed reads as follows."))
        self.assertEqual(lines[start[0] + 2:start[0] + 7],
                         ["  ```", "  duty-corner: characterise failed",
                          f"  {PREFIX}buf_1 at {SKEW}: deck arc-1 (98 transients) run, 1 of 2 decks done at 1.4 s",
                          "  ngspice found no crossing of X in deck buf_1_A_X_rise_5", "  ```"])

    def test_model_choices_once(self):
        for line in ("- NBTI model models/nbti_rd.toml, calibrated in models/nbti_calibrated.toml (scale 22.56 mV at "
                     "1000 s, Ea 0.303324 eV).",
                     "- Field factor 1: the curve calibrated at 1.2 V is applied unchanged at 1.8 V.",
                     "- No recovery credit is given, so each shift is the model's upper bound for its duty.",
                     "- Every shift lies within max_shift_mv = 800 mV of models/nbti_rd.toml."):
            self.assertEqual(self.text.splitlines().count(line), 1, line)

    def test_title_and_run(self):
        lines = self.text.splitlines()
        self.assertEqual(lines[0], "# Corners from NBTI missions")
        self.assertTrue(lines[2].endswith(" " + RUN), lines[2])
        self.assertIn("This file is generated by tools/mission_corners.py.", lines)


class Variants(unittest.TestCase):
    def report(self, change=None, **arguments):
        with tempfile.TemporaryDirectory() as folder:
            build, pending = copy_build(folder)
            if change:
                change(build, pending)
            result, text = run(folder, build=build, pending=pending, **arguments)
        self.assertEqual(result.returncode, 0, result.stderr)
        return sections(text), text

    def test_least_and_greatest_in_both_orders(self):
        # Rows 19 to 23 of a221oi_1 at the constant mission, given unequal shifts in one order and then the other
        values = ["150.0500", "120.0000", "199.9400", "130.0000", "140.0000"]

        def rows_with(order):
            def change(build, pending):
                def set_shifts(lines):
                    for index, value in enumerate(order):
                        fields = lines[18 + index].split("|")
                        fields[-2] = f" {value} "
                        lines[18 + index] = "|".join(fields)
                    return lines
                rewrite(shifts_file(build, CONST, "a221oi_1"), set_shifts)
            return change

        for order in (values, values[::-1], sorted(values), sorted(values, reverse=True)):
            tables, _ = self.report(rows_with(order))
            self.assertEqual(keyed(tables["Shifts"])["a221oi_1"][1], "120.0 to 199.9", order)

    def test_halves_round_up_and_equal_ends_give_one_value(self):
        def change(build, pending):
            rewrite(shifts_file(build, CONST, "buf_1"), lambda lines: [
                line.replace("165.8383", "150.0500" if line.startswith("| X1 ") else "150.0499") for line in lines])
            rewrite(shifts_file(build, SKEW, "buf_1"), lambda lines: [
                line.replace("233.5771", "233.5500" if line.startswith("| X1 ") else "233.5999") for line in lines])
        row = keyed(self.report(change)[0]["Shifts"])["buf_1"]
        self.assertEqual(row[1:3], ["150.0 to 150.1", "233.6"])

    def test_lifetime_counts_julian_years(self):
        # 3.15576e+10 s over 10 x 365.25 x 86400 s is exactly 100, where years of 365 days would give 100.07
        def change(build, pending):
            for cell in CELLS.split():
                rewrite(shifts_file(build, CONST, cell), replace_text("equivalent time 3.15576e+08 s",
                                                                      "equivalent time 3.15576e+10 s"))
        self.assertEqual(keyed(self.report(change)[0]["Missions"])[CONST][3], "100.00")

    def test_extracted_netlists(self):
        # Only the sentence of the introduction and the netlist column may change with the kind
        def change(build, pending):
            for corner in (CONST, SKEW, FRESH):
                for cell in CELLS.split():
                    rewrite(shifts_file(build, corner, cell), extracted(cell))
        tables, text = self.report(change)
        self.assertEqual([keyed(tables["Missions"])[mission][-1] for mission in (CONST, SKEW)],
                         ["extracted", "extracted"])
        sentence = ("Every mission here and its fresh twin were aged and characterised on the extracted netlists, "
                    "magic's C-only extractions of the kit's layout.")
        self.assertIn(f" {sentence} ", text.splitlines()[2])

        _, plain = self.report()
        plain = plain.replace(PLAIN_SENTENCE, sentence)
        plain = "\n".join(line[:-len("plain |")] + "extracted |" if line.startswith("| nbti_") and
                          line.endswith(" plain |") else line for line in plain.split("\n"))
        temporary = re.compile(r"[^ ]*/build/")
        self.assertEqual(temporary.sub("build/", text), temporary.sub("build/", plain))

    def test_rows_follow_the_cell_list(self):
        tables, _ = self.report(cells="buf_1 clkinv_8")
        self.assertEqual([row[0] for row in tables["Shifts"]], ["Cell", "buf_1", "clkinv_8"])
        self.assertEqual([row[0] for row in tables["Shift check"]], ["Cell", "buf_1", "clkinv_8", "the check"])

    def test_missions_in_the_order_given(self):
        tables, _ = self.report(missions=f"{SKEW} {CONST}")
        self.assertEqual(keyed(tables["Shifts"])["a221oi_1"][:3], ["5", "178.6 to 252.6", "131.6 to 165.8"])
        self.assertEqual([row[0] for row in tables["Written libraries"]][1:], [SKEW, CONST, f"{FRESH} (fresh twin)"])

    def test_uniform_mission_has_no_probability_column(self):
        tables, _ = self.report(missions=CONST)
        self.assertEqual(keyed(tables["Shifts"])["Cell"], ["pfets", f"{CONST} (mV)"])

    def test_failed_cell_without_its_row_still_shows_its_note(self):
        def change(build, pending):
            rewrite(pending, lambda lines: [line for line in lines if f"{PREFIX}buf_1/{SKEW}/present" not in line])
        tables, text = self.report(change)
        self.assertEqual(keyed(tables["Written libraries"])[SKEW][2], "buf_1")
        self.assertIn(f"- buf_1 at {SKEW} failed. Its note ", text)
        self.assertIn("  ngspice found no crossing of X in deck buf_1_A_X_rise_5", text.splitlines())

    def test_row_named_by_a_signoff_configuration(self):
        def change(build, pending):
            rewrite(pending, replace_text(f"build:liberty:{PREFIX}a221oi_1", f"duty_corner:liberty:{PREFIX}a221oi_1"))
        tables, _ = self.report(change)
        self.assertEqual(keyed(tables["Written libraries"])[SKEW][1],
                         f"a221oi_1 (duty_corner:liberty:{PREFIX}a221oi_1/{SKEW}/present)")

    def test_listed_miss_with_a_short_reason_and_a_bar(self):
        def change(build, pending):
            rewrite(check_file(build, CONST), replace_text(
                "listed miss (the output pfet of buf_1 is driven by its first stage, so the shift of A reaches X only "
                "through the fall of a_27_47#; kept until the check judges buf_1 at every point)",
                "listed miss (slow \\| fast)"))
        tables, _ = self.report(change)
        self.assertEqual(keyed(tables["Shift check"], 2)[("buf_1", "A to X, positive_unate")][0],
                         "1.84 (least 0.96), listed miss (slow \\| fast)")

    def test_ratio_just_below_zero_keeps_its_sign(self):
        def change(build, pending):
            rewrite(check_file(build, CONST), replace_text("| 5.84 | 4.12 |", "| 5.84 | -0.00 |"))
            rewrite(check_file(build, CONST), replace_text("| 5.77 | 5.05 |", "| 5.77 | -0.004 |"))
        rows = keyed(self.report(change)[0]["Shift check"], 2)
        self.assertEqual(rows[("a221oi_1", "C1 to Y, negative_unate")][0], "5.84 (least -0.00)")
        self.assertEqual(rows[("a221oi_1", "B2 to Y, negative_unate")][0], "5.77 (least -0.00)")

    def test_failing_check_counts_its_failures(self):
        def change(build, pending):
            path = check_file(build, CONST)
            rewrite(path, replace_text("The check passes. We compared 7 arcs, of which 6 pass and 1 are listed misses.",
                                       "The check fails. We compared 7 arcs, of which 5 pass and 1 are listed misses."))
            rewrite(path, replace_text("| 5.84 | 4.12 | 1.5, 0.0005 | every point | pass |",
                                       "| 1.90 | 0.80 | 0.01, 0.0005 | every point | "
                                       "miss, median 1.904 is not above 2 |"))
            rewrite(path, replace_text("## Failures\n\nNone.", "## Failures\n\n- sky130_fd_sc_hd__a221oi_1 C1 to Y "
                                       "negative_unate: median 1.904 is not above 2, and signoff/pending has no row "
                                       f"build:check:shift:{CONST}/{PREFIX}a221oi_1/C1/Y/negative_unate"))
        tables, _ = self.report(change)
        rows = keyed(tables["Shift check"], 2)
        self.assertEqual(rows[("a221oi_1", "C1 to Y, negative_unate")][0], "1.90 (least 0.80), miss")
        self.assertEqual(rows[("the check", "")], ["fails (1 failure)", "passes"])


# INPUTS THAT MUST FAIL

class Failures(unittest.TestCase):
    def expect_failure(self, change, *messages, count=None, **arguments):
        with tempfile.TemporaryDirectory() as folder:
            build, pending = copy_build(folder)
            change(build, pending)
            result, text = run(folder, build=build, pending=pending, **arguments)
        self.assertEqual(result.returncode, 1, result.stderr)
        for message in messages:
            self.assertIn(message, result.stderr)
        if count is not None:
            self.assertEqual(len(result.stderr.splitlines()), count, result.stderr)
        self.assertIsNone(text)

    def expect_shifts_failure(self, change, *messages, mission=CONST, cell="a221oi_1"):
        self.expect_failure(lambda build, pending: rewrite(shifts_file(build, mission, cell), change), *messages)

    def expect_check_failure(self, change, *messages, mission=CONST):
        self.expect_failure(lambda build, pending: rewrite(check_file(build, mission), change), *messages)

    # Missing files

    def test_missing_shifts_report(self):
        self.expect_failure(lambda build, pending: os.remove(shifts_file(build, SKEW, "buf_1")),
                            f"{SKEW}/{PREFIX}buf_1.shifts.md: no such file", count=1)

    def test_missing_report_of_the_fresh_twin(self):
        self.expect_failure(lambda build, pending: os.remove(shifts_file(build, FRESH, "buf_1")),
                            f"{FRESH}/{PREFIX}buf_1.shifts.md: no such file", count=1)

    def test_missing_shift_check(self):
        self.expect_failure(lambda build, pending: os.remove(check_file(build, SKEW)),
                            f"reports/shift_{SKEW}.md: no such file", count=1)

    def test_missing_library(self):
        self.expect_failure(lambda build, pending: os.remove(library_file(build, FRESH)),
                            f"lib/{FRESH}/{PREFIX}{FRESH}.lib: no such file", count=1)

    def test_missing_pending_list(self):
        self.expect_failure(lambda build, pending: os.remove(pending), "pending: [Errno 2]")

    # Shifts reports

    def test_missing_lines(self):
        for start, kind in (("NBTI model", "model"), ("10 years", "profile"), ("Field factor", "field factor"),
                            ("No recovery", "recovery"), ("Every shift", "shift limit"),
                            ("Static probabilities", "probabilities"), ("Mission file", "mission file"),
                            ("# Shifts of", "title"), ("Extrapolation", "extrapolation"),
                            ("Netlist kind", "netlist kind")):
            self.expect_shifts_failure(lambda lines: [line for line in lines if not line.startswith(start)],
                                       f"{PREFIX}a221oi_1.shifts.md: no {kind} line, which duty-corner age writes")

    def test_garbled_profile_line(self):
        self.expect_shifts_failure(replace_text("equivalent time 3.15576e+08 s", "equivalent time 3.15576e+08 seconds"),
                                   f"{PREFIX}a221oi_1.shifts.md:9: the profile line does not read as duty-corner age "
                                   "writes it")
        self.expect_shifts_failure(replace_text("equivalent time 3.15576e+08 s", "equivalent time 3.15x76e+08 s"),
                                   f"{PREFIX}a221oi_1.shifts.md:9: the equivalent time is '3.15x76e+08', not a number")
        self.expect_shifts_failure(replace_text("10 years at", "ten years at"),
                                   f"{PREFIX}a221oi_1.shifts.md:9: the lifetime in years is 'ten', not a number")

    def test_garbled_model_and_field_lines(self):
        self.expect_shifts_failure(replace_text("(scale 22.56 mV", "(scale 22.5.6 mV"),
                                   f"{PREFIX}a221oi_1.shifts.md:8: the model figure is '22.5.6', not a number")
        self.expect_shifts_failure(replace_text("Field factor 1:", "Field factor one:"),
                                   f"{PREFIX}a221oi_1.shifts.md:10: the field factor figure is 'one', not a number")

    def test_second_line_of_a_kind(self):
        self.expect_shifts_failure(lambda lines: lines[:11] + [lines[9]] + lines[11:],
                                   f"{PREFIX}a221oi_1.shifts.md:12: a second field factor line, after the one on "
                                   "line 10")

    def test_second_netlist_kind_line(self):
        self.expect_shifts_failure(lambda lines: lines[:5] + ["", lines[4]] + lines[5:],
                                   f"{PREFIX}a221oi_1.shifts.md:7: a second netlist kind line, after the one on "
                                   "line 5")

    def test_garbled_netlist_kind(self):
        self.expect_shifts_failure(replace_text("Netlist kind: plain,", "Netlist kind: spice,"),
                                   f"{PREFIX}a221oi_1.shifts.md:5: the netlist kind is 'spice', neither plain nor "
                                   "extracted")
        self.expect_shifts_failure(replace_text("Netlist kind: plain,", "Netlist kind: Extracted,"),
                                   f"{PREFIX}a221oi_1.shifts.md:5: the netlist kind is 'Extracted'")
        self.expect_shifts_failure(replace_text("Netlist kind: plain,", "Netlist kind: plain"),
                                   f"{PREFIX}a221oi_1.shifts.md:5: the netlist kind line does not read as duty-corner "
                                   "age writes it")
        self.expect_failure(lambda build, pending: rewrite(shifts_file(build, FRESH, "buf_1"), replace_text(
                                "Netlist kind: plain,", "Netlist kind: spice,")),
                            f"{FRESH}/{PREFIX}buf_1.shifts.md:5: the netlist kind is 'spice'", count=1)
        self.expect_failure(lambda build, pending: rewrite(shifts_file(build, FRESH, "buf_1"), lambda lines: [
                                line for line in lines if not line.startswith("Netlist kind")]),
                            f"{FRESH}/{PREFIX}buf_1.shifts.md: no netlist kind line, which duty-corner age writes",
                            count=1)

    def test_garbled_probabilities(self):
        self.expect_shifts_failure(replace_text("B1 0.5", "B1 0.5x"),
                                   f"{PREFIX}a221oi_1.shifts.md:15: P(B1 = 1) is '0.5x', not a number")
        self.expect_shifts_failure(replace_text("B1 0.5", "B1 1.5"),
                                   f"{PREFIX}a221oi_1.shifts.md:15: P(B1 = 1) is 1.5, outside 0 to 1")
        self.expect_shifts_failure(replace_text("B1 0.5", "A1 0.5"),
                                   f"{PREFIX}a221oi_1.shifts.md:15: pin A1 is given more than once")
        self.expect_shifts_failure(replace_text("C1 0.5.", "C1."),
                                   f"{PREFIX}a221oi_1.shifts.md:15: the probabilities line does not read")

    def test_shift_not_a_number(self):
        self.expect_shifts_failure(replace_text("| 147.7451 |", "| 147.74x1 |"),
                                   f"{PREFIX}a221oi_1.shifts.md:20: the shift in mV is '147.74x1', not a number")
        self.expect_shifts_failure(replace_text("| 147.7451 |", "| nan |"),
                                   f"{PREFIX}a221oi_1.shifts.md:20: the shift in mV is 'nan', not a number")

    def test_numbers_out_of_range(self):
        self.expect_shifts_failure(replace_text("| 147.7451 |", "| -0.5000 |"),
                                   f"{PREFIX}a221oi_1.shifts.md:20: the shift of X5 is -0.5000 mV, below zero")
        self.expect_shifts_failure(replace_text("| 147.7451 |", "| 1e999999999 |"),
                                   f"{PREFIX}a221oi_1.shifts.md:20: the shift in mV 1e999999999 lies outside the range "
                                   "of decimal arithmetic")
        self.expect_shifts_failure(replace_text("equivalent time 3.15576e+08 s", "equivalent time 0 s"),
                                   f"{PREFIX}a221oi_1.shifts.md:9: the equivalent time is 0 s, not above zero")
        self.expect_shifts_failure(replace_text("equivalent time 3.15576e+08 s", "equivalent time 1e999999999 s"),
                                   f"{PREFIX}a221oi_1.shifts.md:9: the equivalent time 1e999999999 s over 10 years "
                                   "lies outside the range of decimal arithmetic")
        self.expect_shifts_failure(replace_text("10 years at", "0 years at"),
                                   f"{PREFIX}a221oi_1.shifts.md:9: the lifetime is 0 years, not above zero")
        self.expect_check_failure(replace_text("| 5.94 |", "| 1e999999999 |"),
                                  f"shift_{CONST}.md:12: the median ratio 1e999999999 lies outside the range")

    def test_pfet_row_short_of_a_field(self):
        self.expect_shifts_failure(replace_text("| 4 | 147.7451 |", "| 147.7451 |"),
                                   f"{PREFIX}a221oi_1.shifts.md:20: the row has 7 fields, the header 8")

    def test_pfet_twice(self):
        self.expect_shifts_failure(lambda lines: lines[:20] + [lines[18]] + lines[20:],
                                   f"{PREFIX}a221oi_1.shifts.md:21: pfet X2 appears a second time (first on line 19)")

    def test_renamed_pfet_column(self):
        self.expect_shifts_failure(replace_text("| shift (mV) |", "| shift (V) |"),
                                   f"{PREFIX}a221oi_1.shifts.md:17: the header differs from the one duty-corner age "
                                   "writes (no column shift (mV); unknown column shift (V))")

    def test_pfet_table_without_rows(self):
        self.expect_shifts_failure(lambda lines: lines[:18] + lines[23:],
                                   f"{PREFIX}a221oi_1.shifts.md:17: the header has no rows under it")

    def test_report_of_another_cell(self):
        self.expect_failure(lambda build, pending: shutil.copy(shifts_file(build, CONST, "clkinv_8"),
                                                               shifts_file(build, CONST, "a221oi_1")),
                            f"{PREFIX}a221oi_1.shifts.md:1: the report is of {PREFIX}clkinv_8 at {CONST}, not of "
                            f"{PREFIX}a221oi_1 at {CONST} as its path says", count=1)

    def test_twin_report_of_another_cell(self):
        self.expect_failure(lambda build, pending: shutil.copy(shifts_file(build, FRESH, "clkinv_8"),
                                                               shifts_file(build, FRESH, "a221oi_1")),
                            f"{FRESH}/{PREFIX}a221oi_1.shifts.md:1: the report is of {PREFIX}clkinv_8 at {FRESH}, "
                            f"not of {PREFIX}a221oi_1 at {FRESH} as its path says", count=1)

    def test_report_of_another_mission(self):
        self.expect_failure(lambda build, pending: shutil.copy(shifts_file(build, CONST, "buf_1"),
                                                               shifts_file(build, SKEW, "buf_1")),
                            f"{SKEW}/{PREFIX}buf_1.shifts.md:1: the report is of {PREFIX}buf_1 at {CONST}, not of "
                            f"{PREFIX}buf_1 at {SKEW}")
        self.expect_shifts_failure(replace_text(f"Mission file missions/{CONST}.toml.",
                                                f"Mission file missions/{SKEW}.toml."),
                                   f"{PREFIX}a221oi_1.shifts.md:7: the mission file is missions/{SKEW}.toml, not that "
                                   f"of {CONST}")

    def test_model_choices_that_differ(self):
        self.expect_shifts_failure(replace_text("applied unchanged at 1.8 V.", "applied unchanged at 1.80 V."),
                                   f"{SKEW}/{PREFIX}buf_1.shifts.md:10: the field factor line reads", mission=SKEW,
                                   cell="buf_1")
        self.expect_shifts_failure(replace_text("max_shift_mv = 800 mV", "max_shift_mv = 750 mV"),
                                   f"{PREFIX}a221oi_1.shifts.md:13: the shift limit line reads 'Every shift lies "
                                   "within max_shift_mv = 750 mV of models/nbti_rd.toml.', but")
        self.expect_shifts_failure(replace_text("Ea 0.303324 eV", "Ea 0.3 eV"),
                                   f"{PREFIX}a221oi_1.shifts.md:8: the model line reads")

    def test_profile_that_differs_within_a_mission(self):
        self.expect_shifts_failure(replace_text("2.46364e+09 s", "2.46365e+09 s"),
                                   f"{PREFIX}buf_1.shifts.md:9: the profile line of {SKEW} reads", mission=SKEW,
                                   cell="buf_1")
        self.expect_shifts_failure(replace_text("Extrapolation flags: none.", "Extrapolation: past 125 C."),
                                   f"{PREFIX}buf_1.shifts.md: the extrapolation flags of {SKEW} differ",
                                   mission=SKEW, cell="buf_1")

    def test_reference_temperature_that_differs(self):
        def change(build, pending):
            for cell in CELLS.split():
                rewrite(shifts_file(build, SKEW, cell), replace_text("s at 25 C.", "s at 27 C."))
        self.expect_failure(change, f"{PREFIX}clkinv_8.shifts.md:9: the equivalent time is at 27 C, but")

    def test_two_netlist_kinds_within_a_corner(self):
        self.expect_shifts_failure(extracted("a221oi_1"),
                                   f"{CONST}/{PREFIX}a221oi_1.shifts.md:5: a221oi_1 at {CONST} was aged on the "
                                   f"extracted netlist, but clkinv_8 at {CONST} on the plain netlist")
        self.expect_failure(lambda build, pending: rewrite(shifts_file(build, FRESH, "buf_1"), extracted("buf_1")),
                            f"{FRESH}/{PREFIX}buf_1.shifts.md:5: buf_1 at {FRESH} was aged on the extracted "
                            f"netlist, but clkinv_8 at {FRESH} on the plain netlist", count=1)

    def test_mission_on_another_kind_than_its_twin(self):
        def mission(build, pending):
            for cell in CELLS.split():
                rewrite(shifts_file(build, SKEW, cell), extracted(cell))
        self.expect_failure(mission, f"{SKEW}/{PREFIX}clkinv_8.shifts.md:5: clkinv_8 at {SKEW} was aged on the "
                                     f"extracted netlist, as was every cell of {SKEW}, but at its fresh twin {FRESH} "
                                     "on the plain netlist (", f"{FRESH}/{PREFIX}clkinv_8.shifts.md:5)", count=1)

        def twin(build, pending):
            for cell in CELLS.split():
                rewrite(shifts_file(build, FRESH, cell), extracted(cell))
        self.expect_failure(twin, f"clkinv_8 at {CONST} was aged on the plain netlist",
                            f"clkinv_8 at {SKEW} was aged on the plain netlist",
                            f"but at its fresh twin {FRESH} on the extracted netlist", count=2)

    def test_pfet_count_that_differs_between_missions(self):
        self.expect_shifts_failure(lambda lines: lines[:19] + lines[20:],
                                   "buf_1 has 2 pfets at nbti_10y_const25C_p50, 1 pfets at nbti_10y_sine25C125C_skew",
                                   mission=SKEW, cell="buf_1")

    # Shift checks

    def test_check_of_another_corner(self):
        self.expect_check_failure(replace_line(1, f"# Shift check of corner {SKEW}"),
                                  f"shift_{CONST}.md:1: the check is of corner {SKEW}, not {CONST}")

    def test_check_against_another_twin(self):
        self.expect_check_failure(replace_text("(corner tt_025C_1v80, every", "(corner tt_100C_1v80, every"),
                                  f"shift_{CONST}.md:3: the fresh twin is corner tt_100C_1v80, not tt_025C_1v80")

    def test_missing_or_garbled_verdict(self):
        self.expect_check_failure(lambda lines: [line for line in lines if not line.startswith("The check")],
                                  f"shift_{CONST}.md: no verdict line, which duty-corner shift-check writes")
        self.expect_check_failure(replace_text("The check passes.", "The check passed."),
                                  f"shift_{CONST}.md:7: the verdict line does not read as duty-corner shift-check "
                                  "writes it")

    def test_counts_that_differ_from_the_table(self):
        self.expect_check_failure(replace_text("We compared 7 arcs", "We compared 8 arcs"),
                                  f"shift_{CONST}.md:7: the check counts 8 arcs, but its table holds 7")
        self.expect_check_failure(replace_text("of which 6 pass", "of which 7 pass"),
                                  f"shift_{CONST}.md:7: the check counts 7 passing arcs, but its table holds 6")

    def test_garbled_arc_rows(self):
        self.expect_check_failure(replace_text("| 5.94 |", "| 5.9.4 |"),
                                  f"shift_{CONST}.md:12: the median ratio is '5.9.4', not a number")
        self.expect_check_failure(replace_text("| 5.04 |", "| |"),
                                  f"shift_{CONST}.md:12: the least ratio is '', not a number")
        self.expect_check_failure(replace_text("A1 to Y, negative_unate", "A1 Y negative_unate"),
                                  f"shift_{CONST}.md:12: arc is 'A1 Y negative_unate', not RELATED to PIN, SENSE")
        self.expect_check_failure(replace_text("| 5.94 | 5.04 | 0.01, 0.0005 | every point | pass |",
                                               "| 5.94 | 5.04 | 0.01, 0.0005 | every point | passes |"),
                                  f"shift_{CONST}.md:12: the verdict 'passes' is none of pass, listed miss and miss")
        self.expect_check_failure(replace_text("| 5.94 | 5.04 | 0.01, 0.0005 |", "| 5.94 | 5.04 | 0.01 |"),
                                  f"shift_{CONST}.md:12: the place is '0.01', not a slew and a load")
        self.expect_check_failure(replace_text("| 5.94 | 5.04 | 0.01, 0.0005 | every point |",
                                               "| 5.94 | 5.04 | 0.01, 0.0005 | each point |"),
                                  f"shift_{CONST}.md:12: the no-faster limit is 'each point'")
        self.expect_check_failure(replace_text(f"| {PREFIX}a221oi_1 | A1", "| a221oi_1 | A1"),
                                  f"shift_{CONST}.md:12: cell is 'a221oi_1', not a sky130_fd_sc_hd__ cell name")

    def test_arc_row_short_of_a_field(self):
        self.expect_check_failure(replace_text("| 49 | 5.94 |", "| 5.94 |"),
                                  f"shift_{CONST}.md:12: the row has 7 fields, the header 8")

    def test_same_cell_and_arc_twice(self):
        self.expect_check_failure(lambda lines: lines[:12] + [lines[11]] + lines[12:],
                                  f"shift_{CONST}.md:13: a221oi_1 A1 to Y, negative_unate appears a second time "
                                  "(first on line 12)")

    def test_arc_header_out_of_order(self):
        self.expect_check_failure(replace_text("| median ratio | least ratio |", "| least ratio | median ratio |"),
                                  f"shift_{CONST}.md:9: the header differs from the one duty-corner shift-check "
                                  "writes (the columns are out of order)")

    def test_missing_sections(self):
        self.expect_check_failure(lambda lines: [line for line in lines if line != "## Cells left out"],
                                  f"shift_{CONST}.md: no section '## Cells left out'")
        self.expect_check_failure(lambda lines: [line for line in lines if line != "## Failures"],
                                  f"shift_{CONST}.md: no section '## Failures'")

    def test_verdict_that_disagrees_with_the_failures(self):
        self.expect_check_failure(replace_text("## Failures\n\nNone.", "## Failures\n\n- no arc was compared"),
                                  f"shift_{CONST}.md:7: the check passes, yet 1 failures are listed")
        self.expect_check_failure(replace_text("The check passes.", "The check fails."),
                                  f"shift_{CONST}.md:7: the check fails, yet no failure is listed")

    def test_check_that_lacks_a_cell_its_libraries_hold(self):
        def change(lines):
            lines = [line for line in lines if f"{PREFIX}buf_1 |" not in line]
            return replace_text("We compared 7 arcs, of which 6 pass and 1 are listed misses.",
                                "We compared 6 arcs, of which 6 pass and 0 are listed misses.")(lines)
        self.expect_check_failure(change, f"shift_{CONST}.md: no arc of buf_1, though both ")

    def test_check_that_compares_a_cell_its_library_lacks(self):
        def change(build, pending):
            rewrite(library_file(build, SKEW), lambda lines: [line.replace("clkinv_8", "clkinv_4") for line in lines])
            with open(pending, "a") as stream:
                stream.write(f"build:liberty:{PREFIX}clkinv_8/{SKEW}/present  withheld for the test\n")
        self.expect_failure(change, f"shift_{SKEW}.md:11: clkinv_8 A to Y, negative_unate was compared, but ",
                            f"shift_{SKEW}.md: clkinv_8 is not among the cells left out")

    def test_left_out_cell_that_both_libraries_hold(self):
        self.expect_check_failure(replace_text("None. Every cell was in both libraries.",
                                               f"These cells are absent.\n\n- {PREFIX}clkinv_8"),
                                  f"shift_{CONST}.md: clkinv_8 is among the cells left out, though both ")

    def test_arcs_that_differ_between_missions(self):
        self.expect_check_failure(replace_text("| A to Y, negative_unate |", "| A to Y, positive_unate |"),
                                  f"shift_{SKEW}.md: the arcs of clkinv_8 differ from those in ", mission=SKEW)

    # Libraries

    def test_absent_cell_without_row_or_note(self):
        def change(build, pending):
            rewrite(pending, lambda lines: [line for line in lines if f"a221oi_1/{SKEW}/present" not in line])
        self.expect_failure(change, f"{PREFIX}{SKEW}.lib: {PREFIX}a221oi_1 is absent, and ",
                            f"pending has no row NAME:liberty:{PREFIX}a221oi_1/{SKEW}/present and ", count=1)

    def test_failed_cell_that_loses_both(self):
        def change(build, pending):
            os.remove(note_file(build, SKEW, "buf_1"))
            rewrite(pending, lambda lines: [line for line in lines if f"buf_1/{SKEW}/present" not in line])
        self.expect_failure(change, f"{PREFIX}buf_1 is absent, and ", "pending has no row", count=1)

    def test_commented_or_bare_row_withholds_nothing(self):
        def comment(build, pending):
            rewrite(pending, replace_text(f"build:liberty:{PREFIX}a221oi_1", f"# build:liberty:{PREFIX}a221oi_1"))
        self.expect_failure(comment, f"{PREFIX}a221oi_1 is absent, and ", "pending has no row")

        def bare(build, pending):
            rewrite(pending, lambda lines: [line.split()[0] if f"a221oi_1/{SKEW}" in line else line
                                            for line in lines])
        self.expect_failure(bare, f"pending: the key build:liberty:{PREFIX}a221oi_1/{SKEW}/present has no "
                                  "reason, so it is no row")

    def test_held_cell_with_its_row(self):
        def change(build, pending):
            with open(pending, "a") as stream:
                stream.write(f"build:liberty:{PREFIX}clkinv_8/{CONST}/present  withheld for the test\n")
        self.expect_failure(change, f"{PREFIX}{CONST}.lib:17: the library holds clkinv_8, but ",
                            "pending withholds it by its row", count=1)

    def test_held_cell_with_a_failed_note(self):
        def change(build, pending):
            os.makedirs(os.path.join(build, FRESH, "cells"))
            shutil.copy(note_file(build, SKEW, "buf_1"), note_file(build, FRESH, "buf_1"))
        self.expect_failure(change, f"{PREFIX}{FRESH}.lib:24: the library holds buf_1, but ",
                            "so the library is older than the failed run", count=1)

    def test_unquoted_cell_name_in_a_library(self):
        def change(build, pending):
            rewrite(library_file(build, FRESH), replace_text(f'cell ("{PREFIX}a221oi_1")', f"cell ({PREFIX}a221oi_1)"))
            rewrite(library_file(build, FRESH), replace_text(f'cell ("{PREFIX}buf_1")', f'cell ( "{PREFIX}buf_2" )'))
        self.expect_failure(change, f"{PREFIX}{FRESH}.lib: {PREFIX}buf_1 is absent", count=1)

    # Arguments

    def test_unknown_names(self):
        unchanged = lambda build, pending: None
        self.expect_failure(unchanged, f"--missions names nbti_5y_const25C_p50, but ", "does not exist",
                            missions=f"{CONST} nbti_5y_const25C_p50", count=1)
        self.expect_failure(unchanged, "--fresh names ss_100C_1v60, but ", fresh="ss_100C_1v60", count=1)
        self.expect_failure(unchanged, "--cells names nand9_1, but no mission has its shifts report",
                            cells="clkinv_8 nand9_1", count=1)

    def test_fresh_twin_that_the_checks_do_not_name(self):
        def change(build, pending):
            os.makedirs(os.path.join(build, "lib", "tt_100C_1v80"))
            os.makedirs(os.path.join(build, "tt_100C_1v80"))
            shutil.copy(library_file(build, FRESH), library_file(build, "tt_100C_1v80"))
            for cell in CELLS.split():
                shutil.copy(shifts_file(build, FRESH, cell), shifts_file(build, "tt_100C_1v80", cell))
                rewrite(shifts_file(build, "tt_100C_1v80", cell), replace_text(f" at {FRESH}", " at tt_100C_1v80"))
        self.expect_failure(change, f"shift_{CONST}.md:3: the fresh twin is corner tt_025C_1v80, not tt_100C_1v80",
                            f"shift_{SKEW}.md:3: the fresh twin", fresh="tt_100C_1v80", count=2)

    def test_fresh_mission_among_the_missions(self):
        self.expect_failure(lambda build, pending: None, f"--missions names the fresh twin {FRESH}",
                            missions=f"{CONST} {FRESH}", count=1)

    def test_fresh_corner_has_no_profile(self):
        def change(build, pending):
            os.makedirs(os.path.join(build, "tt_100C_1v80"))
            os.makedirs(os.path.join(build, "lib", "tt_100C_1v80"))
            shutil.copy(library_file(build, FRESH), library_file(build, "tt_100C_1v80"))
            for cell in CELLS.split():
                shutil.copy(shifts_file(build, FRESH, cell), shifts_file(build, "tt_100C_1v80", cell))
        self.expect_failure(change, f"{PREFIX}clkinv_8.shifts.md: no model line", missions=f"{CONST} tt_100C_1v80")

    def test_malformed_arguments(self):
        unchanged = lambda build, pending: None
        self.expect_failure(unchanged, f"--missions names {CONST} more than once", missions=f"{CONST} {CONST}",
                            count=1)
        self.expect_failure(unchanged, "--cells names buf_1 more than once", cells="buf_1 clkinv_8 buf_1", count=1)
        self.expect_failure(unchanged, f"--cells names {PREFIX}buf_1; give cells without the {PREFIX} prefix",
                            cells=f"{PREFIX}buf_1", count=1)
        self.expect_failure(unchanged, "--missions is empty", missions=" ")
        self.expect_failure(unchanged, "--run is empty", run_text=" ", count=1)
        self.expect_failure(unchanged, "--fresh is 'tt_025C_1v80 ss_100C_1v60', not one corner name",
                            fresh="tt_025C_1v80 ss_100C_1v60", count=1)

    def test_missing_build_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            result, text = run(folder, build=os.path.join(folder, "absent"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("absent: no such folder", result.stderr)
        self.assertIsNone(text)

    def test_every_problem_is_listed(self):
        def change(build, pending):
            os.remove(shifts_file(build, SKEW, "buf_1"))
            rewrite(check_file(build, CONST), replace_text("| 5.94 |", "| 5.9.4 |"))
            rewrite(shifts_file(build, CONST, "clkinv_8"), replace_text("| 165.8383 |", "| x |"))
        self.expect_failure(change, f"{PREFIX}buf_1.shifts.md: no such file", "the median ratio is '5.9.4'",
                            "the shift in mV is 'x'", count=3)


if __name__ == "__main__":
    unittest.main()
