#!/usr/bin/python3
import argparse
import os
import re
import sys
from decimal import Decimal

from report_common import finish, header_problem

COLUMNS = ("corner", "design", "path", "stages", "sta_ns", "spice_ns", "sensitising", "simulated",
           "slowest_vector", "error_pct")
NOT_RUN = "not run"
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
COUNT = re.compile(r"[0-9]+")
BOUND_PCT = Decimal(10)
# error_pct is written to three decimals, from delays written to six
ERROR_SLACK = Decimal("0.01")


# READING

def read_table(path, problems):
    """The rows of one corner's table, each a dictionary; problems gets every line that does not read."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        problems.append(f"{path}: {error.strerror}")
        return []
    if not lines:
        problems.append(f"{path}: empty, not even a header")
        return []
    header = lines[0].split("\t")
    if tuple(header) != COLUMNS:
        problems.append(header_problem(path, header, COLUMNS, "duty-corner paths"))
        return []
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            problems.append(f"{where}: the row has {len(fields)} fields, the header {len(COLUMNS)}")
            continue
        row = dict(zip(COLUMNS, fields))
        if not row["corner"] or not row["design"]:
            problems.append(f"{where}: no corner or design")
            continue
        if row["path"] == NOT_RUN:
            if not row["stages"]:
                problems.append(f"{where}: a design not run without its reason")
                continue
            rows.append(row)
            continue
        count = len(problems)
        for column in ("sta_ns", "spice_ns", "error_pct"):
            if not NUMBER.fullmatch(row[column]):
                problems.append(f"{where}: {column} is '{row[column]}', not a number")
            else:
                row[column] = Decimal(row[column])
        for column in ("sensitising", "simulated"):
            if not COUNT.fullmatch(row[column]):
                problems.append(f"{where}: {column} is '{row[column]}', not a count")
            else:
                row[column] = int(row[column])
        if len(problems) > count:
            continue
        if row["spice_ns"] <= 0 or not 0 < row["simulated"] <= row["sensitising"]:
            problems.append(f"{where}: a delay that is not positive, or more vectors simulated than sensitise")
            continue
        # The written error must follow from the written delays
        error = 100 * (row["sta_ns"] - row["spice_ns"]) / row["spice_ns"]
        if abs(error - row["error_pct"]) > ERROR_SLACK:
            problems.append(f"{where}: error_pct {row['error_pct']} differs from {error:.3f} of its own delays")
            continue
        rows.append(row)
    return rows


def read_verdict(path, title, section, problems):
    """(corner, verdict) of a mapping or SDF report: its title names the corner, and the first line after
    the section heading gives the verdict."""
    try:
        with open(path) as stream:
            lines = [line.strip() for line in stream.read().splitlines()]
    except OSError as error:
        problems.append(f"{path}: {error.strerror}")
        return None
    match = re.fullmatch(title + r" of (\S+) at (\S+)", lines[0]) if lines else None
    if not match:
        problems.append(f"{path}:1: the title is not '{title} of DESIGN at CORNER'")
        return None
    heading = f"## {section}"
    if heading not in lines:
        problems.append(f"{path}: no section {heading}")
        return None
    following = [line for line in lines[lines.index(heading) + 1:] if line]
    if not following or not following[0].startswith(("Pass.", "Fail", "Not run")):
        problems.append(f"{path}: the section {heading} gives no verdict")
        return None
    return match.group(2), f"{match.group(1)}: {following[0]}"


# WRITING

def render(rows, run, verdicts=()):
    corners = []
    for row in rows:
        if row["corner"] not in corners:
            corners.append(row["corner"])
    timed = [row for row in rows if row["path"] != NOT_RUN]
    out = ["# Timed paths", "",
           "OpenSTA's path delays on each corner's library against ngspice runs of the whole design, built from "
           "the subcircuits that the corner was characterised on. Each path is simulated under the side input "
           "vectors that keep every stage sensitised, and OpenSTA is compared with the slowest. The bound is "
           f"{BOUND_PCT} % of the ngspice delay.", "", run, ""]

    out += ["## Worst error per corner", "", "| Corner | Paths | Worst error | Path | Designs not run |",
            "|---|---|---|---|---|"]
    for corner in corners:
        paths = [row for row in timed if row["corner"] == corner]
        skipped = [row["design"] for row in rows if row["corner"] == corner and row["path"] == NOT_RUN]
        if paths:
            worst = max(paths, key=lambda row: abs(row["error_pct"]))
            out.append(f"| {corner} | {len(paths)} | {worst['error_pct']:+.2f} % | {worst['design']} "
                       f"{worst['path']} | {', '.join(skipped) or 'none'} |")
        else:
            out.append(f"| {corner} | 0 | | | {', '.join(skipped)} |")

    if verdicts:
        out += ["", "## Mapping and SDF", "", "| Corner | Mapping | SDF |", "|---|---|---|"]
        mapped = {corner: text for kind, corner, text in verdicts if kind == "mapping"}
        written = {corner: text for kind, corner, text in verdicts if kind == "sdf"}
        for corner in list(dict.fromkeys([corner for _, corner, _ in verdicts])):
            out.append(f"| {corner} | {mapped.get(corner, 'no report')} | {written.get(corner, 'no report')} |")

    for corner in corners:
        out += ["", f"## {corner}", "",
                "| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |",
                "|---|---|---|---|---|---|---|"]
        for row in rows:
            if row["corner"] != corner:
                continue
            if row["path"] == NOT_RUN:
                out.append(f"| {row['design']} | not run | | | | | {row['stages']} |")
                continue
            verdict = "pass" if abs(row["error_pct"]) <= BOUND_PCT else "MISS"
            out.append(f"| {row['design']} | {row['path']} | {row['sta_ns']:.4f} | {row['spice_ns']:.4f} | "
                       f"{row['sensitising']}, {row['simulated']} | {row['error_pct']:+.2f} % | {verdict} |")
        out += [""]
        for row in rows:
            if row["corner"] == corner and row["path"] != NOT_RUN:
                out.append(f"- {row['design']} {row['path']}: {row['stages']}. Slowest under "
                           f"{row['slowest_vector'] or 'no side input'}.")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Gather the timed-path tables of every corner into one report.")
    parser.add_argument("--tsv", action="append", required=True, help="a corner's paths_NAME.tsv")
    parser.add_argument("--mapping", action="append", default=[], help="a corner's mapping_NAME.md")
    parser.add_argument("--sdf", action="append", default=[], help="a corner's sdf_NAME.md")
    parser.add_argument("--run", required=True, help="the sentence that names the run")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    problems = []
    rows = []
    for path in arguments.tsv:
        rows += read_table(path, problems)
    verdicts = []
    for kind, paths, title, section in (("mapping", arguments.mapping, "# Mapping", "Result"),
                                        ("sdf", arguments.sdf, "# SDF round trip", "Verdict")):
        for path in paths:
            found = read_verdict(path, title, section, problems)
            if found:
                verdicts.append((kind,) + found)
    if not problems and not rows:
        problems.append("no row in any table")
    return finish(os.path.basename(sys.argv[0]), arguments.out, problems,
                  lambda: render(rows, arguments.run, verdicts))


if __name__ == "__main__":
    sys.exit(main())
