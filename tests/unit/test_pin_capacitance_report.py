#!/usr/bin/python3
import json
import os
import subprocess
import sys
import tempfile
import unittest
from decimal import Decimal

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SCRIPT = os.path.join(ROOT, "tools", "pin_capacitance_report.py")
BIN = None
KIT = None
MISSION = "tt_025C_1v80"
# the second mission whose timed paths judge a candidate
AGED = "nbti_10y_sine25C125C_p50"
CELLS = "nand2_1 buf_1"
PINS = (("nand2_1", "A"), ("nand2_1", "B"), ("buf_1", "A"))

# TODAY'S STAGE BENCH
STAGE_HEADER = ("corner\tstage\tdriver\tinput\treceiver\tpin\tload_pf\tinput_edge\toutput\toutput_edge\tslew_ns\t"
                "states\tslowest_state\tsta_load_pf\tspice_delay_ns\tsta_delay_ns\tdelay_error_pct\tspice_slew_ns\t"
                "sta_slew_ns\tslew_error_pct\tverdict\n")
POINTS = (  # stage, driver, input, receiver, pin, load, edge, output, output edge, state, slew, delay error, slew error
    ("1", "nand2_1", "A", "clkinv_8", "A", "0", "rise", "Y", "fall", "B=1", "0.02", "30.338", "-11.741", "MISS"),
    ("1", "nand2_1", "A", "clkinv_8", "A", "0", "rise", "Y", "fall", "B=1", "0.4", "17.856", "-15.178", "MISS"),
    ("1", "nand2_1", "A", "clkinv_8", "A", "0", "fall", "Y", "rise", "B=1", "0.02", "-0.434", "-8.779", "pass"),
    ("1", "nand2_1", "A", "clkinv_8", "A", "0", "fall", "Y", "rise", "B=1", "0.4", "-1.342", "-6.020", "pass"),
    ("2", "buf_1", "A", "nand2_1", "B", "0.01", "rise", "X", "rise", "none", "0.02", "-1.500", "-8.400", "pass"),
    ("2", "buf_1", "A", "nand2_1", "B", "0.01", "rise", "X", "rise", "none", "0.4", "-0.800", "-5.100", "pass"),
    ("2", "buf_1", "A", "nand2_1", "B", "0.01", "fall", "X", "fall", "none", "0.02", "18.012", "-11.300", "MISS"),
    ("2", "buf_1", "A", "nand2_1", "B", "0.01", "fall", "X", "fall", "none", "0.4", "9.700", "-7.000", "pass"),
)
NOT_RUN_STAGE = f"{MISSION}\t3\ta221oi_1\tA1\tclkinv_8\tA\t0\t\t\t\t\t0\t\t\t\t\t\t\t\t\tnot run: missing cell\n"

# TODAY'S TIMED PATHS
PATH_HEADER = "corner\tdesign\tpath\tstages\tsta_ns\tspice_ns\tsensitising\tsimulated\tslowest_vector\terror_pct\n"
TODAY_PATHS = {("chain", "start rise cout rise"): "-0.674", ("alu4", "worst cout"): "1.160"}

# SIGNOFF'S CHARGE OVER THE SWING: 2.7 fF at most on every pin, a floor of 2.7 / 1.35 = 2 fF
SIGNOFF_ITEMS = [
    {"name": "sky130_fd_sc_hd__nand2_1/tt_025C_1v80/capacitance/A", "status": "pass",
     "text": "capacitance is 2.4 fF; charge over swing in ngspice is 2.5 to 2.7 fF"},
    {"name": "sky130_fd_sc_hd__nand2_1/tt_025C_1v80/capacitance/B", "status": "pass",
     "text": "capacitance is 2.4 fF; charge over swing in ngspice is 2.5 to 2.7 fF"},
    {"name": "sky130_fd_sc_hd__buf_1/tt_025C_1v80/capacitance/A", "status": "pass",
     "text": "capacitance is 2.4 fF; charge over swing in ngspice is 2.7 fF"},
    {"name": "sky130_fd_sc_hd__buf_1/ss_100C_1v60/capacitance/A", "status": "pass",
     "text": "capacitance is 2.1 fF; charge over swing in ngspice is 9.9 fF"},
    {"name": "sky130_fd_sc_hd__nand2_1/tt_025C_1v80/A/Y", "status": "pass", "text": "delay within 2 %"},
]

SWING_LABEL = "charge over the swing, at the first index slew and load"
SLEW_LABEL = "charge between the slew thresholds, at 0.1 ns and 0.005 pF"


def candidate(kind="swing", slew="0.1", delay_scale="1", slew_scale="1", points=None, figures=None, paths=None,
              aged=None):
    """A candidate's study folder: today's stage errors scaled, points (index to delay and slew error) set
    apart, every figure 2.4 fF but those in figures, and today's path errors but those in paths at both
    missions, and but those in aged at the second"""
    paths = {**TODAY_PATHS, **(paths or {})}
    return {"definition": (kind, None, None) if kind == "swing" else (kind, slew, "0.005"),
            "delay_scale": Decimal(delay_scale), "slew_scale": Decimal(slew_scale), "points": points or {},
            "figures": figures or {}, "paths": paths, "aged": {**paths, **(aged or {})}}


TODAY = candidate()
# stage error 18.20 %, least margin 1.05 on buf_1 A fall
SLEW = candidate("slew", delay_scale="0.6", slew_scale="0.8",
                 figures={("nand2_1", "A", "rise"): "2.200", ("nand2_1", "A", "fall"): "2.200",
                          ("nand2_1", "B", "rise"): "2.200", ("nand2_1", "B", "fall"): "2.200",
                          ("buf_1", "A", "rise"): "2.200", ("buf_1", "A", "fall"): "2.100"},
                 paths={("chain", "start rise cout rise"): "-1.100", ("alu4", "worst cout"): "1.050"})
# stage error 27.30 %, between the two
DELAY = candidate("delay", delay_scale="0.9", slew_scale="0.9")


def definition_text(definition):
    kind, slew, load = definition
    text = f"# a test definition\n[capacitance]\ndefinition = \"{kind}\"\n"
    if slew is not None:
        text += f"slew_ns = {slew}\nload_pf = {load}\n"
    return text


def stage_table(spec):
    rows = [STAGE_HEADER, NOT_RUN_STAGE]
    for index, point in enumerate(POINTS):
        stage, driver, pin_in, receiver, pin, load, edge, output, output_edge, state, slew, delay_error, slew_error, \
            verdict = point
        delay_error = Decimal(delay_error) * spec["delay_scale"]
        slew_error = Decimal(slew_error) * spec["slew_scale"]
        if index in spec["points"]:
            delay_error, slew_error = (Decimal(value) for value in spec["points"][index])
        rows.append(f"{MISSION}\t{stage}\t{driver}\t{pin_in}\t{receiver}\t{pin}\t{load}\t{edge}\t{output}\t"
                    f"{output_edge}\t{slew}\t1\t{state}\t0.002400\t0.109354\t0.142531\t{delay_error:.3f}\t0.195145\t"
                    f"0.172233\t{slew_error:.3f}\t{verdict}\n")
    return "".join(rows)


def path_table(errors, mission=MISSION):
    return PATH_HEADER + "".join(f"{mission}\t{design}\t{path}\tstart > u_buf buf_1 A-X > cout\t1.620396\t1.631395\t"
                                 f"24\t24\tnand_b=1\t{error}\n" for (design, path), error in errors.items())


def capacitance_report(cell, figures):
    rows = [f"Input capacitance of sky130_fd_sc_hd__{cell} at {MISSION} in a test.\n\n",
            "| Pin | Edge | States | Least (fF) | Greatest (fF) | Spread (%) | Least in | Greatest in |\n",
            "|---|---|---|---|---|---|---|---|\n"]
    for pin_cell, pin in PINS:
        if pin_cell != cell:
            continue
        for edge in ("rise", "fall"):
            value = figures.get((cell, pin, edge), "2.400")
            rows.append(f"| {pin} | {edge} | 1 | {value} | {value} | 0.0 | to Y [] | to Y [] |\n")
    return "".join(rows)


def kit_cells(kit, cells, out):
    """The kit's Liberty cut down to its header and the given cells, written to out"""
    with open(kit) as stream:
        text = stream.read()
    groups = []
    for cell in cells:
        start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
        depth, end = 0, text.index("{", start)
        while True:
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
            if depth == 0:
                break
        groups.append(text[start:end])
    header = text[:text.index('cell ("')]
    write(out, header + "\n".join(groups) + "\n}\n")
    return out


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)


def run(candidates, committed, damage=None, signoff=None, binary=None, paths_after=None):
    """Writes the study of candidates (name to spec, in that order) into a temporary folder, lets damage(folder)
    break it, and runs the script. Returns the result and the report, None when none was written."""
    with tempfile.TemporaryDirectory() as folder:
        arguments = [sys.executable, SCRIPT, "--bin", binary or BIN, "--kit", KIT, "--mission", MISSION,
                     "--cells", CELLS, "--path-missions", f"{MISSION} {AGED}"]
        for name, spec in candidates:
            study = os.path.join(folder, "study", name)
            write(os.path.join(study, "capacitance.toml"), definition_text(spec["definition"]))
            write(os.path.join(study, "stages.tsv"), stage_table(spec))
            write(os.path.join(study, f"paths_{MISSION}.tsv"), path_table(spec["paths"]))
            write(os.path.join(study, f"paths_{AGED}.tsv"), path_table(spec["aged"], AGED))
            for cell in CELLS.split():
                write(os.path.join(study, MISSION, "cells", f"sky130_fd_sc_hd__{cell}.capacitance.md"),
                      capacitance_report(cell, spec["figures"]))
            arguments += ["--candidate", f"{name}={study}"]
        write(os.path.join(folder, "report.json"),
              json.dumps({"checks": {"arcs": {"items": SIGNOFF_ITEMS if signoff is None else signoff}}}))
        write(os.path.join(folder, "capacitance.toml"), definition_text(committed["definition"]))
        arguments += ["--signoff", os.path.join(folder, "report.json"),
                      "--definition", os.path.join(folder, "capacitance.toml")]
        write(os.path.join(folder, "ci", "stages.tsv"), stage_table(committed))
        write(os.path.join(folder, "ci", "before.tsv"), path_table(TODAY_PATHS))
        write(os.path.join(folder, "ci", "after.tsv"), path_table(paths_after or committed["paths"]))
        arguments += ["--stages", f"{MISSION}={folder}/ci/stages.tsv",
                      "--paths", f"{MISSION}={folder}/ci/before.tsv,{folder}/ci/after.tsv"]
        arguments += ["--run", "A trial run.", "--out", os.path.join(folder, "reports", "pin_capacitance.md")]
        if damage:
            damage(folder, arguments)
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=120)
        report = None
        if os.path.exists(os.path.join(folder, "reports", "pin_capacitance.md")):
            with open(os.path.join(folder, "reports", "pin_capacitance.md")) as stream:
                report = stream.read()
        return result, report


def chosen(report):
    """The names of the candidates marked chosen in the report's table"""
    return [line.split(" | ")[0][2:] for line in report.splitlines() if line.startswith("| ")
            and line.endswith("| yes |")]


class FullRun(unittest.TestCase):
    def test_report_rows(self):
        result, report = run([("swing", TODAY), ("delay_0.1", DELAY), ("slew_0.1", SLEW)], SLEW)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("A trial run.", report)
        self.assertIn(f"The definition in decks/capacitance.toml is the {SLEW_LABEL}.", report)

        # candidates
        self.assertIn(f"| slew_0.1 | {SLEW_LABEL} | -1.10 | {MISSION} chain start rise cout rise | 0 of 4 | 18.20 | "
                      "18.20 | 6.00 | 12.14 | 1.050 | buf_1 A fall | yes |", report)
        self.assertIn(f"| swing | {SWING_LABEL} | +1.16 | {MISSION} alu4 worst cout | 0 of 4 | 30.34 | 30.34 | 10.00 | "
                      "15.18 | 1.200 | nand2_1 A rise |  |", report)
        self.assertIn(f"| {MISSION} | +1.16 | +1.16 | -1.10 | chain start rise cout rise |", report)
        self.assertIn(f"| {AGED} | +1.16 | +1.16 | -1.10 | chain start rise cout rise |", report)
        self.assertIn("slew_0.1 is chosen, its worst path -1.100 %. Not chosen: swing (worst path +1.160 %); "
                      "delay_0.1 (worst path +1.160 %).", report)
        self.assertIn("| alu4 | worst cout | +1.16 | +1.16 | +1.05 |", report)
        self.assertEqual(chosen(report), ["slew_0.1"])

        # stage errors, the largest size over the slews
        self.assertIn("| 1: nand2_1 A to clkinv_8 A, load 0 pF | rise | +30.3 / -15.2 | +27.3 / -13.7 | "
                      "+18.2 / -12.1 |", report)
        self.assertIn("| 1: nand2_1 A to clkinv_8 A, load 0 pF | fall | -1.3 / -8.8 | -1.2 / -7.9 | "
                      "-0.8 / -7.0 |", report)
        self.assertIn("| 2: buf_1 A to nand2_1 B, load 0.01 pF | fall | +18.0 / -11.3 | +16.2 / -10.2 | "
                      "+10.8 / -9.0 |", report)
        self.assertNotIn("a221oi_1", report)

        # chosen figures against the floor and the kit (2.191 and 2.015 fF)
        self.assertIn("| buf_1 | A | 2.000 | 2.200 | 2.100 | 2.150 | 2.191 | 2.015 | +0.4 | +4.2 | 2.400 | 2.400 |",
                      report)

        # every candidate's figures, with the lesser edge over the floor: 2.1 / 2 fF and 2.4 / 2 fF
        line = next(row for row in report.splitlines() if row.startswith("| buf_1 | A | 2.000 | "))
        self.assertTrue(line.startswith("| buf_1 | A | 2.000 | 2.40 / 2.40 (1.200) | "), line)
        self.assertTrue(line.endswith(" | 2.20 / 2.10 (1.050) |"), line)

        # the CI corners
        self.assertIn("| tt_025C_1v80 | 8 | 3 | 18.20 | 12.14 |", report)
        self.assertIn("| tt_025C_1v80 | chain | start rise cout rise | -0.67 | -1.10 | within |", report)
        self.assertIn("| tt_025C_1v80 | alu4 | worst cout | +1.16 | +1.05 | within |", report)

    def test_least_margin_wherever_it_lies(self):
        for where, figure in (("nand2_1 A rise", ("nand2_1", "A", "rise")), ("buf_1 A fall", ("buf_1", "A", "fall")),
                              ("nand2_1 B fall", ("nand2_1", "B", "fall"))):
            with self.subTest(where=where):
                spec = candidate("slew", delay_scale="0.6", slew_scale="0.8", figures={figure: "2.150"})
                result, report = run([("swing", TODAY), ("slew_0.1", spec)], spec)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertIn(f"| 1.075 | {where} |", report)

    def test_a_path_just_past_the_bound_after(self):
        for after, within in (("10.001", "PAST"), ("-10.001", "PAST"), ("10.000", "within"), ("-9.999", "within")):
            with self.subTest(after=after):
                result, report = run([("swing", TODAY)], TODAY,
                                     paths_after={**TODAY_PATHS, ("alu4", "worst cout"): after})
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertIn(f"| alu4 | worst cout | +1.16 | {Decimal(after):+.2f} | {within} |", report)


class Choice(unittest.TestCase):
    def assertChosen(self, candidates, expected):
        result, report = run(candidates, dict(candidates)[expected])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(chosen(report), [expected])

    def test_least_worst_path_in_both_orders(self):
        self.assertChosen([("swing", TODAY), ("delay_0.1", DELAY), ("slew_0.1", SLEW)], "slew_0.1")
        self.assertChosen([("slew_0.1", SLEW), ("delay_0.1", DELAY), ("swing", TODAY)], "slew_0.1")
        # a worst path of 0.9 % beats slew_0.1's 1.10 % though its stage error is larger
        better = candidate("delay", delay_scale="0.9", slew_scale="0.9",
                           paths={("chain", "start rise cout rise"): "-0.500", ("alu4", "worst cout"): "0.900"})
        self.assertChosen([("swing", TODAY), ("slew_0.1", SLEW), ("delay_0.1", better)], "delay_0.1")
        self.assertChosen([("delay_0.1", better), ("slew_0.1", SLEW), ("swing", TODAY)], "delay_0.1")

    def test_a_path_just_past_the_bound_blocks(self):
        # the charge over the swing misses the bound, so the window candidate alone can qualify
        missing = candidate(paths={("alu4", "worst cout"): "12.000"})
        for error in ("10.000", "-10.000", "9.999"):
            with self.subTest(error=error):
                spec = candidate("slew", delay_scale="0.6", slew_scale="0.8", paths={("alu4", "worst cout"): error})
                self.assertChosen([("swing", missing), ("slew_0.1", spec)], "slew_0.1")
        for error in ("10.001", "-10.001"):
            with self.subTest(error=error):
                spec = candidate("slew", delay_scale="0.6", slew_scale="0.8", paths={("alu4", "worst cout"): error})
                result, report = run([("swing", missing), ("slew_0.1", spec)], spec)
                self.assertEqual(result.returncode, 1, result.stdout)
                self.assertIsNone(report)
                self.assertIn("no candidate is at or above the floor on every pin with every timed path within 10 %",
                              result.stderr)

    def test_a_path_just_past_the_bound_at_the_second_mission_blocks(self):
        # slew_0.1 is the better at tt_025C_1v80 and the worse at the second mission, in both orders
        missing = candidate(paths={("alu4", "worst cout"): "12.000"})
        aged_past = candidate("slew", delay_scale="0.6", slew_scale="0.8",
                              paths={("chain", "start rise cout rise"): "-1.100", ("alu4", "worst cout"): "1.050"},
                              aged={("chain", "start rise cout rise"): "-10.001"})
        for order in ([("swing", missing), ("slew_0.1", aged_past)], [("slew_0.1", aged_past), ("swing", missing)]):
            with self.subTest(order=[name for name, _ in order]):
                result, report = run(order, aged_past)
                self.assertEqual(result.returncode, 1, result.stdout)
                self.assertIsNone(report)
        aged_worse = candidate("slew", delay_scale="0.6", slew_scale="0.8",
                               paths={("chain", "start rise cout rise"): "-1.100", ("alu4", "worst cout"): "1.050"},
                               aged={("chain", "start rise cout rise"): "-2.000"})
        for order in ([("swing", TODAY), ("slew_0.1", aged_worse)], [("slew_0.1", aged_worse), ("swing", TODAY)]):
            with self.subTest(order=[name for name, _ in order]):
                # -2.00 % at the second mission against swing's +1.16 % at both
                self.assertChosen(order, "swing")
                result, report = run(order, TODAY)
                self.assertIn(f"| slew_0.1 | {SLEW_LABEL} | -2.00 | {AGED} chain start rise cout rise | 0 of 4 |",
                              report)

    def test_a_figure_just_below_the_floor_blocks(self):
        for figure, expected in (("1.998", "swing"), ("2.000", "slew_0.1"), ("2.002", "slew_0.1")):
            with self.subTest(figure=figure):
                spec = candidate("slew", delay_scale="0.6", slew_scale="0.8",
                                 figures={("nand2_1", "B", "fall"): figure})
                self.assertChosen([("swing", TODAY), ("slew_0.1", spec)], expected)

    def test_equal_worst_paths_go_to_the_smaller_stage_error(self):
        # both +1.16 %, stage errors 30.34 and 27.30 %
        self.assertChosen([("swing", TODAY), ("delay_0.1", DELAY)], "delay_0.1")
        self.assertChosen([("delay_0.1", DELAY), ("swing", TODAY)], "delay_0.1")
        worse = candidate("slew", delay_scale="1.1")
        self.assertChosen([("swing", TODAY), ("slew_0.1", worse)], "swing")
        self.assertChosen([("slew_0.1", worse), ("swing", TODAY)], "swing")

    def test_equal_stage_errors_go_to_the_smaller_mean_delay_error(self):
        same_paths = {("chain", "start rise cout rise"): "-1.100", ("alu4", "worst cout"): "1.050"}
        wide = candidate("delay", delay_scale="0.6", slew_scale="0.8", points={3: ("-9.000", "-4.816")},
                         paths=same_paths)
        for candidates in ([("swing", TODAY), ("delay_0.1", wide), ("slew_0.1", SLEW)],
                           [("swing", TODAY), ("slew_0.1", SLEW), ("delay_0.1", wide)]):
            with self.subTest(order=[name for name, _ in candidates]):
                self.assertChosen(candidates, "slew_0.1")


class StageError(unittest.TestCase):
    def test_judged_by_the_larger_of_delay_and_slew(self):
        # delay 15.17 % but slew 31.87 %, then delay 30.64 % but slew 4.55 %, against today's 30.34 %
        slew_worse = candidate("slew", delay_scale="0.5", slew_scale="2.1")
        delay_worse = candidate("slew", delay_scale="1.01", slew_scale="0.3")
        for spec, row in ((slew_worse, "| 31.87 | 15.17 | 5.00 | 31.87 |"),
                          (delay_worse, "| 30.64 | 30.64 | 10.10 | 4.55 |")):
            with self.subTest(row=row):
                result, report = run([("swing", TODAY), ("slew_0.1", spec)], TODAY)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertIn(f"| slew_0.1 | {SLEW_LABEL} | +1.16 | {MISSION} alu4 worst cout | 0 of 4 {row}", report)
                self.assertEqual(chosen(report), ["swing"])


class Committed(unittest.TestCase):
    def test_another_committed_definition_fails_naming_both(self):
        result, report = run([("swing", TODAY), ("slew_0.1", SLEW)], TODAY)
        self.assertEqual(result.returncode, 1)
        self.assertIsNone(report)
        self.assertIn(f"states the {SWING_LABEL}, but", result.stderr)
        self.assertIn(f"is slew_0.1's, the {SLEW_LABEL}", result.stderr)

    def test_another_slew_fails(self):
        result, report = run([("swing", TODAY), ("slew_0.1", SLEW)], candidate("slew", slew="0.2"))
        self.assertEqual(result.returncode, 1)
        self.assertIsNone(report)
        self.assertIn("at 0.2 ns", result.stderr)


def replace_in(relative, old, new):
    def damage(folder, arguments):
        path = os.path.join(folder, relative)
        with open(path) as stream:
            text = stream.read()
        if old not in text:
            raise AssertionError(f"{relative} holds no '{old}'")
        write(path, text.replace(old, new))
    return damage


def remove(relative):
    return lambda folder, arguments: os.remove(os.path.join(folder, relative))


class BrokenInput(unittest.TestCase):
    CANDIDATES = [("swing", TODAY), ("slew_0.1", SLEW)]
    CELLS_FOLDER = os.path.join("study", "slew_0.1", MISSION, "cells")

    def assertFails(self, message, candidates=None, **options):
        result, report = run(candidates or self.CANDIDATES, SLEW, **options)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIsNone(report)
        self.assertIn(message, result.stderr)
        self.assertNotIn("Traceback", result.stderr)

    def test_missing_stage_table(self):
        self.assertFails("stages.tsv: No such file", damage=remove("study/slew_0.1/stages.tsv"))

    def test_garbled_stage_table(self):
        for damage, message in ((replace_in("study/swing/stages.tsv", "\tdelay_error_pct\t", "\tdelay_pct\t"),
                                 "the header differs from the one duty-corner stages writes"),
                                (replace_in("study/slew_0.1/stages.tsv", "\t18.203\t", "\tfast\t"),
                                 "delay_error_pct is 'fast', not a number"),
                                (replace_in("study/slew_0.1/stages.tsv", "\tMISS\n", "\tmaybe\n"), "verdict 'maybe'"),
                                (replace_in("ci/stages.tsv", "\t-12.142\t", "\t\t"),
                                 "slew_error_pct is '', not a number")):
            with self.subTest(message=message):
                self.assertFails(message, damage=damage)

    def test_stage_points_that_differ_between_candidates(self):
        def drop_last_point(folder, arguments):
            path = os.path.join(folder, "study", "slew_0.1", "stages.tsv")
            with open(path) as stream:
                lines = stream.read().splitlines(keepends=True)
            write(path, "".join(lines[:-1]))
        self.assertFails("slew_0.1: its stage points are not the swing's: ['stage 2 buf_1 A to nand2_1 B, load 0.01 pF, "
                         "fall at 0.4 ns']", damage=drop_last_point)

    def test_capacitance_report_without_an_edge(self):
        report = os.path.join(self.CELLS_FOLDER, "sky130_fd_sc_hd__nand2_1.capacitance.md")
        self.assertFails("B lacks an edge",
                         damage=replace_in(report, "| B | fall | 1 | 2.200 | 2.200 | 0.0 | to Y [] | to Y [] |\n", ""))

    def test_garbled_or_missing_capacitance_report(self):
        report = os.path.join(self.CELLS_FOLDER, "sky130_fd_sc_hd__buf_1.capacitance.md")
        for damage, message in ((replace_in(report, "| 2.100 | 0.0", "| 2.1 fF | 0.0"), "the greatest is '2.1 fF'"),
                                (replace_in(report, "| A | rise", "| A | up"), "A lacks an edge"),
                                (remove(report), "No such file")):
            with self.subTest(message=message):
                self.assertFails(message, damage=damage)

    def test_a_pin_that_today_lacks(self):
        today = os.path.join("study", "swing", MISSION, "cells", "sky130_fd_sc_hd__nand2_1.capacitance.md")

        def drop_pin_b(folder, arguments):
            for edge in ("rise", "fall"):
                row = f"| B | {edge} | 1 | 2.400 | 2.400 | 0.0 | to Y [] | to Y [] |\n"
                replace_in(today, row, "")(folder, arguments)
        self.assertFails("slew_0.1: the pins of nand2_1 are not the swing's: ['B']", damage=drop_pin_b)

    def test_signoff_report_without_the_capacitance_items(self):
        for signoff, message in (([SIGNOFF_ITEMS[4]], "no capacitance item at tt_025C_1v80"),
                                 (SIGNOFF_ITEMS[:2] + SIGNOFF_ITEMS[3:], "no capacitance item for buf_1 A"),
                                 ([{**SIGNOFF_ITEMS[0], "text": "capacitance is 2.4 fF"}] + SIGNOFF_ITEMS[1:],
                                  "no charge over swing"),
                                 ([{**SIGNOFF_ITEMS[0], "text": "charge over swing in ngspice is 2.5 to 2.7.1 fF"}]
                                  + SIGNOFF_ITEMS[1:], "no charge over swing"),
                                 (["sky130_fd_sc_hd__nand2_1/tt_025C_1v80/capacitance/A"], "is not a name and a text"),
                                 ({"name": "x"}, "are not a list")):
            with self.subTest(message=message):
                self.assertFails(message, signoff=signoff)
        self.assertFails("no arcs items", damage=lambda folder, arguments: write(os.path.join(folder, "report.json"),
                                                                                 '{"checks": {"liberty": {}}}'))
        self.assertFails("no arcs items", damage=lambda folder, arguments: write(os.path.join(folder, "report.json"),
                                                                                 '{"checks": '))

    def test_paths_that_differ_between_candidates(self):
        self.assertFails("slew_0.1: its timed paths are not the swing's: "
                         f"[('{AGED}', 'alu4', 'worst cout'), ('{AGED}', 'alu4', 'worst zero')]",
                         damage=replace_in(f"study/slew_0.1/paths_{AGED}.tsv", "\tworst cout\t", "\tworst zero\t"))

    def test_garbled_path_tables(self):
        for damage, message in ((replace_in(f"study/swing/paths_{MISSION}.tsv", "\t1.160\n", "\tslow\n"),
                                 "error_pct is 'slow', not a number"),
                                (replace_in(f"study/swing/paths_{AGED}.tsv", "error_pct", "error"),
                                 "the header differs from the one duty-corner paths writes"),
                                (remove(f"study/slew_0.1/paths_{AGED}.tsv"), f"paths_{AGED}.tsv: No such file"),
                                (replace_in(f"study/slew_0.1/paths_{AGED}.tsv", f"{AGED}\t", f"{MISSION}\t"),
                                 f"a row of {MISSION} in the table of {AGED}"),
                                (replace_in("ci/after.tsv", "\tworst cout\t", "\tworst zero\t"),
                                 "tt_025C_1v80: the paths before and after differ"),
                                (replace_in("ci/before.tsv", "\t-0.674\n", "\t\n"), "error_pct is '', not a number")):
            with self.subTest(message=message):
                self.assertFails(message, damage=damage)

    def test_no_swing_candidate(self):
        self.assertFails("no swing candidate", candidates=[("slew_0.1", SLEW), ("delay_0.1", DELAY)])

    def test_garbled_or_missing_definitions(self):
        for damage, message in ((replace_in("study/slew_0.1/capacitance.toml", "definition", "kind"),
                                 "no definition"),
                                (remove("capacitance.toml"), "capacitance.toml: No such file")):
            with self.subTest(message=message):
                self.assertFails(message, damage=damage)

    def test_a_mission_with_no_timed_path(self):
        def damage(folder, arguments):
            write(os.path.join(folder, "study", "swing", f"paths_{AGED}.tsv"),
                  PATH_HEADER + f"{AGED}\tchain\tnot run\tthe corner withholds fa_1\t\t\t0\t0\t\t\n")
        self.assertFails(f"paths_{AGED}.tsv: no timed path", damage=damage)

    def test_no_path_mission(self):
        def damage(folder, arguments):
            arguments[arguments.index("--path-missions") + 1] = " "
        self.assertFails("no mission in --path-missions", damage=damage)

    def test_candidate_option_without_a_folder(self):
        def damage(folder, arguments):
            arguments[arguments.index("--candidate") + 1] = "swing"
        self.assertFails("--candidate swing: not NAME=DIR", damage=damage)

    def test_kit_lookup_that_cannot_run(self):
        self.assertFails("no rise_capacitance of nand2_1 A", binary="/bin/false")
        self.assertFails("cannot run the lookup of nand2_1 A", binary=os.path.join(ROOT, "absent", "duty-corner"))

    def test_missing_kit_liberty(self):
        def damage(folder, arguments):
            arguments[arguments.index("--kit") + 1] = os.path.join(folder, "nokit.lib")
        self.assertFails("no rise_capacitance of nand2_1 A", damage=damage)


if __name__ == "__main__":
    if len(sys.argv) < 2 or not os.path.isfile(sys.argv[1]):
        sys.exit("usage: test_pin_capacitance_report.py DUTY_CORNER_BINARY [unittest options]")
    BIN = os.path.abspath(sys.argv.pop(1))
    if not os.environ.get("PDK_ROOT") or not os.environ.get("PDK"):
        sys.exit("test_pin_capacitance_report.py: PDK_ROOT and PDK must name the kit")
    KIT = os.path.join(os.environ["PDK_ROOT"], os.environ["PDK"], "libs.ref", "sky130_fd_sc_hd", "lib",
                       "sky130_fd_sc_hd__tt_025C_1v80.lib")
    if not os.path.isfile(KIT):
        sys.exit(f"test_pin_capacitance_report.py: no kit Liberty {KIT}")
    # The lookup reads the whole file it is given, so the tests read the kit's header and their two cells
    with tempfile.TemporaryDirectory() as kit_folder:
        KIT = kit_cells(KIT, CELLS.split(), os.path.join(kit_folder, "kit.lib"))
        unittest.main()
