#!/usr/bin/env bash
# Runs one grid-cell centre per corner again in a separate, fully written ngspice deck
# (tests/cases/centre_points/clkinv_8_a_fall.sp): the final centre of clkinv_8's A to Y
# fall tables that lies furthest from its table, at each corner given, among the centres
# whose delay and slew are above 40 ps. Below that the 2 ps floor is the bound and a 1 %
# comparison means nothing, since the delay crosses zero at slow slews and light loads.
# The deck's delay and slew must agree to 1 % with the values that the characterisation
# simulated there.
#   tests/centre_points.sh BUILD CORNER...   run the comparison
#   tests/centre_points.sh --self-test        test the comparison itself
set -euo pipefail

tolerance_pct=1

. "$(dirname "$0")/within.sh"

# pick_centre FILE: "slew load delay delay_table slew slew_table" of the final A to Y fall
# centre with the largest share, delay or slew, among those whose delay and slew are above
# 40 ps; fails on a header or row it cannot read, or when no centre qualifies
pick_centre() {
  awk -F'\t' 'NR == 1 {
      if ($1 != "related" || $5 != "grid" || $6 != "slew_ns" || $9 != "delay_spice_ns" || $14 != "slew_share" || $16 != "slew_greatest_ns" || $18 != "waveform_level" || NF != 18) exit 1
      next }
    NF != 18 { bad = 1; exit }
    $1 == "A" && $2 == "Y" && $4 == "fall" && $5 == "final" && $9 > 0.04 && $12 > 0.04 {
      share = ($11 > $14) ? $11 : $14
      if (!found || share > best) { best = share; line = $6 " " $7 " " $9 " " $10 " " $12 " " $13; found = 1 } }
    END { if (bad || !found) exit 1; print line }' "$1"
}

if [ "${1:-}" = "--self-test" ]; then
  status=0
  within_self_test || status=1
  cases=$(dirname "$0")/cases/centre_points
  expect_pick() {  # expect_pick FILE SLEW|fail
    local got
    got=$(pick_centre "$cases/$1" 2> /dev/null | awk '{ print $1 }') || got=fail
    [ -n "$got" ] || got=fail
    if [ "$got" != "$2" ]; then echo "self-test: $1 should give $2, gave $got"; status=1; fi
  }
  expect_pick worst_first.tsv 0.1
  expect_pick worst_second.tsv 0.3
  expect_pick worst_by_slew.tsv 0.3
  expect_pick below_floor_only.tsv fail
  expect_pick garbled_header.tsv fail
  expect_pick short_row.tsv fail
  expect_pick absent.tsv fail
  [ $status -eq 0 ] && echo "centre point comparison: self-test passed"
  exit $status
fi

build=${1:?usage: tests/centre_points.sh BUILD CORNER...}
shift
[ $# -gt 0 ] || { echo "centre points: no corner given"; exit 1; }
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
pdk=${PDK:-sky130A}
models="$PDK_ROOT/$pdk/libs.tech/combined/sky130.lib.spice"
[ -f "$models" ] || { echo "centre points: $models is missing"; exit 1; }
cell=sky130_fd_sc_hd__clkinv_8
deck=tests/cases/centre_points/clkinv_8_a_fall.sp
work=$build/checks/centre_points
rm -rf "$work"
mkdir -p "$work"

{
  echo "# Centre points written out in full"
  echo
  echo "At each corner, the final grid-cell centre of $cell A to Y (fall) whose delay or slew lies furthest from"
  echo "the table, among the centres whose delay and slew are above 40 ps (where the bound is 5 %), simulated again by $deck with a 1 ps step ceiling. Ours is the characterisation's"
  echo "own simulation of that centre (CELL.centres.tsv); each figure must agree to $tolerance_pct %. The table's"
  echo "bilinear value there is printed beside it as a share of the bound (5 % or 2 ps)."
  echo
  echo "| figure | ours | deck | error | verdict |"
  echo "|---|---|---|---|---|"
} > "$work/report.md"

status=0
for corner in "$@"; do
  centres=$build/$corner/cells/$cell.centres.tsv
  netlist=$build/$corner/$cell.sp
  [ -f "$centres" ] || { echo "centre points: $centres is missing"; exit 1; }
  [ -f "$netlist" ] || { echo "centre points: $netlist is missing"; exit 1; }

  row=$(pick_centre "$centres") || { echo "centre points: $centres has no readable final A to Y fall centre"; exit 1; }
  read -r slew_ns load_pf delay_ours delay_table slew_ours slew_table <<< "$row"

  run=$work/$corner
  mkdir -p "$run"
  edge_end=$(awk -v s="$slew_ns" 'BEGIN { printf "%.6gn", 1 + s / 0.6 }')
  stop=$(awk -v s="$slew_ns" -v c="$load_pf" 'BEGIN { printf "%.6gn", 1 + s / 0.6 + 2 + 40 * c }')
  ramp=$(awk -v s="$slew_ns" 'BEGIN { printf "%.6g", s / 0.6 }')
  load=$(awk -v c="$load_pf" 'BEGIN { printf "%.6gf", c * 1e3 }')
  sed -e "s|PDK_MODELS|$models|" -e "s|NETLIST|$(realpath "$netlist")|" -e "s|EDGE_END_NS|$edge_end|" \
      -e "s|STOP_NS|$stop|" -e "s|RAMP_NS|$ramp|" -e "s|SLEW_NS|$slew_ns|" -e "s|LOAD_FF|$load|" "$deck" > "$run/deck.sp"
  printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$run/.spiceinit"
  (cd "$run" && ngspice -b deck.sp > deck.log 2>&1) || { echo "centre points: ngspice failed, see $run/deck.log"; exit 1; }
  deck_value() {
    awk -v name="$1" '$1 == name && $2 == "=" && NF == 3 { printf "%.9g", $3 * 1e9; found = 1 } END { if (!found) print "missing" }' "$run/deck.log"
  }
  delay_deck=$(deck_value delay)
  slew_deck=$(deck_value slew)

  at="at $corner, slew $slew_ns ns, load $load_pf pF"
  within "delay (ns) $at" "$delay_ours" "$delay_deck" >> "$work/report.md" || status=1
  within "slew (ns) $at" "$slew_ours" "$slew_deck" >> "$work/report.md" || status=1
  awk -v c="$corner" -v dt="$delay_table" -v dd="$delay_deck" -v st="$slew_table" -v sd="$slew_deck" 'BEGIN {
    db = (0.05 * (dd < 0 ? -dd : dd) > 0.002) ? 0.05 * (dd < 0 ? -dd : dd) : 0.002
    sb = (0.05 * sd > 0.002) ? 0.05 * sd : 0.002
    printf "| table against deck at %s: delay %.6g ns (%.2f of the bound), slew %.6g ns (%.2f of the bound) | | | | |\n",
      c, dt, (dt - dd < 0 ? dd - dt : dt - dd) / db, st, (st - sd < 0 ? sd - st : st - sd) / sb }' >> "$work/report.md"
done

cat "$work/report.md"
[ $status -eq 0 ] || echo "centre points: a figure differs from the deck"
exit $status
