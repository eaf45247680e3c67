#!/bin/bash
# Monte Carlo mechanics on the extracted netlist (small counts; `make post-mc-full` runs MC_SAMPLES=1000 per variant),
# on two samples of seed4 (seeds 2 and 3; seed 2 is wrong at tt, seed 3 right, measured), each run once with the
# per-minterm bench and once with the chained bench that `make` runs (every minterm of a sample in one deck, two cycles
# each, one sample per deck: MC_COPIES=1, MC_CHAIN=1):
#  - both complete with a yield line and a CSV of one row per sample, and the samples really differ (delay sigma > 0);
#  - per-minterm: each sample is the same mismatch draw in all 32 minterm decks (identity spread 0.000 ps);
#  - the chained bench agrees with the per-minterm bench: same yield, the same table wherever the chained bench
#    evaluated a minterm (X: the cycle before it was wrong), the worst-minterm delay of the right sample within 2 ps;
#  - the same two samples run as two chunks of one sample each (seeds 2 and 3, as `make` runs its samples in chunks)
#    and merged by flow/postlayout/mc_merge.py reproduce the chained run's CSV and summary exactly; the merge refuses
#    a chunk given twice;
#  - the trim search (chained, as `make` runs it) moves a mis-trimmed sample to the right code.
# The benches' transient settings (spec/scint.yaml `transient:`) give every sample of the chained bench the same
# outputs as the reference settings (`transient_check:`), on both cells, a wrong sample and a right one each
# (tests/flow/transient_check.py).
# The extracted netlists are the post-layout rule's (build/post/<cell>/robust/x: flow/postlayout/extract.sh of the
# committed fingers), made by tests/run.py's set-up and shared with the other tests that read them.
set -euo pipefail
SV=build/bin/scint-vote
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
cell=scv_tlff5_seed4_1
w=build/test-post/mc
rm -rf $w && mkdir -p $w
table=$(flow/ngspice/verilog_table.sh $cell)
net() { make --no-print-directory build/post/$1/robust/x/sim.spice > /dev/null && echo build/post/$1/robust/x/sim.spice; }
x=$(net $cell)
for mode in minterm chain; do
  $SV bench $cell --corners tt --table "$table" --netlist $x --mc 2 --copies 1 --seed 2 --tstep 20 \
    $([[ $mode == chain ]] && echo --chain) --csv $w/$mode.csv --work $w/$mode > $w/$mode.txt
  cat $w/$mode.txt $w/$mode.csv
  grep -q '^# mc mos_tt_mismatch .*: yield [0-9]*/2 ' $w/$mode.txt
  [[ $(tail -n +2 $w/$mode.csv | wc -l) == 2 ]]
  sigma=$(sed -n 's/.* sigma \([0-9.]*\) ps.*/\1/p' $w/$mode.txt)
  awk -v s="$sigma" 'BEGIN { exit !(s > 0) }' || { echo "$mode: samples do not differ (sigma $sigma)"; exit 1; }
done
grep -q 'sample identity spread 0.000 ps' $w/minterm.txt
python3 - $w/minterm.csv $w/chain.csv <<'PY'
import csv, sys
a, b = (list(csv.DictReader(open(f))) for f in sys.argv[1:3])
assert len(a) == len(b) == 2, "two samples each"
assert sum(int(r["correct"]) == 32 for r in a) == sum(int(r["correct"]) == 32 for r in b), "yields differ"
assert any(int(r["correct"]) < 32 for r in a) and any(int(r["correct"]) == 32 for r in a), "want one wrong, one right"
for ra, rb in zip(a, b):
    ta, tb = ra["table"], rb["table"]
    bad = [m for m in range(32) if tb[m] != "X" and tb[m] != ta[m]]
    assert not bad, f"seed {ra['seed']}: chained table differs at minterms {bad}: {ta} vs {tb}"
    if int(ra["correct"]) == 32:
        d = abs(float(ra["max_delay_ps"]) - float(rb["max_delay_ps"]))
        assert d <= 2.0, f"seed {ra['seed']}: worst delay {ra['max_delay_ps']} vs {rb['max_delay_ps']} ps"
print("chained bench agrees with the per-minterm bench on seeds 2 and 3")
PY
# the chained run again as two chunks of one sample (chunk k: seed 2 + k), merged
for k in 0 1; do
  $SV bench $cell --corners tt --table "$table" --netlist $x --mc 1 --copies 1 --chain --seed $((2 + k)) \
    --tstep 20 --csv $w/$k.csv --work $w/chunk$k > $w/$k.chunk
done
python3 flow/postlayout/mc_merge.py "$table" $w/merged.txt $w/merged.csv $w/0.chunk $w/1.chunk
cat $w/merged.txt
cmp $w/chain.csv $w/merged.csv
cmp <(head -3 $w/chain.txt) <(head -3 $w/merged.txt)
# the merge refuses a chunk given twice (its samples would count twice)
! python3 flow/postlayout/mc_merge.py "$table" $w/dup.txt $w/dup.csv $w/0.chunk $w/0.chunk 2> /dev/null
# Trim search: a copy of fingers.txt mis-trimmed to L code 3 (two steps too far towards LIN). Seed 7's single sample
# is then wrong on the off-set minterm 10000 (measured, per-minterm bench: right at L codes 0 and 1, wrong at 2, 3
# and 4); the search must step the L code down, not up, and end right at 1/0.
sed 's/^trimcode L .*/trimcode L 3/' cells/$cell/fingers.txt > $w/fingers_L3.txt
$SV bench $cell --corners tt --table "$table" --netlist $x --fingers $w/fingers_L3.txt --mc 1 \
  --copies 1 --chain --seed 7 --tstep 20 --trim-search 2 --csv $w/trim.csv --work $w/trim > $w/trim.txt
cat $w/trim.txt $w/trim.csv
grep -q '^# mc mos_tt_mismatch .*: yield 0/1 ' $w/trim.txt
grep -q '^# mc trim search (at most 2 steps): yield 1/1 ' $w/trim.txt
[[ $(tail -1 $w/trim.csv | cut -d, -f7) == 1/0 ]]
echo "mc: seeds 2 and 3 per-minterm and chained agree, sigma $sigma ps, reproducible as two merged chunks; trim search moved a mis-trimmed sample from 3/0 to 1/0"
# The spec's transient settings against the reference settings, chained bench, a wrong and a right sample of each
# cell (measured with both: seed4 seed 2 wrong, 3 right; maj3 seed 3 wrong, 4 right)
ref=(--method "$($PYTHON_EXE flow/spec.py get transient_check.method)" --maxstep "$($PYTHON_EXE flow/spec.py get transient_check.maxstep_ps)")
for c in scv_tlff5_seed4_1:2 scv_tlff5_maj3_1:3; do
  cl=${c%:*}; seed=${c#*:}; t=$(flow/ngspice/verilog_table.sh $cl)
  xc=$(net $cl)
  for run in bench ref; do
    [[ $run == bench && $cl == $cell ]] && { cp $w/chain.csv $w/$cl.bench.csv; continue; }
    extra=(); [[ $run == ref ]] && extra=("${ref[@]}")
    $SV bench $cl --corners tt --table "$t" --netlist $xc --mc 2 --copies 1 --seed $seed --tstep 20 \
      --chain "${extra[@]}" --csv $w/$cl.$run.csv --work $w/$cl.$run > $w/$cl.$run.txt
  done
  cat $w/$cl.ref.csv $w/$cl.bench.csv
  $PYTHON_EXE tests/flow/transient_check.py mc $w/$cl.ref.csv $w/$cl.bench.csv
  $PYTHON_EXE - $w/$cl.bench.csv <<'PY'
import csv, sys
r = list(csv.DictReader(open(sys.argv[1])))
assert sorted(int(x["correct"]) == 32 for x in r) == [False, True], "want one wrong and one right sample"
PY
done
