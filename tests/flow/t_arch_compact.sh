#!/bin/bash
# The compact circuit (arch compact, docs/arch.md) at schematic level: each cell's study fingers
# (cells/<cell>/compact/fingers.txt) give the Verilog model's table for all 32 minterms at tt and ss
# (`scint-vote bench --fingers`, each minterm evaluated after the other class and held a cycle), and the trainer
# refuses a non-threshold function (XOR) on the compact circuit as on tlff5.
set -uo pipefail
SV=build/bin/scint-vote
w=build/test/arch_compact
rm -rf $w && mkdir -p $w
rc=0
for cell in scv_tlff5_maj3_1 scv_tlff5_seed4_1; do
  f=cells/$cell/compact/fingers.txt
  table=$(flow/ngspice/verilog_table.sh $cell) || { echo "FAIL ${cell}_iverilog"; rc=1; continue; }
  $SV schematic $cell --fingers $f -o $w/$cell.cdl || { echo "FAIL ${cell}_schematic"; rc=1; continue; }
  $SV bench $cell --fingers $f --corners tt,ss --table "$table" --work $w/$cell --jobs "$(nproc)" > $w/$cell.txt
  grep '^#' $w/$cell.txt
  for c in tt ss; do
    if grep -q "^# $c .*: 32/32 correct" $w/$cell.txt; then echo "PASS ${cell}_compact_$c"; else
      echo "FAIL ${cell}_compact_$c: $(grep "^# $c " $w/$cell.txt)"; rc=1; fi
  done
done
xor=$(python3 -c "print(''.join(str(((m>>4)&1)^((m>>3)&1)) for m in range(32)))")
out=$($SV train scv_tlff5_maj3_1 --fingers cells/scv_tlff5_maj3_1/compact/fingers.txt --table "$xor" --work $w/xor 2>&1)
if [[ $? != 0 ]] && grep -q "not a threshold function" <<<"$out"; then echo "PASS compact_rejects_xor"; else
  echo "FAIL compact_rejects_xor: $out"; rc=1; fi
exit $rc
