#!/usr/bin/python3
import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from decimal import Decimal, InvalidOperation

import design_cells

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
STA_SCRIPTS = os.path.join(ROOT, "sta")
BOUND_PS = Decimal(1)
EDGES = ("rise", "fall")

VERILOG_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1",
                    "assign", "parameter", "localparam", "defparam", "genvar", "generate", "endgenerate", "always",
                    "initial", "function", "endfunction", "task", "endtask", "specify", "endspecify", "integer"}


class CheckFailed(Exception):
    """A reason of one line that stops the check."""


# NETLIST

def netlist_cells(text):
    """{cell type: instance count} of a structural Verilog netlist, leaving out the modules it defines."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    defined = set(re.findall(r"\bmodule\s+(\\\S+|[A-Za-z_][\w$]*)", text))
    counts = {}
    for statement in text.split(";"):
        statement = re.sub(r"^(\s*endmodule\b)+", "", statement)
        match = re.match(r"\s*(\\\S+|[A-Za-z_][\w$]*)\s*(?:#\s*\(.*?\)\s*)?(\\\S+|[A-Za-z_][\w$]*)\s*"
                         r"(?:\[[^\]]*\]\s*)?\(", statement, flags=re.S)
        if not match or match.group(1) in VERILOG_KEYWORDS or match.group(1) in defined:
            continue
        counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


# CELLS OF THE CORNER

def parse_design_cells(output, asked):
    try:
        return design_cells.parse_answer(output, asked)
    except design_cells.DesignCellsError as error:
        raise CheckFailed(str(error))


def pending_reason(pending_text, key):
    for line in pending_text.splitlines():
        fields = line.strip().split(None, 1)
        if fields and fields[0] == key:
            return fields[1] if len(fields) > 1 else ""
    return ""


# OUTPUT OF THE TCL

def problem_lines(text):
    return [line.strip() for line in text.splitlines() if re.match(r"\s*(warning|error)\b", line, re.I)]


def parse_arrivals(text):
    """(endpoints in order, {(endpoint, edge): (arrival in ns, startpoint)}, [(endpoint, edge) unreached]) of an
    arrivals session. Of several arrivals for one endpoint and edge the largest is kept, the worst for max delay."""
    endpoints, arrivals, unreached = [], {}, []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if finished:
            raise CheckFailed(f"line {number} follows the closing line: {line.strip()}")
        if fields[0] == "endpoint" and len(fields) == 2:
            endpoints.append(fields[1])
            continue
        if fields[0] == "done" and len(fields) == 1:
            finished = True
            continue
        if fields[0] == "sdf" and len(fields) >= 3 and fields[1] in ("read", "written"):
            continue
        if fields[0] == "unreached" and len(fields) == 3 and fields[1] in endpoints and fields[2] in EDGES:
            unreached.append((fields[1], fields[2]))
            continue
        if fields[0] == "arrival" and len(fields) == 5 and fields[1] in endpoints and fields[2] in EDGES:
            try:
                value = Decimal(fields[3])
            except InvalidOperation:
                value = None
            if value is not None and value.is_finite():
                key = (fields[1], fields[2])
                if key not in arrivals or value > arrivals[key][0]:
                    arrivals[key] = (value, fields[4])
                continue
        raise CheckFailed(f"unparsed line {number} of the Tcl's output: {line.strip()}")
    if not finished:
        raise CheckFailed("sta stopped before the end of the script")
    return endpoints, arrivals, unreached


def parse_dcalc(text):
    """{(instance, from, to): {sense: {output edge: delay in ns}}} of a senses session. An arc that cannot be
    read as one positive and one negative sense carries the reason under "problem"."""
    arcs = {}
    arc = sense = edge = None
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if finished:
            raise CheckFailed(f"line {number} follows the closing line: {line.strip()}")
        if arc is None:
            if fields[0] == "arc" and len(fields) == 4:
                arc, sense, edge = tuple(fields[1:]), None, None
                arcs[arc] = {}
            elif fields == ["done"]:
                finished = True
            else:
                raise CheckFailed(f"unparsed line {number} of the Tcl's output: {line.strip()}")
            continue
        if fields == ["end", "arc"]:
            arc = None
            continue
        match = re.match(r"Arc sense: (\S+)$", line.strip())
        if match:
            sense = match.group(1)
            if sense in arcs[arc]:
                arcs[arc]["problem"] = f"report_dcalc gives two {sense} arcs"
            arcs[arc][sense] = {}
            continue
        match = re.match(r"(\S+) ([\^v]) -> (\S+) ([\^v])$", line.strip())
        if match:
            if (match.group(1), match.group(3)) != arc[1:] or sense is None:
                raise CheckFailed(f"line {number} of report_dcalc names another arc: {line.strip()}")
            pair = (match.group(2), match.group(4))
            wanted = {"positive_unate": (("^", "^"), ("v", "v")), "negative_unate": (("^", "v"), ("v", "^"))}
            if pair not in wanted.get(sense, ()):
                arcs[arc]["problem"] = f"report_dcalc gives a {sense} arc {line.strip()}"
            edge = "rise" if pair[1] == "^" else "fall"
            continue
        match = re.match(r"Delay = (\S+)$", line.strip())
        if match and edge is not None:
            arcs[arc][sense][edge] = Decimal(match.group(1))
            edge = None
    if arc is not None or not finished:
        raise CheckFailed("sta stopped before the end of the script")
    return arcs


# SPLIT OF NON-UNATE IOPATHS

IOPATH = re.compile(r"^(\s*)\(IOPATH (\S+) (\S+)((?: \([^()]*\))+)\)\s*$")


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def sdf_iopaths(text):
    """{(instance, cell, from, to): [line index]} of the plain IOPATH lines of an SDF written one statement a
    line, as OpenSTA writes it."""
    groups = {}
    cell = instance = None
    for index, line in enumerate(text.split("\n")):
        match = re.match(r'\s*\(CELLTYPE "([^"]*)"\)', line)
        if match:
            cell = match.group(1)
        match = re.match(r"\s*\(INSTANCE\s*(\S*)\)", line)
        if match:
            instance = unescape(match.group(1))
        match = IOPATH.match(line)
        if match:
            groups.setdefault((instance, cell, match.group(2), match.group(3)), []).append(index)
    return groups


def delay_values(line):
    """(indent, from, to, [value text]) of an IOPATH line."""
    match = IOPATH.match(line)
    return match.group(1), match.group(2), match.group(3), re.findall(r"\(([^()]*)\)", match.group(4))


def rise_fall(values):
    return (values[0], values[0]) if len(values) == 1 else (values[0], values[1])


def maximum(value):
    """The max of an SDF triple, with half a unit of its last decimal."""
    text = value.split(":")[-1]
    if not text:
        raise InvalidOperation
    number = Decimal(text)
    return number, Decimal(1).scaleb(number.as_tuple().exponent) / 2


def matches(values, sense_delays, dcalc_half_unit):
    for value, edge in zip(rise_fall(values), EDGES):
        number, half_unit = maximum(value)
        if edge not in sense_delays or abs(number - sense_delays[edge]) > half_unit + dcalc_half_unit:
            return False
    return True


def split_candidates(text):
    """The pairs of IOPATH lines that need their senses from report_dcalc, and those left as written."""
    lines = text.split("\n")
    candidates, left = [], []
    for key, indexes in sdf_iopaths(text).items():
        if len(indexes) < 2:
            continue
        if len(indexes) > 2:
            left.append((key, f"{len(indexes)} IOPATH lines, not a pair"))
        elif lines[indexes[0]].strip() == lines[indexes[1]].strip():
            left.append((key, "both lines equal, so read_sdf loses nothing"))
        elif any(len(delay_values(lines[index])[3]) > 2 for index in indexes):
            left.append((key, "more than a rise and a fall delay"))
        else:
            candidates.append(key)
    return candidates, left


def split_non_unate(text, senses, candidates, dcalc_half_unit=Decimal("0.0000005")):
    """(SDF text, rewritten keys, [(key, reason)] left as written). Each pair becomes a posedge and a negedge
    IOPATH that carry the rise and fall of the sense that each input edge drives."""
    lines = text.split("\n")
    groups = sdf_iopaths(text)
    replacements, rewritten, left = {}, [], []
    for key in candidates:
        instance, cell, source, sink = key
        first, second = (lines[index] for index in groups[key])
        arc = senses.get((instance, unescape(source), unescape(sink)), {})
        if "problem" in arc:
            left.append((key, arc["problem"]))
            continue
        if "positive_unate" not in arc or "negative_unate" not in arc:
            left.append((key, "report_dcalc gives no positive and negative sense for it"))
            continue
        positive, negative = arc["positive_unate"], arc["negative_unate"]
        first_values, second_values = delay_values(first)[3], delay_values(second)[3]
        try:
            first_positive = matches(first_values, positive, dcalc_half_unit) and \
                matches(second_values, negative, dcalc_half_unit)
            first_negative = matches(first_values, negative, dcalc_half_unit) and \
                matches(second_values, positive, dcalc_half_unit)
        except InvalidOperation:
            left.append((key, "a delay without a max value"))
            continue
        if not first_positive and not first_negative:
            left.append((key, "neither line matches report_dcalc's delays of one sense"))
            continue
        # Both orders match only when the senses agree to the SDF's decimals, and then either is the same split
        if first_positive:
            positive_values, negative_values = rise_fall(first_values), rise_fall(second_values)
        else:
            positive_values, negative_values = rise_fall(second_values), rise_fall(first_values)
        indent = delay_values(first)[0]
        replacements[groups[key][0]] = [
            f"{indent}(IOPATH (posedge {source}) {sink} ({positive_values[0]}) ({negative_values[1]}))",
            f"{indent}(IOPATH (negedge {source}) {sink} ({negative_values[0]}) ({positive_values[1]}))"]
        replacements[groups[key][1]] = []
        rewritten.append(key)
    result = []
    for index, line in enumerate(lines):
        result.extend(replacements.get(index, [line]))
    return "\n".join(result), rewritten, left


# COMPARISON

def compare(endpoints, liberty, sdf, bound=BOUND_PS):
    """(rows of endpoint, edge, Liberty ns, SDF ns, difference ps, within) and the failures."""
    rows, failures = [], []
    for endpoint in endpoints:
        for edge in EDGES:
            before, after = (side.get((endpoint, edge), (None,))[0] for side in (liberty, sdf))
            if before is None or after is None:
                side = "the Liberty session" if before is None else "the SDF session"
                failures.append(f"{endpoint} {edge} has no arrival from {side}")
                rows.append((endpoint, edge, before, after, None, False))
                continue
            difference = (after - before) * 1000
            within = abs(difference) <= bound
            if not within:
                failures.append(f"{endpoint} {edge} arrives at {before} ns from the Liberty and {after} ns from "
                                f"the SDF, {difference:+.3f} ps")
            rows.append((endpoint, edge, before, after, difference, within))
    return rows, failures


def compare_sessions(liberty_run, sdf_run):
    """Rows and failures of two parsed arrivals sessions, each (endpoints, arrivals, unreached)."""
    failures = []
    if not liberty_run[0]:
        failures.append("zero endpoints")
    for name, run in (("Liberty", liberty_run), ("SDF", sdf_run)):
        for endpoint, edge in run[2]:
            failures.append(f"{endpoint} {edge} is reached by no path in the {name} session")
    for endpoint in liberty_run[0]:
        if endpoint not in sdf_run[0]:
            failures.append(f"{endpoint} is missing from the SDF session")
    for endpoint in sdf_run[0]:
        if endpoint not in liberty_run[0]:
            failures.append(f"{endpoint} is missing from the Liberty session")
    rows, differences = compare(liberty_run[0], liberty_run[1], sdf_run[1])
    return rows, failures + differences


# STA SESSIONS

def tcl_word(text):
    return re.sub(r'([\\{}\[\]$";\s])', r"\\\1", text)


class Sessions:
    def __init__(self, sta, work, top, settings, timeout):
        self.sta, self.work, self.top, self.settings, self.timeout = sta, work, top, settings, timeout
        self.records = []  # name, driver, log, seconds, result

    def run(self, name, script, extra):
        driver = os.path.join(self.work, f"{self.top}.{name}.tcl")
        log = os.path.join(self.work, f"{self.top}.{name}.log")
        with open(driver, "w") as stream:
            for key, value in list(self.settings.items()) + list(extra.items()):
                stream.write(f"set sdf_check({key}) {value if key == 'arcs' else tcl_word(value)}\n")
            stream.write(f"source {tcl_word(os.path.join(STA_SCRIPTS, script))}\n")
        command = [self.sta, "-no_init", "-no_splash", "-exit", driver]
        started = time.monotonic()
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=self.timeout)
        except subprocess.TimeoutExpired as expired:
            self.records.append((name, driver, log, time.monotonic() - started, f"timed out after {self.timeout} s"))
            with open(log, "w") as stream:
                stream.write(self._text(expired.stdout) + self._text(expired.stderr))
            raise CheckFailed(f"sta timed out after {self.timeout} s in the {name} session")
        except OSError as error:
            raise CheckFailed(f"sta could not be started: {error}")
        seconds = time.monotonic() - started
        with open(log, "w") as stream:
            stream.write(result.stdout + result.stderr)
        problems = problem_lines(result.stdout + "\n" + result.stderr)
        plural = "" if len(problems) == 1 else "s"
        outcome = f"exit {result.returncode}" + (f", {len(problems)} warning or error line{plural}" if problems else "")
        self.records.append((name, driver, log, seconds, outcome))
        if problems:
            raise CheckFailed(f"sta printed in the {name} session: {problems[0]}")
        if result.returncode != 0:
            raise CheckFailed(f"sta exited with {result.returncode} in the {name} session")
        if result.stderr.strip():
            raise CheckFailed(f"sta wrote to stderr in the {name} session: {result.stderr.strip().splitlines()[0]}")
        return result.stdout

    @staticmethod
    def _text(data):
        if data is None:
            return ""
        return data.decode(errors="replace") if isinstance(data, bytes) else data


# REPORT

def nanoseconds(value):
    return "" if value is None else f"{value:.6f}"


def write_report(path, facts):
    lines = [f"# SDF round trip of {facts['top']} at {facts['corner']}", ""]
    lines += ["OpenSTA times the mapped netlist from the Liberty tables, writes SDF, and times the netlist again "
              "in a fresh session from that SDF alone. The worst arrival at every output port, rise and fall, "
              f"must agree to {BOUND_PS} ps between the two sessions, and no session may print a warning.", ""]
    lines += ["| Item | Value |", "|---|---|",
              f"| Library | `{facts['lib']}` |",
              f"| Netlist | `{facts['netlist']}` (top `{facts['top']}`) |",
              f"| Corner | {facts['corner']} |",
              f"| Input transition | {facts['transition']} ns at every input |",
              f"| Output load | {facts['load']} pF at every output |",
              "| Constraints | a virtual clock with zero input and output delays |"]
    for label, key in (("SDF as OpenSTA wrote it", "written_sdf"), ("SDF after the split", "split_sdf")):
        if facts.get(key):
            lines.append(f"| {label} | `{facts[key]}` |")
    lines += ["", "The command was:", "", "    " + facts["command"], ""]

    if facts.get("cells"):
        lines += ["## Cells", "", "| Cell | Instances | At this corner |", "|---|---|---|"]
        for cell, count in sorted(facts["cells"].items()):
            state, row = facts.get("states", {}).get(cell, ("not asked", ""))
            lines.append(f"| {cell} | {count} | {state}{f' by `{row}`' if row else ''} |")
        lines.append("")

    if facts.get("sessions"):
        lines += ["## Sessions", "", "| Session | Driver | Log | Seconds | Result |", "|---|---|---|---|---|"]
        for name, driver, log, seconds, outcome in facts["sessions"]:
            lines.append(f"| {name} | `{driver}` | `{log}` | {seconds:.1f} | {outcome} |")
        lines.append("")

    if "rewritten" in facts:
        lines += ["## Split of non-unate IOPATHs", "",
                  "OpenSTA writes the positive and the negative sense of a non-unate arc as two plain IOPATH lines, "
                  "and read_sdf keeps only the second. The split step finds the sense of each line by comparing "
                  "its delays with report_dcalc's for that instance and arc, and rewrites the pair as a posedge "
                  "and a negedge IOPATH. The posedge line carries the rise of the positive sense and the fall of "
                  "the negative sense, the negedge line the other two.", ""]
        rewritten = facts["rewritten"]
        if rewritten:
            lines.append(f"{2 * len(rewritten)} IOPATH lines of {len(rewritten)} pairs were rewritten.")
        else:
            lines.append("No IOPATH line was rewritten, so the SDF after the split is the SDF as written.")
        lines.append("")
        if rewritten:
            lines += ["| Cell | Arc | Instances | Lines |", "|---|---|---|---|"]
            tally = {}
            for instance, cell, source, sink in rewritten:
                tally.setdefault((cell, source, sink), []).append(instance)
            for (cell, source, sink), instances in sorted(tally.items()):
                lines.append(f"| {cell} | {source} to {sink} | {', '.join(instances)} | {2 * len(instances)} |")
            lines.append("")
        if facts.get("left"):
            lines += ["These pairs were left as written:", "", "| Instance | Cell | Arc | Reason |",
                      "|---|---|---|---|"]
            for (instance, cell, source, sink), reason in facts["left"]:
                lines.append(f"| {instance} | {cell} | {source} to {sink} | {reason} |")
            lines.append("")

    if facts.get("rows"):
        lines += ["## Arrivals", "",
                  "The judged column is the SDF after the split. The SDF as written is shown for comparison.", "",
                  "| Endpoint | Edge | From | Liberty (ns) | SDF as written (ns) | SDF after split (ns) "
                  "| Difference (ps) | Within 1 ps |", "|---|---|---|---|---|---|---|---|"]
        written = facts.get("written_arrivals", {})
        startpoints = facts.get("liberty_arrivals", {})
        for endpoint, edge, before, after, difference, within in facts["rows"]:
            as_written = written.get((endpoint, edge), (None,))[0]
            startpoint = startpoints.get((endpoint, edge), (None, ""))[1]
            shown = "" if difference is None else f"{difference:+.3f}"
            lines.append(f"| {endpoint} | {edge} | {startpoint} | {nanoseconds(before)} | {nanoseconds(as_written)} "
                         f"| {nanoseconds(after)} | {shown} | {'yes' if within else 'no'} |")
        lines.append("")
        if facts.get("written_worst"):
            lines += [facts["written_worst"], ""]

    lines += ["## Verdict", "", facts["verdict"], ""]
    reasons = facts.get("failures", []) + facts.get("notes", [])
    lines += [f"- {reason}" for reason in reasons] + ([""] if reasons else [])
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as stream:
        stream.write("\n".join(lines))


# CHECK

def worst_miss(rows):
    misses = [row for row in rows if row[4] is not None]
    if not misses:
        return ""
    endpoint, edge, before, after, difference, within = max(misses, key=lambda row: abs(row[4]))
    return (f"Read as OpenSTA wrote it, the SDF misses by up to {difference:+.3f} ps ({endpoint} {edge}, "
            f"{before:.6f} ns from the Liberty against {after:.6f} ns).")


def run_check(arguments, facts):
    for label, path in (("library", arguments.lib), ("netlist", arguments.netlist), ("pending list",
                        arguments.pending), ("duty-corner binary", arguments.bin)):
        if not os.path.isfile(path):
            raise CheckFailed(f"the {label} {path} does not exist")
    for script in ("sdf_design.tcl", "sdf_arrivals.tcl", "sdf_senses.tcl"):
        if not os.path.isfile(os.path.join(STA_SCRIPTS, script)):
            raise CheckFailed(f"the Tcl script sta/{script} does not exist")
    sta = shutil.which(arguments.sta)
    if sta is None:
        raise CheckFailed(f"{arguments.sta} is not on PATH")

    # CELLS
    with open(arguments.netlist) as stream:
        cells = netlist_cells(stream.read())
    facts["cells"] = cells
    if not cells:
        raise CheckFailed(f"{arguments.netlist} instantiates no cell")
    command = [arguments.bin, "design-cells", "--lib", arguments.lib, "--corner", arguments.corner,
               "--cells", " ".join(sorted(cells)), "--pending", arguments.pending]
    try:
        answer = subprocess.run(command, capture_output=True, text=True, timeout=arguments.timeout)
    except subprocess.TimeoutExpired:
        raise CheckFailed(f"design-cells timed out after {arguments.timeout} s")
    if answer.returncode not in (0, 1):
        raise CheckFailed(f"design-cells exited with {answer.returncode}: {answer.stderr.strip()}")
    states = parse_design_cells(answer.stdout, sorted(cells))
    facts["states"] = states
    missing = [cell for cell, (state, row) in sorted(states.items()) if state == "missing"]
    if missing:
        raise CheckFailed(f"{arguments.lib} lacks {' '.join(missing)} and no pending row withholds it")
    if answer.returncode != 0:
        raise CheckFailed(f"design-cells exited with 1 without a missing cell: {answer.stderr.strip()}")
    withheld = [(cell, row) for cell, (state, row) in sorted(states.items()) if state == "withheld"]
    if withheld:
        with open(arguments.pending) as stream:
            pending_text = stream.read()
        reasons = [f"{cell} is withheld from {arguments.corner} by the pending row `{row}` "
                   f"({pending_reason(pending_text, row)})" for cell, row in withheld]
        facts["verdict"] = (f"Not run. The netlist needs cells that the library of {arguments.corner} does not "
                            "hold, so OpenSTA could not time it at this corner.")
        facts["notes"] = reasons
        others = f" and {len(withheld) - 1} more" if len(withheld) > 1 else ""
        return "not run", f"{withheld[0][0]}{others} withheld by {withheld[0][1]}"

    # LIBERTY SESSION, WRITING SDF
    os.makedirs(arguments.work, exist_ok=True)
    top = arguments.top
    written_sdf = os.path.join(arguments.work, f"{top}.sta.sdf")
    split_sdf = os.path.join(arguments.work, f"{top}.split.sdf")
    for stale in (written_sdf, split_sdf):
        if os.path.exists(stale):
            os.remove(stale)
    settings = {"lib": os.path.abspath(arguments.lib), "netlist": os.path.abspath(arguments.netlist), "top": top,
                "transition": str(arguments.transition), "load": str(arguments.load)}
    sessions = Sessions(sta, arguments.work, top, settings, arguments.timeout)
    facts["sessions"] = sessions.records
    liberty_run = parse_arrivals(sessions.run("liberty", "sdf_arrivals.tcl", {"write_sdf": written_sdf}))
    if not os.path.isfile(written_sdf):
        raise CheckFailed(f"OpenSTA wrote no SDF at {written_sdf}")
    facts["written_sdf"] = written_sdf
    with open(written_sdf) as stream:
        written_text = stream.read()
    if "(DELAYFILE" not in written_text:
        raise CheckFailed(f"{written_sdf} is not SDF")

    # SPLIT
    candidates, left = split_candidates(written_text)
    senses = {}
    if candidates:
        arcs = " ".join("[list " + " ".join(tcl_word(name) for name in (instance, unescape(source), unescape(sink)))
                        + "]" for instance, cell, source, sink in candidates)
        senses = parse_dcalc(sessions.run("senses", "sdf_senses.tcl", {"arcs": f"[list {arcs}]"}))
    split_text, rewritten, unsplit = split_non_unate(written_text, senses, candidates)
    facts["rewritten"], facts["left"] = rewritten, left + unsplit
    with open(split_sdf, "w") as stream:
        stream.write(split_text)
    facts["split_sdf"] = split_sdf

    # SDF SESSIONS
    split_run = parse_arrivals(sessions.run("sdf_split", "sdf_arrivals.tcl", {"read_sdf": split_sdf}))
    facts["written_arrivals"], facts["liberty_arrivals"] = split_run[1], liberty_run[1]
    if split_text != written_text:
        written_run = parse_arrivals(sessions.run("sdf_as_written", "sdf_arrivals.tcl", {"read_sdf": written_sdf}))
        facts["written_arrivals"] = written_run[1]
        written_rows, _ = compare(liberty_run[0], liberty_run[1], written_run[1])
        facts["written_worst"] = worst_miss(written_rows)

    rows, failures = compare_sessions(liberty_run, split_run)
    facts["rows"] = rows
    if failures:
        facts["failures"] = failures
        facts["verdict"] = (f"Fail. {len(failures)} findings, of {len(rows)} endpoint edges compared. The Liberty "
                            "and SDF sessions must agree to 1 ps at every endpoint and edge.")
        return "fail", failures[0]
    facts["verdict"] = (f"Pass. All {len(rows)} endpoint edges agree to {BOUND_PS} ps, the largest difference "
                        f"being {max(abs(row[4]) for row in rows):.3f} ps.")
    return "pass", ""


def main():
    parser = argparse.ArgumentParser(description="whether OpenSTA's SDF of a mapped netlist times it as the "
                                                 "Liberty does")
    parser.add_argument("--bin", required=True, help="the duty-corner binary")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--work", required=True, help="folder of the SDF, the Tcl drivers and the logs")
    parser.add_argument("--out", required=True, help="the report")
    parser.add_argument("--transition", type=float, default=0.1, help="input transition in ns")
    parser.add_argument("--load", type=float, default=0.01, help="output load in pF")
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--timeout", type=float, default=300, help="seconds allowed for each subprocess")
    arguments = parser.parse_args()

    facts = {"top": arguments.top, "corner": arguments.corner, "lib": arguments.lib, "netlist": arguments.netlist,
             "transition": arguments.transition, "load": arguments.load,
             "command": " ".join(shlex.quote(word) for word in sys.argv)}
    try:
        verdict, reason = run_check(arguments, facts)
    except (CheckFailed, OSError, UnicodeDecodeError) as error:
        verdict, reason = "fail", " ".join(str(error).split())
        facts["failures"] = [reason]
        facts["verdict"] = "Fail. The check stopped on the finding below."
    try:
        write_report(arguments.out, facts)
    except OSError as error:
        print(f"sdf_check: the report {arguments.out} could not be written: {error}", file=sys.stderr)
        return 1
    if verdict == "fail":
        print(f"sdf_check: {arguments.top} at {arguments.corner}: {reason}", file=sys.stderr)
        return 1
    if verdict == "not run":
        print(f"sdf_check: {arguments.top} at {arguments.corner} not run: {reason}")
        return 0
    print(f"sdf_check: {arguments.top} at {arguments.corner} passes, report in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
