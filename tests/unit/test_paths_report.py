#!/usr/bin/python3
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "paths_report.py")
HEADER = "corner\tdesign\tpath\tstages\tsta_ns\tspice_ns\tsensitising\tsimulated\tslowest_vector\terror_pct\n"
CHAIN = "tt_025C_1v80\tchain\tstart rise cout rise\tstart > u_buf buf_1 A-X > cout\t1.126600\t1.133500\t24\t24\t" \
        "nand_b=1\t-0.609\n"
ALU = "tt_025C_1v80\talu4\tworst cout\tb[0] > u_fa fa_1 B-COUT > cout\t1.079700\t1.027800\t16\t8\ta[0]=1\t5.050\n"
NOT_RUN = "ss_100C_1v60\tcarry\tnot run\tthe corner withholds sky130_fd_sc_hd__fa_1 (a row)\t\t\t0\t0\t\t\n"


MAPPING = "# Mapping of alu4 at tt_025C_1v80\n\nThe check maps ...\n\n## Result\n\nPass.\n\n## Equivalence\n"
SDF = "# SDF round trip of alu4 at tt_025C_1v80\n\n## Verdict\n\nNot run. The netlist needs cells.\n"


def run(tables, mapping=None, sdf=None):
    with tempfile.TemporaryDirectory() as folder:
        arguments = [sys.executable, SCRIPT, "--run", "A trial run.", "--out", os.path.join(folder, "out.md")]
        for option, text in (("--mapping", mapping), ("--sdf", sdf)):
            if text is not False and text is not None:
                with open(os.path.join(folder, option[2:] + ".md"), "w") as stream:
                    stream.write(text)
            if text is not None:
                arguments += [option, os.path.join(folder, option[2:] + ".md")]
        for number, text in enumerate(tables):
            path = os.path.join(folder, f"paths_{number}.tsv")
            if text is not None:
                with open(path, "w") as stream:
                    stream.write(text)
            arguments += ["--tsv", path]
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=60)
        report = ""
        if result.returncode == 0:
            with open(os.path.join(folder, "out.md")) as stream:
                report = stream.read()
        return result, report


class Report(unittest.TestCase):
    def test_corners_paths_and_designs_not_run(self):
        result, report = run([HEADER + CHAIN + ALU, HEADER + NOT_RUN])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| tt_025C_1v80 | 2 | +5.05 % | alu4 worst cout | none |", report)
        self.assertIn("| ss_100C_1v60 | 0 | | | carry |", report)
        self.assertIn("| chain | start rise cout rise | 1.1266 | 1.1335 | 24, 24 | -0.61 % | pass |", report)
        self.assertIn("| carry | not run | | | | | the corner withholds sky130_fd_sc_hd__fa_1 (a row) |", report)
        self.assertIn("A trial run.", report)

    def test_worst_error_by_size_in_both_orders(self):
        fast = ALU.replace("1.079700", "0.900000").replace("5.050", "-12.433")
        for rows in (CHAIN + fast, fast + CHAIN):
            result, report = run([HEADER + rows])
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("| tt_025C_1v80 | 2 | -12.43 % | alu4 worst cout |", report)
            self.assertIn("| -12.43 % | MISS |", report)

    def test_error_just_under_and_just_past_the_bound(self):
        under = ALU.replace("1.079700", "1.130500").replace("5.050", "9.992")
        past = ALU.replace("1.079700", "1.130600").replace("5.050", "10.002")
        self.assertIn("| +9.99 % | pass |", run([HEADER + under])[1])
        self.assertIn("| +10.00 % | MISS |", run([HEADER + past])[1])


class Verdicts(unittest.TestCase):
    def test_mapping_and_sdf_verdicts_per_corner(self):
        result, report = run([HEADER + CHAIN], MAPPING, SDF)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| tt_025C_1v80 | alu4: Pass. | alu4: Not run. The netlist needs cells. |", report)

    def test_missing_or_garbled_verdicts_fail(self):
        for mapping, sdf in ((False, SDF), (MAPPING.replace("## Result", "## Outcome"), SDF),
                             (MAPPING, SDF.replace("Not run.", "Maybe.")), (MAPPING.replace("# Mapping", "# Map"), SDF)):
            with self.subTest(mapping=mapping, sdf=sdf):
                self.assertEqual(run([HEADER + CHAIN], mapping, sdf)[0].returncode, 1)


class BrokenInput(unittest.TestCase):
    def test_missing_table_fails(self):
        self.assertEqual(run([None])[0].returncode, 1)

    def test_garbled_rows_fail(self):
        for text in (HEADER + CHAIN.replace("1.133500", "fast"), HEADER + CHAIN.replace("\t24\t24", "\t24"),
                     HEADER.replace("sta_ns", "sta") + CHAIN, HEADER + CHAIN.replace("-0.609", "-6.09"),
                     HEADER + CHAIN.replace("\t24\t24", "\t8\t24"), "", HEADER,
                     HEADER + NOT_RUN.replace("the corner withholds sky130_fd_sc_hd__fa_1 (a row)", "")):
            with self.subTest(text=text):
                result = run([text])[0]
                self.assertEqual(result.returncode, 1, result.stdout)


if __name__ == "__main__":
    unittest.main()
