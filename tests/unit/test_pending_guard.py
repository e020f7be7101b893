#!/usr/bin/python3
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "pending_guard.py")
SIGNOFF = os.path.join(ROOT, "signoff")
REASON = "  a reason"


def run(pending_text, configurations=SIGNOFF, pending_name="pending"):
    with tempfile.TemporaryDirectory() as folder:
        pending = os.path.join(folder, pending_name)
        if pending_text is not None:
            with open(pending, "w") as stream:
                stream.write(pending_text)
        return subprocess.run([sys.executable, SCRIPT, "--pending", pending, "--configurations", configurations],
                              capture_output=True, text=True, timeout=60)


class Configurations(unittest.TestCase):
    def test_project_configurations_without_the_included_limits_and_cell_list(self):
        sys.dont_write_bytecode = True
        sys.path.insert(0, os.path.join(ROOT, "tools"))
        import pending_guard
        self.assertEqual(pending_guard.configuration_names(SIGNOFF),
                         ["duty_corner", "duty_corner_nbti", "duty_corner_ss", "library_nbti", "library_tt"])


class AccuracyRows(unittest.TestCase):
    def test_each_configuration_fails_on_each_accuracy_check(self):
        for row in ("duty_corner:reference", "duty_corner:arcs:sky130_fd_sc_hd__a221oi_1/A1/Y",
                    "duty_corner_ss:reference", "duty_corner_ss:arcs:sky130_fd_sc_hd__clkinv_8/A/Y",
                    "duty_corner-variant:reference", "*:arcs:anything", "duty_*:reference", "gate:unseen",
                    "build:check:timed-paths", "build:check:timed-paths:ss_100C_1v60/alu4",
                    "build:check:stages", "build:check:stages:tt_025C_1v80/nand2_1/clkinv_8"):
            with self.subTest(row=row):
                result = run(f"build:check:sdf{REASON}\n{row}{REASON}\n")
                self.assertEqual(result.returncode, 1, result.stdout)
                self.assertIn(f":2: {row}", result.stderr)

    def test_a_later_configuration_is_read_from_its_file(self):
        with tempfile.TemporaryDirectory() as folder:
            configurations = os.path.join(folder, "signoff")
            shutil.copytree(SIGNOFF, configurations)
            with open(os.path.join(configurations, "paths_tt.toml"), "w") as stream:
                stream.write('include = ["signoff/duty_corner.limits.toml"]\n')
            result = run(f"paths_tt:arcs:x{REASON}\n", configurations)
            self.assertEqual(result.returncode, 1, result.stdout)
            self.assertIn("paths_tt:arcs:x", result.stderr)
            self.assertEqual(run(f"paths_tt:liberty:x{REASON}\n", configurations).returncode, 0)

    def test_liberty_and_project_rows_pass(self):
        result = run(f"duty_corner_ss:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present{REASON}\n"
                     f"build:liberty:sky130_fd_sc_hd__mux2i_2/ss_100C_1v60/present{REASON}\n"
                     f"build:arcs:not_a_configuration{REASON}\nbuild:check:sdf{REASON}\nbuild:check:timed{REASON}\n"
                     f"build:check:stage{REASON}\n"
                     f"# duty_corner:reference in a comment\n\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("no accuracy row", result.stdout)

    def test_the_committed_list_passes(self):
        with open(os.path.join(SIGNOFF, "pending")) as stream:
            self.assertEqual(run(stream.read()).returncode, 0)


class BrokenInput(unittest.TestCase):
    def test_missing_pending_list_fails(self):
        result = run(None)
        self.assertEqual(result.returncode, 1)
        self.assertIn("pending", result.stderr)

    def test_garbled_rows_fail(self):
        for text, message in ((f"duty_corner:liberty:x\n", "gives no reason"),
                              (f"duty_corner{REASON}\n", "is not NAME:CHECK"),
                              (f":arcs:x{REASON}\n", "is not NAME:CHECK")):
            with self.subTest(text=text):
                result = run(text)
                self.assertEqual(result.returncode, 1)
                self.assertIn(message, result.stderr)

    def test_garbled_or_missing_configurations_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(run(f"build:x{REASON}\n", folder).returncode, 1)
            with open(os.path.join(folder, "broken.toml"), "w") as stream:
                stream.write("include = [\n")
            result = run(f"build:x{REASON}\n", folder)
            self.assertEqual(result.returncode, 1)
            self.assertIn("broken.toml", result.stderr)
        self.assertEqual(run(f"build:x{REASON}\n", os.path.join(ROOT, "absent")).returncode, 1)


if __name__ == "__main__":
    unittest.main()
