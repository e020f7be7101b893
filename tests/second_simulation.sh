#!/usr/bin/env bash
# Compares the library of the CI's NBTI corner with two separate, fully written ngspice decks in
# tests/cases/second_simulation. a221oi_1_nbti.sp gives the rise delay of a221oi_1 A1 at one grid
# point and the rise and fall capacitance of A1, each the greatest over its three side states.
# clkinv_8_nbti.sp gives the rise and fall capacitance of clkinv_8 A.
#   tests/second_simulation.sh BIN        run the comparison
#   tests/second_simulation.sh --self-test   test the comparison itself
set -euo pipefail

tolerance_pct=1

. "$(dirname "$0")/within.sh"

# separation RISE FALL: (rise - fall) / fall in percent, and fails unless both are numbers
separation() {
  awk -v rise="$1" -v fall="$2" 'BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (rise !~ number || fall !~ number || fall + 0 == 0) { print "not known"; exit 1 }
    printf "%+.3f %%\n", (rise - fall) / fall * 100
  }'
}

separation_self_test() {
  local status=0 got
  expect() {  # expect OUTPUT|fail NAME RISE FALL
    if got=$(separation "$3" "$4"); then :; else got=fail; fi
    if [ "$got" != "$1" ]; then echo "self-test: separation $2 ($3, $4) gave $got, not $1"; status=1; fi
  }
  expect "+0.000 %" equal 1.0 1.0
  expect "+0.900 %" rise_above 1.009 1.0
  expect "-0.892 %" rise_below 1.0 1.009
  expect fail missing_rise "" 1.0
  expect fail garbled_fall 1.0 "1.0e-9x"
  expect fail zero_fall 1.0 0
  return $status
}

if [ "${1:-}" = "--self-test" ]; then
  within_self_test && separation_self_test && echo "second simulation comparison: self-test passed"
  exit
fi

bin=${1:?usage: tests/second_simulation.sh BIN}
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
pdk=${PDK:-sky130A}
models="$PDK_ROOT/$pdk/libs.tech/combined/sky130.lib.spice"
library=build/lib/nbti_10y_sine25C125C_p50/sky130_fd_sc_hd__nbti_10y_sine25C125C_p50.lib
cases=tests/cases/second_simulation
work=build/checks/second_simulation
[ -f "$library" ] || { echo "second simulation: $library is missing"; exit 1; }
[ -f "$models" ] || { echo "second simulation: $models is missing"; exit 1; }

rm -rf "$work"
mkdir -p "$work"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$work/.spiceinit"

# DECKS
run_deck() {  # run_deck NAME: $cases/NAME.sp, log in $work/NAME.log
  [ -f "$cases/$1.sp" ] || { echo "second simulation: $cases/$1.sp is missing"; exit 1; }
  sed "s|PDK_MODELS|$models|" "$cases/$1.sp" > "$work/$1.sp"
  (cd "$work" && ngspice -b "$1.sp" > "$1.log" 2>&1) || { echo "second simulation: ngspice failed, see $work/$1.log"; exit 1; }
}
run_deck a221oi_1_nbti
run_deck clkinv_8_nbti

deck_value() {  # deck_value NAME VALUE
  awk -v name="$2" '$1 == name && $2 == "=" && NF == 3 { print $3; found = 1 } END { if (!found) print "missing" }' "$work/$1.log"
}
lookup() {  # lookup CELL KEY LOOKUP_ARGUMENTS...
  local cell=$1 key=$2
  shift 2
  "$bin" lookup --lib "$library" --cell "$cell" "$@" | awk -F' = ' 'NF == 2 { value[$1] = $2 } END { print value[key] }' key="$key"
}
to_ns() { awk -v v="$1" 'BEGIN { if (v ~ /^[-+0-9.eE]+$/) printf "%.9g", v * 1e9; else print v }'; }
to_pf() { awk -v v="$1" 'BEGIN { if (v ~ /^[-+0-9.eE]+$/) printf "%.9g", v * 1e12; else print v }'; }

# LIBRARY AND DECK FIGURES
# The a221oi_1 deck's point is the kit's grid point (3, 3), which a refined grid still holds
delay_ns=$(lookup a221oi_1 cell_rise --pin Y --related A1 --table cell_rise --slew 0.122474 --load 0.00524126)
a221oi_rise_pf=$(lookup a221oi_1 rise_capacitance --pin A1 --attribute rise_capacitance)
a221oi_fall_pf=$(lookup a221oi_1 fall_capacitance --pin A1 --attribute fall_capacitance)
clkinv_rise_pf=$(lookup clkinv_8 rise_capacitance --pin A --attribute rise_capacitance)
clkinv_fall_pf=$(lookup clkinv_8 fall_capacitance --pin A --attribute fall_capacitance)

deck_delay_ns=$(to_ns "$(deck_value a221oi_1_nbti rise_delay)")
deck_a221oi_rise_pf=$(to_pf "$(deck_value a221oi_1_nbti rise_capacitance)")
deck_a221oi_fall_pf=$(to_pf "$(deck_value a221oi_1_nbti fall_capacitance)")
deck_clkinv_rise_pf=$(to_pf "$(deck_value clkinv_8_nbti rise_capacitance)")
deck_clkinv_fall_pf=$(to_pf "$(deck_value clkinv_8_nbti fall_capacitance)")

# COMPARISON
report="$work/report.md"
{
  echo "# Second simulation of a221oi_1 and clkinv_8 at nbti_10y_sine25C125C_p50"
  echo
  echo "Library $library against $cases/a221oi_1_nbti.sp and $cases/clkinv_8_nbti.sp, each figure to $tolerance_pct %."
  echo
  echo "| figure | library | deck | error | verdict |"
  echo "|---|---|---|---|---|"
} > "$report"
status=0
within "a221oi_1 cell_rise A1 (ns) at 0.122474 ns, 0.00524126 pF" "$delay_ns" "$deck_delay_ns" >> "$report" || status=1
within "a221oi_1 rise_capacitance A1 (pF)" "$a221oi_rise_pf" "$deck_a221oi_rise_pf" >> "$report" || status=1
within "a221oi_1 fall_capacitance A1 (pF)" "$a221oi_fall_pf" "$deck_a221oi_fall_pf" >> "$report" || status=1
within "clkinv_8 rise_capacitance A (pF)" "$clkinv_rise_pf" "$deck_clkinv_rise_pf" >> "$report" || status=1
within "clkinv_8 fall_capacitance A (pF)" "$clkinv_fall_pf" "$deck_clkinv_fall_pf" >> "$report" || status=1

# SWAPPED EDGES
# A swapped rise and fall shows only where a pin's two edges are further apart than the
# tolerance. These rows are printed for the record and never change the exit status.
swap_rows=""
pin_rows=""
swaps_within=yes  # yes, no, or unknown when a figure is missing
swap_check() {  # swap_check PIN OURS_RISE OURS_FALL DECK_RISE DECK_FALL
  local rise_row fall_row verdict="stays within $tolerance_pct %"
  if ! rise_row=$(within "$1 rise_capacitance against the deck's fall (pF)" "$2" "$5"); then verdict="would be caught"; fi
  if ! fall_row=$(within "$1 fall_capacitance against the deck's rise (pF)" "$3" "$4"); then verdict="would be caught"; fi
  case "$rise_row$fall_row" in *"not a number"*) verdict="not known, a figure is missing" ;; esac
  case "$verdict" in
    "would be caught") [ $swaps_within = unknown ] || swaps_within=no ;;
    "not known"*) swaps_within=unknown ;;
  esac
  swap_rows+="$rise_row"$'\n'"$fall_row"$'\n'
  pin_rows+="| $1 | $(separation "$2" "$3" || true) | $(separation "$4" "$5" || true) | $verdict |"$'\n'
}
swap_check "a221oi_1 A1" "$a221oi_rise_pf" "$a221oi_fall_pf" "$deck_a221oi_rise_pf" "$deck_a221oi_fall_pf"
swap_check "clkinv_8 A" "$clkinv_rise_pf" "$clkinv_fall_pf" "$deck_clkinv_rise_pf" "$deck_clkinv_fall_pf"
{
  echo
  echo "## Swapped edges"
  echo
  echo "A library with rise and fall capacitance swapped would be compared as below, each library figure against the deck's other edge. These rows do not set the exit status."
  echo
  echo "| swapped figure | library | deck | error | verdict |"
  echo "|---|---|---|---|---|"
  printf '%s' "$swap_rows"
  echo
  echo "The separation of the two edges is (rise - fall) / fall."
  echo
  echo "| pin | library separation | deck separation | swapped edges |"
  echo "|---|---|---|---|"
  printf '%s' "$pin_rows"
  echo
  case $swaps_within in
    yes) echo "Every swap stays within $tolerance_pct %, so this comparison cannot catch a swapped rise and fall capacitance of these pins." ;;
    no) echo "A swap of the pins marked \"would be caught\" differs by more than $tolerance_pct %, so a swapped rise and fall of those pins would fail the comparison." ;;
    *) echo "A figure is missing, so the swap could not be checked for every pin." ;;
  esac
} >> "$report"

cat "$report"
[ $status -eq 0 ] || echo "second simulation: a figure differs from the deck"
exit $status
