#!/usr/bin/python3
# Writes two_by_two.lib beside it, the small library of the ECSM reader tests.
import os

RISE = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95]
FALL = list(reversed(RISE))
INDEX_1 = [0.01, 0.5]
INDEX_2 = [0.001, 0.1]
DELAYS = {"rise": [0.02, 0.03, 0.25, 0.4], "fall": [0.015, 0.028, 0.2, 0.33]}
SLEWS = {"rise": [0.012, 0.06, 0.3, 0.5], "fall": [0.01, 0.05, 0.24, 0.41]}


def numbers(values):
    return ", ".join(f"{v:.10g}" for v in values)


def waveform(delay, slew, rising):
    # Each level at delay + (level - 0.5) * slew / 0.6 on a rise, mirrored on a fall
    levels = RISE if rising else FALL
    return [delay + ((level - 0.5) if rising else (0.5 - level)) * slew / 0.6 for level in levels]


def table(lines, name, values, waveforms=None, levels=None):
    pad = " " * 16
    lines.append(f'{pad}{name} ("del_1_2_2") {{')
    lines.append(f'{pad}    index_1("{numbers(INDEX_1)}");')
    lines.append(f'{pad}    index_2("{numbers(INDEX_2)}");')
    lines.append(f'{pad}    values("{numbers(values[:2])}", "{numbers(values[2:])}");')
    for n, times in enumerate(waveforms or []):
        lines += [f"{pad}    ecsm_waveform ({n}) {{", f'{pad}        index_1("{numbers(levels)}");',
                  f'{pad}        values("{numbers(times)}");', f"{pad}    }}"]
    lines.append(f"{pad}}}")


lines = ["/* Written by two_by_two.py beside it. One cell on a 2 by 2 grid, whose waveforms agree with",
         "   their delay and slew tables: each level at delay + (level - 0.5) * slew / 0.6 on a rise. */",
         'library ("ecsm_case") {', '    cell ("case_inv") {', '        pin ("A") {', '            direction : "input";',
         "        }", '        pin ("Y") {', '            direction : "output";', '            function : "!A";',
         "            timing () {", '                related_pin : "A";', '                timing_sense : "negative_unate";']
for edge, rising in (("rise", True), ("fall", False)):
    table(lines, "cell_" + edge, DELAYS[edge])
    table(lines, edge + "_transition", SLEWS[edge],
          [waveform(d, s, rising) for d, s in zip(DELAYS[edge], SLEWS[edge])], RISE if rising else FALL)
lines += ["            }", "        }", "    }", "}", ""]
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "two_by_two.lib"), "w") as stream:
    stream.write("\n".join(lines))
