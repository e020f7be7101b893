#!/usr/bin/env bash
# Ages and characterises clkinv_8 at the CI's NBTI mission with the binary in build/fault, then
# runs the shift check against the fresh fragment that the CI flow built. The shift check reads
# only the shipped grid points, so the aged cell stops after its shipped grid. Run from the
# project's root, in the copy that the faults check makes; a clean copy must pass.
set -euo pipefail
mission=nbti_10y_sine25C125C_p50
twin=tt_025C_1v80
cell=sky130_fd_sc_hd__clkinv_8
bin=build/fault/duty-corner
work=build/fault/shift_clkinv_8

fresh_fragment=build/$twin/cells/$cell.lib
extracted=build/extracted/$cell.sp
for file in "$fresh_fragment" "$extracted"; do
  [ -f "$file" ] || { echo "shift fault: $file is missing; run the CI flow first" >&2; exit 1; }
done

tests/faults/build.sh duty-corner
rm -rf "$work"
mkdir -p "$work/$mission/cells" "$work/$twin/cells"
cp "$fresh_fragment" "$work/$twin/cells/"

# The CI flow builds both corners on the extraction, and the shift check refuses to mix kinds
$bin age --mission missions/$mission.toml --cell $cell --netlist extracted --extracted "$extracted" \
  --out "$work/$mission/$cell.sp" > /dev/null
$bin characterise --mission missions/$mission.toml --cell $cell --netlist "$work/$mission/$cell.sp" \
  --shipped-grid --runs "$work/runs" --cache build/cache --out "$work/$mission/cells/$cell.lib" > "$work/characterise.log"
for m in $mission $twin; do
  # A one-cell library for the check alone, so no pending row withholds the cell here
  $bin merge --mission missions/$m.toml --cells $cell --fragments "$work/$m/cells" --pending /dev/null \
    --out "$work/$m.lib" > /dev/null
done
$bin shift-check --mission missions/$mission.toml --cells $cell --pending signoff/pending \
  --aged "$work/$mission.lib" --fresh "$work/$twin.lib" --out "$work/shift.md"
