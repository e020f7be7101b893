#!/usr/bin/python3
import argparse
import decimal
import os
import re
import sys
from decimal import Decimal

from report_common import finish, header_problem

COLUMNS = ("corner", "cell", "related", "output", "sense", "edge", "place", "slew_ns", "load_pf", "state", "level",
           "ours_ns", "direct_ns", "share", "met")
WORDS = ("corner", "cell", "related", "output", "sense")
POINT = ("slew_ns", "load_pf")
TIMES = ("ours_ns", "direct_ns")
EDGES = ("rise", "fall")
PLACES = ("first", "middle", "last")
LEVELS = ("0.05", "0.1", "0.2", "0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "0.95")
RECEIVER = "receiver"
METS = ("yes", "no", "not-run", "left-out")
NOT_RUN = "not-run"
LEFT_OUT = "left-out"
BOUND = Decimal(1)
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")

HEADINGS = ("Cell",) + LEVELS + ("Receiver", "Worst", "Misses")


# READING

def level_word(text):
    """The level as spelled in LEVELS, receiver, or None for any other word."""
    if text == RECEIVER:
        return RECEIVER
    if NUMBER.fullmatch(text):
        for level in LEVELS:
            if Decimal(text) == Decimal(level):
                return level
    return None


def number(text, where, column, problems):
    if not NUMBER.fullmatch(text):
        problems.append(f"{where}: {column} is '{text}', not a number")
        return None
    return Decimal(text)


def read_row(fields, where, problems):
    """One data row as a dictionary, or None with its problems added to the list."""
    count = len(problems)
    if len(fields) != len(COLUMNS):
        problems.append(f"{where}: the row has {len(fields)} fields, the header {len(COLUMNS)}")
        return None
    row = dict(zip(COLUMNS, fields))

    # Words
    for column in WORDS:
        if not row[column].strip():
            problems.append(f"{where}: {column} is empty")
    if row["edge"] not in EDGES:
        problems.append(f"{where}: edge is '{row['edge']}', neither rise nor fall")
    # A table whose waveforms were left out has one row, with no point, level or figures
    left_out = row["met"] == LEFT_OUT
    if left_out:
        for column in ("place", "slew_ns", "load_pf", "level") + TIMES + ("share",):
            if row[column] != ("-" if column != "level" else LEFT_OUT):
                problems.append(f"{where}: met is left-out, yet {column} is '{row[column]}'")
        if len(problems) > count:
            return None
        for column in POINT + TIMES + ("share",):
            row[column] = None
        return row
    if row["place"] not in PLACES:
        problems.append(f"{where}: place is '{row['place']}', not first, middle or last")
    level = level_word(row["level"])
    if level is None:
        problems.append(f"{where}: level is '{row['level']}', neither a stored level ({' '.join(LEVELS)}) "
                        "nor receiver")
    row["level"] = level
    if row["met"] not in METS:
        problems.append(f"{where}: met is '{row['met']}', not yes, no, not-run or left-out")

    # The point
    for column in POINT:
        value = number(row[column], where, column, problems)
        if value is not None and value <= 0:
            problems.append(f"{where}: {column} is {row[column]}, not above zero")
        row[column] = value

    # Figures, which a receiver row that was not run leaves as '-'
    not_run = row["met"] == NOT_RUN
    if not_run and level is not None and level != RECEIVER:
        problems.append(f"{where}: met is not-run at level {level}, but only a receiver row can be not run")
    for column in TIMES + ("share",):
        text = row[column]
        if text == "-":
            if not not_run:
                problems.append(f"{where}: {column} is '-' outside a receiver row that was not run")
            row[column] = None
        elif not_run:
            problems.append(f"{where}: met is not-run, yet {column} is '{text}' rather than '-'")
        else:
            row[column] = number(text, where, column, problems)
    share = row["share"]
    if share is not None:
        if share < 0:
            problems.append(f"{where}: share is {row['share']}, below zero")
        elif share > BOUND and row["met"] == "yes":
            problems.append(f"{where}: share {share} is above 1, yet met is yes")
        elif share <= BOUND and row["met"] == "no":
            problems.append(f"{where}: share {share} is within 1, yet met is no")

    if len(problems) > count:
        return None
    return row


def arc_name(row):
    return f"{row['related']} to {row['output']} {row['edge']}"


def point_name(row):
    return f"{row['cell']} {arc_name(row)}, {row['place']}, state '{row['state']}'"


def coverage_problems(path, rows):
    """Rows that repeat a point's level, and points, arcs or edges of a cell left out."""
    problems = []
    seen = {}
    points = {}
    arcs = {}
    edges = {}
    for row in rows:
        arc = (row["cell"], row["related"], row["output"], row["sense"], row["edge"])
        if row["met"] == LEFT_OUT:
            if arc in arcs or arc + (LEFT_OUT,) in seen:
                problems.append(f"{path}:{row['line']}: {row['cell']} {arc_name(row)} is both left out and "
                                "played back, or left out twice")
            seen[arc + (LEFT_OUT,)] = row["line"]
            edges.setdefault(row["cell"], set()).add(row["edge"])
            continue
        if arc + (LEFT_OUT,) in seen:
            problems.append(f"{path}:{row['line']}: {row['cell']} {arc_name(row)} is both left out and played back")
        point = arc + (row["place"], row["state"])
        key = point + (row["level"],)
        if key in seen:
            problems.append(f"{path}:{row['line']}: a second row for {point_name(row)} at level {row['level']} "
                            f"(the first is on line {seen[key]})")
            continue
        seen[key] = row["line"]
        points.setdefault(point, (row, set()))[1].add(row["level"])
        arcs.setdefault(arc, (row, set()))[1].add(row["place"])
        edges.setdefault(row["cell"], set()).add(row["edge"])

    for row, levels in points.values():
        absent = [level for level in LEVELS + (RECEIVER,) if level not in levels]
        if absent:
            problems.append(f"{path}: {point_name(row)} has no row at level {', '.join(absent)}")
    for row, places in arcs.values():
        absent = [place for place in PLACES if place not in places]
        if absent:
            problems.append(f"{path}: {row['cell']} {arc_name(row)} has no {' or '.join(absent)} point")
    for cell, found in edges.items():
        for edge in EDGES:
            if edge not in found:
                problems.append(f"{path}: {cell} has no {edge} arc")
    return problems


def read_corner(path, problems):
    """The corner name and data rows of one ecsm_CORNER.tsv, or None with its problems added to the list."""
    if not os.path.isfile(path):
        problems.append(f"{path}: no such file")
        return None
    try:
        with open(path, newline="") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        problems.append(f"{path}: {error}")
        return None
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        problems.append(f"{path}: the file is empty, with no header")
        return None
    header = lines[0].split("\t")
    if tuple(header) != COLUMNS:
        problems.append(header_problem(path, header, COLUMNS, "duty-corner ecsm-check"))
        return None

    count = len(problems)
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        row = read_row(line.split("\t"), f"{path}:{line_number}", problems)
        if row is not None:
            row["line"] = line_number
            rows.append(row)
    if len(lines) == 1:
        problems.append(f"{path}: the header has no data rows under it")
    if len(problems) > count:
        return None

    corners = list(dict.fromkeys(row["corner"] for row in rows))
    if len(corners) > 1:
        problems.append(f"{path}: the rows name the corners {', '.join(corners)}, but a file holds one corner")
        return None
    coverage = coverage_problems(path, rows)
    if coverage:
        problems.extend(coverage)
        return None
    return corners[0], rows


# FIGURES

def share_text(value):
    with decimal.localcontext() as context:
        context.rounding = decimal.ROUND_HALF_UP
        return f"{value:.2f}"


def counted(count, singular, plural):
    return f"{count} {singular if count == 1 else plural}"


def place_name(row):
    return f"{arc_name(row)}, {row['place']}, {row['level']}"


def worst_row(rows):
    """The row of the greatest share; ties go to the first."""
    worst = None
    for row in rows:
        if row["share"] is not None and (worst is None or row["share"] > worst["share"]):
            worst = row
    return worst


def cell_figures(cell, rows):
    figures = {"cell": cell, "rows": rows, "worst": worst_row(rows),
               "misses": sum(1 for row in rows if row["met"] == "no")}
    figures["levels"] = [worst_row(row for row in rows if row["level"] == level) for level in LEVELS]
    figures["receiver"] = worst_row(row for row in rows if row["level"] == RECEIVER)
    figures["left_out"] = [f"{cell} {arc_name(row)}" for row in rows if row["met"] == LEFT_OUT]
    return figures


def cell_row(figures):
    receiver = figures["receiver"]
    worst = figures["worst"]
    return [figures["cell"]] + [share_text(row["share"]) if row else "left out" for row in figures["levels"]] + \
        [share_text(receiver["share"]) if receiver else "not run",
         f"{share_text(worst['share'])} at {place_name(worst)}" if worst else "left out", str(figures["misses"])]


def corner_line(corner, cells):
    rows = [row for figures in cells for row in figures["rows"]]
    not_run = sum(1 for row in rows if row["met"] == NOT_RUN)
    left_out = [name for figures in cells for name in figures["left_out"]]
    compared = len(rows) - not_run - len(left_out)
    misses = sum(figures["misses"] for figures in cells)
    worst = None
    for figures in cells:
        if figures["worst"] and (worst is None or figures["worst"]["share"] > worst["share"]):
            worst = figures["worst"]
    line = f"At {corner}, {counted(compared, 'row was', 'rows were')} compared and {misses} missed the bound"
    if not_run:
        line += f", with {counted(not_run, 'receiver row', 'receiver rows')} not run"
    line += f". The worst share is {worst['share']}, at {worst['cell']} {place_name(worst)}." if worst else \
        ". No waveform was played back."
    if left_out:
        line += (f" The waveforms of {counted(len(left_out), 'table were', 'tables were')} left out, each with its "
                 f"row on signoff/pending: {', '.join(left_out)}.")
    return line


# MARKDOWN

def markdown(corners, run):
    lines = [
        "# ECSM playback against direct runs",
        "",
        "For one rising and one falling arc of every cell, the ECSM waveform is interpolated at the centre of the "
        "first, a middle and the last grid cell of the arc's table and played back in ngspice as a PWL source. "
        "The time at which the played-back waveform crosses each stored level, from 0.05 to 0.95 of the swing, is "
        "compared with the same crossing in a direct transistor-level run of the cell at the same slew, load and "
        "side state, both timed from the input's 50 % crossing. A clkinv_8 receiver is driven once by the "
        "played-back waveform and once by the real cell, and its two output delays are compared as well. The bound "
        "is 5 % of the direct time or 2 ps, whichever is larger. A share is the error over the bound, so a share "
        "above 1 misses. Each level column and the Receiver column give the worst share over the cell's rows at "
        "that level. A receiver row is not run where the point's load is below the input capacitance of "
        "clkinv_8. Shares in the tables are rounded half up to two decimals, so a miss by less than 0.005 reads "
        "1.00 and is counted under Misses.",
        "",
        "This file is generated by tools/ecsm_report.py from the ecsm_CORNER.tsv tables that duty-corner "
        "ecsm-check writes in build/reports.",
        "",
        run,
    ]
    for corner, path, cells in corners:
        lines += [
            "",
            f"## {corner}",
            "",
            f"Read from {path}.",
            "",
            "| " + " | ".join(HEADINGS) + " |",
            "|---" * len(HEADINGS) + "|",
        ]
        for figures in cells:
            lines.append("| " + " | ".join(cell_row(figures)) + " |")
        lines += ["", corner_line(corner, cells)]
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(description="ECSM playback shares per corner and cell")
    parser.add_argument("--tsv", required=True, action="append",
                        help="an ecsm_CORNER.tsv from duty-corner ecsm-check, once per corner")
    parser.add_argument("--run", required=True, help="a sentence naming the run that made the figures")
    parser.add_argument("--out", required=True, help="the Markdown file to write")
    options = parser.parse_args(arguments)

    run = options.run.strip()
    problems = []
    if not run:
        problems.append("--run is empty; name the commit and command of the run")

    # Every file is read and checked before the report is written
    corners = []
    read_from = {}
    for path in options.tsv:
        result = read_corner(path, problems)
        if result is None:
            continue
        corner, rows = result
        if corner in read_from:
            problems.append(f"{path}: corner {corner} was read already from {read_from[corner]}")
            continue
        read_from[corner] = path
        cells = {}
        for row in rows:
            cells.setdefault(row["cell"], []).append(row)
        corners.append((corner, path, [cell_figures(cell, cell_rows) for cell, cell_rows in cells.items()]))

    return finish("ecsm_report", options.out, problems, lambda: markdown(corners, run))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
