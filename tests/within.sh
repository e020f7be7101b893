# Sourced by the second-simulation scripts.
# within NAME OURS THEIRS: prints a table row and fails unless both are numbers
# and OURS agrees with THEIRS to tolerance_pct, which the caller sets.
within() {
  awk -v name="$1" -v ours="$2" -v theirs="$3" -v pct="$tolerance_pct" 'BEGIN {
    number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
    if (ours !~ number || theirs !~ number) { printf "%s: not a number (ours %s, deck %s)\n", name, ours, theirs; exit 1 }
    if (theirs + 0 == 0) { printf "%s: the deck gives zero\n", name; exit 1 }
    error = (ours - theirs) / theirs * 100
    verdict = (error <= pct && error >= -pct) ? "agrees" : "differs"
    printf "| %s | %.6g | %.6g | %+.3f %% | %s |\n", name, ours, theirs, error, verdict
    exit verdict == "agrees" ? 0 : 1
  }'
}

# The comparison's own cases, for --self-test at a tolerance of 1 %
within_self_test() {
  local status=0 got
  expect() {  # expect pass|fail NAME OURS THEIRS
    if tolerance_pct=1 within "$2" "$3" "$4" > /dev/null; then got=pass; else got=fail; fi
    if [ "$got" != "$1" ]; then echo "self-test: $2 ($3 against $4) should $1"; status=1; fi
  }
  expect pass equal 1.0 1.0
  expect pass just_inside_above 1.0099 1.0
  expect fail just_past_above 1.0101 1.0
  expect pass just_inside_below 0.9901 1.0
  expect fail just_past_below 0.9899 1.0
  expect fail twice 2.0 1.0
  expect fail half 0.5 1.0
  expect fail missing "" 1.0
  expect fail garbled 1.0 "1.0e-9x"
  expect fail zero_reference 1.0 0
  return $status
}
