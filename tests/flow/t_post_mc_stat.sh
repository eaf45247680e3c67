#!/bin/bash
# Global process variation plus mismatch (--lib-suffix _stat_mismatch: the kit's mos_tt_stat section with its model
# include swapped for the mismatch pair, made at run time). One sample (seed 1) under each of _stat, _mismatch and
# _stat_mismatch: the combined draw must differ from each part alone (a combined section that silently lost the
# global draw equals _mismatch, one that lost the mismatch equals _stat); more than one copy per deck is refused
# (the global draw is once per deck, so copies would share it).
set -euo pipefail
SV=build/bin/scint-vote
cell=scv_tlff5_seed4_1
w=build/test-post/mc_stat
rm -rf $w && mkdir -p $w
table=$(flow/ngspice/verilog_table.sh $cell)
# the post-layout rule's netlist of the committed fingers (flow/postlayout/extract.sh), made by tests/run.py's set-up
make --no-print-directory build/post/$cell/robust/x/sim.spice > /dev/null
x=build/post/$cell/robust/x/sim.spice
for suf in _stat _mismatch _stat_mismatch; do
  $SV bench $cell --corners tt --table "$table" --netlist $x --mc 1 --copies 1 --seed 1 --tstep 20 \
    --chain --lib-suffix $suf --csv $w/$suf.csv --work $w/run$suf > $w/$suf.txt
  cat $w/$suf.txt
done
tt="$(python3 flow/spec.py get corners.typ.model)_stat_mismatch $(python3 flow/spec.py get corners.typ.vdd) V $(python3 flow/spec.py get corners.typ.temp) C"
grep -q "^# mc $tt: yield [01]/1 " $w/_stat_mismatch.txt
d() { tail -1 $w/$1.csv | cut -d, -f5,6; }
echo "worst delay,table: stat $(d _stat) mismatch $(d _mismatch) stat+mismatch $(d _stat_mismatch)"
[[ $(d _stat_mismatch) != "$(d _stat)" ]] || { echo "stat+mismatch equals stat alone: no mismatch drawn"; exit 1; }
[[ $(d _stat_mismatch) != "$(d _mismatch)" ]] || { echo "stat+mismatch equals mismatch alone: no global draw"; exit 1; }
if $SV bench $cell --corners tt --table "$table" --netlist $x --mc 2 --copies 2 --chain \
     --lib-suffix _stat_mismatch --work $w/bad > /dev/null 2> $w/bad.err; then
  echo "two copies per deck under _stat_mismatch were accepted"; exit 1
fi
grep -q 'use --copies 1' $w/bad.err
echo "stat+mismatch: one sample differs from both parts alone; copies > 1 refused"
