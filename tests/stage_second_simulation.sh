#!/usr/bin/env bash
# Compares one point of the stage bench's table at tt_025C_1v80 with a separate, fully written
# ngspice deck, tests/cases/second_simulation/stage_nand2_1_clkinv_8_tt.sp: stage 1, nand2_1 A
# rising into clkinv_8 A at slew 0.1 ns. BIN is taken for the same command line as
# tests/second_simulation.sh and is not used, because the figures come from the table.
#   tests/stage_second_simulation.sh [BIN]        run the comparison
#   tests/stage_second_simulation.sh --self-test   test the comparison itself
set -euo pipefail

tolerance_pct=1

. "$(dirname "$0")/within.sh"

# THE DECK'S POINT
corner=tt_025C_1v80
stage=1
input_edge=rise
slew_ns=0.1
circuit="nand2_1 A clkinv_8 A 0"   # driver, input, receiver, pin and load_pf

# stage_row TABLE: spice_delay_ns, spice_slew_ns, sta_delay_ns and sta_slew_ns of the one row of
# the deck's point, a line each. Fails on a missing column, no such row or more than one, or a
# row whose circuit is not the deck's.
stage_row() {
  awk -F'\t' -v corner="$corner" -v stage="$stage" -v edge="$input_edge" -v slew="$slew_ns" -v circuit="$circuit" '
    BEGIN {
      number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
      count = split("corner stage driver input receiver pin load_pf input_edge slew_ns spice_delay_ns spice_slew_ns sta_delay_ns sta_slew_ns", needed, " ")
      split(circuit, want, " ")
    }
    NR == 1 {
      for (i = 1; i <= NF; i++) column[$i] = i
      for (n = 1; n <= count; n++) if (!(needed[n] in column)) missing = missing " " needed[n]
      if (missing != "") { print "the stage table has no column" missing; failed = 1; exit 1 }
      next
    }
    $column["corner"] == corner && $column["stage"] == stage && $column["input_edge"] == edge &&
    $column["slew_ns"] ~ number && $column["slew_ns"] + 0 == slew + 0 {
      rows++
      found = $column["driver"] " " $column["input"] " " $column["receiver"] " " $column["pin"]
      load = $column["load_pf"]
      figures = $column["spice_delay_ns"] "\n" $column["spice_slew_ns"] "\n" $column["sta_delay_ns"] "\n" $column["sta_slew_ns"]
    }
    END {
      if (failed) exit 1
      if (NR == 0) { print "the stage table is empty"; exit 1 }
      what = "stage " stage " at " corner ", input " edge " at " slew " ns"
      if (rows != 1) { printf "the stage table has %d rows of %s, not one\n", rows, what; exit 1 }
      if (found != want[1] " " want[2] " " want[3] " " want[4] || load !~ number || load + 0 != want[5] + 0) {
        printf "%s in the stage table is %s with load_pf %s, not the deck'\''s %s\n", what, found, load, circuit
        exit 1
      }
      print figures
    }' "$1"
}

stage_row_self_test() {
  local status=0 got folder header
  folder=$(mktemp -d)
  header=$'corner\tstage\tdriver\tinput\treceiver\tpin\tload_pf\tinput_edge\toutput\toutput_edge\tslew_ns\tstates\tslowest_state\tsta_load_pf\tspice_delay_ns\tsta_delay_ns\tdelay_error_pct\tspice_slew_ns\tsta_slew_ns\tslew_error_pct\tverdict'
  row() {  # row STAGE DRIVER LOAD EDGE SLEW DELAY SLEW_OUT
    printf 'tt_025C_1v80\t%s\t%s\tA\tclkinv_8\tA\t%s\t%s\tY\tx\t%s\t1\tB=1\t0.022\t%s\t0.17\t1\t%s\t0.172\t1\tpass\n' "$@"
  }
  expect() {  # expect OUTPUT|fail NAME EDGE TABLE_TEXT
    if [ -n "$4" ]; then printf '%s\n' "$4" > "$folder/$2.tsv"; else : > "$folder/$2.tsv"; fi
    if got=$(input_edge=$3 stage_row "$folder/$2.tsv" 2> /dev/null); then :; else got=fail; fi
    if [ "$got" != "$1" ]; then echo "self-test: stage_row $2 gave '$got', not '$1'"; status=1; fi
  }
  local table="$header"$'\n'"$(row 1 nand2_1 0 rise 0.02 0.109 0.195)"$'\n'"$(row 1 nand2_1 0 rise 0.1 0.137 0.196)"
  table+=$'\n'"$(row 1 nand2_1 0 fall 0.1 0.232 0.275)"$'\n'"$(row 10 nand2_1 0 rise 0.1 0.5 0.6)"
  expect $'0.137\n0.196\n0.17\n0.172' rise_row rise "$table"
  expect $'0.232\n0.275\n0.17\n0.172' fall_row fall "$table"
  expect $'0.137\n\n0.17\n0.172' empty_slew_passed_on rise "$header"$'\n'"$(row 1 nand2_1 0 rise 0.1 0.137 '')"
  expect $'0.137\n0.196\n0.17\n0.172' slew_written_0.10 rise "$header"$'\n'"$(row 1 nand2_1 0 rise 0.10 0.137 0.196)"
  expect fail no_row rise "$header"$'\n'"$(row 1 nand2_1 0 rise 0.02 0.109 0.195)"
  expect fail two_rows rise "$table"$'\n'"$(row 1 nand2_1 0 rise 0.1 0.137 0.196)"
  expect fail garbled_slew_index rise "$header"$'\n'"$(row 1 nand2_1 0 rise 0.1x 0.137 0.196)"
  expect fail other_driver rise "$header"$'\n'"$(row 1 buf_1 0 rise 0.1 0.137 0.196)"
  expect fail other_load rise "$header"$'\n'"$(row 1 nand2_1 0.01 rise 0.1 0.137 0.196)"
  expect fail garbled_load rise "$header"$'\n'"$(row 1 nand2_1 zero rise 0.1 0.137 0.196)"
  expect fail no_spice_slew_column rise "$(printf '%s\n' "$table" | sed 's/spice_slew_ns/spice_slew/')"
  expect fail header_only rise "$header"
  expect fail empty rise ""
  if got=$(stage_row "$folder/absent.tsv" 2> /dev/null); then echo "self-test: stage_row of a missing table passed"; status=1; fi
  rm -rf "$folder"
  return $status
}

if [ "${1:-}" = "--self-test" ]; then
  within_self_test && stage_row_self_test && echo "stage second simulation comparison: self-test passed"
  exit
fi

: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
pdk=${PDK:-sky130A}
models="$PDK_ROOT/$pdk/libs.tech/combined/sky130.lib.spice"
table=build/reports/stages_$corner.tsv
deck=stage_nand2_1_clkinv_8_tt
cases=tests/cases/second_simulation
work=build/checks/stage_second_simulation
for file in "$table" "$models" "$cases/$deck.sp"; do
  [ -f "$file" ] || { echo "stage second simulation: $file is missing"; exit 1; }
done

# THE TABLE'S ROW
if ! row=$(stage_row "$table"); then
  echo "stage second simulation: $table: $row"
  exit 1
fi
mapfile -t figures <<< "$row"
spice_delay_ns=${figures[0]}
spice_slew_ns=${figures[1]}
sta_delay_ns=${figures[2]}
sta_slew_ns=${figures[3]}

# THE DECK
rm -rf "$work"
mkdir -p "$work"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$work/.spiceinit"
sed "s|PDK_MODELS|$models|" "$cases/$deck.sp" > "$work/$deck.sp"
(cd "$work" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || { echo "stage second simulation: ngspice failed, see $work/$deck.log"; exit 1; }

deck_value() {  # deck_value VALUE
  awk -v name="$1" '$1 == name && $2 == "=" && NF == 3 { print $3; found = 1 } END { if (!found) print "missing" }' "$work/$deck.log"
}
to_ns() { awk -v v="$1" 'BEGIN { if (v ~ /^[-+0-9.eE]+$/) printf "%.9g", v * 1e9; else print v }'; }
deck_delay_ns=$(to_ns "$(deck_value delay)")
deck_slew_ns=$(to_ns "$(deck_value slew)")

# COMPARISON
point="stage $stage (nand2_1 A > clkinv_8 A), A $input_edge at $slew_ns ns"
report="$work/report.md"
{
  echo "# Second simulation of stage $stage of the stage bench at $corner"
  echo
  echo "The stage table $table against $cases/$deck.sp at $point, each figure to $tolerance_pct %."
  echo
  echo "| figure | table | deck | error | verdict |"
  echo "|---|---|---|---|---|"
} > "$report"
status=0
within "ngspice delay (ns)" "$spice_delay_ns" "$deck_delay_ns" >> "$report" || status=1
within "ngspice slew (ns)" "$spice_slew_ns" "$deck_slew_ns" >> "$report" || status=1

# OPENSTA, FOR THE RECORD
{
  echo
  echo "## OpenSTA"
  echo
  echo "OpenSTA's figures in the same row, as the table gives them. They are not compared here."
  echo
  echo "| figure | OpenSTA |"
  echo "|---|---|"
  echo "| delay (ns) | $sta_delay_ns |"
  echo "| slew (ns) | $sta_slew_ns |"
} >> "$report"

cat "$report"
[ $status -eq 0 ] || echo "stage second simulation: a figure differs from the deck"
exit $status
