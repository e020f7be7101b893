#!/usr/bin/python3
import importlib.util
import os
import struct
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "reference_histograms.py")
CASES = os.path.join(ROOT, "tests", "cases", "histograms")

specification = importlib.util.spec_from_file_location("reference_histograms", SCRIPT)
histograms = importlib.util.module_from_spec(specification)
specification.loader.exec_module(histograms)


def run(case, folder):
    png = os.path.join(folder, "out.png")
    fragment = os.path.join(folder, "out.md")
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), "--corner", "small",
                             "--run", "commit 0000000, unit test", "--png", png, "--markdown", fragment],
                            capture_output=True, text=True, timeout=120)
    return result, png, fragment


def tables(text):
    """Each Markdown table in order, as its rows keyed by their first column."""
    found = []
    rows = None
    for line in text.splitlines():
        if not line.startswith("|"):
            rows = None
            continue
        if rows is None:
            rows = {}
            found.append(rows)
        if not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return found


# HAND-WORKED FIXTURE
#
# small.csv in percent, 100 (ours - kit) / kit:
#   cell_rise        cell_x +10 -5 +30 (odd, median +10)    cell_y +20 -25 (even, median -2.5)
#   cell_fall        cell_x +5 -15 (median -5)               cell_y -25
#   rise_transition  cell_x +5 +25 -5 +50 (median +15)       cell_y -60
#   fall_transition  cell_x 0                                cell_y -10 +20 (median +5)
# By class over both cells: +10, -15, +5 and 0. All classes: cell_x -15 -5 -5 0 5 5 10 25 30 50,
# median +5; cell_y -60 -25 -25 -10 20 20, median -17.5; both cells, median of 16 values +2.5.
# The same as |error|:
#   cell_rise        cell_x 5 10 30 (10)     cell_y 20 25 (22.5)     both 5 10 20 25 30 (20)
#   cell_fall        cell_x 5 15 (10)        cell_y 25               both 5 15 25 (15)
#   rise_transition  cell_x 5 5 25 50 (15)   cell_y 60               both 5 5 25 50 60 (25)
#   fall_transition  cell_x 0                cell_y 10 20 (15)       both 0 10 20 (10)
# All classes: cell_x 0 5 5 5 5 10 15 25 30 50, median 7.5; cell_y 10 20 20 25 25 60, median 22.5;
# both cells 0 5 5 5 5 10 10 15 20 20 25 25 25 30 50 60, median 17.5.
# One rise_constraint row must be left out.

def fragment_tables(case, folder):
    result, png, fragment = run(case, folder)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    with open(fragment) as stream:
        text = stream.read()
    return text, tables(text)


class Medians(unittest.TestCase):
    def test_three_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            text, found = fragment_tables("small.csv", folder)
        self.assertEqual(len(found), 3)
        self.assertIn("error (%)", found[0])
        self.assertLess(text.index("Median signed error"), text.index("Median |error|"))

    def test_hand_worked_signed_medians(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = fragment_tables("small.csv", folder)[1][1]
        self.assertEqual(rows["cell"], ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "all classes"])
        self.assertEqual(rows["cell_x"], ["+10.00", "-5.00", "+15.00", "+0.00", "+5.00"])
        self.assertEqual(rows["cell_y"], ["-2.50", "-25.00", "-60.00", "+5.00", "-17.50"])
        self.assertEqual(rows["all cells"], ["+10.00", "-15.00", "+5.00", "+0.00", "+2.50"])

    def test_hand_worked_magnitude_medians(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = fragment_tables("small.csv", folder)[1][2]
        self.assertEqual(rows["cell"], ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "all classes"])
        self.assertEqual(rows["cell_x"], ["10.00", "10.00", "15.00", "0.00", "7.50"])
        self.assertEqual(rows["cell_y"], ["22.50", "25.00", "60.00", "15.00", "22.50"])
        self.assertEqual(rows["all cells"], ["20.00", "15.00", "25.00", "10.00", "17.50"])

    def test_row_order_does_not_change_the_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            forward = fragment_tables("small.csv", folder)[1]
            backward = fragment_tables("small_reversed.csv", folder)[1]
        self.assertEqual(forward, backward)


class Bins(unittest.TestCase):
    def test_counts_per_class(self):
        with tempfile.TemporaryDirectory() as folder:
            result, png, fragment = run("small.csv", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(fragment) as stream:
                text = stream.read()
        rows = tables(text)[0]
        # Columns: cell_rise, cell_fall, rise_transition, fall_transition
        self.assertEqual(rows["below -50"], ["0", "0", "1", "0"])
        self.assertEqual(rows["-25 to -20"], ["1", "1", "0", "0"])
        self.assertEqual(rows["-10 to -5"], ["0", "0", "0", "1"])
        self.assertEqual(rows["-5 to 0"], ["1", "0", "1", "0"])
        self.assertEqual(rows["0 to 5"], ["0", "0", "0", "1"])
        self.assertEqual(rows["5 to 10"], ["0", "1", "1", "0"])
        self.assertEqual(rows["50 and above"], ["0", "0", "1", "0"])
        self.assertEqual(rows["entries"], ["5", "3", "5", "3"])
        self.assertIn("1 entry of another table was left out.", text)
        self.assertIn("commit 0000000, unit test", text)
        self.assertIn("positive error means that our table is slower", text)

    def test_edges_just_past_each_limit(self):
        last = histograms.BIN_COUNT - 1
        self.assertEqual(histograms.bin_index(-50.0), 1)
        self.assertEqual(histograms.bin_index(-50.001), 0)
        self.assertEqual(histograms.bin_index(49.999), last - 1)
        self.assertEqual(histograms.bin_index(50.0), last)
        self.assertEqual(histograms.bin_index(-0.001), histograms.bin_index(0.0) - 1)

    def test_png_has_a_fixed_size(self):
        with tempfile.TemporaryDirectory() as folder:
            result, png, fragment = run("small.csv", folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(png, "rb") as stream:
                header = stream.read(24)
        self.assertEqual(header[:8], b"\x89PNG\r\n\x1a\n")
        width, height = struct.unpack(">II", header[16:24])
        self.assertEqual((width, height), (1100, 800))


# INPUTS THAT MUST FAIL

class Failures(unittest.TestCase):
    def expect_failure(self, case, message):
        with tempfile.TemporaryDirectory() as folder:
            result, png, fragment = run(case, folder)
            self.assertNotEqual(result.returncode, 0, case)
            self.assertIn(message, result.stderr)
            self.assertFalse(os.path.exists(png), case)
            self.assertFalse(os.path.exists(fragment), case)

    def test_garbled_number(self):
        self.expect_failure("garbled_number.csv", "garbled_number.csv:8: own_ps is '3.4.0', not a number")

    def test_not_finite_number(self):
        self.expect_failure("not_finite.csv", "not_finite.csv:5: own_ps is 'nan', not a finite number")

    def test_missing_column(self):
        self.expect_failure("missing_column.csv", "no column kit_ps")

    def test_empty_class(self):
        self.expect_failure("empty_class.csv", "no fall_transition entries")

    def test_zero_kit_value(self):
        self.expect_failure("zero_kit.csv", "zero_kit.csv:5: kit_ps is 0")

    def test_short_row(self):
        self.expect_failure("short_row.csv", "short_row.csv:5: the row does not have the header's 7 fields")

    def test_missing_file(self):
        self.expect_failure("absent.csv", "absent.csv: no such file")

    def test_empty_run_text(self):
        with tempfile.TemporaryDirectory() as folder:
            png = os.path.join(folder, "out.png")
            result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "small.csv"), "--corner", "small",
                                     "--run", " ", "--png", png, "--markdown", os.path.join(folder, "out.md")],
                                    capture_output=True, text=True, timeout=120)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("--run is empty", result.stderr)
            self.assertFalse(os.path.exists(png))


if __name__ == "__main__":
    unittest.main()
