#!/usr/bin/python3
import argparse
import json
import os
import re
import shlex
import shutil
import subprocess
import sys

import design_cells

PREFIX = "sky130_fd_sc_hd__"
TIMEOUT = 300                 # seconds, for each run of a tool
MAX_INPUT_BITS = 16           # every vector is simulated, so 65536 at most
SHOWN_VECTORS = 5
STAT_ITEMS = ("wires", "wire bits", "public wires", "public wire bits", "ports", "port bits", "memories",
              "memory bits", "processes", "submodules")
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"


class CheckFailure(Exception):
    pass


class Run:
    """What one check found, for the report. None marks a step that was not reached."""

    def __init__(self, options, command):
        self.options = options
        self.command = command
        self.structural = None    # [(cell, state, row)]
        self.mapped = None        # [(cell, count, area)]
        self.total_cells = None
        self.total_area = None
        self.files = []
        self.input_bits = None
        self.compared = None
        self.differences = None
        self.failure = None

    def withheld(self):
        return [(cell, row) for cell, state, row in self.structural or [] if state == "withheld"]


# TOOLS

def run_tool(arguments, what, environment=None):
    """A tool's CompletedProcess; fails when the tool is not on the machine or runs past TIMEOUT."""
    if shutil.which(arguments[0]) is None:
        raise CheckFailure(f"{arguments[0]} is not on PATH, so {what} cannot run")
    try:
        return subprocess.run(arguments, capture_output=True, text=True, timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise CheckFailure(f"{what} ran past {TIMEOUT} s")
    except OSError as error:
        raise CheckFailure(f"{what}: {error}")


def first_line(text, fallback):
    """The first line that reports an error, else the first line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if "error" in line.lower()]
    return (errors or lines or [fallback])[0]


def joined(names):
    return " and ".join(", ".join(names).rsplit(", ", 1))


def read_text(path, what):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise CheckFailure(f"the {what} cannot be read: {error}")


def write_text(path, text):
    try:
        with open(path, "w") as stream:
            stream.write(text)
    except OSError as error:
        raise CheckFailure(f"{path} cannot be written: {error}")


# STRUCTURAL CELLS

def without_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def structural_cells(rtl_text):
    """The kit cells that the RTL instantiates by name, sorted."""
    text = without_comments(rtl_text)
    found = set()
    for match in re.finditer(r"(\w+)?\s*\b(" + PREFIX + r"[A-Za-z0-9_]+)\s+(?:#|\\|[A-Za-z_])", text):
        if match.group(1) != "module":
            found.add(match.group(2))
    return sorted(found)


def parse_design_cells(text, cells):
    try:
        return design_cells.parse_answer(text, cells)
    except design_cells.DesignCellsError as error:
        raise CheckFailure(str(error))


def ask_design_cells(options, cells):
    arguments = [options.bin, "design-cells", "--lib", options.lib, "--corner", options.corner,
                 "--cells", " ".join(cells), "--pending", options.pending]
    result = run_tool(arguments, "duty-corner design-cells")
    if result.returncode not in (0, 1):
        raise CheckFailure("duty-corner design-cells failed: " + first_line(result.stderr, f"exit {result.returncode}"))
    try:
        answers = parse_design_cells(result.stdout, cells)
    except CheckFailure:
        if result.returncode:
            raise CheckFailure("duty-corner design-cells failed: " + first_line(result.stderr, "exit 1"))
        raise
    missing = [cell for cell in cells if answers[cell][0] == "missing"]
    if bool(missing) != bool(result.returncode):
        raise CheckFailure(f"duty-corner design-cells exited {result.returncode} with "
                           f"{len(missing)} missing cells")
    return [(cell, answers[cell][0], answers[cell][1]) for cell in cells], missing


def blackbox_modules(kit_verilog, cells):
    """The kit's black-box modules of cells, as one Verilog text."""
    path = os.path.join(kit_verilog, PREFIX + "blackbox.v")
    text = read_text(path, "kit's black-box Verilog")
    modules = []
    for cell in cells:
        match = re.search(r"^module\s+" + re.escape(cell) + r"\s*\(.*?^endmodule\b", text, flags=re.S | re.M)
        if not match:
            raise CheckFailure(f"{path} has no module {cell} to stand for the withheld cell")
        modules.append("(* blackbox *)\n" + match.group(0) + "\n")
    return "\n".join(modules)


# YOSYS

def liberty_cells(text):
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([^\"\s)]+)\"?\s*\)", without_comments(text), flags=re.M))


def quoted(path):
    if '"' in path or "\n" in path:
        raise CheckFailure(f"the path {path!r} cannot be quoted for Yosys")
    return f'"{path}"'


def yosys_script(options, blackbox_path, paths):
    lib = quoted(options.lib)
    lines = [f"read_liberty -lib {lib}"]
    if blackbox_path:
        lines.append(f"read_verilog -lib {quoted(blackbox_path)}")
    lines += [f"read_verilog {quoted(options.design)}",
              f"hierarchy -top {options.top}",
              # instantiated cells stay though nothing reads their outputs, as the receivers of a fanout do
              f"setattr -set keep 1 t:{PREFIX}*",
              f"synth -flatten -top {options.top}",
              # flattening leaves scope annotations, which are no cells of any library
              "delete t:$scopeinfo",
              f"abc -liberty {lib}",
              "opt_clean",
              f"tee -q -o {quoted(paths['stat'])} stat -liberty {lib}",
              f"write_verilog -noattr -noexpr {quoted(paths['verilog'])}",
              f"write_json {quoted(paths['json'])}"]
    return "\n".join(lines) + "\n"


def yosys_failure(output, errors):
    """Yosys's ERROR line, with ABC's own complaint when it gave one."""
    lines = (output + "\n" + errors).splitlines()
    error = next((line.strip() for line in reversed(lines) if line.startswith("ERROR:")), None)
    detail = [line.strip() for line in errors.splitlines()
              if line.strip() and not line.startswith(("ERROR:", "Warning:", "** cmd error"))]
    detail += [line.strip() for line in output.splitlines() if line.startswith("ABC: Error")]
    message = error or first_line(errors, "Yosys failed with no ERROR line")
    if detail:
        message += " (" + "; ".join(detail[:3]) + ")"
    return message


def run_yosys(options, blackbox_path, paths):
    script = os.path.join(options.work, f"{options.top}_map.ys")
    write_text(script, yosys_script(options, blackbox_path, paths))
    # Yosys keeps ABC's copy of a library under TMPDIR, keyed by the path as written and reused while it is no
    # older than the library, so a library rewritten within a second, or one of another clone at the same
    # relative path, would be mapped from a stale copy. Each run gets a folder of its own.
    temporary = os.path.join(options.work, f"{options.top}_yosys_tmp")
    shutil.rmtree(temporary, ignore_errors=True)
    os.makedirs(temporary)
    result = run_tool(["yosys", "-q", "-l", paths["log"], "-s", script], "Yosys",
                      dict(os.environ, TMPDIR=os.path.abspath(temporary)))
    shutil.rmtree(temporary, ignore_errors=True)
    if result.returncode != 0:
        for key in ("verilog", "json", "stat"):
            if os.path.exists(paths[key]):
                os.remove(paths[key])
        raise CheckFailure("Yosys failed: " + yosys_failure(result.stdout, result.stderr))
    for key in ("verilog", "json", "stat"):
        if not os.path.exists(paths[key]):
            raise CheckFailure(f"Yosys exited 0 but wrote no {paths[key]}")


def parse_stat(text, top):
    """([(cell, count, area or None)], total count, total area or None) of stat -liberty's text for module top.
    Yosys leaves the area column out when the library gives no area for any cell of the module."""
    lines = text.splitlines()
    heading = f"=== {top} ==="
    if heading not in [line.strip() for line in lines]:
        raise CheckFailure(f"the statistics have no section {heading}")
    rows, total, area = [], None, None
    started, with_area = False, False
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not started:
            if stripped == heading:
                started = True
            elif stripped and not re.fullmatch(r"\d+\. Printing statistics\.", stripped):
                raise CheckFailure(f"statistics line {number} not parsed: '{stripped}'")
            continue
        if not stripped or stripped[0] in "+|":
            with_area = with_area or "Local Area" in stripped
            continue
        counted = re.fullmatch(r"(\d+)\s+(-|[0-9.]+)\s+(.+)" if with_area else r"(\d+)\s+()(.+)", stripped)
        if counted:
            count, value, item = int(counted.group(1)), counted.group(2) or "-", counted.group(3)
            if item == "cells":
                total, area = count, None if value == "-" else value
            elif item not in STAT_ITEMS:
                rows.append((item, count, None if value == "-" else value))
            continue
        chip = re.fullmatch(r"Chip area for module '\\?(\S+)': ([0-9.]+)", stripped)
        if chip and chip.group(1) == top:
            continue
        if re.fullmatch(r"Area for cell type \\?\S+ is unknown!", stripped) or stripped.startswith("of which used for"):
            continue
        raise CheckFailure(f"statistics line {number} not parsed: '{stripped}'")
    if total is None:
        raise CheckFailure(f"the statistics of {top} give no cell count")
    if sum(count for _, count, _ in rows) != total:
        raise CheckFailure(f"the statistics of {top} count {total} cells but list "
                           f"{sum(count for _, count, _ in rows)} by type")
    return rows, total, area


def netlist_cells(json_text, top):
    """{cell type: count} of module top in Yosys's JSON netlist, and its ports."""
    try:
        module = json.loads(json_text)["modules"][top]
        counts = {}
        for cell in module["cells"].values():
            counts[cell["type"]] = counts.get(cell["type"], 0) + 1
        ports = [(name, port["direction"], len(port["bits"])) for name, port in module["ports"].items()]
    except (ValueError, KeyError, TypeError) as error:
        raise CheckFailure(f"the JSON netlist has no readable module {top}: {error!r}")
    return counts, ports


def check_cells(counts, stat_rows, library, withheld):
    """Fails by name on any cell that is neither a cell of the library nor a withheld structural cell."""
    foreign = sorted(cell for cell in counts if cell not in library and cell not in withheld)
    if foreign:
        raise CheckFailure("the mapped netlist holds cells that are not in the library: "
                           + ", ".join(f"{cell} ({counts[cell]})" for cell in foreign))
    listed = {cell: count for cell, count, _ in stat_rows}
    if listed != counts:
        raise CheckFailure("the statistics and the JSON netlist count different cells")


# EQUIVALENCE

def netlist_ports(verilog_text, top):
    """[(name, direction, width)] of module top in the order of its header."""
    header = re.search(r"^\s*module\s+" + re.escape(top) + r"\s*\(([^)]*)\)\s*;", verilog_text, flags=re.M)
    if not header:
        raise CheckFailure(f"the mapped netlist has no module {top}")
    body = verilog_text[header.end():]
    end = re.search(r"^\s*endmodule\b", body, flags=re.M)
    body = body[:end.start()] if end else body
    declared = {}
    for match in re.finditer(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?(\S+)\s*;", body, flags=re.M):
        direction, msb, lsb, name = match.groups()
        width = abs(int(msb) - int(lsb)) + 1 if msb is not None else 1
        declared[name] = (direction, width)
    ports = []
    for name in [word.strip() for word in header.group(1).split(",") if word.strip()]:
        if not re.fullmatch(IDENTIFIER, name) or name not in declared:
            raise CheckFailure(f"port {name} of the mapped netlist not parsed")
        direction, width = declared[name]
        if direction == "inout":
            raise CheckFailure(f"port {name} is an inout, which the check cannot drive")
        ports.append((name, direction, width))
    return ports


def testbench(top, ports):
    inputs = [(name, width) for name, direction, width in ports if direction == "input"]
    outputs = [(name, width) for name, direction, width in ports if direction == "output"]
    bits = sum(width for _, width in inputs)

    def declaration(kind, prefix, name, width):
        return f"  {kind} {'[' + str(width - 1) + ':0] ' if width > 1 else ''}{prefix}_{name};"

    lines = ["`timescale 1ns / 1ps", "module mapping_bench;"]
    lines += [declaration("reg", "in", name, width) for name, width in inputs]
    for prefix in ("rtl", "mapped"):
        lines += [declaration("wire", prefix, name, width) for name, width in outputs]
    lines.append("  integer index;")
    for prefix, module in (("rtl", top), ("mapped", top + "__mapped")):
        connections = [f".{name}(in_{name})" for name, _ in inputs] + [f".{name}({prefix}_{name})"
                                                                      for name, _ in outputs]
        lines.append(f"  {module} {prefix} ({', '.join(connections)});")
    vector = "{" + ", ".join(f"in_{name}" for name, _ in inputs) + "}"
    lines += ["  initial begin",
              f"    for (index = 0; index < {2 ** bits}; index = index + 1) begin",
              f"      {vector} = index;",
              "      #10;",
              f'      $display("vector %b rtl %b mapped %b", {vector}, '
              + "{" + ", ".join(f"rtl_{name}" for name, _ in outputs) + "}, "
              + "{" + ", ".join(f"mapped_{name}" for name, _ in outputs) + "});",
              "    end",
              '    $display("compared %0d", index);',
              "    $finish(0);",
              "  end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def parse_simulation(text, ports):
    """(vectors compared, [(vector, rtl, mapped)] that differ) of the testbench's output; every line must
    parse, every vector must come exactly once, and the closing count must agree."""
    input_bits = sum(width for _, direction, width in ports if direction == "input")
    output_bits = sum(width for _, direction, width in ports if direction == "output")
    seen, differences, closing = set(), [], None
    for number, line in enumerate(text.splitlines(), 1):
        if closing is not None:
            raise CheckFailure(f"simulation line {number} follows the closing count: '{line}'")
        vector = re.fullmatch(r"vector ([01]{%d}) rtl ([01xz]{%d}) mapped ([01xz]{%d})"
                              % (input_bits, output_bits, output_bits), line)
        count = re.fullmatch(r"compared (\d+)", line)
        if vector:
            if vector.group(1) in seen:
                raise CheckFailure(f"simulation line {number} repeats the vector {vector.group(1)}")
            seen.add(vector.group(1))
            rtl, mapped = vector.group(2), vector.group(3)
            if rtl != mapped or set(rtl) - set("01"):
                differences.append(vector.groups())
        elif count:
            closing = int(count.group(1))
        else:
            raise CheckFailure(f"simulation line {number} not parsed: '{line}'")
    if closing is None:
        raise CheckFailure("the simulation ended without its closing count")
    if closing != len(seen) or closing != 2 ** input_bits:
        raise CheckFailure(f"the simulation compared {len(seen)} vectors and counted {closing}, "
                           f"not the {2 ** input_bits} of {input_bits} input bits")
    if not seen:
        raise CheckFailure("the simulation compared no vector")
    return len(seen), differences


def split_bits(bits, ports, direction):
    fields, position = [], 0
    for name, port_direction, width in ports:
        if port_direction == direction:
            fields.append(f"{name}={bits[position:position + width]}")
            position += width
    return " ".join(fields)


def describe(difference, ports):
    vector, rtl, mapped = difference
    return (f"{split_bits(vector, ports, 'input')} gives {split_bits(rtl, ports, 'output')} from the RTL "
            f"and {split_bits(mapped, ports, 'output')} from the mapped netlist")


def simulate(design, top, mapped_path, kit_verilog, work, run):
    """Runs the RTL and the mapped netlist over every input vector and fails on any difference."""
    mapped_text = read_text(mapped_path, "mapped netlist")
    ports = netlist_ports(mapped_text, top)
    inputs = sum(width for _, direction, width in ports if direction == "input")
    run.input_bits = inputs
    if not any(direction == "output" for _, direction, _ in ports):
        raise CheckFailure(f"{top} has no output to compare")
    if inputs == 0:
        raise CheckFailure(f"{top} has no input, so no vector can be compared")
    if inputs > MAX_INPUT_BITS:
        raise CheckFailure(f"{top} has {inputs} input bits, past the {MAX_INPUT_BITS} that are simulated vector "
                           f"by vector")

    # the two tops must not clash
    renamed, replaced = re.subn(r"^(\s*module\s+)" + re.escape(top) + r"(\s*\()", r"\g<1>" + top + r"__mapped\2",
                                mapped_text, flags=re.M)
    if replaced != 1:
        raise CheckFailure(f"the mapped netlist holds {replaced} modules {top}, not one")
    renamed_path = os.path.join(work, f"{top}_mapped_sim.v")
    bench_path = os.path.join(work, f"{top}_bench.v")
    write_text(renamed_path, renamed)
    write_text(bench_path, testbench(top, ports))

    models = [os.path.join(kit_verilog, "primitives.v"), os.path.join(kit_verilog, PREFIX[:-2] + ".v")]
    for path in models:
        if not os.path.isfile(path):
            raise CheckFailure(f"the kit's functional model {path} is not there")
    compiled = os.path.join(work, f"{top}_bench.vvp")
    result = run_tool(["iverilog", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "mapping_bench", "-o", compiled]
                      + models + [design, renamed_path, bench_path], "Icarus Verilog")
    # a warning (a port width that does not match, say) would let a wrong netlist through
    if result.returncode != 0 or result.stderr.strip() or result.stdout.strip():
        raise CheckFailure("iverilog failed: " + first_line(result.stderr + result.stdout,
                                                             f"exit {result.returncode}"))
    result = run_tool(["vvp", "-n", compiled], "vvp")
    if result.returncode != 0:
        raise CheckFailure("vvp failed: " + first_line(result.stderr + result.stdout, f"exit {result.returncode}"))
    if result.stderr.strip():
        raise CheckFailure("vvp complained: " + first_line(result.stderr, ""))
    run.compared, run.differences = parse_simulation(result.stdout, ports)
    run.differences = [describe(difference, ports) for difference in run.differences]
    if run.differences:
        shown = "; ".join(run.differences[:SHOWN_VECTORS])
        more = f" and {len(run.differences) - SHOWN_VECTORS} more" if len(run.differences) > SHOWN_VECTORS else ""
        raise CheckFailure(f"the mapped netlist differs from the RTL in {len(run.differences)} of {run.compared} "
                           f"vectors: {shown}{more}")


# REPORT

def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "|".join(" --- " for _ in headings) + "|"]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def report(run):
    options = run.options
    top, corner = options.top, options.corner
    lines = [f"# Mapping of {top} at {corner}", "",
             f"The check maps the RTL of {top} ({options.design}) onto the library {options.lib} with Yosys, and "
             f"Icarus Verilog simulates the mapped netlist against the RTL with the kit's functional models.", "",
             "The check was run as:", "", "```", run.command, "```", "", "## Result", ""]
    lines += ["Pass."] if run.failure is None else ["Fail.", "", run.failure + ("" if run.failure.endswith(".") else ".")]

    lines += ["", "## Structural cells", ""]
    if run.structural is None:
        lines.append("Not reached.")
    elif not run.structural:
        lines.append("The RTL instantiates no cell of the kit by name.")
    else:
        lines.append(table(("Cell", "Library", "Pending row"),
                           [(cell, state, row or "-") for cell, state, row in run.structural]))
        withheld = run.withheld()
        if withheld:
            names = joined([cell for cell, _ in withheld])
            lines += ["", f"The corner withholds {names} by the rows above. Yosys read them as black boxes from "
                      f"the kit's black-box Verilog, and the simulation took them from the kit's functional models. "
                      f"The mapped netlist therefore holds withheld cells, and the SDF and timed-path checks are "
                      f"not run on {top} at {corner}."]

    lines += ["", "## Mapped cells", ""]
    if run.mapped is None:
        lines.append("Not reached.")
    else:
        rows = [(cell, count, area if area is not None else "none (withheld)") for cell, count, area in run.mapped]
        rows.append(("Total", run.total_cells, run.total_area or "none"))
        lines.append(table(("Cell", "Count", "Area (um2)"), rows))
        note = "Counts and areas are those of Yosys's stat -liberty."
        if any(area is None for _, _, area in run.mapped):
            note += " The library gives no area for withheld cells, so the total leaves them out."
        lines += ["", note]

    lines += ["", "## Equivalence", ""]
    if run.compared is None:
        lines.append("Not reached." if run.input_bits is None else f"Not run on {run.input_bits} input bits.")
    else:
        lines.append(f"{run.compared} vectors of {run.input_bits} input bits were compared, and "
                     f"{len(run.differences)} differ.")
        if run.differences:
            lines += [""] + [f"- {difference}" for difference in run.differences[:SHOWN_VECTORS]]

    if run.files:
        lines += ["", "## Files", ""] + [f"- {path}" for path in run.files]
    return "\n".join(lines) + "\n"


# MAIN

def require_file(path, what):
    if not path:
        raise CheckFailure(f"no {what} given")
    if not os.path.isfile(path):
        raise CheckFailure(f"the {what} {path} is not there")


def check(options, run):
    require_file(options.lib, "library")
    require_file(options.design, "design")
    require_file(options.pending, "pending list")
    if not options.kit_verilog or not os.path.isdir(options.kit_verilog):
        raise CheckFailure(f"the kit's Verilog folder {options.kit_verilog or '(none)'} is not there")
    if not options.bin or not os.path.isfile(options.bin):
        raise CheckFailure(f"the duty-corner binary {options.bin or '(none)'} is not there")
    os.makedirs(options.work, exist_ok=True)
    paths = {"verilog": os.path.join(options.work, f"{options.top}_mapped.v"),
             "json": os.path.join(options.work, f"{options.top}_mapped.json"),
             "stat": os.path.join(options.work, f"{options.top}_stat.txt"),
             "log": os.path.join(options.work, f"{options.top}_yosys.log")}
    for path in paths.values():
        if os.path.exists(path):
            os.remove(path)

    cells = structural_cells(read_text(options.design, "design"))
    run.structural = []
    if cells:
        run.structural, missing = ask_design_cells(options, cells)
        if missing:
            raise CheckFailure(f"{options.lib} lacks {joined(missing)}, which no row of {options.pending} "
                               f"withholds at {options.corner}")
    withheld = [cell for cell, _ in run.withheld()]
    blackbox_path = None
    if withheld:
        blackbox_path = os.path.join(options.work, f"{options.top}_withheld_cells.v")
        write_text(blackbox_path, blackbox_modules(options.kit_verilog, withheld))

    library = liberty_cells(read_text(options.lib, "library"))
    if not library:
        raise CheckFailure(f"{options.lib} holds no cell")
    run_yosys(options, blackbox_path, paths)
    run.files = [paths["verilog"], paths["json"], paths["log"]]
    run.mapped, run.total_cells, run.total_area = parse_stat(read_text(paths["stat"], "statistics"), options.top)
    counts, json_ports = netlist_cells(read_text(paths["json"], "JSON netlist"), options.top)
    check_cells(counts, run.mapped, library, withheld)
    verilog_ports = netlist_ports(read_text(paths["verilog"], "mapped netlist"), options.top)
    if sorted(json_ports) != sorted(verilog_ports):
        raise CheckFailure("the ports of the mapped Verilog and of the JSON netlist differ")

    simulate(options.design, options.top, paths["verilog"], options.kit_verilog, options.work, run)


def default_kit_verilog():
    if os.environ.get("PDK_ROOT") and os.environ.get("PDK"):
        return os.path.join(os.environ["PDK_ROOT"], os.environ["PDK"], "libs.ref", "sky130_fd_sc_hd", "verilog")
    return None


def main():
    parser = argparse.ArgumentParser(
        description="Maps a design onto a corner's library with Yosys, checks that every mapped cell is a cell of "
                    "the library or one that the corner withholds, and simulates the mapped netlist against the "
                    "RTL over every input vector. Exits 1 with a one-line reason when the check fails.")
    parser.add_argument("--bin", help="the duty-corner binary, asked which cells the corner holds")
    parser.add_argument("--lib", help="the corner's written library")
    parser.add_argument("--corner", help="the corner, as the pending rows name it")
    parser.add_argument("--design", required=True, help="the RTL")
    parser.add_argument("--top", required=True)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--kit-verilog", default=default_kit_verilog(),
                        help="the kit's sky130_fd_sc_hd Verilog folder (default from PDK_ROOT and PDK)")
    parser.add_argument("--work", required=True, help="the folder of the mapped netlist and the testbench")
    parser.add_argument("--out", help="the report")
    parser.add_argument("--mapped", help="simulate this netlist against the RTL and do nothing else")
    options = parser.parse_args()
    if not re.fullmatch(IDENTIFIER, options.top):
        parser.error(f"--top {options.top} is not a plain Verilog name")

    run = Run(options, shlex.join(["tools/mapping_check.py"] + sys.argv[1:]))
    if options.mapped:
        return equivalence_only(options, run)
    for name in ("bin", "lib", "corner", "out"):
        if not getattr(options, name):
            parser.error(f"--{name} is needed unless --mapped is given")
    try:
        if os.path.exists(options.out):
            os.remove(options.out)
        check(options, run)
    except CheckFailure as failure:
        run.failure = str(failure)
    except Exception as error:
        run.failure = f"the check crashed: {error!r}"

    try:
        os.makedirs(os.path.dirname(options.out) or ".", exist_ok=True)
        with open(options.out, "w") as stream:
            stream.write(report(run))
    except OSError as error:
        run.failure = run.failure or f"the report cannot be written: {error}"
    if run.failure:
        print(f"mapping_check: {options.top} at {options.corner}: {run.failure}", file=sys.stderr)
        return 1
    cells = ", ".join(f"{cell} {count}" for cell, count, _ in run.mapped)
    print(f"mapping_check: {options.top} at {options.corner} passes with {cells}; {run.compared} vectors agree")
    print(options.out)
    return 0


def equivalence_only(options, run):
    try:
        require_file(options.mapped, "mapped netlist")
        require_file(options.design, "design")
        if not options.kit_verilog or not os.path.isdir(options.kit_verilog):
            raise CheckFailure(f"the kit's Verilog folder {options.kit_verilog or '(none)'} is not there")
        os.makedirs(options.work, exist_ok=True)
        simulate(options.design, options.top, options.mapped, options.kit_verilog, options.work, run)
    except CheckFailure as failure:
        print(f"mapping_check: {options.mapped}: {failure}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"mapping_check: {options.mapped}: the check crashed: {error!r}", file=sys.stderr)
        return 1
    print(f"mapping_check: {options.mapped} agrees with {options.top} in all {run.compared} vectors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
