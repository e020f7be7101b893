#!/usr/bin/python3
import argparse
import decimal
import os
import re
import sys
from decimal import Decimal

from report_common import finish, header_problem
from unseen_report import rows_of, withholding_row

PREFIX = "sky130_fd_sc_hd__"
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
NAME = re.compile(r"[A-Za-z0-9_.+-]+")
SECONDS_PER_YEAR = Decimal("31557600")  # the Julian year that duty-corner age counts a lifetime in
REASON_LENGTH = 60

PFET_COLUMNS = ("pfet", "gate", "class", "PD", "equivalent time (s)", "stress time (s)", "stage", "shift (mV)")
ARC_COLUMNS = ("cell", "arc", "points", "median ratio", "least ratio", "at slew (ns), load (pF)", "no-faster limit",
               "verdict")
LIMITS = ("every point", "fastest slew")
NETLISTS = {"plain": "the plain netlists, the kit's SPICE netlists without layout parasitics",
            "extracted": "the extracted netlists, magic's C-only extractions of the kit's layout"}

AGE = "duty-corner age"
CHECK = "duty-corner shift-check"

# Lines of a shifts report, each found by its start and then read whole
SHIFTS_LINES = {
    "title": (re.compile(r"# Shifts of "), re.compile(r"# Shifts of (\S+) at (\S+)")),
    "netlist kind": (re.compile(r"Netlist kind: "),
                     re.compile(r"Netlist kind: ([^ ,]+), .+, read from .+\. The pfets are named as that netlist "
                                r"names them\.")),
    "mission file": (re.compile(r"Mission file "), re.compile(r"Mission file (\S+)\.")),
    "model": (re.compile(r"NBTI model "),
              re.compile(r"NBTI model \S+, calibrated in \S+ \(scale (\S+) mV at (\S+) s, Ea (\S+) eV\)\.")),
    "profile": (re.compile(r"\S+ years at "),
                re.compile(r"(\S+) years at a stress voltage of (\S+) V under (?:a |the )?(.+), equivalent time "
                           r"(\S+) s at (\S+) C\.")),
    "field factor": (re.compile(r"Field factor "), re.compile(r"Field factor ([^ :]+)(?::| from) .+\.")),
    "recovery": (re.compile(r"No recovery credit"), re.compile(r"No recovery credit is given, .+\.")),
    "shift limit": (re.compile(r"Every shift lies within "),
                    re.compile(r"Every shift lies within max_shift_mv = (\S+) mV of \S+\.")),
    "probabilities": (re.compile(r"Static probabilities"),
                      re.compile(r"Static probabilities P\(pin = 1\):((?: \S+ \S+)+)\.")),
}
SHARED = ("model", "field factor", "recovery", "shift limit")
EXTRAPOLATION = re.compile(r"Extrapolation flags: none\.|Extrapolation: (.+)\.")

# Lines of a shift check report
CHECK_LINES = {
    "title": (re.compile(r"# Shift check of corner "), re.compile(r"# Shift check of corner (\S+)")),
    "twin": (re.compile(r"We compared the cell_rise tables "),
             re.compile(r"We compared the cell_rise tables of the aged library \S+ \(corner (\S+)\) with its fresh "
                        r"twin \S+ \(corner (\S+), every shift 0 V\)\..*")),
    "verdict": (re.compile(r"The check "),
                re.compile(r"The check (passes|fails)\. We compared ([0-9]+) arcs?, of which ([0-9]+) pass and "
                           r"([0-9]+) are listed misses\.")),
}
ARC = re.compile(r"(\S+) to (\S+), (\S+)")
LISTED = re.compile(r"listed miss \((.*)\), (median \S+ is not above 2.*|ratio \S+ at slew .* is below -1)")
MISS = re.compile(r"miss, (median \S+ is not above 2.*|ratio \S+ at slew .* is below -1)")
LIBRARY_CELL = re.compile(r"\s*cell\s*\(\s*(\"?)(" + PREFIX + r"[A-Za-z0-9_]+)\1\s*\)")


class InputError(Exception):
    pass


# READING

def read_lines(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: {error}") from None


def number(text, where, what):
    if not NUMBER.fullmatch(text):
        raise InputError(f"{where}: {what} is '{text}', not a number")
    return Decimal(text)


# A ratio just below zero keeps its sign (-0.00), as the shift check writes it, because it marks an aged arc
# that ran faster than its fresh twin
def rounded(value, places):
    with decimal.localcontext() as context:
        context.rounding = decimal.ROUND_HALF_UP
        return f"{value.quantize(Decimal(1).scaleb(-places)):f}"


def figure(text, where, what, places):
    """The number and its text rounded half up; a value past decimal arithmetic is an input problem."""
    value = number(text, where, what)
    try:
        return value, rounded(value, places)
    except decimal.DecimalException:
        raise InputError(f"{where}: {what} {text} lies outside the range of decimal arithmetic") from None


def one_line(lines, path, kind, patterns, writer):
    """Line number and match of the one line of its kind, found by its start."""
    start, whole = patterns[kind]
    found = [(index + 1, line) for index, line in enumerate(lines) if start.match(line)]
    if not found:
        raise InputError(f"{path}: no {kind} line, which {writer} writes")
    if len(found) > 1:
        raise InputError(f"{path}:{found[1][0]}: a second {kind} line, after the one on line {found[0][0]}")
    line_number, line = found[0]
    match = whole.fullmatch(line)
    if not match:
        raise InputError(f"{path}:{line_number}: the {kind} line does not read as {writer} writes it: '{line}'")
    return line_number, match


def table_fields(line):
    """Fields of a Markdown table row; an escaped bar stays inside its field."""
    return [field.strip() for field in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def table(lines, path, columns, writer):
    """Line numbers and fields of the rows of the first table, after its header is checked."""
    starts = [index for index, line in enumerate(lines) if line.startswith("|")]
    if not starts:
        raise InputError(f"{path}: no table, though {writer} writes one")
    first = starts[0]
    header = table_fields(lines[first])
    if tuple(header) != columns:
        # header_problem names line 1, where the tables of the other tools begin
        raise InputError(header_problem(path, header, columns, writer).replace(f"{path}:1:", f"{path}:{first + 1}:", 1))
    if first + 1 >= len(lines) or not re.fullmatch(r"(\|-+)+\|", lines[first + 1].strip()):
        raise InputError(f"{path}:{first + 2}: the header is not followed by its rule line")
    rows = []
    for index in range(first + 2, len(lines)):
        if not lines[index].startswith("|"):
            break
        fields = table_fields(lines[index])
        if len(fields) != len(columns):
            raise InputError(f"{path}:{index + 1}: the row has {len(fields)} fields, the header {len(columns)}")
        rows.append((index + 1, fields))
    if not rows:
        raise InputError(f"{path}:{first + 1}: the header has no rows under it")
    return rows


def check_title(path, found, cell, corner):
    line_number, title = found
    if title.groups() != (PREFIX + cell, corner):
        raise InputError(f"{path}:{line_number}: the report is of {title[1]} at {title[2]}, not of {PREFIX}{cell} "
                         f"at {corner} as its path says")


def netlist_kind(path, found):
    """Line number and kind of the netlist kind line."""
    line_number, match = found
    if match[1] not in NETLISTS:
        raise InputError(f"{path}:{line_number}: the netlist kind is '{match[1]}', neither plain nor extracted")
    return line_number, match[1]


def read_twin_kind(path, cell, fresh):
    """Line number and netlist kind of a cell's shifts report at the fresh twin, which has no NBTI lines."""
    lines = read_lines(path)
    check_title(path, one_line(lines, path, "title", SHIFTS_LINES, AGE), cell, fresh)
    return {"path": path, "kind": netlist_kind(path, one_line(lines, path, "netlist kind", SHIFTS_LINES, AGE))}


def read_shifts(path, cell, mission):
    """The notes, probabilities and pfet shifts of one CELL.shifts.md."""
    lines = read_lines(path)
    found = {kind: one_line(lines, path, kind, SHIFTS_LINES, AGE) for kind in SHIFTS_LINES}

    check_title(path, found["title"], cell, mission)
    netlist = netlist_kind(path, found["netlist kind"])
    line_number, mission_file = found["mission file"]
    if os.path.basename(mission_file[1]) != mission + ".toml":
        raise InputError(f"{path}:{line_number}: the mission file is {mission_file[1]}, not that of {mission}")

    where = f"{path}:{found['profile'][0]}"
    years, volts, profile, equivalent, reference = found["profile"][1].groups()
    lifetime = number(years, where, "the lifetime in years")
    number(volts, where, "the stress voltage")
    equivalent_time = number(equivalent, where, "the equivalent time")
    number(reference, where, "the reference temperature")
    if lifetime <= 0:
        raise InputError(f"{where}: the lifetime is {years} years, not above zero")
    if equivalent_time <= 0:
        raise InputError(f"{where}: the equivalent time is {equivalent} s, not above zero")
    try:
        acceleration = rounded(equivalent_time / (lifetime * SECONDS_PER_YEAR), 2)
    except decimal.DecimalException:
        raise InputError(f"{where}: the equivalent time {equivalent} s over {years} years lies outside the range "
                         "of decimal arithmetic") from None
    for kind, group in (("model", 1), ("model", 2), ("model", 3), ("field factor", 1), ("shift limit", 1)):
        number(found[kind][1][group], f"{path}:{found[kind][0]}", f"the {kind} figure")

    where = f"{path}:{found['probabilities'][0]}"
    words = found["probabilities"][1][1].split()
    probabilities = list(zip(words[::2], words[1::2]))
    pins = [pin for pin, _ in probabilities]
    for pin, text in probabilities:
        value = number(text, where, f"P({pin} = 1)")
        if not 0 <= value <= 1:
            raise InputError(f"{where}: P({pin} = 1) is {text}, outside 0 to 1")
        if pins.count(pin) > 1:
            raise InputError(f"{where}: pin {pin} is given more than once")

    extrapolation = []
    for index, line in enumerate(lines):
        if line.startswith("Extrapolation"):
            match = EXTRAPOLATION.fullmatch(line)
            if not match:
                raise InputError(f"{path}:{index + 1}: the extrapolation line does not read as {AGE} writes it: "
                                 f"'{line}'")
            if match[1]:
                extrapolation.append(match[1])
    if not any(line.startswith("Extrapolation") for line in lines):
        raise InputError(f"{path}: no extrapolation line, which {AGE} writes")

    shifts = []
    pfets = {}
    for line_number, fields in table(lines, path, PFET_COLUMNS, AGE):
        pfet = fields[0]
        if not pfet:
            raise InputError(f"{path}:{line_number}: the pfet is empty")
        if pfet in pfets:
            raise InputError(f"{path}:{line_number}: pfet {pfet} appears a second time (first on line {pfets[pfet]})")
        pfets[pfet] = line_number
        shift = figure(fields[-1], f"{path}:{line_number}", "the shift in mV", 1)
        if shift[0] < 0:
            raise InputError(f"{path}:{line_number}: the shift of {pfet} is {fields[-1]} mV, below zero")
        shifts.append(shift)

    return {
        "path": path,
        "kind": netlist,
        "shared": {kind: (found[kind][0], found[kind][1][0]) for kind in SHARED},
        "profile_line": (found["profile"][0], found["profile"][1][0]),
        "acceleration": acceleration,
        "stress": f"{years} years at {volts} V",
        "profile": profile,
        "equivalent": equivalent,
        "reference": reference,
        "probabilities": probabilities,
        "extrapolation": extrapolation,
        "shifts": shifts,
    }


def read_check(path, mission, fresh):
    """Verdict, arcs, cells left out and failures of one shift_MISSION.md."""
    lines = read_lines(path)
    found = {kind: one_line(lines, path, kind, CHECK_LINES, CHECK) for kind in CHECK_LINES}

    line_number, title = found["title"]
    if title[1] != mission:
        raise InputError(f"{path}:{line_number}: the check is of corner {title[1]}, not {mission} as its path says")
    line_number, twin = found["twin"]
    if twin[1] != mission:
        raise InputError(f"{path}:{line_number}: the aged library is of corner {twin[1]}, not {mission}")
    if twin[2] != fresh:
        raise InputError(f"{path}:{line_number}: the fresh twin is corner {twin[2]}, not {fresh} as --fresh says")
    verdict_line, verdict = found["verdict"]
    passes = verdict[1] == "passes"
    compared, passed, listed = (int(verdict[index]) for index in (2, 3, 4))

    # A check that compared no arc writes no table
    rows = table(lines, path, ARC_COLUMNS, CHECK) if compared else []
    arcs = []
    seen = {}
    for line_number, fields in rows:
        where = f"{path}:{line_number}"
        cell, arc, points, median, least, place, limit, verdict_text = fields
        if not cell.startswith(PREFIX) or cell == PREFIX:
            raise InputError(f"{where}: cell is '{cell}', not a {PREFIX} cell name")
        if not ARC.fullmatch(arc):
            raise InputError(f"{where}: arc is '{arc}', not RELATED to PIN, SENSE")
        if not re.fullmatch("[0-9]+", points) or int(points) == 0:
            raise InputError(f"{where}: points is '{points}', not a whole number above zero")
        median = figure(median, where, "the median ratio", 2)[1]
        least = figure(least, where, "the least ratio", 2)[1]
        if not re.fullmatch(r"\S+, \S+", place):
            raise InputError(f"{where}: the place is '{place}', not a slew and a load")
        for text in place.split(", "):
            number(text, where, "the slew or load of the least ratio")
        if limit not in LIMITS:
            raise InputError(f"{where}: the no-faster limit is '{limit}', neither {' nor '.join(LIMITS)}")
        listed_match, miss_match = LISTED.fullmatch(verdict_text), MISS.fullmatch(verdict_text)
        if verdict_text == "pass":
            status, reason = "pass", ""
        elif listed_match:
            status, reason = "listed miss", listed_match[1]
        elif miss_match:
            status, reason = "miss", ""
        else:
            raise InputError(f"{where}: the verdict '{verdict_text}' is none of pass, listed miss and miss")
        short = cell[len(PREFIX):]
        if (short, arc) in seen:
            raise InputError(f"{where}: {short} {arc} appears a second time (first on line {seen[(short, arc)]})")
        seen[(short, arc)] = line_number
        arcs.append({"cell": short, "arc": arc, "line": line_number, "median": median, "least": least,
                     "status": status, "reason": reason})

    where = f"{path}:{verdict_line}"
    if len(arcs) != compared:
        raise InputError(f"{where}: the check counts {compared} arcs, but its table holds {len(arcs)}")
    if sum(arc["status"] == "pass" for arc in arcs) != passed:
        raise InputError(f"{where}: the check counts {passed} passing arcs, but its table holds "
                         f"{sum(arc['status'] == 'pass' for arc in arcs)}")
    if sum(arc["status"] == "listed miss" for arc in arcs) != listed:
        raise InputError(f"{where}: the check counts {listed} listed misses, but its table holds "
                         f"{sum(arc['status'] == 'listed miss' for arc in arcs)}")

    sections = {}
    for heading in ("## Cells left out", "## Failures"):
        if heading not in lines:
            raise InputError(f"{path}: no section '{heading}', which {CHECK} writes")
        sections[heading] = lines.index(heading)
    if sections["## Cells left out"] > sections["## Failures"]:
        raise InputError(f"{path}:{sections['## Failures'] + 1}: the failures come before the cells left out")
    left_out = [line[2:].strip() for line in lines[sections["## Cells left out"] + 1:sections["## Failures"]]
                if line.startswith("- ")]
    failures = [line[2:].strip() for line in lines[sections["## Failures"] + 1:] if line.startswith("- ")]
    if passes and failures:
        raise InputError(f"{where}: the check passes, yet {len(failures)} failures are listed")
    if not passes and not failures:
        raise InputError(f"{where}: the check fails, yet no failure is listed")
    return {"path": path, "passes": passes, "failures": failures, "arcs": arcs,
            "left_out": [name[len(PREFIX):] if name.startswith(PREFIX) else name for name in left_out]}


def read_library(path):
    """Short names of the cells that a merged library holds."""
    held = {}
    for index, line in enumerate(read_lines(path)):
        match = LIBRARY_CELL.match(line)
        if match:
            cell = match[2][len(PREFIX):]
            if cell in held:
                raise InputError(f"{path}:{index + 1}: cell {match[2]} appears a second time (first on line "
                                 f"{held[cell]})")
            held[cell] = index + 1
    return held


def pending_reason(pending, key):
    """The reason of the row KEY on signoff/pending; empty for a bare key."""
    for line in pending.splitlines():
        words = line.split(None, 1)
        if words and words[0] == key:
            return words[1].strip() if len(words) > 1 else ""
    return ""


def library_states(build, corner, cells, pending, pending_path, problems):
    """Written, withheld or failed for each cell at one corner; None when its library cannot be read."""
    path = os.path.join(build, "lib", corner, f"{PREFIX}{corner}.lib")
    try:
        held = read_library(path)
    except InputError as error:
        problems.append(str(error))
        return None

    states = {}
    for cell in cells:
        note = os.path.join(build, corner, "cells", f"{PREFIX}{cell}.failed")
        row = withholding_row(pending, corner, cell)
        reason = pending_reason(pending, row) if row else ""
        if row and not reason:
            problems.append(f"{pending_path}: the key {row} has no reason, so it is no row")
            continue
        has_note = os.path.isfile(note)
        if cell in held:
            # The merge leaves out every cell with its row, so either one beside a held cell is newer than the library
            if row:
                problems.append(f"{path}:{held[cell]}: the library holds {cell}, but {pending_path} withholds it "
                                f"by its row {row}, so the library is older than the row")
            elif has_note:
                problems.append(f"{path}:{held[cell]}: the library holds {cell}, but {note} exists, so the library "
                                "is older than the failed run")
            else:
                states[cell] = {"state": "written"}
            continue
        if has_note:
            try:
                text = [line.rstrip() for line in read_lines(note) if line.strip()]
            except InputError as error:
                problems.append(str(error))
                continue
            states[cell] = {"state": "failed", "note": note, "text": text, "row": row}
        elif row:
            states[cell] = {"state": "withheld", "row": row, "reason": reason}
        else:
            problems.append(f"{path}: {PREFIX}{cell} is absent, and {pending_path} has no row "
                            f"NAME:liberty:{PREFIX}{cell}/{corner}/present and {note} does not exist")
    return states


# CHECKS ACROSS FILES

def shared_problems(reports):
    """Every model choice that differs from the first shifts report's."""
    problems = []
    first = reports[0]
    for report in reports[1:]:
        for kind in SHARED:
            line_number, text = report["shared"][kind]
            if text != first["shared"][kind][1]:
                problems.append(f"{report['path']}:{line_number}: the {kind} line reads '{text}', but "
                                f"{first['path']}:{first['shared'][kind][0]} reads '{first['shared'][kind][1]}'")
        if report["reference"] != first["reference"]:
            problems.append(f"{report['path']}:{report['profile_line'][0]}: the equivalent time is at "
                            f"{report['reference']} C, but {first['path']} gives it at {first['reference']} C")
    return problems


def mission_problems(mission, reports):
    """Every profile or extrapolation of one mission that differs from its first cell's."""
    problems = []
    first = reports[0]
    for report in reports[1:]:
        line_number, text = report["profile_line"]
        if text != first["profile_line"][1]:
            problems.append(f"{report['path']}:{line_number}: the profile line of {mission} reads '{text}', but "
                            f"{first['path']}:{first['profile_line'][0]} reads '{first['profile_line'][1]}'")
        if report["extrapolation"] != first["extrapolation"]:
            problems.append(f"{report['path']}: the extrapolation flags of {mission} differ from those of "
                            f"{first['path']}")
    return problems


def kind_problems(missions, fresh, cells, reports):
    """Every cell whose netlist kind differs from its corner's first cell, and every mission whose kind differs
    from its fresh twin's."""
    problems = []
    kinds = {}
    for corner in missions + [fresh]:
        first = reports[corner][cells[0]]
        kinds[corner] = first["kind"][1]
        for cell in cells[1:]:
            report = reports[corner][cell]
            if report["kind"][1] != first["kind"][1]:
                problems.append(f"{report['path']}:{report['kind'][0]}: {cell} at {corner} was aged on the "
                                f"{report['kind'][1]} netlist, but {cells[0]} at {corner} on the {first['kind'][1]} "
                                f"netlist ({first['path']}:{first['kind'][0]})")
                kinds[corner] = None

    # A corner of mixed kinds is reported above and not again against its twin
    twin = reports[fresh][cells[0]]
    for mission in missions:
        if kinds[mission] and kinds[fresh] and kinds[mission] != kinds[fresh]:
            report = reports[mission][cells[0]]
            problems.append(f"{report['path']}:{report['kind'][0]}: {cells[0]} at {mission} was aged on the "
                            f"{kinds[mission]} netlist, as was every cell of {mission}, but at its fresh twin {fresh} "
                            f"on the {kinds[fresh]} netlist ({twin['path']}:{twin['kind'][0]}), and the shift check "
                            "compares only libraries of one kind")
    return problems


def check_problems(check, cells, aged, fresh, aged_path, fresh_path):
    """Where a shift check and the two libraries it compared disagree about a cell."""
    problems = []
    path = check["path"]
    for cell in cells:
        arcs = [arc for arc in check["arcs"] if arc["cell"] == cell]
        if cell in aged and cell in fresh:
            if not arcs:
                problems.append(f"{path}: no arc of {cell}, though both {aged_path} and {fresh_path} hold it")
            if cell in check["left_out"]:
                problems.append(f"{path}: {cell} is among the cells left out, though both {aged_path} and "
                                f"{fresh_path} hold it")
        else:
            absent = aged_path if cell not in aged else fresh_path
            for arc in arcs:
                problems.append(f"{path}:{arc['line']}: {cell} {arc['arc']} was compared, but {absent} does not "
                                "hold the cell")
            if cell not in check["left_out"]:
                problems.append(f"{path}: {cell} is not among the cells left out, though {absent} does not hold it")
    return problems


# FIGURES

def shift_range(shifts):
    least, greatest = min(shifts)[1], max(shifts)[1]
    return least if least == greatest else f"{least} to {greatest}"


def uniform_probability(reports):
    """The one probability of every pin of every cell, or None when the set differs."""
    values = [(Decimal(text), text) for report in reports for _, text in report["probabilities"]]
    if values and all(value == values[0][0] for value, _ in values):
        return values[0][1]
    return None


def probability_set(report):
    return ", ".join(f"{pin} {text}" for pin, text in report["probabilities"])


def shortened(text):
    if len(text) <= REASON_LENGTH:
        return text
    return text[:REASON_LENGTH].rsplit(" ", 1)[0].rstrip(",;:") + " ..."


def arc_text(arc):
    text = f"{arc['median']} (least {arc['least']})"
    if arc["status"] == "listed miss":
        text += f", listed miss ({shortened(arc['reason'])})"
    elif arc["status"] == "miss":
        text += ", miss"
    return text


# MARKDOWN

def row(fields):
    return "| " + " | ".join(fields) + " |"


def rule(count):
    return "|---" * count + "|"


def markdown(options, missions, fresh, cells, shifts, checks, libraries, run):
    build = options.build
    first = shifts[missions[0]][cells[0]]
    reference = first["reference"]
    kind = first["kind"][1]
    lines = [
        "# Corners from NBTI missions",
        "",
        f"Each NBTI mission ages every pfet of a cell by the threshold shift that the calibrated NBTI model gives "
        f"for the mission's lifetime, temperature profile and static probabilities, and the aged netlist is "
        f"characterised at the operating point of its fresh twin {fresh}. Every mission here and its fresh twin were "
        f"aged and characterised on {NETLISTS[kind]}. The figures below are read from the "
        f"CELL.shifts.md report that duty-corner age writes beside each aged netlist in {build}/MISSION, from the "
        f"report {build}/reports/shift_MISSION.md of duty-corner shift-check and from the merged libraries in "
        f"{build}/lib. {run}",
        "",
        "This file is generated by tools/mission_corners.py.",
        "",
        "## Model",
        "",
        "Every shifts report of these missions and cells gives the same model choices:",
        "",
    ]
    lines += [f"- {first['shared'][kind][1]}" for kind in SHARED]

    # Missions
    headings = ["Mission", "Stress", "Temperature profile", f"Equivalent time at {reference} C (s)",
                "Equivalent time over lifetime", "P(pin = 1)", "Extrapolation", "netlist"]
    lines += ["", "## Missions", "", row(headings), rule(len(headings))]
    per_cell = []
    for mission in missions:
        report = shifts[mission][cells[0]]
        uniform = uniform_probability(list(shifts[mission].values()))
        if uniform is None:
            per_cell.append(mission)
        lines.append(row([mission, report["stress"], report["profile"], report["equivalent"],
                          report["acceleration"],
                          f"{uniform} on every pin" if uniform else "per cell, given with the shifts",
                          ", ".join(report["extrapolation"]) or "none", report["kind"][1]]))
    lines += [
        "",
        f"The equivalent time is the time at {reference} C that stresses a pfet as much as the mission does, and "
        "the next column divides it by the lifetime.",
    ]

    # Shifts
    headings = ["Cell", "pfets"] + [f"{mission} (mV)" for mission in missions] + \
        [f"P(pin = 1) at {mission}" for mission in per_cell]
    lines += ["", "## Shifts", "", row(headings), rule(len(headings))]
    for cell in cells:
        lines.append(row([cell, str(len(shifts[missions[0]][cell]["shifts"]))] +
                         [shift_range(shifts[mission][cell]["shifts"]) for mission in missions] +
                         [probability_set(shifts[mission][cell]) for mission in per_cell]))
    lines += ["", "Each entry is the least to the greatest threshold shift over the pfets of the cell."]
    if per_cell:
        lines[-1] += " The last columns give the static probabilities of the missions whose set differs per cell."

    # Shift check
    headings = ["Cell", "Arc"] + missions
    lines += [
        "",
        "## Shift check",
        "",
        "Each entry is the median ratio of an arc's cell_rise table over the shipped grid, with the least ratio "
        "beside it, as the shift check of the mission gives them. The ratio is (aged - fresh) / "
        "max(5 % of fresh, 2 ps), and an arc passes when its median exceeds 2 and no ratio under the no-faster "
        "limit falls below -1. An arc that does not pass is marked with its verdict, and a cell that a library "
        "does not hold is left out of the check.",
        "",
        row(headings),
        rule(len(headings)),
    ]
    for cell in cells:
        arcs = []
        for mission in missions:
            for arc in checks[mission]["arcs"]:
                if arc["cell"] == cell and arc["arc"] not in arcs:
                    arcs.append(arc["arc"])
        for name in arcs:
            fields = [cell, name]
            for mission in missions:
                found = [arc for arc in checks[mission]["arcs"] if arc["cell"] == cell and arc["arc"] == name]
                fields.append(arc_text(found[0]) if found else "left out")
            lines.append(row(fields))
    verdicts = []
    for mission in missions:
        failures = len(checks[mission]["failures"])
        verdicts.append("passes" if checks[mission]["passes"] else
                        f"fails ({failures} {'failure' if failures == 1 else 'failures'})")
    lines.append(row(["the check", ""] + verdicts))

    # Written libraries
    headings = ["Library", "Written", "Withheld", "Failed"]
    lines += [
        "",
        "## Written libraries",
        "",
        f"A cell is withheld from a library by its row NAME:liberty:CELL/CORNER/present on signoff/pending, and a "
        f"cell whose run failed leaves a note CELL.failed in {build}/CORNER/cells.",
        "",
        row(headings),
        rule(len(headings)),
    ]
    notes = []
    for corner in missions + [fresh]:
        states = libraries[corner]
        written = [cell for cell in cells if states[cell]["state"] == "written"]
        withheld = [f"{cell} ({states[cell]['row']})" for cell in cells if states[cell]["state"] == "withheld"]
        failed = [cell for cell in cells if states[cell]["state"] == "failed"]
        lines.append(row([corner if corner != fresh else f"{corner} (fresh twin)",
                          ", ".join(written) or "none", ", ".join(withheld) or "none", ", ".join(failed) or "none"]))
        for cell in cells:
            state = states[cell]
            if state["state"] == "withheld":
                notes.append(f"- {cell} at {corner} is withheld by the row {state['row']}, whose reason reads "
                             f"\"{state['reason']}\".")
            elif state["state"] == "failed":
                text = f"- {cell} at {corner} failed."
                if state["row"]:
                    text += f" The row {state['row']} lets the merge leave it out."
                if not state["text"]:
                    notes.append(text + f" Its note {state['note']} is empty.")
                    continue
                notes.append(text + f" Its note {state['note']} reads as follows.")
                notes += [""] + ["  ```"] + [f"  {line}" for line in state["text"]] + ["  ```", ""]
    if notes:
        lines += [""] + notes
        while lines[-1] == "":
            lines.pop()
    return "\n".join(lines) + "\n"


# COMMAND LINE

def names(text, option, problems):
    values = text.split()
    if not values:
        problems.append(f"{option} is empty")
    for value in values:
        if not NAME.fullmatch(value):
            problems.append(f"{option} names '{value}', which holds characters other than letters, digits and _ . + -")
    for value in sorted({value for value in values if values.count(value) > 1}):
        problems.append(f"{option} names {value} more than once")
    return values


def main(arguments):
    parser = argparse.ArgumentParser(description="Shifts, shift checks and written libraries of the NBTI missions")
    parser.add_argument("--build", required=True, help="the build folder, such as build")
    parser.add_argument("--missions", required=True, help='NBTI mission names, such as "nbti_10y_const25C_p50"')
    parser.add_argument("--fresh", required=True, help="the fresh twin of every mission, such as tt_025C_1v80")
    parser.add_argument("--cells", required=True, help='short cell names, such as "clkinv_8 a221oi_1"')
    parser.add_argument("--pending", required=True, help="signoff/pending, whose rows withhold cells")
    parser.add_argument("--pending-names", default="", help="the configurations (and build) whose liberty rows withhold a cell from this build; default any")
    parser.add_argument("--run", required=True, help="a sentence naming the run that made the figures")
    parser.add_argument("--out", required=True, help="the Markdown file to write")
    options = parser.parse_args(arguments)

    # ARGUMENTS
    problems = []
    missions = names(options.missions, "--missions", problems)
    cells = names(options.cells, "--cells", problems)
    fresh = options.fresh.strip()
    run = options.run.strip()
    if not NAME.fullmatch(fresh):
        problems.append(f"--fresh is '{options.fresh}', not one corner name")
    elif fresh in missions:
        problems.append(f"--missions names the fresh twin {fresh}")
    if not run:
        problems.append("--run is empty; name the commit and command of the run")
    for cell in cells:
        if cell.startswith(PREFIX):
            problems.append(f"--cells names {cell}; give cells without the {PREFIX} prefix")
    if not os.path.isdir(options.build):
        problems.append(f"{options.build}: no such folder")
    pending = ""
    try:
        with open(options.pending, encoding="utf-8") as stream:
            pending = rows_of(stream.read(), options.pending_names.split())
    except (OSError, UnicodeDecodeError) as error:
        problems.append(f"{options.pending}: {error}")
    if not problems:
        for corner, option in [(mission, "--missions") for mission in missions] + [(fresh, "--fresh")]:
            folder = os.path.join(options.build, corner)
            if not os.path.isdir(folder):
                problems.append(f"{option} names {corner}, but {folder} does not exist")
        for cell in cells:
            paths = [os.path.join(options.build, mission, f"{PREFIX}{cell}.shifts.md") for mission in missions]
            if not any(os.path.isfile(path) for path in paths):
                problems.append(f"--cells names {cell}, but no mission has its shifts report, such as {paths[0]}")

    # Every file is read and checked before the report is written
    shifts, checks, libraries, twins = {}, {}, {}, {}
    if not problems:
        for mission in missions:
            shifts[mission] = {}
            for cell in cells:
                path = os.path.join(options.build, mission, f"{PREFIX}{cell}.shifts.md")
                try:
                    shifts[mission][cell] = read_shifts(path, cell, mission)
                except InputError as error:
                    problems.append(str(error))
            path = os.path.join(options.build, "reports", f"shift_{mission}.md")
            try:
                checks[mission] = read_check(path, mission, fresh)
            except InputError as error:
                problems.append(str(error))
        for cell in cells:
            path = os.path.join(options.build, fresh, f"{PREFIX}{cell}.shifts.md")
            try:
                twins[cell] = read_twin_kind(path, cell, fresh)
            except InputError as error:
                problems.append(str(error))
        for corner in missions + [fresh]:
            libraries[corner] = library_states(options.build, corner, cells, pending, options.pending, problems)

    if not problems:
        every = [shifts[mission][cell] for mission in missions for cell in cells]
        problems += shared_problems(every)
        for mission in missions:
            problems += mission_problems(mission, [shifts[mission][cell] for cell in cells])
        problems += kind_problems(missions, fresh, cells, {**shifts, fresh: twins})
        for cell in cells:
            counts = {mission: len(shifts[mission][cell]["shifts"]) for mission in missions}
            if len(set(counts.values())) > 1:
                problems.append(f"{cell} has " + ", ".join(f"{count} pfets at {mission}"
                                                           for mission, count in counts.items()))
        for mission in missions:
            held_aged = {cell for cell in cells if libraries[mission][cell]["state"] == "written"}
            held_fresh = {cell for cell in cells if libraries[fresh][cell]["state"] == "written"}
            problems += check_problems(checks[mission], cells, held_aged, held_fresh,
                                       os.path.join(options.build, "lib", mission, f"{PREFIX}{mission}.lib"),
                                       os.path.join(options.build, "lib", fresh, f"{PREFIX}{fresh}.lib"))
        for cell in cells:
            for index, mission in enumerate(missions):
                ours = {arc["arc"] for arc in checks[mission]["arcs"] if arc["cell"] == cell}
                for other in missions[index + 1:]:
                    theirs = {arc["arc"] for arc in checks[other]["arcs"] if arc["cell"] == cell}
                    if ours and theirs and ours != theirs:
                        problems.append(f"{checks[other]['path']}: the arcs of {cell} differ from those in "
                                        f"{checks[mission]['path']}")

    return finish("mission_corners", options.out, problems,
                  lambda: markdown(options, missions, fresh, cells, shifts, checks, libraries, run))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
