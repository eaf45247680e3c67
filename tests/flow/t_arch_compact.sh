#!/bin/bash
# The compact circuit (arch compact, docs/arch.md) at schematic level, from each cell's study fingers
# (cells/<cell>/compact/fingers.txt):
#  - maj3 gives the Verilog model's table for all 32 minterms at tt and ss (`scint-vote bench --fingers`, each
#    minterm evaluated after the other class and held a cycle), with inv_1-sized pin drivers and with ideal ones;
#  - seed4's committed trim code is right at tt and ss with both pin drives and is the centre of the window where
#    both hold (`scint-vote window --drives inv1,ideal`: the code before and the code it would move to must both be
#    the committed one);
#  - the trainer refuses a non-threshold function (XOR) on the compact circuit as on tlff5.
set -uo pipefail
SV=build/bin/scint-vote
w=build/test/arch_compact
rm -rf $w && mkdir -p $w
rc=0
cell=scv_tlff5_maj3_1
f=cells/$cell/compact/fingers.txt
table=$(flow/ngspice/verilog_table.sh $cell)
$SV schematic $cell --fingers $f -o $w/$cell.cdl || { echo "FAIL ${cell}_schematic"; rc=1; }
$SV bench $cell --fingers $f --corners tt,ss --table "$table" --work $w/$cell --jobs "$(nproc)" > $w/$cell.txt
grep '^#' $w/$cell.txt
$SV bench $cell --fingers $f --corners tt,ss --table "$table" --drive ideal --work $w/${cell}_ideal --jobs "$(nproc)" \
  > $w/${cell}_ideal.txt
grep '^#' $w/${cell}_ideal.txt
for c in tt ss; do
  for d in "" _ideal; do
    if grep -q "^# $c .*: 32/32 correct" $w/$cell$d.txt; then echo "PASS ${cell}_compact_$c$d"; else
      echo "FAIL ${cell}_compact_$c$d: $(grep "^# $c " $w/$cell$d.txt)"; rc=1; fi
  done
done
f=cells/scv_tlff5_seed4_1/compact/fingers.txt
$SV window scv_tlff5_seed4_1 --fingers $f --corners tt,ss --drives inv1,ideal --work $w/window --jobs "$(nproc)" > $w/window.txt 2> $w/window.log
cat $w/window.txt; grep 'codes' $w/window.log | head -3
code="$(awk '$1 == "trimcode" && $2 == "L" {l = $3} $1 == "trimcode" && $2 == "R" {r = $3} END {print l "/" r}' $f)"
if grep -q "^# window before: codes L/R $code," $w/window.txt && grep -q "^# window after: codes L/R $code," $w/window.txt
then echo "PASS scv_tlff5_seed4_1_compact_right_and_centred ($code at tt, ss)"; else
  echo "FAIL scv_tlff5_seed4_1_compact_right_and_centred: committed $code; $(tail -2 $w/window.log)"; rc=1; fi
xor=$(python3 -c "print(''.join(str(((m>>4)&1)^((m>>3)&1)) for m in range(32)))")
out=$($SV train scv_tlff5_maj3_1 --fingers cells/scv_tlff5_maj3_1/compact/fingers.txt --table "$xor" --work $w/xor 2>&1)
if [[ $? != 0 ]] && grep -q "not a threshold function" <<<"$out"; then echo "PASS compact_rejects_xor"; else
  echo "FAIL compact_rejects_xor: $out"; rc=1; fi
exit $rc
