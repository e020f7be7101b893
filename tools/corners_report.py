#!/usr/bin/python3
import argparse
import csv
import decimal
import os
import re
import sys
from decimal import Decimal

from report_common import finish

PREFIX = "sky130_fd_sc_hd__"
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)
INDEX = re.compile(r"[0-9]+ [0-9]+")
CORNER = re.compile(r"[A-Za-z0-9_.+-]+")
KINDS = ("plain", "extracted")
BOUNDS = {"extracted": 10, "plain": 25}   # signoff's reference check, median |error| in percent
PRECISION = 50


class InputError(Exception):
    pass


# ARGUMENTS

def pairs(values, option, problems):
    """Text of each CORNER:KIND=VALUE keyed by (corner, kind), in the order given; a column named twice is a
    problem."""
    found = {}
    for value in values:
        column, equals, text = value.partition("=")
        corner, colon, kind = column.partition(":")
        corner, kind, text = corner.strip(), kind.strip(), " ".join(text.split())
        if not equals or not corner or not text:
            problems.append(f"{option} '{value}' is not CORNER:KIND=VALUE with every part filled in")
            continue
        if not colon or not kind:
            problems.append(f"{option} '{value}' names no netlist kind; write {corner}:plain or {corner}:extracted")
            continue
        if not CORNER.fullmatch(corner):
            problems.append(f"{option} '{value}': the corner '{corner}' holds characters other than letters, "
                            "digits and _ . + -")
            continue
        if kind not in KINDS:
            problems.append(f"{option} '{value}': the netlist kind '{kind}' is neither plain nor extracted")
            continue
        if (corner, kind) in found:
            problems.append(f"{option} names {label((corner, kind))} more than once")
            continue
        found[(corner, kind)] = text
    return found


def label(column):
    return " ".join(column)


# READING

def number(text, where, column):
    if NOT_FINITE.fullmatch(text.strip()):
        raise InputError(f"{where}: {column} is '{text}', not a finite number")
    if not NUMBER.fullmatch(text.strip()):
        raise InputError(f"{where}: {column} is '{text}', not a number")
    return Decimal(text.strip())


def read_entry(fields, where):
    """Short cell name and the error of one row in percent, as (magnitude, signed)."""
    if len(fields) != len(COLUMNS):
        raise InputError(f"{where}: the row has {len(fields)} fields, the header {len(COLUMNS)}")
    row = dict(zip(COLUMNS, (field.strip() for field in fields)))
    if not row["cell"].startswith(PREFIX) or row["cell"] == PREFIX:
        raise InputError(f"{where}: cell is '{row['cell']}', not a {PREFIX} cell name")
    for column in ("arc", "timing_type"):
        if not row[column]:
            raise InputError(f"{where}: {column} is empty")
    if row["table"] not in TABLES:
        raise InputError(f"{where}: table is '{row['table']}', none of {', '.join(TABLES)}")
    if not INDEX.fullmatch(row["index"]):
        raise InputError(f"{where}: index is '{row['index']}', not a row and a column number")
    own = number(row["own_ps"], where, "own_ps")
    kit = number(row["kit_ps"], where, "kit_ps")
    if kit == 0:
        raise InputError(f"{where}: kit_ps is {row['kit_ps']}, so the error in percent is undefined")
    # Decimal arithmetic on the file's own digits keeps an error of exactly x.x5 % a half, so it rounds up
    try:
        signed = (own - kit) * 100 / abs(kit)
    except decimal.DecimalException:
        raise InputError(f"{where}: own_ps {row['own_ps']} and kit_ps {row['kit_ps']} lie outside the range of "
                         "decimal arithmetic") from None
    return row["cell"][len(PREFIX):], abs(signed), signed


def read_corner(path, problems):
    """Entries of one reference CSV as (cell, magnitude, signed) in file order; every bad row is a problem."""
    if not os.path.isfile(path):
        problems.append(f"{path}: no such file")
        return None
    entries = []
    count = len(problems)
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            if header is None:
                problems.append(f"{path}: the file is empty, with no header")
                return None
            if tuple(field.strip() for field in header) != COLUMNS:
                problems.append(f"{path}:1: the header reads '{','.join(header)}', not the "
                                f"'{','.join(COLUMNS)}' that signoff writes")
                return None
            for fields in reader:
                try:
                    entries.append(read_entry(fields, f"{path}:{reader.line_num}"))
                except InputError as error:
                    problems.append(str(error))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        problems.append(f"{path}: {error}")
        return None
    if len(problems) > count:
        return None
    if not entries:
        problems.append(f"{path}: the header has no rows under it")
        return None
    return entries


# FIGURES

def median(values):
    """The middle value, or the mean of the two middle values of an even count, as signoff takes it."""
    ordered = sorted(values)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle]) / 2


def percent_text(value):
    text = f"{value.quantize(Decimal('0.1'), rounding=decimal.ROUND_HALF_UP):f}"
    return "0.0" if text == "-0.0" else text


def medians(entries):
    return median([entry[1] for entry in entries]), median([entry[2] for entry in entries])


# MARKDOWN

def markdown(columns, entries, paths, runs):
    cells = []
    for column in columns:
        for cell, _, _ in entries[column]:
            if cell not in cells:
                cells.append(cell)

    headings = ["Cell"]
    for column in columns:
        headings += [f"{label(column)} median \\|error\\| (%)", f"{label(column)} signed median (%)"]
    lines = [
        "# Fresh corners against the kit",
        "",
        "Each fresh corner is compared with the kit's own Liberty at the same corner. A corner is characterised "
        "either on the kit's plain SPICE netlists, which carry no layout parasitics, or on magic's C-only "
        "extraction of the kit's layout. Every pair of columns is one corner on one kind of netlist, which its "
        "heading names, so one corner can stand on both kinds side by side.",
        "",
        "The error of a delay or slew entry (cell_rise, cell_fall, rise_transition or fall_transition) is "
        "|ours - kit| / kit in percent, and its median over every entry is given per cell and over all cells, as "
        "signoff's reference check computes it. That check bounds the median over all cells at "
        f"{BOUNDS['extracted']} % on extracted netlists and at {BOUNDS['plain']} % on plain ones. The signed "
        "median takes the same errors with their sign, negative where our value is the smaller. The CSV keeps six "
        "significant digits of each value, so a median can differ from signoff's own figure in the fourth "
        "decimal place. A cell that a corner's file does not hold is marked not built.",
        "",
        "This file is generated by tools/corners_report.py from the models/reference.CORNER.csv tables that "
        "signoff writes for each corner it compares with the kit.",
        "",
        "| " + " | ".join(headings) + " |",
        "|---" * len(headings) + "|",
    ]

    # Per cell, then every entry of the corner
    for cell in cells:
        row = [cell]
        for column in columns:
            own = [entry for entry in entries[column] if entry[0] == cell]
            row += [percent_text(value) for value in medians(own)] if own else ["not built", "not built"]
        lines.append("| " + " | ".join(row) + " |")
    row = ["all cells"]
    for column in columns:
        row += [percent_text(value) for value in medians(entries[column])]
    lines.append("| " + " | ".join(row) + " |")

    lines += ["", "## Runs", ""]
    for column in columns:
        lines.append(f"- {label(column)} ({len(entries[column]):,} entries, read from {paths[column]}): "
                     f"{runs[column]}")
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(description="Median errors of fresh corners against the kit, per cell")
    parser.add_argument("--csv", action="append", default=[], metavar="CORNER:KIND=PATH",
                        help="a corner, the kind of netlist it was characterised on (plain or extracted) and "
                        "signoff's models/reference.CORNER.csv for it, once per column")
    parser.add_argument("--run", action="append", default=[], metavar="CORNER:KIND=TEXT",
                        help='a corner and netlist kind and a sentence naming the run that made its CSV, such as '
                        '"tt_025C_1v80:extracted=signoff run on the CI sample at commit abc1234"')
    parser.add_argument("--out", required=True, help="the Markdown file to write")
    options = parser.parse_args(arguments)

    problems = []
    paths = pairs(options.csv, "--csv", problems)
    runs = pairs(options.run, "--run", problems)
    if not options.csv:
        problems.append("no --csv given")
    for column in paths:
        if column not in runs:
            problems.append(f"--csv names {label(column)}, but no --run names the run that made it")
    for column in runs:
        if column not in paths:
            problems.append(f"--run names {label(column)}, but no --csv gives its file")

    # Every file is read and checked before the report is written
    entries = {}
    with decimal.localcontext() as context:
        context.prec = PRECISION
        for column, path in paths.items():
            entries[column] = read_corner(path, problems)

        # The report is rendered inside the same decimal context
        return finish("corners_report", options.out, problems, lambda: markdown(list(paths), entries, paths, runs))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
