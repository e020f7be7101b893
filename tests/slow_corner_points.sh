#!/usr/bin/env bash
# Runs the points of tests/cases/missions/slow_corner_points.txt through duty-corner point, each on
# its fresh subcircuit aged into a folder of its own; fails unless every one gives a delay and a slew.
#   tests/slow_corner_points.sh BIN
set -euo pipefail
bin=${1:?usage: tests/slow_corner_points.sh BIN}
cases=tests/cases/missions/slow_corner_points.txt
work=build/checks/slow_corner_points
rm -rf "$work"
mkdir -p "$work"
status=0
count=0
while read -r mission cell related output state edge slew load; do
  case "$mission" in ''|'#'*) continue;; esac
  [ -n "$load" ] || { echo "slow corner points: cannot read the line for $cell"; exit 1; }
  count=$((count + 1))
  netlist=$work/$mission/$cell.sp
  mkdir -p "$work/$mission"
  "$bin" age --mission "missions/$mission.toml" --cell "$cell" --out "$netlist" > /dev/null
  [ "$state" = - ] && state=""
  if result=$("$bin" point --mission "missions/$mission.toml" --cell "$cell" --netlist "$netlist" --related "$related" \
      --output "$output" --state "${state//,/ }" --edge "$edge" --slew "$slew" --load "$load" --runs "$work/runs" 2> "$work/$cell.log"); then
    echo "$cell $related to $output $edge [$state] at $mission, slew $slew ns, load $load pF: $(echo $result)"
  else
    echo "$cell $related to $output $edge [$state] at $mission, slew $slew ns, load $load pF: $result (log $work/$cell.log)"
    status=1
  fi
done < "$cases"
[ $count -gt 0 ] || { echo "slow corner points: $cases holds no point"; exit 1; }
exit $status
