"""What the report tools share: the header check of a table they read, and writing the report."""
import os
import sys


def header_problem(path, header, columns, writer):
    """Why a table's header is not the columns that writer writes, naming what is missing or extra."""
    missing = [column for column in columns if column not in header]
    extra = [column for column in header if column not in columns]
    detail = []
    if missing:
        detail.append("no column " + ", ".join(missing))
    if extra:
        detail.append("unknown column " + ", ".join(extra))
    if not detail:
        detail.append("the columns are out of order")
    return f"{path}:1: the header differs from the one {writer} writes ({'; '.join(detail)})"


def finish(tool, out, problems, render):
    """Writes render()'s text to out when problems is empty, and prints the path; otherwise prints every
    problem on stderr and writes nothing. Returns the exit status."""
    if not problems:
        try:
            text = render()
            os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
            with open(out, "w") as stream:
                stream.write(text)
        except OSError as error:
            problems.append(str(error))
    if problems:
        for problem in problems:
            print(f"{tool}: {problem}", file=sys.stderr)
        return 1
    print(out)
    return 0
