#!/bin/bash
# The worst-case characteriser (flow/liberty/char.py): its push-out verdict and boundary search without a simulator
# (tests/flow/char_search.py), and the CLK->Y survey behind the typ tables (tests/flow/char_survey_check.py: the
# tables equal the worst surveyed case at the four table corners; the smallest corner simulated again on the cell
# re-extracted from source). Planted, each must fail: a best-but-one minterm stated as the arc, and a surveyed case
# slower than the table. A plant counts as caught only by the check's line naming the damaged table, never by an exit
# status alone (a crash or a refused record exits 1 too).
set -uo pipefail
rc=0
survey_caught() {  # OUTPUT CELL PLANT: the table check names the table the plant damaged (table: dr, case: df)
  local key=dr; [[ $3 == case ]] && key=df
  grep -q "^$2 $key at slew .*: table .* ns, worst surveyed .* ns$" "$1" && grep -qx "FAIL survey_tables_$2" "$1"
}
$PYTHON_EXE tests/flow/char_search.py || rc=1
make --no-print-directory char-netlists > /dev/null || { echo "FAIL char_netlists"; exit 1; }
for cell in scv_tlff5_maj3_1 scv_tlff5_seed4_1; do
  w=build/test/char_survey/$cell
  rm -rf $w && mkdir -p $w
  $PYTHON_EXE tests/flow/char_survey_check.py $cell lib/char/${cell}_typ.json $w || rc=1
  for p in table case; do
    $PYTHON_EXE tests/flow/char_survey_check.py $cell lib/char/${cell}_typ.json $w --plant $p > $w/plant_$p.txt 2>&1
    prc=$?
    if [ $prc -ne 0 ] && survey_caught $w/plant_$p.txt $cell $p; then echo "PASS planted_survey_${p}_$cell"
    else cat $w/plant_$p.txt; echo "FAIL planted_survey_${p}_$cell: not caught (exit $prc, no line naming the table)"
      rc=1; fi
  done
done
exit $rc
