#!/usr/bin/env bash
# Tests tools/capacitance_report.sh on the cases in tests/cases/capacitance_report.
#   tests/capacitance_report_test.sh BIN
set -uo pipefail
bin=${1:?usage: tests/capacitance_report_test.sh BIN}
cases=tests/cases/capacitance_report
status=0

# Worked out from the case: A's greater edge is the fall at 3.3 fF against the kit's 4.0 fF, -17.5 %,
# and its largest spread is the fall's 12.1 %; B's is the rise at 2.5 fF against 2.0 fF, +25.0 %,
# and its largest spread is the rise's 12.0 %
out=$(tools/capacitance_report.sh "$bin" "$cases" "$cases/kit.lib" "two_in") || { echo "capacitance report: the good case failed"; status=1; }
echo "$out" | grep -qxF '| two_in | A | 2 | 3.000 to 3.200 | 2.900 to 3.300 | 12.1 | 3.300 | 4.000 | -17.5 |' \
  || { echo "capacitance report: row of A is wrong:"; echo "$out"; status=1; }
echo "$out" | grep -qxF '| two_in | B | 2 | 2.200 to 2.500 | 2.300 to 2.400 | 12.0 | 2.500 | 2.000 | +25.0 |' \
  || { echo "capacitance report: row of B is wrong:"; echo "$out"; status=1; }

# A garbled number, a missing edge, a missing report and a missing kit file must fail
for bad in garbled one_edge; do
  if tools/capacitance_report.sh "$bin" "$cases/$bad" "$cases/kit.lib" "two_in" > /dev/null 2>&1; then
    echo "capacitance report: the $bad case passed"; status=1
  fi
done
if tools/capacitance_report.sh "$bin" "$cases" "$cases/kit.lib" "two_in nokit_cell" > /dev/null 2>&1; then
  echo "capacitance report: a missing report passed"; status=1
fi
if tools/capacitance_report.sh "$bin" "$cases" "$cases/nokit.lib" "two_in" > /dev/null 2>&1; then
  echo "capacitance report: a missing kit Liberty passed"; status=1
fi
[ $status -eq 0 ] && echo "capacitance report: tests passed"
exit $status
