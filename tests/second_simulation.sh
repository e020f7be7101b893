#!/usr/bin/env bash
# Compares the library of the CI's NBTI corner with a separate, fully written ngspice deck
# (tests/cases/second_simulation/a221oi_1_nbti.sp): the rise delay of
# a221oi_1 A1 at one grid point, and the rise and fall capacitance of A1, each the greatest
# over its three side states.
#   tests/second_simulation.sh BIN        run the comparison
#   tests/second_simulation.sh --self-test   test the comparison itself
set -euo pipefail

tolerance_pct=1

. "$(dirname "$0")/within.sh"

if [ "${1:-}" = "--self-test" ]; then
  within_self_test && echo "second simulation comparison: self-test passed"
  exit
fi

bin=${1:?usage: tests/second_simulation.sh BIN}
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
pdk=${PDK:-sky130A}
models="$PDK_ROOT/$pdk/libs.tech/combined/sky130.lib.spice"
library=build/lib/nbti_10y_sine25C125C_p50/sky130_fd_sc_hd__nbti_10y_sine25C125C_p50.lib
work=build/checks/second_simulation
[ -f "$library" ] || { echo "second simulation: $library is missing"; exit 1; }
[ -f "$models" ] || { echo "second simulation: $models is missing"; exit 1; }

rm -rf "$work"
mkdir -p "$work"
sed "s|PDK_MODELS|$models|" tests/cases/second_simulation/a221oi_1_nbti.sp > "$work/deck.sp"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$work/.spiceinit"
(cd "$work" && ngspice -b deck.sp > deck.log 2>&1) || { echo "second simulation: ngspice failed, see $work/deck.log"; exit 1; }

deck_value() {
  awk -v name="$1" '$1 == name && $2 == "=" && NF == 3 { print $3; found = 1 } END { if (!found) print "missing" }' "$work/deck.log"
}
lookup() {
  "$bin" lookup --lib "$library" --cell a221oi_1 "$@" | awk -F' = ' 'NF == 2 { value[$1] = $2 } END { print value[key] }' key="$LOOKUP_KEY"
}

# The deck's point is the kit's grid point (3, 3), which a refined grid still holds
delay_ns=$(LOOKUP_KEY=cell_rise lookup --pin Y --related A1 --table cell_rise --slew 0.122474 --load 0.00524126)
rise_pf=$(LOOKUP_KEY=rise_capacitance lookup --pin A1 --attribute rise_capacitance)
fall_pf=$(LOOKUP_KEY=fall_capacitance lookup --pin A1 --attribute fall_capacitance)

deck_delay=$(deck_value rise_delay)
deck_rise=$(deck_value rise_capacitance)
deck_fall=$(deck_value fall_capacitance)
to_ns() { awk -v v="$1" 'BEGIN { if (v ~ /^[-+0-9.eE]+$/) printf "%.9g", v * 1e9; else print v }'; }
to_pf() { awk -v v="$1" 'BEGIN { if (v ~ /^[-+0-9.eE]+$/) printf "%.9g", v * 1e12; else print v }'; }

{
  echo "# Second simulation of a221oi_1 at nbti_10y_sine25C125C_p50"
  echo
  echo "Library $library against tests/cases/second_simulation/a221oi_1_nbti.sp, each figure to $tolerance_pct %."
  echo
  echo "| figure | library | deck | error | verdict |"
  echo "|---|---|---|---|---|"
} > "$work/report.md"
status=0
within "cell_rise A1 (ns) at 0.122474 ns, 0.00524126 pF" "$delay_ns" "$(to_ns "$deck_delay")" >> "$work/report.md" || status=1
within "rise_capacitance A1 (pF)" "$rise_pf" "$(to_pf "$deck_rise")" >> "$work/report.md" || status=1
within "fall_capacitance A1 (pF)" "$fall_pf" "$(to_pf "$deck_fall")" >> "$work/report.md" || status=1
cat "$work/report.md"
[ $status -eq 0 ] || echo "second simulation: a figure differs from the deck"
exit $status
