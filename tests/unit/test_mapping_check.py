#!/usr/bin/python3
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "mapping_check.py")
CASES = os.path.join(ROOT, "tests", "cases", "mapping")
ALU4 = os.path.join(ROOT, "tests", "cases", "designs", "alu4.v")
SLOW_CUT = os.path.join(CASES, "ss_100C_1v60_cut.lib")
INVERTER_BUFFER = os.path.join(CASES, "inverter_buffer.lib")
BIN = None

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "tools"))
import mapping_check

FA_ROW = "duty_corner_ss:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present"
MUX_ROW = "build:liberty:sky130_fd_sc_hd__mux2i_2/ss_100C_1v60/present"
AND3_PORTS = [("a", "input", 1), ("b", "input", 1), ("c", "input", 1), ("y", "output", 1)]


def check(folder, design, top, lib=SLOW_CUT, corner="ss_100C_1v60", pending_rows=(), environment=None,
          kit_verilog=None):
    pending = os.path.join(folder, "pending")
    with open(pending, "w") as stream:
        stream.write("# rows of the test\n" + "".join(f"{row}  a reason\n" for row in pending_rows))
    work = os.path.join(folder, "work")
    out = os.path.join(folder, "reports", f"mapping_{corner}.md")
    result = subprocess.run([SCRIPT, "--bin", BIN, "--lib", lib, "--corner", corner, "--design", design,
                             "--top", top, "--pending", pending, "--work", work, "--out", out]
                            + (["--kit-verilog", kit_verilog] if kit_verilog else []),
                            capture_output=True, text=True, timeout=300, env=environment)
    report = None
    if os.path.exists(out):
        with open(out) as stream:
            report = stream.read()
    return result, work, report


def bench_output(rows, count=None):
    lines = [f"vector {vector} rtl {rtl} mapped {mapped}" for vector, rtl, mapped in rows]
    return "\n".join(lines + [f"compared {len(rows) if count is None else count}"]) + "\n"


AND3_AGREES = [(f"{index:03b}", str(int(index == 7)), str(int(index == 7))) for index in range(8)]


class WholeCheck(unittest.TestCase):
    def test_withheld_cells_pass_as_black_boxes(self):
        with tempfile.TemporaryDirectory() as folder:
            result, work, report = check(folder, ALU4, "alu4", pending_rows=(FA_ROW, MUX_ROW))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("512 vectors agree", result.stdout)
            for name in ("alu4_mapped.v", "alu4_mapped.json"):
                self.assertTrue(os.path.isfile(os.path.join(work, name)), name)
            self.assertIn(f"| sky130_fd_sc_hd__fa_1 | withheld | {FA_ROW} |", report)
            self.assertIn("The mapped netlist therefore holds withheld cells", report)
            self.assertIn("| sky130_fd_sc_hd__fa_1 | 4 | none (withheld) |", report)
            self.assertIn("512 vectors of 9 input bits were compared, and 0 differ.", report)
            self.assertIn("Pass.", report)

    def test_a_cell_that_no_row_withholds_fails_by_name(self):
        with tempfile.TemporaryDirectory() as folder:
            result, work, report = check(folder, ALU4, "alu4", pending_rows=(FA_ROW,))
            self.assertEqual(result.returncode, 1, result.stdout)
            self.assertIn("lacks sky130_fd_sc_hd__mux2i_2, which no row", result.stderr)
            self.assertNotIn("fa_1", result.stderr)
            self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)
            self.assertFalse(os.path.exists(os.path.join(work, "alu4_mapped.v")))
            self.assertIn("Fail.", report)

    def test_present_structural_cells_stay_with_an_unread_receiver(self):
        with tempfile.TemporaryDirectory() as folder:
            result, work, report = check(folder, os.path.join(CASES, "and3.v"), "and3")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("| sky130_fd_sc_hd__nand2_1 | present | - |", report)
            self.assertIn("| sky130_fd_sc_hd__clkinv_8 | present | - |", report)
            with open(os.path.join(work, "and3_mapped.v")) as stream:
                self.assertIn("sky130_fd_sc_hd__clkinv_8 u_load (", stream.read())
            self.assertIn("8 vectors of 3 input bits were compared, and 0 differ.", report)

    def test_abc_refuses_a_library_without_a_two_input_gate(self):
        with tempfile.TemporaryDirectory() as folder:
            result, work, report = check(folder, os.path.join(CASES, "wide.v"), "wide16", lib=INVERTER_BUFFER,
                                         corner="hand")
            self.assertEqual(result.returncode, 1, result.stdout)
            self.assertIn("Library with only 2 cell classes cannot be used", result.stderr)
            self.assertIn("ERROR:", result.stderr)
            self.assertFalse(os.path.exists(os.path.join(work, "wide16_mapped.v")))
            self.assertFalse(os.path.exists(os.path.join(work, "wide16_mapped.json")))
            self.assertIn("Library with only 2 cell classes", report)

    def test_a_library_rewritten_within_a_second_is_read_afresh(self):
        with open(SLOW_CUT) as stream:
            text = stream.read()
        start = text.index('    cell ("sky130_fd_sc_hd__nand2_1")')
        without_nand = text[:start] + text[text.index("\n    }\n", start) + len("\n    }\n"):]
        with tempfile.TemporaryDirectory() as folder:
            lib = os.path.join(folder, "corner.lib")
            with open(lib, "w") as stream:
                stream.write(text)
            result, _, _ = check(folder, os.path.join(CASES, "wide.v"), "wide16", lib=lib)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(lib, "w") as stream:
                stream.write(without_nand)
            os.utime(lib, (0, 0))
            result, _, _ = check(folder, os.path.join(CASES, "wide.v"), "wide16", lib=lib)
            self.assertEqual(result.returncode, 1, result.stdout)
            self.assertIn("Library with only 2 cell classes cannot be used", result.stderr)

    def test_input_limit_and_one_bit_past_it(self):
        with tempfile.TemporaryDirectory() as folder:
            result, _, _ = check(folder, os.path.join(CASES, "wide.v"), "wide16")
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("65536 vectors agree", result.stdout)
        with tempfile.TemporaryDirectory() as folder:
            result, _, _ = check(folder, os.path.join(CASES, "wide.v"), "wide17")
            self.assertEqual(result.returncode, 1, result.stdout)
            self.assertIn("17 input bits, past the 16", result.stderr)

    def test_missing_library_design_or_tool_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result, _, report = check(folder, ALU4, "alu4", lib=os.path.join(folder, "none.lib"))
            self.assertEqual(result.returncode, 1)
            self.assertIn("library", result.stderr)
            self.assertIn("is not there", result.stderr)
            self.assertIn("Fail.", report)
        with tempfile.TemporaryDirectory() as folder:
            result, _, _ = check(folder, os.path.join(folder, "none.v"), "alu4")
            self.assertEqual(result.returncode, 1)
            self.assertIn("design", result.stderr)
        with tempfile.TemporaryDirectory() as folder:
            result, _, _ = check(folder, os.path.join(CASES, "and3.v"), "and3",
                                 kit_verilog=os.path.join(folder, "nokit", "libs.ref", "sky130_fd_sc_hd", "verilog"))
            self.assertEqual(result.returncode, 1, result.stdout)
            self.assertIn("nokit", result.stderr)
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, PATH=os.path.join(folder, "no_tools"))
            result, _, _ = check(folder, os.path.join(CASES, "and3.v"), "and3", environment=environment)
            self.assertEqual(result.returncode, 1, result.stdout)
            self.assertIn("yosys is not on PATH", result.stderr)


class Equivalence(unittest.TestCase):
    def test_netlist_that_differs_in_one_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([SCRIPT, "--mapped", os.path.join(CASES, "and3_one_vector.v"), "--design",
                                     os.path.join(CASES, "and3.v"), "--top", "and3", "--work", folder],
                                    capture_output=True, text=True, timeout=300)
            self.assertEqual(result.returncode, 1, result.stdout)
            self.assertIn("differs from the RTL in 1 of 8 vectors: a=1 b=1 c=0 gives y=0 from the RTL and y=1",
                          result.stderr)

    def test_output_of_the_testbench(self):
        self.assertEqual(mapping_check.parse_simulation(bench_output(AND3_AGREES), AND3_PORTS), (8, []))
        differing = AND3_AGREES[:6] + [("110", "0", "1"), AND3_AGREES[7]]
        self.assertEqual(mapping_check.parse_simulation(bench_output(differing), AND3_PORTS),
                         (8, [("110", "0", "1")]))
        unknown = AND3_AGREES[:7] + [("111", "x", "x")]
        self.assertEqual(len(mapping_check.parse_simulation(bench_output(unknown), AND3_PORTS)[1]), 1)

    def test_garbled_or_short_output_fails(self):
        garbled = bench_output(AND3_AGREES).replace("vector 011 rtl 0", "vector 011 rtl  0")
        cases = {"not parsed": garbled,
                 "without its closing count": bench_output(AND3_AGREES).replace("compared 8\n", ""),
                 "compared 7 vectors": bench_output(AND3_AGREES[:7]),
                 "counted 9": bench_output(AND3_AGREES, count=9),
                 "repeats": bench_output(AND3_AGREES[:7] + [AND3_AGREES[0]]),
                 "follows the closing count": bench_output(AND3_AGREES) + "compared 8\n",
                 "compared 0 vectors": "compared 0\n"}
        for reason, text in cases.items():
            with self.subTest(reason=reason):
                with self.assertRaises(mapping_check.CheckFailure) as caught:
                    mapping_check.parse_simulation(text, AND3_PORTS)
                self.assertIn(reason, str(caught.exception))


class Parsers(unittest.TestCase):
    def test_structural_cells_of_the_rtl(self):
        with open(ALU4) as stream:
            self.assertEqual(mapping_check.structural_cells(stream.read()),
                             ["sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__mux2i_2"])
        self.assertEqual(mapping_check.structural_cells("// sky130_fd_sc_hd__fa_1 u (.A(a));\nassign y = a;"), [])

    def test_cells_from_elsewhere_fail_by_name(self):
        library = {"sky130_fd_sc_hd__nand2_1"}
        stat = [("$_NOT_", 1, None), ("sky130_fd_sc_hd__nand2_1", 2, "7.507")]
        with self.assertRaises(mapping_check.CheckFailure) as caught:
            mapping_check.check_cells({"$_NOT_": 1, "sky130_fd_sc_hd__nand2_1": 2}, stat, library, [])
        self.assertIn("$_NOT_ (1)", str(caught.exception))
        mapping_check.check_cells({"sky130_fd_sc_hd__fa_1": 1}, [("sky130_fd_sc_hd__fa_1", 1, None)], library,
                                  ["sky130_fd_sc_hd__fa_1"])

    def test_statistics(self):
        text = ("\n7. Printing statistics.\n\n=== and3 ===\n\n        +----------Local Count, excluding submodules.\n"
                "        |        +-Local Area, excluding submodules.\n        |        | \n"
                "        4        - wires\n        3   23.77 cells\n        1   16.27   sky130_fd_sc_hd__clkinv_8\n"
                "        2        -   sky130_fd_sc_hd__fa_1\n\n"
                "   Area for cell type \\sky130_fd_sc_hd__fa_1 is unknown!\n\n"
                "   Chip area for module '\\and3': 23.770000\n     of which used for sequential elements: 0\n")
        self.assertEqual(mapping_check.parse_stat(text, "and3"),
                         ([("sky130_fd_sc_hd__clkinv_8", 1, "16.27"), ("sky130_fd_sc_hd__fa_1", 2, None)], 3,
                          "23.77"))
        without_area = ("\n=== and3 ===\n\n        +----------Local Count, excluding submodules.\n        | \n"
                        "        8 wires\n        2 cells\n        2   sky130_fd_sc_hd__fa_1\n\n"
                        "   Area for cell type \\sky130_fd_sc_hd__fa_1 is unknown!\n")
        self.assertEqual(mapping_check.parse_stat(without_area, "and3"), ([("sky130_fd_sc_hd__fa_1", 2, None)], 2, None))
        for garbled in (text.replace("4        - wires", "4 wires"), text.replace("=== and3 ===", "=== alu4 ==="),
                        text.replace("3   23.77 cells", "4   23.77 cells")):
            with self.assertRaises(mapping_check.CheckFailure):
                mapping_check.parse_stat(garbled, "and3")

    def test_design_cells_answer(self):
        cells = ["sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__nand2_1"]
        answer = f"withheld sky130_fd_sc_hd__fa_1 {FA_ROW}\npresent sky130_fd_sc_hd__nand2_1\n"
        self.assertEqual(mapping_check.parse_design_cells(answer, cells),
                         {"sky130_fd_sc_hd__fa_1": ("withheld", FA_ROW), "sky130_fd_sc_hd__nand2_1": ("present", "")})
        for garbled in (answer.replace("present", "here"), answer.split("\n")[0]):
            with self.assertRaises(mapping_check.CheckFailure):
                mapping_check.parse_design_cells(garbled, cells)


if __name__ == "__main__":
    if len(sys.argv) < 2 or not os.path.isfile(sys.argv[1]):
        sys.exit("usage: test_mapping_check.py DUTY_CORNER_BINARY [unittest options]")
    BIN = os.path.abspath(sys.argv.pop(1))
    unittest.main()
