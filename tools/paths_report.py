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


# WRITING

def render(rows, run):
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
    parser.add_argument("--run", required=True, help="the sentence that names the run")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    problems = []
    rows = []
    for path in arguments.tsv:
        rows += read_table(path, problems)
    if not problems and not rows:
        problems.append("no row in any table")
    return finish(os.path.basename(sys.argv[0]), arguments.out, problems, lambda: render(rows, arguments.run))


if __name__ == "__main__":
    sys.exit(main())
