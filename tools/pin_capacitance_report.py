#!/usr/bin/python3
"""Writes reports/pin_capacitance.md: each candidate definition of the inputs' rise and fall
capacitance on the timed paths of every mission and on the stage bench, its distance from signoff's
floor on every pin, the chosen values against the kit's, and the timed paths before and after the change."""
import argparse
import json
import os
import re
import subprocess
import sys
from decimal import Decimal

from paths_report import BOUND_PCT as PATH_BOUND_PCT
from report_common import finish, header_problem

LIBRARY = "sky130_fd_sc_hd"
STAGE_COLUMNS = ("corner", "stage", "driver", "input", "receiver", "pin", "load_pf", "input_edge", "output",
                 "output_edge", "slew_ns", "states", "slowest_state", "sta_load_pf", "spice_delay_ns",
                 "sta_delay_ns", "delay_error_pct", "spice_slew_ns", "sta_slew_ns", "slew_error_pct", "verdict")
PATH_COLUMNS = ("corner", "design", "path", "stages", "sta_ns", "spice_ns", "sensitising", "simulated",
                "slowest_vector", "error_pct")
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
# signoff compares pin capacitance within this factor of its own charge over the swing
SIGNOFF_FACTOR = Decimal("1.35")
SIGNOFF_TEXT = re.compile(r"charge over swing in ngspice is ([0-9.eE+-]+)(?: to ([0-9.eE+-]+))? fF")


# READING

def read_tsv(path, columns, writer, problems):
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
    if tuple(header) != columns:
        problems.append(header_problem(path, header, columns, writer))
        return []
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != len(columns):
            problems.append(f"{path}:{number}: the row has {len(fields)} fields, the header {len(columns)}")
            continue
        row = dict(zip(columns, fields))
        row["where"] = f"{path}:{number}"
        rows.append(row)
    return rows


def decimal(row, column, problems):
    text = row[column]
    if not NUMBER.fullmatch(text):
        problems.append(f"{row['where']}: {column} is '{text}', not a number")
        return None
    return Decimal(text)


def stage_points(path, problems):
    """The stage bench's points that ran, each with its delay and slew errors"""
    points = []
    for row in read_tsv(path, STAGE_COLUMNS, "duty-corner stages", problems):
        if row["verdict"].startswith("not run"):
            continue
        if row["verdict"] not in ("pass", "MISS"):
            problems.append(f"{row['where']}: verdict '{row['verdict']}'")
            continue
        if not row["stage"].isdigit():
            problems.append(f"{row['where']}: stage '{row['stage']}', not a number")
            continue
        for column in ("slew_ns", "sta_load_pf", "spice_delay_ns", "sta_delay_ns", "delay_error_pct",
                       "spice_slew_ns", "sta_slew_ns", "slew_error_pct"):
            row[column] = decimal(row, column, problems)
        points.append(row)
    if not points:
        problems.append(f"{path}: no stage point ran")
    return points


def path_errors(path, mission, problems):
    """(mission, design, path) to its error in %, from a mission's table of duty-corner paths"""
    rows = read_tsv(path, PATH_COLUMNS, "duty-corner paths", problems)
    errors = {}
    for r in rows:
        if r["corner"] != mission:
            problems.append(f"{r['where']}: a row of {r['corner']} in the table of {mission}")
        elif r["path"] != "not run":
            errors[(mission, r["design"], r["path"])] = decimal(r, "error_pct", problems)
    if not errors and rows:
        problems.append(f"{path}: no timed path")
    return errors


def read_definition(path, problems):
    """The definition, slew and load of a capacitance.toml, as text"""
    values = {}
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        problems.append(f"{path}: {error.strerror}")
        return None
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        match = re.fullmatch(r'(definition|slew_ns|load_pf)\s*=\s*"?([^"]*)"?', line)
        if match:
            values[match.group(1)] = match.group(2)
    if "definition" not in values:
        problems.append(f"{path}: no definition")
        return None
    return (values["definition"], values.get("slew_ns", ""), values.get("load_pf", ""))


def definition_label(definition):
    kind, slew, load = definition
    if kind == "swing":
        return "charge over the swing, at the first index slew and load"
    window = {"delay": "charge up to the delay threshold", "slew": "charge between the slew thresholds",
              "output": "charge up to the output's delay threshold"}.get(kind, kind)
    return f"{window}, at {slew} ns and {load} pF"


def capacitance_of(path, problems):
    """Pin to {rise, fall} greatest over the states, in fF, from a CELL.capacitance.md"""
    pins = {}
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        problems.append(f"{path}: {error.strerror}")
        return pins
    for number, line in enumerate(lines, start=1):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 5 or cells[1] not in ("rise", "fall"):
            continue
        if not NUMBER.fullmatch(cells[4]):
            problems.append(f"{path}:{number}: the greatest is '{cells[4]}', not a number")
            continue
        pins.setdefault(cells[0], {})[cells[1]] = Decimal(cells[4])
    if not pins:
        problems.append(f"{path}: no capacitance rows")
    for pin, edges in pins.items():
        if set(edges) != {"rise", "fall"}:
            problems.append(f"{path}: {pin} lacks an edge")
    return pins


def signoff_floor(path, mission, problems):
    """(cell, pin) to signoff's greatest charge over the swing, in fF"""
    try:
        with open(path) as stream:
            report = json.load(stream)
        items = report["checks"]["arcs"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        problems.append(f"{path}: no arcs items ({error})")
        return {}
    charges = {}
    if not isinstance(items, list):
        problems.append(f"{path}: the arcs items are not a list")
        return {}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name", ""), str) \
                or not isinstance(item.get("text", ""), str):
            problems.append(f"{path}: an arcs item is not a name and a text: {item}")
            continue
        parts = item.get("name", "").split("/")
        if len(parts) != 4 or parts[1] != mission or parts[2] != "capacitance":
            continue
        match = SIGNOFF_TEXT.search(item.get("text", ""))
        greatest = match and (match.group(2) or match.group(1))
        if not match or not NUMBER.fullmatch(greatest):
            problems.append(f"{path}: {item['name']}: no charge over swing in '{item.get('text', '')}'")
            continue
        charge = Decimal(greatest)
        charges[(parts[0].replace(LIBRARY + "__", ""), parts[3])] = charge
    if not charges:
        problems.append(f"{path}: no capacitance item at {mission}")
    return charges


def kit_capacitance(binary, kit, cell, pin, problems):
    values = {}
    for attribute in ("rise_capacitance", "fall_capacitance"):
        try:
            run = subprocess.run([binary, "lookup", "--lib", kit, "--cell", cell, "--pin", pin,
                                  "--attribute", attribute], capture_output=True, text=True)
        except OSError as error:
            problems.append(f"{binary}: cannot run the lookup of {cell} {pin}: {error.strerror}")
            return None
        match = re.search(attribute + r" = (\S+)", run.stdout)
        if run.returncode != 0 or not match or not NUMBER.fullmatch(match.group(1)):
            problems.append(f"{kit}: no {attribute} of {cell} {pin}: {run.stderr.strip()}")
            return None
        values[attribute.split("_")[0]] = Decimal(match.group(1)) * 1000
    return values


# FIGURES

def point_key(point):
    return (f"stage {point['stage']} {point['driver']} {point['input']} to {point['receiver']} {point['pin']}, "
            f"load {point['load_pf']} pF, {point['input_edge']} at {point['slew_ns']} ns")


def stage_error(points):
    """The stage error, the larger of the worst delay and worst slew error sizes; the worst delay error
    size, its mean and the worst slew error size, in %"""
    delays = [abs(p["delay_error_pct"]) for p in points]
    slews = [abs(p["slew_error_pct"]) for p in points]
    return max(max(delays), max(slews)), max(delays), sum(delays) / len(delays), max(slews)


def worst_path(candidate, mission=None):
    """The timed path whose error is largest in size, over every mission or at one, as
    (error, (mission, design, path))"""
    keys = [k for k in candidate["paths"] if mission is None or k[0] == mission]
    key = max(keys, key=lambda k: (abs(candidate["paths"][k]), k))
    return candidate["paths"][key], key


def paths_past_bound(candidate):
    return [key for key, error in candidate["paths"].items() if abs(error) > PATH_BOUND_PCT]


def least_margin(capacitance, floors, cells):
    """The least ratio of a candidate's rise or fall figure to signoff's floor, and where"""
    least = None
    for cell in cells:
        for pin, edges in sorted(capacitance[cell].items()):
            floor = floors.get((cell, pin))
            if floor is None:
                continue
            for edge in ("rise", "fall"):
                ratio = edges[edge] / (floor / SIGNOFF_FACTOR)
                if least is None or ratio < least[0]:
                    least = (ratio, f"{cell} {pin} {edge}")
    return least


def choose(candidates):
    """Among the candidates at or above the floor on every pin with every timed path within PATH_BOUND_PCT,
    the one whose worst path error is least in size, ties going to the smaller stage error and then to the
    smaller mean delay error; None when no candidate qualifies"""
    eligible = [c for c in candidates if c["margin"][0] >= 1 and not paths_past_bound(c)]
    if not eligible:
        return None
    return min(eligible, key=lambda c: (abs(worst_path(c)[0]), c["error"][0], c["error"][2]))


# REPORT

def render(args, candidates, chosen, committed, floors, kit, corners, paths):
    out = []
    out.append("# Input capacitance per edge\n")
    out.append("Every input's rise_capacitance and fall_capacitance is the greatest, over the side states of "
               "every timing group the pin is related to, of one figure measured on decks/capacitance.sp, and "
               "capacitance is the mean of the two. The figure is chosen on the timed paths, whole paths of real "
               "cells timed by OpenSTA on the written library against ngspice of the same design. Each "
               "candidate was built into a library of its own at every mission below and timed there on the "
               f"paths of the timed-path check, and at {args.mission} on the stage bench "
               "(tests/cases/stages/stages.toml), real drivers into real receiver pins. Missions: "
               f"{', '.join(args.path_missions.split())}.\n")
    out.append(f"{args.run}\n")
    out.append(f"The definition in decks/capacitance.toml is the {definition_label(committed)}.\n")

    out.append("## Candidates\n")
    out.append("A path error is OpenSTA's delay against the slowest sensitising vector in ngspice, in % of "
               "ngspice's. Stage errors are OpenSTA against the slowest driver state in ngspice, over every "
               "stage, both driver edges and every slew of the bench, as sizes, and the stage error is the larger "
               "of the worst delay and the worst slew error. The floor is signoff's own charge over the swing, "
               f"the greatest over its states, divided by {SIGNOFF_FACTOR}; the margin is the least ratio of a "
               "candidate's rise or fall figure to it over every pin of the cells. A candidate qualifies when it "
               f"is at or above the floor on every pin and every timed path lies within {PATH_BOUND_PCT} %, the "
               "specification's bound on a whole path, at every mission. Of those, the one whose worst path error "
               "over every mission is least in size is chosen, ties going to the smaller stage error.\n")
    out.append("| Candidate | Definition | Worst path error (%) | Path | Paths past the bound | Stage error (%) | "
               "Worst delay error (%) | Mean delay error (%) | Worst slew error (%) | Least margin over the floor | "
               "Where | Chosen |")
    out.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for c in candidates:
        stage, worst, mean, slew = c["error"]
        error, key = worst_path(c)
        out.append(f"| {c['name']} | {definition_label(c['definition'])} | {error:+.2f} | {' '.join(key)} | "
                   f"{len(paths_past_bound(c))} of {len(c['paths'])} | {stage:.2f} | {worst:.2f} | {mean:.2f} | "
                   f"{slew:.2f} | {c['margin'][0]:.3f} | {c['margin'][1]} | {'yes' if c is chosen else ''} |")
    out.append("")
    reasons = []
    for c in candidates:
        if c is chosen:
            continue
        why = []
        if c["margin"][0] < 1:
            why.append(f"below the floor on {c['margin'][1]}")
        past = paths_past_bound(c)
        if past:
            why.append(f"{len(past)} path{'' if len(past) == 1 else 's'} past {PATH_BOUND_PCT} %")
        if not why:
            why.append(f"worst path {worst_path(c)[0]:+.3f} %")
        reasons.append(f"{c['name']} ({', '.join(why)})")
    out.append(f"{chosen['name']} is chosen, its worst path {worst_path(chosen)[0]:+.3f} %. Not chosen: "
               + "; ".join(reasons) + ".\n")
    swing = next(c for c in candidates if c["definition"][0] == "swing")
    out.append("The worst path error in % per mission and candidate:\n")
    out.append("| Mission | " + " | ".join(c["name"] for c in candidates) + " | Worst path of the chosen |")
    out.append("|---|" + "---|" * len(candidates) + "---|")
    # path_errors has failed the report on a mission with no timed path
    for mission in args.path_missions.split():
        _, key = worst_path(chosen, mission)
        out.append(f"| {mission} | " + " | ".join(f"{worst_path(c, mission)[0]:+.2f}" for c in candidates)
                   + f" | {key[1]} {key[2]} |")
    out.append("")
    out.append("Each path's error in % per candidate, the one of largest size over the missions:\n")
    out.append("| Design | Path | " + " | ".join(c["name"] for c in candidates) + " |")
    out.append("|---|---|" + "---|" * len(candidates))
    rows = list(dict.fromkeys((design, path) for _, design, path in swing["paths"]))
    for design, path in rows:
        cells = []
        for c in candidates:
            errors = [error for (_, d, p), error in c["paths"].items() if (d, p) == (design, path)]
            cells.append(f"{max(errors, key=abs):+.2f}")
        out.append(f"| {design} | {path} | " + " | ".join(cells) + " |")
    out.append("")

    out.append("## Stage errors of each candidate\n")
    out.append("Delay and slew errors in % per stage and driver input edge, each the one of largest size over "
               "the bench's slews, as delay / slew.\n")
    keys = []
    for p in candidates[0]["points"]:
        key = (p["stage"], f"{p['driver']} {p['input']} to {p['receiver']} {p['pin']}, load {p['load_pf']} pF",
               p["input_edge"])
        if key not in keys:
            keys.append(key)
    out.append("| Stage | Driver input | " + " | ".join(c["name"] for c in candidates) + " |")
    out.append("|---|---|" + "---|" * len(candidates))
    for stage, label, edge in keys:
        row = [f"{stage}: {label}", edge]
        for c in candidates:
            chosen_points = [p for p in c["points"] if p["stage"] == stage and p["input_edge"] == edge]
            if not chosen_points:
                row.append("")
                continue
            delay = max((p["delay_error_pct"] for p in chosen_points), key=abs)
            slew = max((p["slew_error_pct"] for p in chosen_points), key=abs)
            row.append(f"{delay:+.1f} / {slew:+.1f}")
        out.append("| " + " | ".join(row) + " |")
    out.append("")

    out.append("## Each candidate's figures\n")
    out.append(f"Rise / fall in fF at {args.mission}, each the greatest over the pin's side states, and in "
               "brackets the lesser of the two over signoff's floor.\n")
    out.append("| Cell | Pin | Floor | " + " | ".join(c["name"] for c in candidates) + " |")
    out.append("|---|---|---|" + "---|" * len(candidates))
    for cell in args.cells.split():
        for pin in sorted(swing["capacitance"][cell]):
            floor = floors[(cell, pin)] / SIGNOFF_FACTOR
            cells = []
            for c in candidates:
                edges = c["capacitance"][cell][pin]
                cells.append(f"{edges['rise']:.2f} / {edges['fall']:.2f} "
                             f"({min(edges['rise'], edges['fall']) / floor:.3f})")
            out.append(f"| {cell} | {pin} | {floor:.3f} | " + " | ".join(cells) + " |")
    out.append("")

    out.append("## The chosen figures against the floor and the kit\n")
    out.append(f"Each pin at {args.mission}, in fF.\n")
    out.append("| Cell | Pin | Floor | Rise | Fall | Capacitance | Kit rise | Kit fall | Rise against kit (%) | "
               "Fall against kit (%) | Swing rise | Swing fall |")
    out.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for cell in args.cells.split():
        for pin, edges in sorted(chosen["capacitance"][cell].items()):
            floor = floors[(cell, pin)] / SIGNOFF_FACTOR
            kit_values = kit[(cell, pin)]
            mean = (edges["rise"] + edges["fall"]) / 2
            old = swing["capacitance"][cell][pin]
            out.append(f"| {cell} | {pin} | {floor:.3f} | {edges['rise']:.3f} | {edges['fall']:.3f} | {mean:.3f} | "
                       f"{kit_values['rise']:.3f} | {kit_values['fall']:.3f} | "
                       f"{(edges['rise'] - kit_values['rise']) / kit_values['rise'] * 100:+.1f} | "
                       f"{(edges['fall'] - kit_values['fall']) / kit_values['fall'] * 100:+.1f} | "
                       f"{old['rise']:.3f} | {old['fall']:.3f} |")
    out.append("")

    if corners:
        out.append("## The stage bench at every mission\n")
        out.append("| Corner | Points | Past the bounds | Worst delay error (%) | Worst slew error (%) |")
        out.append("|---|---|---|---|---|")
        for corner, points in corners:
            _, worst, _, slew = stage_error(points)
            misses = sum(1 for p in points if p["verdict"] == "MISS")
            out.append(f"| {corner} | {len(points)} | {misses} | {worst:.2f} | {slew:.2f} |")
        out.append("")
        out.append("Each stage's worst delay and slew error sizes in %, as delay / slew, from which its bounds in "
                   "tests/cases/stages/stages.toml were set; a blank is a stage that the mission did not run.\n")
        stages = []
        for _, points in corners:
            for p in points:
                label = f"{p['stage']}: {p['driver']} {p['input']} to {p['receiver']} {p['pin']}, load {p['load_pf']} pF"
                if (int(p["stage"]), label) not in stages:
                    stages.append((int(p["stage"]), label))
        out.append("| Stage | " + " | ".join(corner for corner, _ in corners) + " |")
        out.append("|---|" + "---|" * len(corners))
        for number, label in sorted(stages):
            row = [label]
            for _, points in corners:
                mine = [p for p in points if int(p["stage"]) == number]
                row.append(f"{max(abs(p['delay_error_pct']) for p in mine):.2f} / "
                           f"{max(abs(p['slew_error_pct']) for p in mine):.2f}" if mine else "")
            out.append("| " + " | ".join(row) + " |")
        out.append("")

    if paths:
        out.append("## Timed paths before and after\n")
        out.append(f"Each mission's timed paths with the definition before the change and with the committed one; "
                   f"a path past {PATH_BOUND_PCT} % is marked.\n")
        out.append("| Corner | Design | Path | Before (%) | After (%) | After against the bound |")
        out.append("|---|---|---|---|---|---|")
        for corner, design, path, before, after in paths:
            within = abs(after) <= PATH_BOUND_PCT
            out.append(f"| {corner} | {design} | {path} | {before:+.2f} | {after:+.2f} | "
                       f"{'within' if within else 'PAST'} |")
        out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bin", required=True)
    parser.add_argument("--kit", required=True, help="the kit's Liberty at the study's mission")
    parser.add_argument("--mission", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--path-missions", required=True, help="the missions whose timed paths judge a candidate")
    parser.add_argument("--candidate", action="append", default=[], help="NAME=DIR, as make capacitance-study writes")
    parser.add_argument("--signoff", required=True, help="signoff's report.json at the mission")
    parser.add_argument("--definition", required=True, help="the committed decks/capacitance.toml")
    parser.add_argument("--stages", action="append", default=[], help="CORNER=TSV of the stage bench after")
    parser.add_argument("--paths", action="append", default=[], help="CORNER=BEFORE_TSV,AFTER_TSV")
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    problems = []
    cells = args.cells.split()

    candidates = []
    for entry in args.candidate:
        name, _, folder = entry.partition("=")
        if not folder:
            problems.append(f"--candidate {entry}: not NAME=DIR")
            continue
        candidate = {"name": name, "definition": read_definition(os.path.join(folder, "capacitance.toml"), problems),
                     "points": stage_points(os.path.join(folder, "stages.tsv"), problems), "capacitance": {},
                     "paths": {}}
        for mission in args.path_missions.split():
            candidate["paths"].update(path_errors(os.path.join(folder, f"paths_{mission}.tsv"), mission, problems))
        for cell in cells:
            candidate["capacitance"][cell] = capacitance_of(
                os.path.join(folder, args.mission, "cells", f"{LIBRARY}__{cell}.capacitance.md"), problems)
        candidates.append(candidate)
    if not candidates:
        problems.append("no --candidate")
    if not args.path_missions.split():
        problems.append("no mission in --path-missions")
    floors = signoff_floor(args.signoff, args.mission, problems)
    committed = read_definition(args.definition, problems)
    if problems:
        return finish("pin capacitance report", args.out, problems, lambda: "")

    for c in candidates:
        for cell in cells:
            for pin in c["capacitance"][cell]:
                if (cell, pin) not in floors:
                    problems.append(f"{args.signoff}: no capacitance item for {cell} {pin}")
        c["error"] = stage_error(c["points"])
        c["margin"] = least_margin(c["capacitance"], floors, cells)
    if not any(c["definition"][0] == "swing" for c in candidates):
        problems.append("no swing candidate, the charge over the swing, to compare with")
    chosen = None
    if not problems:
        swing = next(c for c in candidates if c["definition"][0] == "swing")
        # Every candidate must have the swing's paths, stage points and pins, as the choice compares worsts over them
        for c in candidates:
            if set(c["paths"]) != set(swing["paths"]):
                problems.append(f"{c['name']}: its timed paths are not the swing's: "
                                f"{sorted(set(c['paths']) ^ set(swing['paths']))}")
            points, swing_points = {point_key(p) for p in c["points"]}, {point_key(p) for p in swing["points"]}
            if points != swing_points:
                problems.append(f"{c['name']}: its stage points are not the swing's: {sorted(points ^ swing_points)}")
            for cell in cells:
                pins, swing_pins = set(c["capacitance"][cell]), set(swing["capacitance"][cell])
                if pins != swing_pins:
                    problems.append(f"{c['name']}: the pins of {cell} are not the swing's: {sorted(pins ^ swing_pins)}")
    if not problems:
        chosen = choose(candidates)
        if chosen is None:
            problems.append(f"no candidate is at or above the floor on every pin with every timed path within "
                            f"{PATH_BOUND_PCT} %")
        elif chosen["definition"] != committed:
            problems.append(f"{args.definition} states the {definition_label(committed)}, but the least worst path "
                            f"error at or above the floor is {chosen['name']}'s, the "
                            f"{definition_label(chosen['definition'])}")

    kit = {}
    for cell in cells:
        for pin in (chosen["capacitance"][cell] if chosen else {}):
            kit[(cell, pin)] = kit_capacitance(args.bin, args.kit, cell, pin, problems)

    corners = []
    for entry in args.stages:
        corner, _, path = entry.partition("=")
        corners.append((corner, stage_points(path, problems)))
    paths = []
    for entry in args.paths:
        corner, _, files = entry.partition("=")
        before_file, _, after_file = files.partition(",")
        tables = []
        for file in (before_file, after_file):
            rows = read_tsv(file, PATH_COLUMNS, "duty-corner paths", problems)
            tables.append({(r["design"], r["path"]): decimal(r, "error_pct", problems)
                           for r in rows if r["path"] != "not run"})
        before, after = tables
        if set(before) != set(after):
            problems.append(f"{corner}: the paths before and after differ: "
                            f"{sorted(set(before) ^ set(after))}")
            continue
        for key in before:
            paths.append((corner, key[0], key[1], before[key], after[key]))
    return finish("pin capacitance report", args.out, problems,
                  lambda: render(args, candidates, chosen, committed, floors, kit, corners, paths))


if __name__ == "__main__":
    sys.exit(main())
