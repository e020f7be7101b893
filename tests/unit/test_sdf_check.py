#!/usr/bin/python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from decimal import Decimal

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "sdf_check.py")
CASES = os.path.join(ROOT, "tests", "cases", "sdf")
CUT = os.path.join(CASES, "sky130_fd_sc_hd__tt_025C_1v80.lib")
NONUNATE = os.path.join(CASES, "nonunate.v")
CORNER = "tt_025C_1v80"
BIN = None

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "tools"))
import sdf_check

# A stand-in for sta that reads the driver's settings and answers as its mode says
FAKE_STA = r'''#!/usr/bin/python3
import os, re, sys, time
driver = open(sys.argv[-1]).read()
settings = dict(re.findall(r"set sdf_check\((\w+)\) (.*)", driver))
mode = os.environ["FAKE_STA_MODE"]
reading = "read_sdf" in settings
if mode == "slow":
    time.sleep(30)
if mode == "crash":
    print("endpoint y")
    sys.exit(139)
if mode == "warning" and reading:
    print("Warning: fake.sdf line 3, instance u1 not found.")
print("endpoint y")
if not (mode == "missing_endpoint" and reading):
    print("endpoint z")
    print("arrival z rise 0.300000 a")
    print("arrival z fall 0.310000 a")
fall = "0.40x" if mode == "garbled" and reading else "0.400000"
print("arrival y rise 0.500000 a")
print(f"arrival y fall {fall} a")
if "write_sdf" in settings and mode != "no_sdf":
    with open(settings["write_sdf"], "w") as stream:
        stream.write("(DELAYFILE\n)\n")
if mode != "no_done":
    print("done")
'''

NONUNATE_SDF = """(DELAYFILE
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xor3_1")
  (INSTANCE bit\\[0\\]\\.u_xor)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.287783::0.287783) (0.276716::0.276716))
    (IOPATH A X (0.214280::0.214280) (0.272244::0.272244))
    (IOPATH B X (0.100000::0.100000) (0.100000::0.100000))
    (IOPATH B X (0.100000::0.100000) (0.100000::0.100000))
   )
  )
 )
)
"""

XOR_DCALC = """arc bit[0].u_xor A X
Library: sky130_fd_sc_hd__tt_025C_1v80
Cell: sky130_fd_sc_hd__xor3_1
Arc sense: positive_unate
Arc type: combinational
A ^ -> X ^
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.100000
Table value = 0.214280
Delay = 0.214280

Slew = 0.074740
A v -> X v
Delay = 0.272244
Arc sense: negative_unate
A ^ -> X v
Delay = 0.276716
A v -> X ^
Delay = 0.287783
end arc
done
"""


def arrivals(*rows):
    return {(endpoint, edge): (Decimal(value), "a") for endpoint, edge, value in rows}


def check(folder, netlist=NONUNATE, top="nonunate", lib=CUT, pending_rows=(), sta="sta", mode=None, timeout=300):
    pending = os.path.join(folder, "pending")
    with open(pending, "w") as stream:
        stream.write("# rows of the test\n" + "".join(f"{row}  a reason of the test\n" for row in pending_rows))
    out = os.path.join(folder, "reports", f"sdf_{CORNER}.md")
    environment = dict(os.environ, FAKE_STA_MODE=mode or "")
    result = subprocess.run([sys.executable, SCRIPT, "--bin", BIN, "--lib", lib, "--corner", CORNER,
                             "--netlist", netlist, "--top", top, "--pending", pending,
                             "--work", os.path.join(folder, "work"), "--out", out, "--sta", sta,
                             "--timeout", str(timeout)],
                            capture_output=True, text=True, timeout=300, env=environment)
    report = None
    if os.path.exists(out):
        with open(out) as stream:
            report = stream.read()
    return result, report


def arrival_rows(report):
    """{(endpoint, edge): (Liberty, as written, after split, difference)} of a report's arrivals table."""
    rows = {}
    for line in report.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8 and cells[1] in ("rise", "fall"):
            rows[(cells[0], cells[1])] = tuple(Decimal(cell) for cell in cells[3:7])
    return rows


class Comparison(unittest.TestCase):
    def test_equal_arrivals_pass(self):
        both = arrivals(("y", "rise", "0.500000"), ("y", "fall", "0.400000"))
        rows, failures = sdf_check.compare(["y"], both, dict(both))
        self.assertEqual(failures, [])
        self.assertTrue(all(row[5] for row in rows))

    def test_two_picoseconds_apart_fail(self):
        rows, failures = sdf_check.compare(["y"], arrivals(("y", "rise", "0.500000"), ("y", "fall", "0.4")),
                                           arrivals(("y", "rise", "0.502000"), ("y", "fall", "0.4")))
        self.assertEqual(len(failures), 1)
        self.assertIn("y rise", failures[0])
        self.assertIn("0.500000", failures[0])
        self.assertIn("0.502000", failures[0])
        self.assertIn("+2.000 ps", failures[0])

    def test_one_picosecond_is_within_and_a_femtosecond_more_is_not(self):
        for after, passes in (("0.500999", True), ("0.501000", True), ("0.501001", False),
                              ("0.499000", True), ("0.498999", False)):
            with self.subTest(after=after):
                _, failures = sdf_check.compare(["y"], arrivals(("y", "rise", "0.5"), ("y", "fall", "0.4")),
                                                arrivals(("y", "rise", after), ("y", "fall", "0.4")))
                self.assertEqual(failures == [], passes, failures)

    def test_either_side_larger_fails(self):
        for before, after in (("0.500000", "0.510000"), ("0.510000", "0.500000")):
            with self.subTest(before=before):
                _, failures = sdf_check.compare(["y"], arrivals(("y", "rise", before), ("y", "fall", "0.4")),
                                                arrivals(("y", "rise", after), ("y", "fall", "0.4")))
                self.assertEqual(len(failures), 1)

    def test_the_worst_of_several_arrivals_is_kept_in_either_order(self):
        for first, second in (("0.400000", "0.450000"), ("0.450000", "0.400000")):
            with self.subTest(first=first):
                text = (f"endpoint y\narrival y rise {first} a\narrival y rise {second} b\n"
                        "arrival y fall 0.3 a\ndone\n")
                endpoints, found, unreached = sdf_check.parse_arrivals(text)
                self.assertEqual(found[("y", "rise")][0], Decimal("0.450000"))
                self.assertEqual((endpoints, unreached), (["y"], []))

    def test_missing_and_unreached_endpoints_fail(self):
        liberty = (["y", "z"], arrivals(("y", "rise", "0.5"), ("y", "fall", "0.4"), ("z", "rise", "0.3"),
                                         ("z", "fall", "0.3")), [])
        sdf = (["y"], arrivals(("y", "rise", "0.5"), ("y", "fall", "0.4")), [("y", "fall")])
        _, failures = sdf_check.compare_sessions(liberty, sdf)
        text = "\n".join(failures)
        self.assertIn("z is missing from the SDF session", text)
        self.assertIn("z rise has no arrival from the SDF session", text)
        self.assertIn("y fall is reached by no path in the SDF session", text)

    def test_zero_endpoints_fail(self):
        _, failures = sdf_check.compare_sessions(([], {}, []), ([], {}, []))
        self.assertEqual(failures, ["zero endpoints"])


class Parsing(unittest.TestCase):
    def test_garbled_lines_fail(self):
        for line in ("arrival y rise 0.4x a", "arrival y rise 0.4", "arrival q rise 0.4 a", "arrival y up 0.4 a",
                     "Startpoint: a", "endpoint"):
            with self.subTest(line=line):
                with self.assertRaises(sdf_check.CheckFailed) as caught:
                    sdf_check.parse_arrivals(f"endpoint y\n{line}\ndone\n")
                self.assertIn("unparsed line 2", str(caught.exception))

    def test_output_cut_short_fails(self):
        with self.assertRaises(sdf_check.CheckFailed):
            sdf_check.parse_arrivals("endpoint y\narrival y rise 0.4 a\n")
        with self.assertRaises(sdf_check.CheckFailed):
            sdf_check.parse_dcalc("arc u1 A X\nArc sense: positive_unate\n")

    def test_warning_and_error_lines_are_found(self):
        text = "endpoint y\nWarning 195: x.sdf line 89, instance u_xor not found.\nError 2204: bad\nwarnings 0\n"
        self.assertEqual(sdf_check.problem_lines(text), ["Warning 195: x.sdf line 89, instance u_xor not found.",
                                                         "Error 2204: bad"])

    def test_netlist_cells(self):
        text = ("/* Generated */\nmodule top(a, y);\n  input a;\n  output y;\n  wire n;\n  assign n = a;\n"
                "  sky130_fd_sc_hd__buf_1 \\u[0].b  (\n    .A(n),\n    .X(y)\n  );\n"
                "  sky130_fd_sc_hd__buf_1 u2 (.A(a), .X());\n  inner u3 (.a(a));\nendmodule\n"
                "module inner(a);\n  input a;\n  sky130_fd_sc_hd__nand2_1 u4 (.A(a), .B(a), .Y());\nendmodule\n")
        self.assertEqual(sdf_check.netlist_cells(text), {"sky130_fd_sc_hd__buf_1": 2, "sky130_fd_sc_hd__nand2_1": 1})

    def test_design_cells_answers(self):
        states = sdf_check.parse_design_cells("present c1\nwithheld c2 build:liberty:c2/x/present\nmissing c3\n",
                                              ["c1", "c2", "c3"])
        self.assertEqual(states["c2"], ("withheld", "build:liberty:c2/x/present"))
        with self.assertRaises(sdf_check.CheckFailed):
            sdf_check.parse_design_cells("present c1\n", ["c1", "c2"])
        with self.assertRaises(sdf_check.CheckFailed):
            sdf_check.parse_design_cells("present c1 extra\n", ["c1"])


class Split(unittest.TestCase):
    def test_each_line_goes_to_its_sense(self):
        senses = sdf_check.parse_dcalc(XOR_DCALC)
        candidates, left = sdf_check.split_candidates(NONUNATE_SDF)
        self.assertEqual(candidates, [("bit[0].u_xor", "sky130_fd_sc_hd__xor3_1", "A", "X")])
        self.assertEqual(left[0][1], "both lines equal, so read_sdf loses nothing")
        text, rewritten, unsplit = sdf_check.split_non_unate(NONUNATE_SDF, senses, candidates)
        self.assertEqual((len(rewritten), unsplit), (1, []))
        self.assertIn("(IOPATH (posedge A) X (0.214280::0.214280) (0.276716::0.276716))", text)
        self.assertIn("(IOPATH (negedge A) X (0.287783::0.287783) (0.272244::0.272244))", text)
        self.assertEqual(text.count("IOPATH B X"), 2)
        self.assertEqual(text.count("IOPATH"), 4)

    def test_the_order_of_the_written_lines_does_not_matter(self):
        lines = NONUNATE_SDF.split("\n")
        lines[6], lines[7] = lines[7], lines[6]
        swapped = "\n".join(lines)
        senses = sdf_check.parse_dcalc(XOR_DCALC)
        text, rewritten, _ = sdf_check.split_non_unate(swapped, senses, sdf_check.split_candidates(swapped)[0])
        self.assertIn("(IOPATH (posedge A) X (0.214280::0.214280) (0.276716::0.276716))", text)
        self.assertIn("(IOPATH (negedge A) X (0.287783::0.287783) (0.272244::0.272244))", text)

    def test_a_pair_that_matches_no_sense_is_left_as_written(self):
        senses = sdf_check.parse_dcalc(XOR_DCALC.replace("0.287783", "0.297783"))
        candidates = sdf_check.split_candidates(NONUNATE_SDF)[0]
        text, rewritten, unsplit = sdf_check.split_non_unate(NONUNATE_SDF, senses, candidates)
        self.assertEqual((text, rewritten), (NONUNATE_SDF, []))
        self.assertIn("neither line matches", unsplit[0][1])


class WithFakeSta(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.sta = os.path.join(self.folder, "fake_sta")
        with open(self.sta, "w") as stream:
            stream.write(FAKE_STA)
        os.chmod(self.sta, 0o755)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_equal_sessions_pass(self):
        result, report = check(self.folder, sta=self.sta, mode="good")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("Pass. All 4 endpoint edges agree", report)

    def test_failures(self):
        for mode, message in (("no_sdf", "OpenSTA wrote no SDF"), ("warning", "Warning: fake.sdf line 3"),
                              ("garbled", "unparsed line 6 of the Tcl's output: arrival y fall 0.40x a"),
                              ("crash", "exited with 139"), ("no_done", "stopped before the end"),
                              ("missing_endpoint", "z is missing from the SDF session")):
            with self.subTest(mode=mode):
                result, report = check(self.folder, sta=self.sta, mode=mode)
                self.assertEqual(result.returncode, 1)
                self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
                self.assertIn(message, result.stderr)
                self.assertIn("## Verdict\n\nFail.", report)

    def test_time_out_fails(self):
        result, report = check(self.folder, sta=self.sta, mode="slow", timeout=1)
        self.assertEqual(result.returncode, 1)
        self.assertIn("timed out after 1", result.stderr)

    def test_missing_sta_fails(self):
        result, report = check(self.folder, sta=os.path.join(self.folder, "no_such_sta"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("is not on PATH", result.stderr)


class Cells(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.netlist = os.path.join(self.folder, "aoi.v")
        with open(self.netlist, "w") as stream:
            stream.write("module aoi (input a, b, c, d, e, output y);\n"
                         "  sky130_fd_sc_hd__a221oi_1 u1 (.A1(a), .A2(b), .B1(c), .B2(d), .C1(e), .Y(y));\n"
                         "  sky130_fd_sc_hd__nand2_1 u2 (.A(a), .B(b), .Y());\nendmodule\n")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_missing_cell_fails_by_name(self):
        result, report = check(self.folder, netlist=self.netlist, top="aoi")
        self.assertEqual(result.returncode, 1)
        self.assertIn("lacks sky130_fd_sc_hd__a221oi_1", result.stderr)
        self.assertIn("| sky130_fd_sc_hd__a221oi_1 | 1 | missing |", report)

    def test_withheld_cell_is_not_run(self):
        row = f"build:liberty:sky130_fd_sc_hd__a221oi_1/{CORNER}/present"
        result, report = check(self.folder, netlist=self.netlist, top="aoi", pending_rows=[row])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("not run", result.stdout)
        self.assertIn("Not run.", report)
        self.assertIn(f"by the pending row `{row}` (a reason of the test)", report)
        self.assertNotIn("## Arrivals", report)


class RoundTrip(unittest.TestCase):
    def test_nonunate_arcs_agree_only_after_the_split(self):
        with tempfile.TemporaryDirectory() as folder:
            result, report = check(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("14 IOPATH lines of 7 pairs were rewritten.", report)
            rows = arrival_rows(report)
            self.assertEqual(len(rows), 10)

            # read as OpenSTA wrote it, the second line of each pair wins
            sum_rise = rows[("sum", "rise")]
            self.assertGreater((sum_rise[0] - sum_rise[1]) * 1000, 200)
            missed = [key for key, row in rows.items() if abs(row[0] - row[1]) * 1000 > 1]
            self.assertEqual(sorted(missed), [("sum", "rise"), ("x", "fall"), ("x", "rise"), ("y", "fall"),
                                              ("y", "rise")])
            self.assertTrue(all(abs(row[3]) <= 1 for row in rows.values()))
            self.assertRegex(report, r"misses by up to -229\.\d+ ps \(sum rise")

            work = os.path.join(folder, "work")
            with open(os.path.join(work, "nonunate.split.sdf")) as stream:
                split = stream.read()
            self.assertEqual(len(re.findall(r"\(IOPATH \((posedge|negedge) ", split)), 14)
            self.assertTrue(os.path.exists(os.path.join(work, "nonunate.sta.sdf")))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: test_sdf_check.py DUTY_CORNER_BINARY [unittest options]")
    BIN = os.path.abspath(sys.argv.pop(1))
    unittest.main()
