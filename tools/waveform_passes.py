#!/usr/bin/python3
import argparse
import decimal
import os
import re
import sys
from decimal import Decimal

from report_common import finish
from unseen_report import BOUND, PREFIX, InputError, edge_name, read_edges

KEY = ("related", "output", "sense", "edge")
SAME_STATE = "same state"
STATE_SWITCH = "state switch"
NUMBER = r"[+-]?(?:[0-9]+\.?[0-9]*(?:e[+-]?[0-9]+)?|\.[0-9]+|inf|nan)"
TABLE = r"(?P<related>\S+) to (?P<output>\S+) \((?P<sense>[^()]+)\) "

# LOG LINES as refineGrids and ecsmLeftOut write them
PASS_LINE = re.compile(
    rf"(?P<what>\S+ at \S+) {TABLE}(?P<edge>rise|fall): waveform pass (?P<pass>[0-9]+) grows the grid from "
    r"(?P<from_rows>[0-9]+)x(?P<from_columns>[0-9]+) to (?P<rows>[0-9]+)x(?P<columns>[0-9]+)")
LEFT_OUT_LINE = re.compile(
    rf"ECSM left out: (?P<what>\S+ at \S+): {TABLE}(?P<edge>rise|fall)_transition ECSM waveform at {NUMBER} of "
    rf"vdd at the grid-cell centre slew {NUMBER} ns, load {NUMBER} fF \[[^\]]*\] gives {NUMBER} ps from the "
    rf"table against {NUMBER} ps from ngspice(?: \(the nearer end of the states' range\))?, {NUMBER} %, "
    rf"(?P<share>{NUMBER}) of the bound \(5 % or 2 ps\)(?: after (?P<passes>[0-9]+) waveform passes)?; "
    r"(?P<kind>same state: \[[^\]]*\] is slowest at the centre and its four corners"
    r"|state switch: the slowest states at the four corners are \[[^\]]*\](?:, \[[^\]]*\])* "
    r"and at the centre \[[^\]]*\]); "
    rf"crossings at that level:(?: \[[^\]]*\] {NUMBER} ps(?:, \[[^\]]*\] {NUMBER} ps)*)?")
PASS_START = re.compile(r"waveform pass\b")
LEFT_OUT_START = "ECSM left out"


# READING

def edge_key(row):
    return tuple(row[column] for column in KEY)


def read_table(path):
    """The edges of one .unseen.tsv keyed by related, output, sense and edge, each with its line number."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    edges = {}
    for index, row in enumerate(read_edges(path)):
        row["line"] = index + 2
        key = edge_key(row)
        if key in edges:
            raise InputError(f"{path}:{row['line']}: {edge_name(row)} is on line {edges[key]['line']} already")
        edges[key] = row
    return edges


def read_log(path, corner, cell, edges):
    """The waveform passes and left-out lines of one characterisation log, keyed by edge."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    what = f"{PREFIX}{cell} at {corner}"
    passes = {}
    left_out = {}
    with open(path, errors="replace") as stream:
        lines = stream.read().splitlines()
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        text = line.strip()
        if text.startswith(LEFT_OUT_START):
            kind = "left-out"
            match = LEFT_OUT_LINE.fullmatch(text)
        elif PASS_START.search(text):
            kind = "waveform-pass"
            match = PASS_LINE.fullmatch(text)
        else:
            continue
        if not match:
            raise InputError(f"{where}: a {kind} line that does not parse: {text}")
        if match["what"] != what:
            raise InputError(f"{where}: the {kind} line names {match['what']}, not {what}")
        key = edge_key(match)
        if key not in edges:
            raise InputError(f"{where}: the {kind} line is for {edge_name(match)}, which the cell's table lacks")

        if kind == "waveform-pass":
            grid = (int(match["rows"]), int(match["columns"]))
            passes.setdefault(key, {})[int(match["pass"])] = (grid, number)
        else:
            if key in left_out:
                raise InputError(f"{where}: a second left-out line for {edge_name(match)}, the first is on line "
                                 f"{left_out[key]['line']}")
            left_out[key] = {
                "line": number,
                "kind": SAME_STATE if match["kind"].startswith(SAME_STATE) else STATE_SWITCH,
                "passes": int(match["passes"] or 0),
            }
    return passes, left_out


def compare_cell(before_build, after_build, corner, cell):
    """One record per edge of one cell, with both builds' figures and the after build's log."""
    stem = os.path.join("cells", PREFIX + cell)
    before_path = os.path.join(before_build, corner, stem + ".unseen.tsv")
    after_path = os.path.join(after_build, corner, stem + ".unseen.tsv")
    log_path = os.path.join(after_build, corner, stem + ".characterise.log")
    before = read_table(before_path)
    after = read_table(after_path)

    # The same edges in both builds
    for key, row in before.items():
        if key not in after:
            raise InputError(f"{before_path}:{row['line']}: {edge_name(row)} is missing from {after_path}")
    for key, row in after.items():
        if key not in before:
            raise InputError(f"{after_path}:{row['line']}: {edge_name(row)} is missing from {before_path}")

    passes, left_out = read_log(log_path, corner, cell, after)
    records = []
    for key, old in before.items():
        new = after[key]
        where = f"{after_path}:{new['line']}"
        taken = passes.get(key, {})
        line = left_out.get(key)
        missed_before = old["waveform_share_after"] > BOUND
        misses_after = new["waveform_share_after"] > BOUND

        # The log and the table must tell the same story
        if line and not misses_after:
            raise InputError(f"{log_path}:{line['line']}: {edge_name(new)} is left out, but {where} gives its "
                             f"waveform share as {new['waveform_share_after']}, within the bound")
        if misses_after and not line:
            if missed_before and not taken:
                raise InputError(f"{where}: {edge_name(new)} missed before, took no waveform pass and has no "
                                 f"left-out line in {log_path}, yet its waveform share is "
                                 f"{new['waveform_share_after']}")
            raise InputError(f"{where}: the waveform share {new['waveform_share_after']} of {edge_name(new)} "
                             f"is past the bound, but {log_path} has no left-out line for it")
        if line and line["passes"] != len(taken):
            raise InputError(f"{log_path}:{line['line']}: the left-out line of {edge_name(new)} counts "
                             f"{line['passes']} waveform passes, the log has {len(taken)}")
        if taken:
            # Waveform passes come last, so the latest one leaves the final grid
            last = max(taken)
            grid, number = taken[last]
            if grid != (new["rows"], new["columns"]) or last != new["passes"]:
                raise InputError(f"{log_path}:{number}: waveform pass {last} leaves {edge_name(new)} at "
                                 f"{grid[0]}x{grid[1]}, but {where} gives {new['rows']}x{new['columns']} after "
                                 f"{new['passes']} passes, so the log and the table are of different runs")

        if line:
            kind = line["kind"]
        elif taken:
            kind = SAME_STATE
        else:
            kind = "none"
        records.append({"corner": corner, "cell": cell, "table": edge_name(new), "before": old, "after": new,
                        "missed_before": missed_before, "misses_after": misses_after, "passes": len(taken),
                        "kind": kind, "left_out": line is not None})
    return records


# FIGURES

def transients(row):
    return row["grid_transients"] + row["added_transients"] + row["centre_transients"]


def change_text(before, after):
    """The change from before to after in percent of before, signed, to one decimal rounded half up."""
    if before == 0:
        return "none" if after == 0 else "new"
    with decimal.localcontext() as context:
        context.rounding = decimal.ROUND_HALF_UP
        value = (Decimal(after - before) * 100 / Decimal(before)).quantize(Decimal("0.1"))
    if value == 0:
        return "0.0 %"
    return f"{value:+} %"


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def grid_text(row):
    return f"{row['rows']}x{row['columns']}"


def summary_row(name, records):
    before = sum(transients(record["before"]) for record in records)
    after = sum(transients(record["after"]) for record in records)
    counts = (
        sum(record["missed_before"] for record in records),
        sum(record["misses_after"] for record in records),
        sum(record["misses_after"] and record["kind"] == SAME_STATE for record in records),
        sum(record["misses_after"] and record["kind"] == STATE_SWITCH for record in records),
        sum(record["passes"] > 0 for record in records),
        before,
        after,
    )
    return [name] + [str(count) for count in counts] + [change_text(before, after)]


def edge_row(record):
    before, after = record["before"], record["after"]
    return [record["corner"], record["cell"], record["table"], str(before["waveform_share_after"]), record["kind"],
            str(record["passes"]), str(after["waveform_share_after"]), grid_text(before), grid_text(after),
            str(transients(before)), str(transients(after))]


# MARKDOWN

CORNER_HEADINGS = ("Cell", "Left out before", "Left out after", "Same state", "State switch",
                   "Edges with waveform passes", "Transients before", "Transients after", "Change")
EDGE_HEADINGS = ("Corner", "Cell", "Table", "Share before", "Kind", "Waveform passes", "Share after",
                 "Grid before", "Grid after", "Transients before", "Transients after")


def table_lines(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|---" * len(headings) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in row) + " |")
    return lines


def markdown(before_build, after_build, corners, cells, records, run_before, run_after):
    lines = [
        "# ECSM waveform passes",
        "",
        f"We compare two builds of {counted(len(cells), 'cell')} at {counted(len(corners), 'corner')} to see what "
        f"the waveform passes change. The before build ({before_build}) was made without them and the after "
        f"build ({after_build}) with them. The share of a timing table is the worst error of its ECSM waveform "
        "at a centre of the final grid over the bound, which is 5 % of the ngspice value or 2 ps, whichever is "
        "larger. It is read from waveform_share_after in CELL.unseen.tsv, and a table whose share is above 1 has "
        "its ECSM waveforms left out of the library.",
        "",
        "The waveform passes an edge took are counted in the after build's CELL.characterise.log, which also "
        "gives the kind of every miss that remains. A miss is of the same state when one side state is slowest "
        "at the grid-cell centre and at its four corners, which is where a waveform pass can help, and a state "
        "switch otherwise. An edge that took a waveform pass and has no left-out line counts as the same state. "
        "Transients are the sum of the grid, added and centre transients, and the change is that of the after "
        "build in percent of the before build.",
    ]

    for corner in corners:
        here = [record for record in records if record["corner"] == corner]
        rows = [summary_row(cell, [record for record in here if record["cell"] == cell]) for cell in cells]
        rows.append(summary_row("All cells", here))
        lines += ["", f"## {corner}", ""] + table_lines(CORNER_HEADINGS, rows)

    lines += ["", "## Tables that missed or took a waveform pass", ""]
    listed = [record for record in records if record["missed_before"] or record["passes"] or record["misses_after"]]
    if listed:
        lines += ["Every table that missed the bound in either build or took a waveform pass is listed.", ""]
        lines += table_lines(EDGE_HEADINGS, [edge_row(record) for record in listed])
    else:
        lines.append("No table missed the bound in either build, and none took a waveform pass.")

    lines += ["", "## Runs", "", f"- Before: {run_before}", f"- After: {run_after}"]
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(description="ECSM waveform misses of two builds, before and after the "
                                                 "waveform passes")
    parser.add_argument("--before", required=True, help="the build folder without waveform passes")
    parser.add_argument("--after", required=True, help="the build folder with waveform passes")
    parser.add_argument("--corners", required=True, help='corner names, such as "ss_100C_1v60"')
    parser.add_argument("--cells", required=True, help='short cell names, such as "clkinv_8 a221oi_1"')
    parser.add_argument("--run-before", required=True, help="a sentence naming the run of the before build")
    parser.add_argument("--run-after", required=True, help="a sentence naming the run of the after build")
    parser.add_argument("--out", required=True, help="the Markdown file to write")
    options = parser.parse_args(arguments)

    corners = options.corners.split()
    cells = options.cells.split()
    run_before = options.run_before.strip()
    run_after = options.run_after.strip()
    problems = []
    if not corners:
        problems.append("--corners is empty")
    if not cells:
        problems.append("--cells is empty")
    if not run_before:
        problems.append("--run-before is empty; name the commit and command of the run")
    if not run_after:
        problems.append("--run-after is empty; name the commit and command of the run")
    for name in sorted({corner for corner in corners if corners.count(corner) > 1}):
        problems.append(f"--corners names {name} more than once")
    for name in sorted({cell for cell in cells if cells.count(cell) > 1}):
        problems.append(f"--cells names {name} more than once")
    for build in (options.before, options.after):
        if not os.path.isdir(build):
            problems.append(f"{build}: no such folder")

    # Every cell is read and checked before the report is written
    records = []
    if not problems:
        for corner in corners:
            for cell in cells:
                try:
                    records += compare_cell(options.before, options.after, corner, cell)
                except (InputError, OSError) as error:
                    problems.append(str(error))

    return finish("waveform_passes", options.out, problems,
                  lambda: markdown(options.before, options.after, corners, cells, records, run_before, run_after))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
