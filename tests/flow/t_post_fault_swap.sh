#!/bin/bash
# Planted fault 1 (docs/postlayout.md): in a copy of the seed4 cell's generated GDS the pin labels of the seed
# input A and its neighbour B are swapped before extraction. The post-layout table of the damaged copy at tt must
# then differ from the Verilog model's table at a minterm where the undamaged extracted cell agrees with it
# (so the check really sees the damage, not an unrelated failure). Works only on copies under build/.
set -euo pipefail
SV=build/bin/scint-vote
cell=scv_tlff5_seed4_1
w=build/test-post/fault_swap
rm -rf $w && mkdir -p $w
table=$(flow/ngspice/verilog_table.sh $cell)
flow/postlayout/extract.sh $cell cells/$cell/fingers.txt $w/good
# the damaged copy: the same generation, then the deliberate test bug patches its GDS and it is extracted again
flow/postlayout/extract.sh $cell cells/$cell/fingers.txt $w/bad
rm $w/bad/${cell}_sim.spice
${PYTHON_EXE:-/opt/eda/bin/python3} tests/flow/planted/swap_labels.py $w/bad/$cell.gds $cell A B
flow/postlayout/extract_gds.sh $cell $w/bad
tests/flow/check_fault.sh $cell "$table" $w
