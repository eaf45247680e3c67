#!/bin/bash
# usage: tests/flow/check_fault.sh CELL TABLE DIR   (test machinery of the planted post-layout faults)
# DIR/good and DIR/bad hold extracted netlists (flow/postlayout/extract.sh) of an undamaged and a damaged cell.
# Benches both at tt against TABLE (the Verilog model's); exits 0 only if the damaged one is wrong at some minterm
# where the undamaged one is right, i.e. the post-layout truth-table check detects the damage.
set -uo pipefail
cell=$1; table=$2; w=$3
SV=build/bin/scint-vote
for k in good bad; do
  $SV bench $cell --corners tt --table "$table" --netlist $w/$k/${cell}_sim.spice --work $w/bench_$k --jobs "$(nproc)" > $w/$k.txt
  echo "$k: rc=$? $(grep '^# tt' $w/$k.txt)"
  grep -q '^# tt .*/32 correct' $w/$k.txt || { echo "bench of $k did not complete"; exit 1; }
done
bad_only=$(join <(awk '$1=="tt" && NF>=5 && $NF!="WRONG" {print $2}' $w/good.txt | sort) \
                <(awk '$1=="tt" && $NF=="WRONG" {print $2}' $w/bad.txt | sort))
if [[ -n $bad_only ]]; then
  echo "damaged copy wrong where the undamaged cell is right at minterm(s): $bad_only"
  echo "PASS fault_detected"; exit 0
fi
echo "FAIL fault_detected: the post-layout check did not see the damage"; exit 1
