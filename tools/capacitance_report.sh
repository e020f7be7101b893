#!/usr/bin/env bash
# Writes a Markdown table of every input's capacitance spread over its side states, from the
# CELL.capacitance.md files that duty-corner characterise writes, beside the kit's capacitance.
#   tools/capacitance_report.sh BIN FRAGMENTS KIT_LIB "CELLS" > table.md
# FRAGMENTS is a corner's cells folder (build/NAME/cells), KIT_LIB the shipped Liberty of the
# same operating point. A missing file, row or number fails.
set -euo pipefail
bin=${1:?usage: tools/capacitance_report.sh BIN FRAGMENTS KIT_LIB "CELLS"}
fragments=${2:?fragments folder}
kit=${3:?kit Liberty}
cells=${4:?cell list}
library=sky130_fd_sc_hd
[ -f "$kit" ] || { echo "capacitance report: $kit is missing" >&2; exit 1; }

echo "| Cell | Pin | States | Rise, least to greatest (fF) | Fall, least to greatest (fF) | Largest spread (%) | Ours, greater edge (fF) | Kit (fF) | Ours against kit (%) |"
echo "|---|---|---|---|---|---|---|---|---|"
for cell in $cells; do
  name=${library}__$cell
  report=$fragments/$name.capacitance.md
  [ -f "$report" ] || { echo "capacitance report: $report is missing" >&2; exit 1; }
  # rows: | Pin | Edge | States | Least | Greatest | Spread | ...
  pins=$(awk -F' *[|] *' '$3 == "rise" { print $2 }' "$report")
  [ -n "$pins" ] || { echo "capacitance report: $report has no rows" >&2; exit 1; }
  for pin in $pins; do
    kit_pf=$("$bin" lookup --lib "$kit" --cell "$cell" --pin "$pin" --attribute capacitance | awk -F' = ' 'NF == 2 { print $2 }')
    awk -F' *[|] *' -v cell="$cell" -v pin="$pin" -v kit="$kit_pf" '
      function number(text, what) {
        if (text !~ /^[-+]?[0-9]+([.][0-9]*)?([eE][-+]?[0-9]+)?$/) { printf "capacitance report: %s of %s %s is \"%s\"\n", what, cell, pin, text > "/dev/stderr"; bad = 1; exit 1 }
        return text + 0
      }
      $2 == pin && ($3 == "rise" || $3 == "fall") {
        states[$3] = number($4, "the state count"); least[$3] = number($5, "the least"); greatest[$3] = number($6, "the greatest")
        spread[$3] = number($7, "the spread"); seen[$3] = 1
      }
      END {
        if (bad) exit 1
        if (!seen["rise"] || !seen["fall"]) { printf "capacitance report: %s %s lacks an edge\n", cell, pin > "/dev/stderr"; exit 1 }
        kitff = number(kit, "the kit capacitance") * 1000
        if (kitff <= 0) { printf "capacitance report: %s %s has a kit capacitance of zero\n", cell, pin > "/dev/stderr"; exit 1 }
        ours = greatest["rise"] > greatest["fall"] ? greatest["rise"] : greatest["fall"]
        worst = spread["rise"] > spread["fall"] ? spread["rise"] : spread["fall"]
        printf "| %s | %s | %d | %.3f to %.3f | %.3f to %.3f | %.1f | %.3f | %.3f | %+.1f |\n", cell, pin, states["rise"],
          least["rise"], greatest["rise"], least["fall"], greatest["fall"], worst, ours, kitff, (ours - kitff) / kitff * 100
      }' "$report"
  done
done
