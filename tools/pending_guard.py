#!/usr/bin/python3
import argparse
import fnmatch
import glob
import os
import sys
import tomllib

# signoff's checks that judge a model against ngspice or the kit: never pending
ACCURACY_CHECKS = ("arcs", "reference")
# the project's own accuracy gates: gate: rows, and its own checks under build:check:
PROJECT_GATE = "gate"
PROJECT_CHECKS = ("timed-paths", "stages")


def configuration_names(folder):
    """Names of the signoff configurations in folder: every .toml file that no other one includes, under its
    name key or else its file name. Raises ValueError on a file that is not TOML or on an empty folder."""
    files = sorted(glob.glob(os.path.join(folder, "*.toml")))
    parsed = {}
    included = set()
    for path in files:
        try:
            with open(path, "rb") as stream:
                parsed[path] = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"{path}: {error}")
        include = parsed[path].get("include", [])
        for name in [include] if isinstance(include, str) else include:
            included.add(os.path.basename(name))
    names = []
    for path in files:
        if os.path.basename(path) in included:
            continue
        name = parsed[path].get("name", os.path.basename(path)[:-len(".toml")])
        # a name built from [vars] matches any value of them
        names.append(name.split("$")[0] + "*" if "$" in name else name)
    if not names:
        raise ValueError(f"{folder}: no signoff configuration")
    return names


def names_configuration(row_name, configurations):
    """Whether a row's NAME (with * allowed, or narrowed to NAME-VARIANT) names one of the configurations."""
    for configuration in configurations:
        if fnmatch.fnmatchcase(configuration, row_name) or fnmatch.fnmatchcase(row_name, configuration):
            return True
        if "*" not in configuration and row_name.startswith(configuration + "-"):
            return True
    return False


def accuracy_rows(pending_text, configurations, source):
    """(rows that stand for an accuracy check, problems) of a pending list's text."""
    rows, problems = [], []
    for number, line in enumerate(pending_text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split(None, 1)
        key = fields[0]
        if len(fields) < 2:
            problems.append(f"{source}:{number}: the row {key} gives no reason")
            continue
        parts = key.split(":")
        if len(parts) < 2 or not all(parts[:2]):
            problems.append(f"{source}:{number}: the key {key} is not NAME:CHECK or NAME:CHECK:ITEM")
            continue
        name, check = parts[0], parts[1]
        own_check = name == "build" and check == "check" and len(parts) > 2 and parts[2] in PROJECT_CHECKS
        if name == PROJECT_GATE or own_check or (check in ACCURACY_CHECKS and names_configuration(name, configurations)):
            rows.append(f"{source}:{number}: {key}")
    return rows, problems


def main():
    parser = argparse.ArgumentParser(description="Fails when an accuracy check stands on the pending list.")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--configurations", default="signoff", help="the folder of the signoff configurations")
    options = parser.parse_args()

    try:
        configurations = configuration_names(options.configurations)
        with open(options.pending) as stream:
            text = stream.read()
    except (OSError, ValueError) as error:
        print(f"pending_guard: {error}", file=sys.stderr)
        return 1
    rows, problems = accuracy_rows(text, configurations, options.pending)
    for problem in problems:
        print(f"pending_guard: {problem}", file=sys.stderr)
    for row in rows:
        print(f"pending_guard: an accuracy gate stands on the list: {row}", file=sys.stderr)
    if rows or problems:
        return 1
    print(f"pending_guard: no accuracy row on {options.pending} (configurations {', '.join(configurations)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
