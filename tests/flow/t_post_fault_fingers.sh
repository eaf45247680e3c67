#!/bin/bash
# Planted fault 2 (docs/postlayout.md): a copy of the seed4 cell's fingers.txt with the seed leg A cut down to its
# neighbour B's finger count, regenerated (schematic, place, layout) and extracted without retraining. The
# post-layout table at tt must then differ from the Verilog model's table at a minterm where the undamaged
# extracted cell agrees with it. The committed fingers.txt is only read.
set -euo pipefail
SV=build/bin/scint-vote
cell=scv_tlff5_seed4_1
w=build/test-post/fault_fingers
rm -rf $w && mkdir -p $w
table=$(flow/ngspice/verilog_table.sh $cell)
nb=$(awk '$1=="weight" && $2=="B" {print $3}' cells/$cell/fingers.txt)
na=$(awk '$1=="weight" && $2=="A" {print $3}' cells/$cell/fingers.txt)
[[ -n $nb && -n $na && $na != "$nb" ]]
sed -E "s/^weight[[:space:]]+A[[:space:]]+[0-9]+/weight A $nb/" cells/$cell/fingers.txt > $w/fingers_cut.txt
grep -q "^weight A $nb\$" $w/fingers_cut.txt
echo "seed leg A cut from $na to $nb fingers"
# the undamaged cell: the post-layout rule's extraction of the committed fingers (flow/postlayout/extract.sh into
# build/post/<cell>/robust/x), made by tests/run.py's set-up and shared with the other tests that read it
x=build/post/$cell/robust/x
make --no-print-directory $x/sim.spice > /dev/null
mkdir -p $w/good && cp $x/${cell}_sim.spice $w/good/
flow/postlayout/extract.sh $cell $w/fingers_cut.txt $w/bad
grep -q "^MWLA .* ng=$nb$" $w/bad/$cell.cdl
tests/flow/check_fault.sh $cell "$table" $w
