#!/usr/bin/env bash
# Runs the two bench agreement points three ways and prints each side state's delay and slew:
# our arc bench as make wrote it, the same bench with a 1 ps step ceiling, and the written-out
# decks in tests/cases/bench_agreement, which start at the DC operating point.
#   make libs CELLS=a221oi_1 MISSIONS=whatif_pfet_50mv
#   make libs CELLS=nand4b_4 MISSIONS=tt_025C_1v80
#   tests/bench_agreement.sh
# Runs one ngspice at a time. Nothing is judged here; a run that fails or a figure that is
# missing stops the script.
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
pdk=${PDK:-sky130A}
models="$PDK_ROOT/$pdk/libs.tech/combined/sky130.lib.spice"
options=$(sed -n 's/^options = "\(.*\)"$/\1/p' decks/spice.toml)
work=build/bench_agreement
[ -f "$models" ] || { echo "bench agreement: $models is missing"; exit 1; }
[ -n "$options" ] || { echo "bench agreement: no options line in decks/spice.toml"; exit 1; }

rm -rf "$work"
mkdir -p "$work"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$work/.spiceinit"

simulate() {  # simulate NAME: runs $work/NAME.sp into $work/NAME.log
  (cd "$work" && ngspice -b "$1.sp" > "$1.log" 2>&1) || { echo "bench agreement: ngspice failed on $work/$1.sp"; exit 1; }
  if grep -q -E 'failed!|^Error' "$work/$1.log"; then
    echo "bench agreement: a measurement failed in $work/$1.log"
    exit 1
  fi
}

# WRITTEN-OUT DECKS
full_deck() {  # full_deck NAME NETLIST
  local netlist=$2
  [ -f "$netlist" ] || { echo "bench agreement: $netlist is missing; run make libs first"; exit 1; }
  sed -e "s|PDK_MODELS|$models|" -e "s|NETLIST|$PWD/$netlist|" -e "s|SPICE_OPTIONS|$options|" \
    "tests/cases/bench_agreement/$1.sp" > "$work/$1.sp"
  simulate "$1"
  awk '$1 ~ /^delay_/ && $2 == "=" { name = substr($1, 7); delay[name] = $3; order[++n] = name }
       $1 ~ /^slew_/ && $2 == "=" { slew[substr($1, 6)] = $3 }
       $1 ~ /^stack_/ && $2 == "=" { stack[substr($1, 7)] = $3 }
       END {
         if (n == 0) { print "no delay printed"; exit 1 }
         for (i = 1; i <= n; i++) {
           name = order[i]
           if (!(name in slew)) { print "no slew for " name; exit 1 }
           printf "| %s | %.2f | %.2f | %s |\n", name, delay[name] * 1e12, slew[name] * 1e12, \
             (name in stack) ? sprintf("%.3f", stack[name]) : ""
         }
       }' "$work/$1.log" > "$work/$1.md" || { cat "$work/$1.md"; exit 1; }
}

# OUR BENCH: the blocks of one point cut from the arc deck that make ran
our_bench() {  # our_bench NAME RUNS LABEL STEP; STEP "own" keeps the deck's transient line
  local deck
  deck=$(grep -l -E "^\* $3" "$2"/worker-*/arc-*.sp | head -n 1) || true
  [ -n "$deck" ] || { echo "bench agreement: no arc deck under $2 holds '$3'; run make libs first"; exit 1; }
  awk -v label="^[*] $3" -v step="$4" '
    keep == 0 && /^[.]control$/ { print; control = 1; next }
    control == 0 { print; next }
    /^echo cache_key/ { next }
    /^[*] / { keep = ($0 ~ label) ? 1 : 2 }
    keep == 1 {
      if (step != "own" && $1 == "tran") $0 = "tran " step / 10 " " $3 " 0 " step
      print
    }
    /^destroy all$/ { keep = 0 }
    END { print "quit"; print ".endc"; print ".end" }' "$deck" > "$work/$1.sp"
  simulate "$1"
  awk 'FNR == NR && /^[*] / { label = substr($0, 3) }
       FNR == NR && $1 == "meas" && $3 ~ /^d_/ { labels[$3] = label; order[++n] = $3 }
       FNR != NR && $2 == "=" && NF == 3 { value[$1] = $3 }
       END {
         if (n == 0) { print "no point matched"; exit 1 }
         for (i = 1; i <= n; i++) {
           d = order[i]; s = "s_" substr(d, 3)
           if (!(d in value) || !(s in value)) { print "no figure for " labels[d]; exit 1 }
           printf "| %s | %.2f | %.2f |\n", labels[d], value[d] * 1e12, value[s] * 1e12
         }
       }' "$work/$1.sp" "$work/$1.log" > "$work/$1.md" || { cat "$work/$1.md"; exit 1; }
}

a221oi_runs=build/runs/whatif_pfet_50mv/sky130_fd_sc_hd__a221oi_1
a221oi_point='C1 fall to Y rise .* slew 0.01 ns load 0.0251042 pF'
nand4b_runs=build/runs/tt_025C_1v80/sky130_fd_sc_hd__nand4b_4
nand4b_point='D rise to Y fall .* slew 0.0230506 ns load 0.0404918 pF'

our_bench a221oi_1_own_step "$a221oi_runs" "$a221oi_point" own
our_bench a221oi_1_1ps "$a221oi_runs" "$a221oi_point" 1e-12
full_deck a221oi_1_c1_rise build/whatif_pfet_50mv/sky130_fd_sc_hd__a221oi_1.sp
our_bench nand4b_4_own_step "$nand4b_runs" "$nand4b_point" own
our_bench nand4b_4_1ps "$nand4b_runs" "$nand4b_point" 1e-12
full_deck nand4b_4_d_fall build/tt_025C_1v80/sky130_fd_sc_hd__nand4b_4.sp

for part in a221oi_1_own_step a221oi_1_1ps a221oi_1_c1_rise nand4b_4_own_step nand4b_4_1ps nand4b_4_d_fall; do
  echo "## $part"
  echo
  case $part in
    *_c1_rise|*_d_fall) echo "| cell | delay (ps) | slew (ps) | stack node at the edge (V) |"; echo "|---|---|---|---|" ;;
    *) echo "| point | delay (ps) | slew (ps) |"; echo "|---|---|---|" ;;
  esac
  cat "$work/$part.md"
  echo
done | tee "$work/figures.md"
