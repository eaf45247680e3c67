#!/usr/bin/env bash
# Parallel scaling of this machine for the Monte Carlo decks: the same chained seed4 deck (one mismatch sample,
# its first TEND of simulated time) run as N simultaneous ngspice processes, for each N given. Prints the wall time
# of each run and the throughput in decks per second; where throughput stops growing is the job count to use
# (make NPROC=..., docs/postlayout.md "Parallel scaling").
# usage: flow/postlayout/scaling.sh NETLIST_DIR [TEND_NS] [N ...]    e.g. build/post/scv_tlff5_seed4_1/robust/x 20 1 2 4 8
set -euo pipefail
x=${1:?usage: scaling.sh NETLIST_DIR [TEND_NS] [N ...]}; tend=${2:-20}; shift 2 || shift $#
ns=${*:-1 2 4 8}
cell=scv_tlff5_seed4_1
root=$(cd "$(dirname "$0")/../.." && pwd)
sv=$root/build/bin/scint-vote
w=$root/build/post/scaling
rm -rf "$w"; mkdir -p "$w"
# one chained deck from the bench itself (kept with SV_KEEP_SIM), cut to TEND
SV_KEEP_SIM=1 "$sv" bench $cell --corners tt --table "$("$root"/flow/ngspice/verilog_table.sh $cell)" \
  --netlist "$x/sim.spice" --fingers "$root/cells/$cell/fingers.txt" --mc 1 --copies 1 --chain \
  --lib-suffix _mismatch --seed 1 --tstep 20 --trim-search 0 --jobs 1 --csv "$w/deck.csv" --work "$w/bench" > /dev/null
deck=$(find "$w/bench" -name 'mc0_0.cir' | head -1)
[ -n "$deck" ] || { echo "scaling: the bench kept no deck" >&2; exit 1; }
spiceinit=$(dirname "$deck")/.spiceinit
sed -E "s/^\.tran ([^ ]+) [^ ]+ (.*)$/.tran \1 ${tend}e-9 \2/" "$deck" > "$w/deck.cir"
grep -q "^\.tran .* ${tend}e-9 " "$w/deck.cir" || { echo "scaling: could not set the deck's stop time" >&2; exit 1; }
echo "scaling: chained $cell deck, ${tend} ns of ${cell} simulated per run, $(nproc) cores reported by nproc"
for n in $ns; do
  for i in $(seq 1 "$n"); do mkdir -p "$w/n$n/$i"; cp "$w/deck.cir" "$spiceinit" "$w/n$n/$i/"; done
  t0=$(date +%s.%N)
  for i in $(seq 1 "$n"); do
    ( cd "$w/n$n/$i" && s=$(date +%s.%N) && PDK=ihp-sg13g2 ngspice -b deck.cir > deck.log 2>&1 && \
      grep -q "^tna_0" deck.log && printf '%.1f\n' "$(echo "$(date +%s.%N) - $s" | bc)" > time.txt ) &
  done
  wait
  t1=$(date +%s.%N)
  times=$(cat "$w"/n$n/*/time.txt 2>/dev/null | sort -n | tr '\n' ' ')
  [ "$(echo $times | wc -w)" = "$n" ] || { echo "scaling: a run of N=$n failed (see $w/n$n)" >&2; exit 1; }
  printf 'N=%-2s  runs %s s  wall %.1f s  throughput %.3f decks/s\n' "$n" "$times" "$(echo "$t1 - $t0" | bc)" \
    "$(echo "$n / ($t1 - $t0)" | bc -l)"
done
