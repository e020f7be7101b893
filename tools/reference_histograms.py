#!/usr/bin/python3
# Debian's python3-matplotlib serves /usr/bin/python3, which a python3 found elsewhere on the PATH may lack.
import argparse
import csv
import math
import os
import re
import statistics
import sys

CLASSES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
COLUMNS = ("cell", "table", "own_ps", "kit_ps")

# Fixed bins: 5 % wide from -50 % to +50 %, closed at the lower edge, and one open bin at each end
BIN_WIDTH = 5
BIN_LOW = -50
BIN_HIGH = 50
BIN_COUNT = (BIN_HIGH - BIN_LOW) // BIN_WIDTH + 2

FIGURE_INCHES = (11, 8)
FIGURE_DPI = 100


class InputError(Exception):
    pass


# READING

def read_errors(path):
    """Signed error in percent per class and per cell, and the count of rows of other tables."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    errors = {name: {} for name in CLASSES}
    others = 0
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        header = reader.fieldnames or []
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise InputError(f"{path}: no column {', '.join(missing)} (the header reads: {','.join(header)})")

        for row in reader:
            line = reader.line_num
            if None in row or any(row[column] is None for column in COLUMNS):
                raise InputError(f"{path}:{line}: the row does not have the header's {len(header)} fields")
            table = row["table"].strip()
            if table not in CLASSES:
                others += 1
                continue
            own = number(row["own_ps"], path, line, "own_ps")
            kit = number(row["kit_ps"], path, line, "kit_ps")
            if kit <= 0:
                raise InputError(f"{path}:{line}: kit_ps is {row['kit_ps']}, so the error in percent is undefined")
            cell = row["cell"].strip()
            if not cell:
                raise InputError(f"{path}:{line}: the cell is empty")
            errors[table].setdefault(cell, []).append(100 * (own - kit) / kit)

    for name in CLASSES:
        if not errors[name]:
            raise InputError(f"{path}: no {name} entries")
    return errors, others


def number(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}:{line}: {column} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}:{line}: {column} is '{text}', not a finite number")
    return value


# BINS AND MEDIANS

def bin_index(error):
    if error < BIN_LOW:
        return 0
    if error >= BIN_HIGH:
        return BIN_COUNT - 1
    return 1 + int(math.floor((error - BIN_LOW) / BIN_WIDTH))


def bin_label(index):
    if index == 0:
        return f"below {BIN_LOW}"
    if index == BIN_COUNT - 1:
        return f"{BIN_HIGH} and above"
    low = BIN_LOW + (index - 1) * BIN_WIDTH
    return f"{low} to {low + BIN_WIDTH}"


def bin_counts(values):
    counts = [0] * BIN_COUNT
    for value in values:
        counts[bin_index(value)] += 1
    return counts


def class_values(errors, name):
    return [value for values in errors[name].values() for value in values]


def percent(value):
    return f"{value:+.2f}"


def magnitude(value):
    return f"{value:.2f}"


# MARKDOWN

def markdown(errors, others, corner, source, run):
    cells = sorted({cell for name in CLASSES for cell in errors[name]})
    counts = {name: bin_counts(class_values(errors, name)) for name in CLASSES}
    used = [i for i in range(BIN_COUNT) if any(counts[name][i] for name in CLASSES)]

    lines = [
        f"Signed error of every delay and slew of {corner} against the kit's tables at the same index points, "
        "taken as 100 (ours - kit) / kit, so a positive error means that our table is slower than the kit's. "
        f"Read from {source} ({run}).",
        "",
        "| error (%) | " + " | ".join(CLASSES) + " |",
        "|---|" + "---|" * len(CLASSES),
    ]
    for i in range(used[0], used[-1] + 1):
        lines.append(f"| {bin_label(i)} | " + " | ".join(str(counts[name][i]) for name in CLASSES) + " |")
    lines.append("| entries | " + " | ".join(str(sum(counts[name])) for name in CLASSES) + " |")
    lines += [
        "",
        f"Bins are {BIN_WIDTH} % wide and hold their lower edge. Empty bins at either end of the range are left out.",
    ]
    if others:
        noun = "entry of another table was" if others == 1 else "entries of other tables were"
        lines.append(f"{others} {noun} left out.")

    lines += ["", "Median signed error in percent, per cell and table class:", ""]
    lines += median_table(errors, cells, lambda value: value, percent)
    lines += [
        "",
        "Median |error| in percent, per cell and table class. The entry for all cells and classes is the median "
        "that signoff's reference check bounds, up to the six significant digits that the CSV keeps.",
        "",
    ]
    lines += median_table(errors, cells, abs, magnitude)
    return "\n".join(lines) + "\n"


def median_table(errors, cells, measure, text):
    """Rows of a Markdown table of the median of measure(error) per cell and class, with totals."""
    lines = [
        "| cell | " + " | ".join(CLASSES) + " | all classes |",
        "|---|" + "---|" * (len(CLASSES) + 1),
    ]
    for cell in cells:
        row = [text(statistics.median([measure(value) for value in errors[name][cell]])) if cell in errors[name]
               else "none" for name in CLASSES]
        every = [measure(value) for name in CLASSES for value in errors[name].get(cell, [])]
        lines.append(f"| {cell} | " + " | ".join(row) + f" | {text(statistics.median(every))} |")
    overall = [statistics.median([measure(value) for value in class_values(errors, name)]) for name in CLASSES]
    every = [measure(value) for name in CLASSES for value in class_values(errors, name)]
    lines.append("| all cells | " + " | ".join(text(value) for value in overall) +
                 f" | {text(statistics.median(every))} |")
    return lines


# FIGURE

def figure(errors, corner, run, path):
    try:
        import matplotlib
    except ImportError:
        raise InputError(f"matplotlib is missing for {sys.executable}; tools/install-deps installs Debian's "
                         "python3-matplotlib for /usr/bin/python3") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # Each bin is drawn at its own slot, and the two open bins sit one width beyond the range
    edges = [BIN_LOW - BIN_WIDTH + i * BIN_WIDTH for i in range(BIN_COUNT + 1)]
    centres = [(edges[i] + edges[i + 1]) / 2 for i in range(BIN_COUNT)]
    ticks = list(range(BIN_LOW + 2 * BIN_WIDTH, BIN_HIGH - BIN_WIDTH, 2 * BIN_WIDTH))

    plot, axes = pyplot.subplots(2, 2, figsize=FIGURE_INCHES, dpi=FIGURE_DPI, sharex=True)
    for ax, name in zip(axes.flat, CLASSES):
        values = class_values(errors, name)
        median = statistics.median(values)
        ax.bar(centres, bin_counts(values), width=BIN_WIDTH, color="#4c72b0", edgecolor="white")
        shown = min(max(median, edges[0]), edges[-1])
        ax.axvline(shown, color="#c44e52", linewidth=2, label=f"median {percent(median)} %")
        ax.axvline(0, color="black", linewidth=0.8)
        ax.set_title(f"{name} ({len(values)} entries)")
        ax.set_xlim(edges[0], edges[-1])
        ax.set_xticks([edges[0] + BIN_WIDTH / 2] + ticks + [edges[-1] - BIN_WIDTH / 2])
        ax.set_xticklabels([f"<{BIN_LOW}"] + [str(tick) for tick in ticks] + [f"\u2265{BIN_HIGH}"])
        ax.set_ylabel("entries")
        ax.legend(loc="best")
    for ax in axes[1]:
        ax.set_xlabel("signed error against the kit (%), positive where ours is slower")
    plot.suptitle(f"{corner}: delays and slews against the kit's tables\n{run}")
    plot.tight_layout()
    plot.savefig(path, format="png", dpi=FIGURE_DPI, metadata={"Software": None})
    pyplot.close(plot)


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(description="Histograms of a corner's delays and slews against the kit")
    parser.add_argument("csv", help="signoff's models/reference.CORNER.csv")
    parser.add_argument("--run", required=True, help='the run that made the CSV, such as "commit abc1234, '
                        '2026-12-20, signoff run signoff/duty_corner.toml"')
    parser.add_argument("--corner", help="default: CORNER from the file's name")
    parser.add_argument("--png", help="default: build/reports/reference_histograms.CORNER.png")
    parser.add_argument("--markdown", help="default: build/reports/reference_histograms.CORNER.md")
    options = parser.parse_args(arguments)

    try:
        if not options.run.strip():
            raise InputError("--run is empty; name the commit, date and command of the run")
        corner = options.corner
        if not corner:
            match = re.fullmatch(r"reference\.(.+)\.csv", os.path.basename(options.csv))
            if not match:
                raise InputError(f"{options.csv}: the name is not reference.CORNER.csv; give --corner")
            corner = match.group(1)
        png = options.png or f"build/reports/reference_histograms.{corner}.png"
        fragment = options.markdown or f"build/reports/reference_histograms.{corner}.md"

        # Everything is read and checked before either file is written
        errors, others = read_errors(options.csv)
        text = markdown(errors, others, corner, options.csv, options.run.strip())
        for path in (png, fragment):
            os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        figure(errors, corner, options.run.strip(), png)
        with open(fragment, "w") as stream:
            stream.write(text)
    except (InputError, OSError) as error:
        print(f"reference_histograms: {error}", file=sys.stderr)
        return 1

    print(f"{png}\n{fragment}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
