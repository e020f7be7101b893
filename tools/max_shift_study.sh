#!/usr/bin/env bash
set -euo pipefail

usage="usage: tools/max_shift_study.sh [--jobs N] [--work DIR] [--model FILE] BIN REPORT
       tools/max_shift_study.sh --self-test"

CELLS=(clkinv_8 a221oi_1 nand4b_4 mux2i_2 fa_1 xor3_1 buf_1 nand2_1)
COARSE=(300 400 500 600 700 800 900)
FINE=50
TOP=${COARSE[-1]}
STUDY_LIMIT=1000    # above every shift the study runs

# SETTINGS
invocation="tools/max_shift_study.sh $*"
jobs=3
work=build/max_shift
model=models/nbti_rd.toml
self_test=0
arguments=()
while [ $# -gt 0 ]; do
  case "$1" in
    --jobs) jobs=${2:?$usage}; shift 2 ;;
    --work) work=${2:?$usage}; shift 2 ;;
    --model) model=${2:?$usage}; shift 2 ;;
    --self-test) self_test=1; shift ;;
    -*) echo "$usage" >&2; exit 2 ;;
    *) arguments+=("$1"); shift ;;
  esac
done
case "$jobs" in ''|*[!0-9]*|0) echo "max shift study: --jobs needs a count of at least 1" >&2; exit 2 ;; esac

# ONE POINT: age and characterise one cell at one shift
#   prints "pass" or "fail<TAB>MESSAGE"; exits 1 when the run failed for any reason but switching
mission_name() { echo "study_pfet_${1}mv"; }

run_point() {  # run_point CELL SHIFT_MV
  local cell=$1 shift_mv=$2 mission folder log message
  mission=$(mission_name "$shift_mv")
  folder="$work/$mission"
  log="$folder/$cell.characterise.log"
  mkdir -p "$folder"
  rm -f "$folder/$cell.lib"
  if ! "$bin" age --mission "$work/missions/$mission.toml" --cell "$cell" --model "$work/model.toml" \
      --out "$folder/$cell.sp" > "$folder/$cell.age.log" 2>&1; then
    echo "max shift study: $cell at $shift_mv mV: the ageing step failed: $(tail -n 1 "$folder/$cell.age.log")" >&2
    return 1
  fi

  if "$bin" characterise --mission "$work/missions/$mission.toml" --cell "$cell" --jobs 1 --runs "$work/runs" \
      --cache "$work/cache" --netlist "$folder/$cell.sp" --out "$folder/$cell.lib" > "$log" 2>&1; then
    if [ ! -s "$folder/$cell.lib" ]; then
      echo "max shift study: $cell at $shift_mv mV: characterise passed but wrote no fragment" >&2
      return 1
    fi
    echo pass
    return 0
  fi

  message=$(grep '^duty-corner: ' "$log" | tail -n 1 | sed 's/^duty-corner: //')
  case "$message" in
    *": a measurement did not cross"*)
      printf 'fail\t%s\n' "$message" ;;
    *"not at its rail, when the edge began"*)
      printf 'fail\t%s\n' "$message" ;;
    *)
      echo "max shift study: $cell at $shift_mv mV failed for a reason other than switching: ${message:-no message, see $log}" >&2
      return 1 ;;
  esac
}

# ONE CELL: coarse steps up to the first failure, then 50 mV steps just below it
#   writes CELL PASSED FAILED MESSAGE, tab-separated, to results/CELL; "none" where there is none
study_cell() {
  local cell=$1 passed=none failed=none message="" shift_mv outcome
  record() {
    local verdict=${2%%$'\t'*}
    printf '%s\t%s\t%s\n' "$cell" "$1" "$verdict" >> "$work/results/$cell.runs"
  }
  : > "$work/results/$cell.runs"

  for shift_mv in "${COARSE[@]}"; do
    outcome=$(run_point "$cell" "$shift_mv") || return 1
    record "$shift_mv" "$outcome"
    if [ "$outcome" = pass ]; then passed=$shift_mv; else failed=$shift_mv; message=${outcome#*$'\t'}; break; fi
  done

  if [ "$failed" != none ]; then
    shift_mv=$((failed - FINE))
    while [ "$shift_mv" -ge 0 ]; do
      if [ "$passed" != none ] && [ "$shift_mv" -le "$passed" ]; then break; fi
      outcome=$(run_point "$cell" "$shift_mv") || return 1
      record "$shift_mv" "$outcome"
      if [ "$outcome" = pass ]; then passed=$shift_mv; break; fi
      failed=$shift_mv
      message=${outcome#*$'\t'}
      shift_mv=$((shift_mv - FINE))
    done
  fi
  printf '%s\t%s\t%s\t%s\n' "$cell" "$passed" "$failed" "$message" > "$work/results/$cell"
}

# Runs a command once per cell, at most $jobs at a time; fails if any run failed
each_cell() {
  local running=0 status=0 cell
  for cell in "${CELLS[@]}"; do
    if [ "$running" -ge "$jobs" ]; then
      wait -n || status=1
      running=$((running - 1))
    fi
    "$@" "$cell" &
    running=$((running + 1))
  done
  while [ "$running" -gt 0 ]; do
    wait -n || status=1
    running=$((running - 1))
  done
  return $status
}

confirm_cell() {  # confirm_cell CELL: the cell must pass at the limit
  local outcome
  outcome=$(run_point "$1" "$limit") || return 1
  printf '%s\t%s\t%s\n' "$1" "$limit" "${outcome%%$'\t'*}" > "$work/confirm/$1"
  [ "$outcome" = pass ] || { echo "max shift study: $1 fails at the limit $limit mV: ${outcome#*$'\t'}" >&2; return 1; }
}

# THE STUDY
study() {
  bin=$1
  local report=$2 started cell passed failed message least=none runs wall commit tree day
  [ -x "$bin" ] || { echo "max shift study: $bin is not an executable" >&2; return 1; }
  [ -f "$model" ] || { echo "max shift study: $model is missing" >&2; return 1; }
  started=$SECONDS
  commit=$(git rev-parse --short HEAD 2>/dev/null || echo "outside git")
  tree=$(git status --porcelain --untracked-files=no 2>/dev/null | grep -q . && echo ", with uncommitted changes" || true)
  day=$(date -u +%Y-%m-%d)

  # The study's own model file, the project's with a limit above every step
  rm -rf "$work"
  mkdir -p "$work/missions" "$work/runs" "$work/results" "$work/confirm"
  awk '/^\[/ { skip = ($0 ~ /^\[limits\][ \t]*(#.*)?$/) } !skip' "$model" > "$work/model.toml"
  printf '\n[limits]\nmax_shift_mv = %s\n' "$STUDY_LIMIT" >> "$work/model.toml"
  for ((shift_mv = 0; shift_mv <= TOP; shift_mv += FINE)); do
    mission="$work/missions/$(mission_name "$shift_mv").toml"
    printf '# Switching-limit study: %s mV on every pfet.\n[shift]\npfet_mv = %s\n\n[operating]\nprocess = "tt"\nvdd = 1.8\ntemp_c = 25\n' \
      "$shift_mv" "$shift_mv" > "$mission"
    "$bin" twin --mission "$mission" > /dev/null 2>&1 \
      || { echo "max shift study: duty-corner does not read $mission" >&2; return 1; }
  done

  each_cell study_cell || { echo "max shift study: a cell's run failed; no limit is written" >&2; return 1; }

  # Largest shift that every cell passes, less one fine step
  for cell in "${CELLS[@]}"; do
    [ -s "$work/results/$cell" ] || { echo "max shift study: no result for $cell" >&2; return 1; }
    IFS=$'\t' read -r _ passed _ _ < "$work/results/$cell"
    if [ "$passed" = none ]; then
      echo "max shift study: $cell fails at every shift down to 0 mV, so no limit can be set" >&2
      return 1
    fi
    if [ "$least" = none ] || [ "$passed" -lt "$least" ]; then least=$passed; fi
  done
  limit=$((least - FINE))
  [ "$limit" -gt 0 ] || { echo "max shift study: the least passing shift is $least mV, so no positive limit is left" >&2; return 1; }

  each_cell confirm_cell || { echo "max shift study: not every cell passes at $limit mV; no limit is written" >&2; return 1; }

  # REPORT
  wall=$((SECONDS - started))
  runs=$(cat "$work/results/"*.runs | wc -l)
  {
    echo "# Switching limit of the pfet threshold shift"
    echo
    echo "Generated by \`$invocation\` at commit $commit$tree on $day, in $wall s of wall time. Do not edit; run the command again."
    echo
    echo "Each cell is aged by a what-if mission that puts the same shift on every pfet (tt, 1.8 V, 25 C) and characterised by \`duty-corner characterise --jobs 1\` over its whole grid. A shift passes when characterise completes every grid point. It fails when a measurement does not cross, or when the output stands more than 1 % of vdd off its rail as the measured edge begins. Any other failure stops the study."
    echo
    echo "Both failures are judged inside the bench's windows. Each point's transient starts at the DC operating point and stops a settle time after the input ramp ends, and that time grows with the load. A point that misses a crossing is run again with the settle time widened, a fixed number of times, before the cell fails. An edge that the shift slows past the widest window fails the point although the cell may still switch, so the table gives the shift at which the bench stops completing a cell's grid."
    echo
    echo "The shift rises in steps of 100 mV from 300 mV. After the first failure the study runs 50 mV below it, and when 300 mV already fails it steps down by 50 mV until a shift passes. No cell runs past its first failure. The ageing step reads a copy of the model file whose limit is $STUDY_LIMIT mV, above every shift the study runs."
    echo
    echo "| Cell | Largest passing shift (mV) | First failing shift (mV) | Failing point |"
    echo "|---|---|---|---|"
    for cell in "${CELLS[@]}"; do
      IFS=$'\t' read -r _ passed failed message < "$work/results/$cell"
      if [ "$failed" = none ]; then failed="none up to $TOP"; message=""; fi
      echo "| $cell | $passed | $failed | ${message//|/\\|} |"
    done
    echo
    echo "The least of the largest passing shifts is $least mV, so max_shift_mv is $limit mV, one 50 mV step below it. All eight cells were run again at $limit mV and passed."
    echo
    echo "## Every run"
    echo
    echo "$runs runs before the check at the limit, in the order each cell ran them."
    echo
    echo "| Cell | Shifts that passed (mV) | Shifts that failed (mV) |"
    echo "|---|---|---|"
    for cell in "${CELLS[@]}"; do
      echo "| $cell | $(awk -F'\t' '$3 == "pass" { printf "%s%s", n++ ? ", " : "", $2 }' "$work/results/$cell.runs") | $(awk -F'\t' '$3 == "fail" { printf "%s%s", n++ ? ", " : "", $2 }' "$work/results/$cell.runs") |"
    done
  } > "$work/report.md"
  mkdir -p "$(dirname "$report")"
  cp "$work/report.md" "$report"
  echo "max shift study: max_shift_mv = $limit mV (every cell passes at $least mV); report $report"
}

# SELF-TEST: a stand-in for duty-corner that passes a cell up to a given shift
self_test_bin() {
  cat > "$1" <<'EOF'
#!/usr/bin/env bash
command=$1; shift
while [ $# -gt 0 ]; do
  case "$1" in --mission) mission=$2 ;; --cell) cell=$2 ;; --out) out=$2 ;; esac
  shift 2
done
shift_mv=$(sed -n 's/^pfet_mv = //p' "$mission")
[ -n "$shift_mv" ] || { echo "duty-corner: $mission: no shift" >&2; exit 1; }
if [ "$command" = twin ]; then [ "$shift_mv" -lt "${STUB_READS_BELOW:-1000}" ]; exit; fi
if [ "$command" = age ]; then echo "aged" > "$out"; exit 0; fi

# STUB_PASS_UP_TO="cell=mV ...", STUB_FAIL_AT="cell=mV ..." (one extra failing shift),
# STUB_HOW="cell=rail|other|garbled|silent|empty ..."
lookup() { for pair in $1; do [ "${pair%%=*}" = "$cell" ] && echo "${pair#*=}"; done; }
limit=$(lookup "$STUB_PASS_UP_TO"); also=$(lookup "${STUB_FAIL_AT:-}"); how=$(lookup "${STUB_HOW:-}")
if [ "$shift_mv" -le "$limit" ] && [ "$shift_mv" != "$also" ]; then
  [ "$how" = empty ] || echo "library" > "$out"
  exit 0
fi
case "$how" in
  rail) echo "duty-corner: sky130_fd_sc_hd__$cell A to Y rise: state 'B=1' at slew 0.01 ns, load 0.0005 pF: the output stood at 0.5 V, not at its rail, when the edge began" >&2 ;;
  other) echo "duty-corner: sky130_fd_sc_hd__$cell at x: deck capacitance-1 failed: ngspice was killed by signal 9 (log x)" >&2 ;;
  garbled) echo "duty-corner: sky130_fd_sc_hd__$cell A to Y rise: state 'B=1' at slew" >&2 ;;
  silent) ;;
  *) echo "duty-corner: sky130_fd_sc_hd__$cell A to Y rise: state 'B=1' at slew 0.01 ns, load 0.0005 pF: a measurement did not cross, also with the settle time widened 16 times" >&2 ;;
esac
exit 1
EOF
  chmod +x "$1"
}

if [ "$self_test" = 1 ]; then
  scratch=$(mktemp -d)
  trap 'rm -rf "$scratch"' EXIT
  self_test_bin "$scratch/duty-corner"
  printf '[stages]\nt1_s = 1e-6\n\n[limits]\nmax_shift_mv = 5\n\n[paper]\nstated_increase_pct = 34\n' > "$scratch/model.toml"
  status=0
  others="clkinv_8=1000 nand4b_4=1000 mux2i_2=1000 fa_1=1000 xor3_1=1000 buf_1=1000"

  expect() {  # expect pass|fail NAME WANTED_LIMIT [variables for the stand-in...]
    local want=$1 name=$2 wanted=$3 got output
    shift 3
    output=$(env "$@" "$0" --jobs 3 --work "$scratch/$name" --model "$scratch/model.toml" \
      "$scratch/duty-corner" "$scratch/$name.md" 2>&1) && got=pass || got=fail
    if [ "$got" != "$want" ]; then
      echo "self-test: $name should $want: $output"; status=1; return
    fi
    if [ "$want" = pass ] && ! grep -q "max_shift_mv = $wanted mV" <<< "$output"; then
      echo "self-test: $name should give $wanted mV: $output"; status=1
    fi
  }
  table_row() { grep -m 1 "^| $2 |" "$scratch/$1.md" || true; }

  # Least of unequal cells, in both orders
  expect pass least_first 550 STUB_PASS_UP_TO="$others a221oi_1=600 nand2_1=650"
  expect pass least_last 550 STUB_PASS_UP_TO="$others a221oi_1=650 nand2_1=600"
  [ "$(table_row least_first a221oi_1)" = "| a221oi_1 | 600 | 650 | sky130_fd_sc_hd__a221oi_1 A to Y rise: state 'B=1' at slew 0.01 ns, load 0.0005 pF: a measurement did not cross, also with the settle time widened 16 times |" ] \
    || { echo "self-test: least_first row of a221oi_1 is $(table_row least_first a221oi_1)"; status=1; }
  [ "$(table_row least_first clkinv_8)" = "| clkinv_8 | 900 | none up to 900 |  |" ] \
    || { echo "self-test: a cell that never fails reads $(table_row least_first clkinv_8)"; status=1; }

  # A cell passing exactly at a step, and one just below it
  expect pass at_a_step 600 STUB_PASS_UP_TO="$others a221oi_1=650 nand2_1=650"
  expect pass just_below_a_step 550 STUB_PASS_UP_TO="$others a221oi_1=649 nand2_1=650"

  # A cell that already fails at the first coarse step steps down by 50 mV
  expect pass fails_first_step 150 STUB_PASS_UP_TO="$others a221oi_1=200 nand2_1=650"
  [ "$(table_row fails_first_step a221oi_1 | cut -d'|' -f3,4)" = " 200 | 250 " ] \
    || { echo "self-test: fails_first_step row is $(table_row fails_first_step a221oi_1)"; status=1; }
  expect pass rail_message 550 STUB_PASS_UP_TO="$others a221oi_1=600 nand2_1=650" STUB_HOW="a221oi_1=rail"
  grep -q "not at its rail" "$scratch/rail_message.md" || { echo "self-test: the rail message is not in the table"; status=1; }

  # Failures of the study itself
  expect fail fails_fresh 0 STUB_PASS_UP_TO="$others a221oi_1=-1 nand2_1=650"
  expect pass least_limit 50 STUB_PASS_UP_TO="$others a221oi_1=100 nand2_1=650"
  expect fail limit_not_positive 0 STUB_PASS_UP_TO="$others a221oi_1=50 nand2_1=650"
  expect fail other_failure 0 STUB_PASS_UP_TO="$others a221oi_1=600 nand2_1=650" STUB_HOW="a221oi_1=other"
  expect fail no_fragment 0 STUB_PASS_UP_TO="$others a221oi_1=600 nand2_1=650" STUB_HOW="nand2_1=empty"
  expect fail fails_at_the_limit 0 STUB_PASS_UP_TO="$others a221oi_1=600 nand2_1=650" STUB_FAIL_AT="nand2_1=550"
  expect fail garbled_message 0 STUB_PASS_UP_TO="$others a221oi_1=600 nand2_1=650" STUB_HOW="a221oi_1=garbled"
  expect fail unreadable_mission 0 STUB_PASS_UP_TO="$others a221oi_1=600 nand2_1=650" STUB_READS_BELOW=900
  expect fail no_message 0 STUB_PASS_UP_TO="$others a221oi_1=600 nand2_1=650" STUB_HOW="nand2_1=silent"
  if "$0" --work "$scratch/no_bin" --model "$scratch/model.toml" "$scratch/absent" "$scratch/x.md" > /dev/null 2>&1; then
    echo "self-test: a missing binary should fail"; status=1
  fi
  if "$0" --work "$scratch/no_model" --model "$scratch/absent.toml" "$scratch/duty-corner" "$scratch/x.md" > /dev/null 2>&1; then
    echo "self-test: a missing model file should fail"; status=1
  fi
  if "$0" --jobs x "$scratch/duty-corner" "$scratch/x.md" > /dev/null 2>&1; then
    echo "self-test: a garbled --jobs should fail"; status=1
  fi
  grep -q '^max_shift_mv = 1000$' "$scratch/least_first/model.toml" && [ "$(grep -c '^\[limits\]' "$scratch/least_first/model.toml")" = 1 ] \
    || { echo "self-test: the study's model file does not carry exactly one limit of 1000 mV"; status=1; }
  grep -q '^stated_increase_pct = 34$' "$scratch/least_first/model.toml" \
    || { echo "self-test: the study's model file lost the table after [limits]"; status=1; }

  [ $status -eq 0 ] && echo "max shift study: self-test passed"
  exit $status
fi

[ ${#arguments[@]} -eq 2 ] || { echo "$usage" >&2; exit 2; }
study "${arguments[0]}" "${arguments[1]}"
