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
# the undamaged cell: the post-layout rule's extraction of the committed fingers (flow/postlayout/extract.sh into
# build/post/<cell>/robust/x), made by tests/run.py's set-up and shared with the other tests that read it
x=build/post/$cell/robust/x
make --no-print-directory $x/sim.spice > /dev/null
mkdir -p $w/good && cp $x/${cell}_sim.spice $w/good/
# the damaged copy: the same generation (a copy of what extract.sh generated there before extracting: cells/, CDL,
# placement, cell and tap GDS), then the deliberate test bug patches its GDS and it is extracted again
mkdir -p $w/bad && cp -r $x/cells $x/$cell.cdl $x/$cell.scell $x/$cell.gds $x/scv_tapdbl_1.gds $w/bad/
${PYTHON_EXE:-/opt/eda/bin/python3} tests/flow/planted/swap_labels.py $w/bad/$cell.gds $cell A B
flow/postlayout/extract_gds.sh $cell $w/bad
tests/flow/check_fault.sh $cell "$table" $w
