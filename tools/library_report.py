#!/usr/bin/python3
import argparse
import csv
import decimal
import json
import os
import re
import sys
from decimal import Decimal

import corners_report
from corners_report import COLUMNS, TABLES, median, percent_text
from report_common import finish
from unseen_report import PREFIX, InputError, read_edges, rows_of, share_text, withholding_row

NAME = re.compile(r"[A-Za-z0-9_]+")
CORNER = re.compile(r"[A-Za-z0-9_.+-]+")
PRECISION = 50
STATES = ("written", "withheld", "failed")
ITEM_ORDER = ("pass", "fail", "fail under a pending row", "pending", "n/a")

# Lines of the characterise log that report the decks of one round
ROUND = re.compile(r"(\S+) at (\S+): ([0-9]+) arc transients and ([0-9]+) capacitance transients in ([0-9]+) decks "
                   r"on ([0-9]+) workers")
DECK = re.compile(r"  (\S+) at (\S+): deck (\S+) \(([0-9]+) transients(?:, [0-9]+ measurements missed)?\) "
                  r"(run|from cache|failed), ([0-9]+) of ([0-9]+) decks done at ([0-9]+\.[0-9]) s")
TOTAL = re.compile(r"(\S+) at (\S+): ([0-9]+) transients in ([0-9]+\.[0-9]) s wall")
CLAIMS = (": deck ", " decks on ", " s wall")
DECK_NAME = re.compile(r"([A-Za-z0-9_.+-]*?)(arc|capacitance)-([0-9]+)")


# CELL LIST

def read_cell_list(path):
    """Listed cells as (short name, family) in order, and the left-out cells as (short name, reason)."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    listed, left_out, seen = [], [], {}
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        if line.startswith("#"):
            match = re.fullmatch(r"# (\S+) left out: (.+)", line)
            if not match:
                raise InputError(f"{where}: the comment does not read '# SHORT_NAME left out: REASON': '{line}'")
            short, reason = match[1], match[2].strip()
            left_out.append((short, reason))
        else:
            fields = line.split()
            if len(fields) != 2 or not NAME.fullmatch(fields[0]) or not NAME.fullmatch(fields[1]):
                raise InputError(f"{where}: the line does not read 'SHORT_NAME FAMILY': '{line}'")
            short = fields[0]
            listed.append((fields[0], fields[1]))
        if short in seen:
            raise InputError(f"{where}: {short} appears a second time (first on line {seen[short]})")
        seen[short] = number
    if not listed:
        raise InputError(f"{path}: no cell is listed")
    return listed, left_out


# CHARACTERISE LOG

def deck_place(name, where):
    """The deck's prefix and its place in the pool's list: the arc decks by number, then the capacitance decks."""
    match = DECK_NAME.fullmatch(name)
    if not match:
        raise InputError(f"{where}: the deck name '{name}' does not end in arc-N or capacitance-N")
    return match[1], (match[2] == "capacitance", int(match[3]))


def deck_times(workers, decks, where):
    """Run time in seconds of each deck of one round, keyed by name. decks holds (name, status, finish) in the
    order of the log, which is the order the decks finished. The pool hands the decks out in list order to its
    workers, so the first workers decks start at 0 and deck workers + i (from 0) starts when the (i + 1)-th deck
    to finish finished. A deck taken from the cache runs no ngspice and counts 0."""
    finishes = [finish_time for _, _, finish_time in decks]
    places = {}
    prefixes = set()
    for name, status, finish_time in decks:
        prefix, place = deck_place(name, where)
        prefixes.add(prefix)
        places[name] = place
    if len(prefixes) > 1:
        raise InputError(f"{where}: the decks of one round carry different prefixes ({', '.join(sorted(prefixes))})")

    times = {}
    ordered = sorted(decks, key=lambda deck: places[deck[0]])
    for place, (name, status, finish_time) in enumerate(ordered):
        if place < workers:
            start = Decimal(0)
        elif place - workers < len(finishes):
            start = finishes[place - workers]
        else:
            raise InputError(f"{where}: deck {name} has no earlier finish to start at")
        if status == "from cache":
            times[name] = Decimal(0)
            continue
        if finish_time < start:
            raise InputError(f"{where}: deck {name} finished at {finish_time} s, before the {start} s at which the "
                             f"pool of {workers} workers would have started it")
        times[name] = finish_time - start
    return times


def read_log(path, cell, corner):
    """Rounds of decks of one cell corner, each as a dictionary, and whether the last round is left open."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    what = f"{PREFIX}{cell} at {corner}"

    rounds = []
    current = None
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        if not line.lstrip().startswith(PREFIX) or not any(claim in line for claim in CLAIMS):
            continue
        header, deck, total = ROUND.fullmatch(line), DECK.fullmatch(line), TOTAL.fullmatch(line)
        match = header or deck or total
        if not match:
            raise InputError(f"{where}: the line does not read as duty-corner characterise writes it: '{line}'")
        if f"{match[1]} at {match[2]}" != what:
            raise InputError(f"{where}: the line is of {match[1]} at {match[2]}, not of {what}")

        if header:
            if current is not None:
                raise InputError(f"{where}: a round starts before the round of line {current['line']} ends")
            workers = int(header[6])
            if workers < 1:
                raise InputError(f"{where}: the pool has {workers} workers")
            current = {"line": number, "transients": int(header[3]) + int(header[4]), "count": int(header[5]),
                       "workers": workers, "decks": [], "logged": 0, "run": 0}
        elif deck:
            if current is None:
                raise InputError(f"{where}: a deck line outside any round")
            name, transients, status = deck[3], int(deck[4]), deck[5]
            done, count, seconds = int(deck[6]), int(deck[7]), Decimal(deck[8])
            if count != current["count"]:
                raise InputError(f"{where}: the line counts {count} decks, its round {current['count']}")
            if done != len(current["decks"]) + 1:
                raise InputError(f"{where}: deck {done} of {count} follows deck {len(current['decks'])}")
            if any(name == earlier[0] for earlier in current["decks"]):
                raise InputError(f"{where}: deck {name} finishes a second time in one round")
            if current["decks"] and seconds < current["decks"][-1][2]:
                raise InputError(f"{where}: deck {name} is done at {seconds} s, before the deck on the line above")
            current["decks"].append((name, status, seconds))
            current["logged"] += transients
            if status != "from cache":
                current["run"] += transients
        else:
            if current is None:
                raise InputError(f"{where}: a round total outside any round")
            if len(current["decks"]) != current["count"]:
                raise InputError(f"{where}: the round of line {current['line']} ends after {len(current['decks'])} "
                                 f"of its {current['count']} decks")
            if int(total[3]) != current["transients"] or current["logged"] != current["transients"]:
                raise InputError(f"{where}: the round of line {current['line']} counts {current['transients']} "
                                 f"transients, its decks {current['logged']} and its total {total[3]}")
            rounds.append(current)
            current = None
    if current is not None:
        current["open"] = True
        rounds.append(current)

    for one in rounds:
        one["times"] = deck_times(one["workers"], one["decks"], f"{path}:{one['line']}")
    return rounds


# ONE CELL CORNER

def text_lines(path):
    try:
        with open(path) as stream:
            return stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {error}") from None


def cell_corner(build, corner, cell, family, pending):
    """State, figures and cost of one cell at one corner."""
    stem = os.path.join(build, corner, "cells", PREFIX + cell)
    fragment, note, table, log = stem + ".lib", stem + ".failed", stem + ".unseen.tsv", stem + ".characterise.log"
    has_fragment, has_note, has_table, has_log = (os.path.isfile(path) for path in (fragment, note, table, log))
    row = withholding_row(pending, corner, cell)

    if has_fragment and has_note:
        raise InputError(f"{cell} at {corner}: {note} sits beside the fragment {fragment}")
    if has_note:
        state = "failed"
    elif row:
        state = "withheld"
    elif has_fragment:
        state = "written"
    else:
        raise InputError(f"{cell} at {corner}: no fragment {fragment}, no note {note} and no row on the pending "
                         "list, so the run may not have finished")
    if has_fragment and not has_table:
        raise InputError(f"{cell} at {corner}: the fragment {fragment} has no {table} beside it")
    if not has_log and state != "failed":
        raise InputError(f"{cell} at {corner}: no log {log}")

    # A failed run's note is the last three lines of its log. A note without a log comes from the extraction,
    # before any deck ran, and a log whose end differs from the note is left from an earlier run.
    note_lines = text_lines(note) if has_note else None
    if has_note and has_log and text_lines(log)[-3:] != note_lines:
        raise InputError(f"{cell} at {corner}: {note} is not the end of {log}, so the log may be left from an "
                         "earlier run")
    rounds = read_log(log, cell, corner) if has_log else []
    if has_log and not rounds and state != "failed":
        raise InputError(f"{log}: no round of decks, though the cell was not reported failed")
    if rounds and rounds[-1].get("open") and state != "failed":
        raise InputError(f"{log}:{rounds[-1]['line']}: the last round has no total line, though the cell was not "
                         "reported failed")
    # the extraction names its run folder by its absolute path, which says nothing off this machine
    here = os.getcwd().rstrip(os.sep) + os.sep
    filled = [line.strip().replace(here, "") for line in note_lines or [] if line.strip()]
    return {
        "cell": cell, "family": family, "corner": corner, "state": state, "row": row, "characterised": has_log,
        "cached": any(status == "from cache" for one in rounds for _, status, _ in one["decks"]),
        "note": (filled[-1] if filled else "the note is empty") if has_note else None,
        "edges": read_edges(table) if has_table else None,
        "transients": sum(one["run"] for one in rounds),
        "seconds": sum((sum(one["times"].values(), Decimal(0)) for one in rounds), Decimal(0)),
    }


# REFERENCE AND SIGNOFF

def read_reference(path):
    """Entries of signoff's reference CSV as (short cell, table, |error| in percent)."""
    entries = []
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            if header is None:
                raise InputError(f"{path}: the file is empty, with no header")
            if tuple(field.strip() for field in header) != COLUMNS:
                raise InputError(f"{path}:1: the header reads '{','.join(header)}', not the '{','.join(COLUMNS)}' "
                                 "that signoff writes")
            for fields in reader:
                # each row is read as the corners report reads it, and its table kept beside it
                try:
                    cell, magnitude, _ = corners_report.read_entry(fields, f"{path}:{reader.line_num}")
                except corners_report.InputError as error:
                    raise InputError(str(error)) from None
                entries.append((cell, fields[COLUMNS.index("table")].strip(), magnitude))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"{path}: {error}") from None
    if not entries:
        raise InputError(f"{path}: the header has no rows under it")
    return entries


def read_signoff(path):
    """The verdict of one signoff report and, per check, its status and its items counted by status."""
    try:
        with open(path) as stream:
            report = json.load(stream)
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {error}") from None
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise InputError(f"{path}: the report is not a JSON object")
    verdict = report.get("verdict")
    if not isinstance(verdict, str) or not verdict.strip():
        raise InputError(f"{path}: the report has no verdict")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise InputError(f"{path}: the report has no checks")

    rows = []
    for name, check in checks.items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str) or not check["status"]:
            raise InputError(f"{path}: check {name} has no status")
        items = check.get("items")
        if not isinstance(items, list):
            raise InputError(f"{path}: check {name} has no list of items")
        counts = {}
        for place, item in enumerate(items, start=1):
            if not isinstance(item, dict) or not isinstance(item.get("status"), str) or not item["status"]:
                raise InputError(f"{path}: item {place} of check {name} has no status")
            # signoff keeps a failing item's status and adds the reason of the pending row that covers it
            kind = f"{item['status']} under a pending row" if item.get("pending") else item["status"]
            counts[kind] = counts.get(kind, 0) + 1
        rows.append((name, check["status"], counts))
    return verdict, rows


# FIGURES

def minutes(seconds, places="0.1"):
    return str((seconds / 60).quantize(Decimal(places), rounding=decimal.ROUND_HALF_UP))


def whole(value):
    return f"{value.quantize(Decimal(1), rounding=decimal.ROUND_HALF_UP):,f}"


def worst_share(states):
    """The greatest final delay or slew share over the tables of the given cell corners, and its cell; ties go to
    the first. None when no cell corner has figures."""
    worst = None
    for state in states:
        for row in state["edges"] or []:
            for kind in ("delay", "slew"):
                share = row[f"{kind}_share_after"]
                if worst is None or share > worst[0]:
                    worst = (share, state["cell"])
    return worst


def worst_text(worst):
    return "none, every cell failed" if worst is None else f"{share_text(worst[0])} ({worst[1]})"


def family_median(entries, cells):
    values = [value for cell, _, value in entries if cell in cells]
    return percent_text(median(values)) if values else None


def item_text(counts):
    if not counts:
        return "no items"
    names = [name for name in ITEM_ORDER if name in counts] + sorted(set(counts) - set(ITEM_ORDER))
    return ", ".join(f"{counts[name]} {name}" for name in names)


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|---" * len(headings) + "|"]
    lines += ["| " + " | ".join(str(field).replace("|", "\\|") for field in row) + " |" for row in rows]
    return lines


# MARKDOWN

def counted(number, one, many):
    return f"One {one}" if number == 1 else f"{number} {many}"


def cost_lines(families, missions, states, listed_count):
    """The cost per measured cell corner and the estimate of the whole library, for both outputs. A cell corner is
    measured when it has a characterise log and took no deck from the cache."""
    measured = {corner: [state for state in states[corner] if state["characterised"] and not state["cached"]]
                for corner in missions}
    headings = ["Family", "Cell corners measured"]
    for corner in missions:
        headings += [f"Transients per cell corner, {corner}", f"CPU minutes per cell corner, {corner}"]
    rows = []
    for family in families + [None]:
        chosen = {corner: [state for state in measured[corner] if family is None or state["family"] == family]
                  for corner in missions}
        row = [family or "all families", str(sum(len(chosen[corner]) for corner in missions))]
        for corner in missions:
            count = len(chosen[corner])
            if not count:
                row += ["none measured"] * 2
                continue
            row += [whole(Decimal(sum(state["transients"] for state in chosen[corner])) / count),
                    minutes(sum((state["seconds"] for state in chosen[corner]), Decimal(0)) / count, "0.01")]
        rows.append(row)

    totals, estimates = [], []
    for corner in missions:
        count = len(measured[corner])
        seconds = sum((state["seconds"] for state in measured[corner]), Decimal(0))
        transients = sum(state["transients"] for state in measured[corner])
        totals.append(f"{count} cell corners ran {transients:,} transients in {minutes(seconds)} CPU-minutes at "
                      f"{corner}")
        if not count:
            estimates.append(f"an unknown cost at {corner} (no cell corner measured there)")
            continue
        hours = (seconds * listed_count / count / 3600).quantize(Decimal("0.1"), rounding=decimal.ROUND_HALF_UP)
        scaled = whole(Decimal(transients) * listed_count / count)
        estimates.append(f"about {scaled} transients and {hours} CPU-hours at {corner}")

    lines = table(headings, rows) + [""]
    unlogged = sum(1 for corner in missions for state in states[corner] if not state["characterised"])
    cached = sum(1 for corner in missions for state in states[corner] if state["cached"])
    if unlogged:
        lines += [f"{counted(unlogged, 'failed cell corner has', 'failed cell corners have')} no characterise log, "
                  "because the cell failed before any deck ran.", ""]
    if cached:
        lines += [f"{counted(cached, 'cell corner took', 'cell corners took')} decks from the cache, so "
                  f"{'its' if cached == 1 else 'their'} logs understate the cost.", ""]
    lines += [
        "The figures per cell corner are taken over the measured cell corners alone, failed cells included where "
        "their decks ran. In all, " + " and ".join(totals) + ".",
        "",
    ]
    if not any(measured.values()):
        lines.append(f"The cost of the whole library of {listed_count} cells cannot be estimated from this build, "
                     "because no cell corner was measured.")
    else:
        lines.append(f"The whole library of {listed_count} cells would take " + " and ".join(estimates) + ". This "
                     "estimate takes every cell of the families not built yet to cost as much as the mean measured "
                     "cell corner of the families built so far at the same corner. Cells of other functions and "
                     "sizes can cost more or less.")
    return lines


def markdown(options, families, cells, listed, left_out, states, entries, signoffs):
    missions, fresh = options.missions, options.fresh
    listed_count = len(listed)
    built = [cell for cell, family in listed if family in families]
    lines = [
        "# The whole library",
        "",
        f"The build covers {len(built)} cells in {len(families)} families, out of the {listed_count} cells of the "
        f"kit that duty-corner cells lists, at {len(missions)} corners ({', '.join(missions)}) in {options.build}. "
        f"{options.run}",
        "",
        f"A cell at a corner is written when its fragment is merged into the corner's library. It is withheld when "
        f"a row on {options.pending} keeps it out, and failed when its run left a .failed note and no fragment. "
        f"The kit median is the median of |ours - kit| / kit over every delay and slew entry of the written cells "
        f"at {fresh}, as signoff's reference check takes it. The final share is the error at the centres of the "
        "refined grid as a fraction of the bound, so 1.00 lies on the bound. It is the greatest delay or slew "
        "share over the tables of every cell of the family that has figures, written or not. Transients are those "
        "run in ngspice. The CPU time of a cell corner is the sum of its decks' run times, each rebuilt from the "
        "finish times in the characterise log for a pool that hands the decks out in list order, first come first "
        "served. A deck taken from the cache counts no time and no transients, and the ageing and extraction steps "
        "are not counted.",
        "",
        "This file is generated by tools/library_report.py from the build folder, the cell list, the pending list "
        "and signoff's reports.",
    ]
    if entries is None:
        lines += ["", f"No reference CSV was given, so no kit median is reported at {fresh}."]

    # FAMILIES
    headings = ["Family", "Cells"]
    for corner in missions:
        headings += [f"Written at {corner}", f"Withheld at {corner}", f"Failed at {corner}"]
    if entries is not None:
        headings.append(f"Kit median \\|error\\| at {fresh} (%)")
    headings += [f"Worst final share at {corner} (cell)" for corner in missions]
    for corner in missions:
        headings += [f"Transients at {corner}", f"CPU minutes at {corner}"]
    rows = []
    for family in families + [None]:
        members = [cell for cell in cells if family is None or cells[cell] == family]
        row = [family or "all families", str(len(members))]
        chosen = {corner: [state for state in states[corner] if state["cell"] in members] for corner in missions}
        for corner in missions:
            row += [str(sum(1 for state in chosen[corner] if state["state"] == state_name)) for state_name in STATES]
        if entries is not None:
            written = {state["cell"] for state in chosen[fresh] if state["state"] == "written"}
            row.append(family_median(entries, written) or "no written cell")
        row += [worst_text(worst_share(chosen[corner])) for corner in missions]
        for corner in missions:
            row += [f"{sum(state['transients'] for state in chosen[corner]):,}",
                    minutes(sum((state["seconds"] for state in chosen[corner]), Decimal(0)))]
        rows.append(row)
    lines += ["", "## Families", ""] + table(headings, rows)

    # TABLE CLASSES
    if entries is not None:
        written = {state["cell"] for state in states[fresh] if state["state"] == "written"}
        headings = ["Family"] + [f"{name} (%)" for name in TABLES]
        rows = []
        for family in families + [None]:
            members = {cell for cell in written if family is None or cells[cell] == family}
            row = [family or "all families"]
            for name in TABLES:
                values = [value for cell, kind, value in entries if cell in members and kind == name]
                row.append(percent_text(median(values)) if values else "no written cell")
            rows.append(row)
        lines += ["", f"## Kit median per table at {fresh}", "",
                  f"The median |error| against the kit at {fresh} is taken per table class over the written cells, "
                  "first per family and then over all families.", ""] + table(headings, rows)

    # WITHHELD AND FAILED
    lines += ["", "## Cells withheld or failed", ""]
    rows = []
    for corner in missions:
        for state in states[corner]:
            if state["state"] == "written":
                continue
            trial = family_median(options.trial_entries, {state["cell"]}) if options.trial_entries else None
            if state["state"] == "failed":
                detail = f"last line: {state['note']}"
            elif corner != fresh:
                detail = f"no kit comparison at {corner}"
                if trial:
                    detail += f"; own median {trial} % at {fresh} in the trial library"
            elif trial:
                detail = f"own median {trial} % in the trial library"
            elif entries is None:
                detail = "no reference CSV given"
            else:
                own = family_median(entries, {state["cell"]})
                detail = f"own median {own} %" if own else "not in the reference CSV"
            key = f"`{state['row']}`" if state["row"] else "none"
            rows.append([state["cell"], corner, state["state"], detail, key])
    if rows:
        lines += table(["Cell", "Corner", "State", "Detail", "Pending row"], rows)
    else:
        lines.append("Every cell was written at every corner.")

    # SIGNOFF
    lines += ["", "## Signoff", ""]
    if not signoffs:
        lines.append("No signoff report was given, so signoff's verdicts are not reported here.")
    for name, path, (verdict, checks) in signoffs:
        lines += [f"Configuration {name} ({path}) gives the verdict {verdict}.", ""]
        lines += table(["Check", "Status", "Items"], [[check, status, item_text(counts)]
                                                       for check, status, counts in checks]) + [""]
    if signoffs:
        lines.pop()

    # COST
    lines += ["", "## Cost", ""] + cost_lines(families, missions, states, listed_count)

    # OUT OF SCOPE
    lines += ["", "## Cells outside the scope", ""]
    if left_out:
        reasons = []
        for _, reason in left_out:
            if reason not in reasons:
                reasons.append(reason)
        rows = []
        for reason in reasons:
            names = [cell for cell, because in left_out if because == reason]
            rows.append([reason, str(len(names)), ", ".join(names)])
        lines += [f"The cell list leaves {len(left_out)} cells of the kit out, by reason:", ""]
        lines += table(["Reason", "Cells", "Names"], rows)
    else:
        lines.append("The cell list leaves no cell of the kit out.")
    return "\n".join(lines) + "\n"


def throughput(options, families, listed, states):
    lines = [
        "## The whole library",
        "",
        f"{options.run} The CPU time of a cell corner is the sum of its decks' run times, rebuilt from the finish "
        "times in its characterise log, without the ageing and extraction steps.",
        "",
    ]
    return "\n".join(lines + cost_lines(families, options.missions, states, len(listed))) + "\n"


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(description="Report of the whole library: states, accuracy, signoff and cost")
    parser.add_argument("--cells", required=True, help="the output of duty-corner cells")
    parser.add_argument("--families", required=True, help='the families built so far, such as "inv buf"')
    parser.add_argument("--build", required=True, help="the library's build folder, such as build/library")
    parser.add_argument("--missions", required=True, help='the corners built, such as "tt_025C_1v80"')
    parser.add_argument("--fresh", required=True, help="the corner that the reference CSV compares with the kit")
    parser.add_argument("--pending", required=True, help="signoff/pending, whose rows withhold cells")
    parser.add_argument("--pending-names", default="", help="the configurations (and build) whose liberty rows withhold a cell from this build; default any")
    parser.add_argument("--signoff", action="append", default=[], metavar="NAME=PATH",
                        help="a signoff configuration and its report.json, once per configuration")
    parser.add_argument("--reference", help="signoff's models/reference.CORNER.csv of the fresh corner")
    parser.add_argument("--trial-reference", help="the same CSV of a trial library at the fresh corner that holds "
                        "every cell with a fragment, withheld ones included, for their own medians")
    parser.add_argument("--run", required=True, help="a sentence naming the run that made the build")
    parser.add_argument("--out", required=True, help="the Markdown file to write")
    parser.add_argument("--throughput", help="also write the cost table as a Markdown fragment to this file")
    options = parser.parse_args(arguments)

    options.missions = options.missions.split()
    options.run = " ".join(options.run.split())
    families = options.families.split()
    problems = []
    if not options.missions:
        problems.append("--missions is empty")
    for name in sorted({corner for corner in options.missions if options.missions.count(corner) > 1}):
        problems.append(f"--missions names {name} more than once")
    for corner in options.missions:
        if not CORNER.fullmatch(corner):
            problems.append(f"--missions names '{corner}', which holds characters other than letters, digits "
                            "and _ . + -")
    if options.fresh not in options.missions:
        problems.append(f"--fresh {options.fresh} is not one of --missions")
    if not families:
        problems.append("--families is empty")
    for name in sorted({family for family in families if families.count(family) > 1}):
        problems.append(f"--families names {name} more than once")
    if not options.run:
        problems.append("--run is empty; name the commit and command of the run")
    if not os.path.isdir(options.build):
        problems.append(f"{options.build}: no such folder")

    signoff_paths = []
    for value in options.signoff:
        name, equals, path = value.partition("=")
        if not equals or not name.strip() or not path.strip():
            problems.append(f"--signoff '{value}' is not NAME=PATH with both parts filled in")
        elif any(name.strip() == earlier for earlier, _ in signoff_paths):
            problems.append(f"--signoff names {name.strip()} more than once")
        else:
            signoff_paths.append((name.strip(), path.strip()))

    listed, left_out, pending = [], [], ""
    try:
        listed, left_out = read_cell_list(options.cells)
    except InputError as error:
        problems.append(str(error))
    try:
        with open(options.pending) as stream:
            pending = rows_of(stream.read(), options.pending_names.split())
    except (OSError, UnicodeDecodeError) as error:
        problems.append(f"{options.pending}: {error}")
    cells = {cell: family for cell, family in listed if family in families}
    if listed:
        for family in families:
            if family not in cells.values():
                problems.append(f"--families names {family}, which has no cell in {options.cells}")

    # Every file is read and checked before the report is written
    with decimal.localcontext() as context:
        context.prec = PRECISION
        states = {}
        if not problems:
            for corner in options.missions:
                folder = os.path.join(options.build, corner, "cells")
                if not os.path.isdir(folder):
                    problems.append(f"{folder}: no such folder for corner {corner}")
                    continue
                states[corner] = []
                for cell, family in cells.items():
                    try:
                        states[corner].append(cell_corner(options.build, corner, cell, family, pending))
                    except InputError as error:
                        problems.append(str(error))

        entries = None
        if options.reference:
            try:
                entries = read_reference(options.reference)
            except InputError as error:
                problems.append(str(error))
        if entries is not None and options.fresh in states:
            held = {cell for cell, _, _ in entries}
            for state in states[options.fresh]:
                if state["state"] == "written" and state["cell"] not in held:
                    problems.append(f"{options.reference}: no entry of {state['cell']}, which is written at "
                                    f"{options.fresh}")
                if state["state"] == "failed" and state["cell"] in held:
                    problems.append(f"{options.reference}: entries of {state['cell']}, which failed at "
                                    f"{options.fresh}, so the CSV may be from another build")

        options.trial_entries = None
        if options.trial_reference:
            try:
                options.trial_entries = read_reference(options.trial_reference)
            except InputError as error:
                problems.append(str(error))
        if options.trial_entries is not None and options.fresh in states:
            held = {cell for cell, _, _ in options.trial_entries}
            for state in states[options.fresh]:
                if state["state"] == "withheld" and state["cell"] not in held:
                    problems.append(f"{options.trial_reference}: no entry of {state['cell']}, which is withheld at "
                                    f"{options.fresh}")

        signoffs = []
        for name, path in signoff_paths:
            try:
                signoffs.append((name, path, read_signoff(path)))
            except InputError as error:
                problems.append(str(error))

        family_order = []
        for _, family in listed:
            if family in families and family not in family_order:
                family_order.append(family)
        status = finish("library_report", options.out, problems,
                        lambda: markdown(options, family_order, cells, listed, left_out, states, entries, signoffs))
        if status == 0 and options.throughput:
            status = finish("library_report", options.throughput, [],
                            lambda: throughput(options, family_order, listed, states))
        return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
