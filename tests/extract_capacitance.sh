#!/usr/bin/env bash
# Sums the capacitance on Y of an extracted a221oi_1 straight from the written netlist, with a
# reader of its own, and holds it to the Y row of the extraction report.
#   tests/extract_capacitance.sh BIN           extract a221oi_1 with BIN and compare
#   tests/extract_capacitance.sh --self-test   test the comparison on tests/cases/extract_capacitance
set -euo pipefail

tolerance_ff=1e-5

# Sanity figure: the sum of the 13 C lines on Y of the live a221oi_1 extraction (magic
# 8.3.629, sky130A), 0.11317 + 0.09457 + 0.10386 + 0.08168 + 0.08242 + 0.03004 + 0.37229 +
# 0.14141 + 0.01161 + 0.09754 + 0.00786 + 0.09416 + 0.13845 = 1.36906 fF.

# net_sum SP NET: fF on NET from the C lines of SP, a capacitor counted when either node is NET.
# A value with the f suffix is in fF and a bare one in F. Fails on a C line it cannot read, and
# when no capacitor touches NET.
net_sum() {
  awk -v net="$2" '
    toupper(substr($1, 1, 1)) != "C" { next }
    NF != 4 || $4 !~ /^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[fF]?$/ { bad = 1; exit }
    $2 == net || $3 == net {
      value = $4
      if (sub(/[fF]$/, "", value)) total += value; else total += value * 1e15
      found = 1 }
    END { if (bad || !found) exit 1; printf "%.6f\n", total }' "$1"
}

# report_value MD NET: the figure of the one row | NET | C (fF) | in MD
report_value() {
  awk -F'|' -v net="$2" '
    NF == 4 {
      name = $2; value = $3
      gsub(/^ +| +$/, "", name); gsub(/^ +| +$/, "", value)
      if (name != net) next
      if (value !~ /^[0-9]+\.[0-9]+$/ || found) { bad = 1; exit }
      figure = value; found = 1 }
    END { if (bad || !found) exit 1; print figure }' "$1"
}

# compare SP MD: prints both figures of Y and fails when they differ by more than the tolerance
compare() {
  local summed reported
  summed=$(net_sum "$1" Y) || { echo "$1: no capacitance on Y can be read"; return 1; }
  reported=$(report_value "$2" Y) || { echo "$2: no Y row can be read"; return 1; }
  echo "Y: $summed fF summed from $1, $reported fF in $2"
  awk -v a="$summed" -v b="$reported" -v tolerance="$tolerance_ff" \
    'BEGIN { difference = a - b; if (difference < 0) difference = -difference; exit !(difference <= tolerance) }' \
    || { echo "Y differs by more than $tolerance_ff fF"; return 1; }
}

if [ "${1:-}" = "--self-test" ]; then
  cases=$(dirname "$0")/cases/extract_capacitance
  status=0
  expect() {  # expect pass|fail SP MD
    local got=pass
    compare "$cases/$2" "$cases/$3" > /dev/null 2>&1 || got=fail
    if [ "$got" != "$1" ]; then echo "self-test: $2 against $3 should $1"; status=1; fi
  }
  expect pass good.sp good.md
  expect fail good.sp off.md
  expect fail good.sp no_y.md
  expect fail garbled.sp good.md
  expect fail absent.sp good.md
  [ $status -eq 0 ] && echo "extraction capacitance: self-test passed"
  exit $status
fi

bin=${1:?usage: tests/extract_capacitance.sh BIN | --self-test}
work=build/checks/extract_capacitance
rm -rf "$work"
mkdir -p "$work"
"$bin" extract --cell a221oi_1 --out "$work/a221oi_1.sp" --report "$work/a221oi_1.md" --runs "$work/runs"
compare "$work/a221oi_1.sp" "$work/a221oi_1.md"
