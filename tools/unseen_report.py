#!/usr/bin/python3
import argparse
import decimal
import os
import re
import sys
from decimal import Decimal

from report_common import finish, header_problem

PREFIX = "sky130_fd_sc_hd__"
COLUMNS = ("related", "output", "sense", "edge", "shipped_rows", "shipped_columns", "rows", "columns", "passes",
           "grid_transients", "added_transients", "centre_transients", "delay_share_before", "slew_share_before",
           "delay_share_after", "slew_share_after", "worst_after_slew_ns", "worst_after_load_pf",
           "waveform_share_before", "waveform_share_after")
WORDS = ("related", "output", "sense")
COUNTS = ("shipped_rows", "shipped_columns", "rows", "columns", "passes", "grid_transients", "added_transients",
          "centre_transients")
SHARES = ("delay_share_before", "slew_share_before", "waveform_share_before", "delay_share_after",
          "slew_share_after", "waveform_share_after")
POINT = ("worst_after_slew_ns", "worst_after_load_pf")
EDGES = ("rise", "fall")
BOUND = Decimal(1)
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")

HEADINGS = ("Cell", "Edges", "Largest final grid", "Worst delay share before", "Worst slew share before",
            "Worst waveform share before", "Worst delay share after", "Worst slew share after",
            "Worst waveform share after", "Added transients (% of grid)",
            "Centre transients (% of grid)", "Library")


class InputError(Exception):
    pass


# READING

def whole_number(text, where, column):
    if not re.fullmatch("[0-9]+", text):
        raise InputError(f"{where}: {column} is '{text}', not a whole number")
    return int(text)


def decimal_number(text, where, column):
    if not NUMBER.fullmatch(text):
        raise InputError(f"{where}: {column} is '{text}', not a number")
    return Decimal(text)


def read_edges(path):
    """One dictionary per data row of an .unseen.tsv, with counts as int and shares as Decimal."""
    with open(path, newline="") as stream:
        text = stream.read()
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise InputError(f"{path}: the file is empty, with no header")
    header = lines[0].split("\t")
    if tuple(header) != COLUMNS:
        raise InputError(header_problem(path, header, COLUMNS, "duty-corner characterise"))

    edges = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            raise InputError(f"{where}: the row has {len(fields)} fields, the header {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        for column in WORDS:
            if not row[column].strip():
                raise InputError(f"{where}: {column} is empty")
        if row["edge"] not in EDGES:
            raise InputError(f"{where}: edge is '{row['edge']}', neither rise nor fall")
        for column in COUNTS:
            row[column] = whole_number(row[column], where, column)
        for column in SHARES + POINT:
            row[column] = decimal_number(row[column], where, column)
            if row[column] < 0:
                raise InputError(f"{where}: {column} is {fields[COLUMNS.index(column)]}, below zero")
        if row["grid_transients"] == 0:
            raise InputError(f"{where}: grid_transients is 0, but the shipped grid takes at least one transient")
        edges.append(row)
    if not edges:
        raise InputError(f"{path}: the header has no data rows under it")
    return edges


def first_line(path):
    with open(path) as stream:
        lines = stream.read().splitlines()
    return lines[0].strip() if lines else ""


# ONE CELL

def edge_name(row):
    return f"{row['related']} to {row['output']} ({row['sense']}) {row['edge']}"


def worst_after(edges, kinds=("delay", "slew", "waveform")):
    """The edge and share furthest past the bound over the given final figures; ties go to the first."""
    worst = None
    for row in edges:
        for kind in kinds:
            share = row[f"{kind}_share_after"]
            if worst is None or share > worst[2]:
                worst = (row, kind, share)
    return worst


def rows_of(pending, names):
    """The pending text with only the rows whose NAME is one of names (and every comment); all of it when
    names is empty. A library reads only the rows of the configurations that judge it."""
    if not names:
        return pending
    kept = []
    for line in pending.splitlines():
        key = line.split()[0] if line.split() else ""
        if not key or key.startswith("#") or key.split(":")[0] in names:
            kept.append(line)
    return "\n".join(kept) + ("\n" if kept else "")


def withholding_row(pending, corner, cell):
    """The key of a row NAME:liberty:CELL/CORNER/present in the pending text, or None."""
    item = f":liberty:{PREFIX}{cell}/{corner}/present"
    for line in pending.splitlines():
        key = line.split()[0] if line.split() else ""
        if not key.startswith("#") and key.endswith(item) and ":" not in key[:-len(item)]:
            return key
    return None


def cell_state(build, corner, cell, pending=""):
    """Figures and library state of one cell, or InputError when its files do not agree."""
    stem = os.path.join(build, corner, "cells", PREFIX + cell)
    table, note, fragment = stem + ".unseen.tsv", stem + ".failed", stem + ".lib"
    has_table, has_note, has_fragment = (os.path.isfile(path) for path in (table, note, fragment))

    if not has_table:
        if not has_note:
            raise InputError(f"{cell} at {corner}: neither {table} nor {note} exists")
        if has_fragment:
            raise InputError(f"{cell} at {corner}: {note} sits beside the fragment {fragment}")
        return {"cell": cell, "edges": None, "worst": None, "library": f"failed: {first_line(note) or 'empty note'}"}

    edges = read_edges(table)
    worst = worst_after(edges)
    row, kind, share = worst_after(edges, ("delay", "slew"))
    # A waveform past the bound leaves that edge's ECSM out and keeps the cell
    left_out = [edge_name(edge) for edge in edges if edge["waveform_share_after"] > BOUND]
    if share > BOUND:
        # A withheld cell has its note from the flow and never a fragment
        if has_fragment:
            raise InputError(f"{cell} at {corner}: the final {kind} share {share} of {edge_name(row)} is past the "
                             f"bound, yet {fragment} exists")
        if not has_note:
            raise InputError(f"{cell} at {corner}: the final {kind} share {share} of {edge_name(row)} is past the "
                             f"bound and {note} is missing, so the run may not have finished")
        library = (f"withheld: {edge_name(row)}, {kind} share {share} at slew {row['worst_after_slew_ns']} ns "
                   f"and load {row['worst_after_load_pf']} pF")
    else:
        # The flow keeps an .unseen.tsv from an earlier run when a later one fails before writing it
        if has_note:
            raise InputError(f"{cell} at {corner}: {note} sits beside {table}, whose final shares are all within "
                             "the bound, so the table may be left from an earlier run")
        if not has_fragment:
            raise InputError(f"{cell} at {corner}: {table} has no fragment {fragment} and no note {note} beside "
                             "it, so the run may not have finished")
        library = "written"
        row_key = withholding_row(pending, corner, cell)
        if row_key:
            library = f"withheld by its row {row_key} on signoff/pending"
        if left_out:
            library += "; ECSM waveforms left out of " + ", ".join(left_out)
    return {"cell": cell, "edges": edges, "worst": worst, "library": library}


# FIGURES

def share_text(value):
    with decimal.localcontext() as context:
        context.rounding = decimal.ROUND_HALF_UP
        return f"{value:.2f}"


def percent_text(part, whole):
    """100 part / whole, rounded half up to a whole percent in integer arithmetic."""
    return str((200 * part + whole) // (2 * whole))


def largest_grid(edges):
    largest = max(edges, key=lambda row: row["rows"] * row["columns"])
    return f"{largest['rows']}x{largest['columns']}"


def cell_row(state):
    library = state["library"].replace("|", "\\|")
    edges = state["edges"]
    if edges is None:
        return [state["cell"]] + ["none"] * (len(HEADINGS) - 2) + [library]
    grid = sum(row["grid_transients"] for row in edges)
    return [state["cell"], str(len(edges)), largest_grid(edges)] + \
        [share_text(max(row[column] for row in edges)) for column in SHARES] + \
        [percent_text(sum(row["added_transients"] for row in edges), grid),
         percent_text(sum(row["centre_transients"] for row in edges), grid), library]


def totals_line(corner, states):
    measured = [state for state in states if state["edges"] is not None]
    if not measured:
        return f"No cell at {corner} has figures, because every one failed."
    grid = sum(row["grid_transients"] for state in measured for row in state["edges"])
    added = sum(row["added_transients"] for state in measured for row in state["edges"])
    centre = sum(row["centre_transients"] for state in measured for row in state["edges"])
    worst = None
    for state in measured:
        if worst is None or state["worst"][2] > worst["worst"][2]:
            worst = state
    row, kind, share = worst["worst"]
    return (f"Totals at {corner} over {len(measured)} cells with figures: {grid} grid transients, {added} added "
            f"({percent_text(added, grid)} %) and {centre} at the centres ({percent_text(centre, grid)} %). "
            f"The worst final share is {share}, the {kind} of {worst['cell']} {edge_name(row)}.")


# MARKDOWN

def markdown(build, corners, states, run):
    lines = [
        "# Timing tables between their grid points",
        "",
        "The centre of every grid cell of every timing table is simulated in ngspice, for the side states that "
        "were slowest at one of that grid cell's corners, and compared with an OpenSTA-style bilinear lookup of "
        "the table at the same point. A share is the error |table - ngspice| over the bound, which is 5 % of the "
        "ngspice value or 2 ps, whichever is larger, so a share above 1 misses the bound. The delay is that of the "
        "slowest state simulated at the centre. For a slew the error is the table's distance from the range of "
        "slews of those states, and zero inside it. The before shares are "
        "taken on the kit's shipped grid and the after shares on the final grid, once refinement has added its "
        "rows and columns. Each share in the tables is the worst over the cell's edges. Added transients are those "
        "of the new grid points and centre transients those of the centre checks, both given as a percentage of "
        "the transients of the shipped grid.",
        "",
        "This file is generated by tools/unseen_report.py from the CELL.unseen.tsv tables that duty-corner "
        "characterise writes beside each fragment.",
        "",
        run,
    ]
    for corner in corners:
        lines += [
            "",
            f"## {corner}",
            "",
            f"Read from {os.path.join(build, corner, 'cells')}.",
            "",
            "| " + " | ".join(HEADINGS) + " |",
            "|---" * len(HEADINGS) + "|",
        ]
        for state in states[corner]:
            lines.append("| " + " | ".join(cell_row(state)) + " |")
        lines += ["", totals_line(corner, states[corner])]
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(description="Centre checks of the refined grids, per corner and cell")
    parser.add_argument("--build", required=True, help="the build folder, such as build/r8")
    parser.add_argument("--corners", required=True, help='corner names, such as "tt_025C_1v80"')
    parser.add_argument("--cells", required=True, help='short cell names, such as "clkinv_8 a221oi_1"')
    parser.add_argument("--run", required=True, help="a sentence naming the run that made the figures")
    parser.add_argument("--out", required=True, help="the Markdown file to write")
    parser.add_argument("--pending", help="signoff/pending, whose rows withhold cells that have a fragment")
    parser.add_argument("--pending-names", default="", help="the configurations (and build) whose liberty rows withhold a cell from this build; default any")
    options = parser.parse_args(arguments)

    corners = options.corners.split()
    cells = options.cells.split()
    run = options.run.strip()
    problems = []
    if not corners:
        problems.append("--corners is empty")
    if not cells:
        problems.append("--cells is empty")
    if not run:
        problems.append("--run is empty; name the commit and command of the run")
    for name in sorted({cell for cell in cells if cells.count(cell) > 1}):
        problems.append(f"--cells names {name} more than once")
    if not os.path.isdir(options.build):
        problems.append(f"{options.build}: no such folder")
    pending = ""
    if options.pending:
        try:
            with open(options.pending) as stream:
                pending = rows_of(stream.read(), options.pending_names.split())
        except OSError as error:
            problems.append(f"{options.pending}: {error}")

    # Every cell is read and checked before the report is written
    states = {}
    if not problems:
        for corner in corners:
            folder = os.path.join(options.build, corner, "cells")
            if not os.path.isdir(folder):
                problems.append(f"{folder}: no such folder for corner {corner}")
                continue
            states[corner] = []
            for cell in cells:
                try:
                    states[corner].append(cell_state(options.build, corner, cell, pending))
                except (InputError, OSError) as error:
                    problems.append(str(error))

    return finish("unseen_report", options.out, problems, lambda: markdown(options.build, corners, states, run))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
