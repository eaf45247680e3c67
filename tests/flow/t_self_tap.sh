#!/bin/bash
# Self-tapped transistor cells: every placed threshold flip-flop carries ties under its three rails across its
# whole width (substrate under both VSS rails, NWell under VDD), so it passes the kit DRC (LU.a/LU.b) and the kit
# LVS, flat and deep, alone (flow/klayout/check_cell.py; make check-cells checks the committed cells).
# Planted, each must fail the check alone: maj3 without its upper VSS ties while the lower VSS and the VDD ties stay
# (the upper VSS rail then meets VSS only outside the cell); maj3 without its NWell ties (LU.a and a floating well).
set -uo pipefail
SV=build/bin/scint-vote
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
w=build/test/self_tap
rm -rf $w && mkdir -p $w
make --no-print-directory check-each-cell > /dev/null 2>&1
rc=0
for c in $(ls -d cells/scv_tlff5_*/ | xargs -n1 basename); do
  width=$(awk '$1 == "width" {print $2}' build/scell/$c.scell)
  n=$(grep -cE "^tie +(vss0|vdd|vss1) +0 +$((width - 1)) +(VSS|VDD)$" build/scell/$c.scell)
  r=build/check/$c/result.txt
  if [[ $n == 3 ]] && grep -qx "lvs_context alone" $r && grep -qx "lvs_flat match" $r && grep -qx "lvs_deep match" $r \
     && grep -qx "drc 0" $r; then echo "PASS ${c}_self_tapped"; else
    echo "FAIL ${c}_self_tapped: $n full-width tie lines, $(tr '\n' ' ' < $r)"; rc=1; fi
done
c=scv_tlff5_maj3_1
for plant in "vss1:upper VSS ties removed" "vdd:NWell ties removed"; do
  rail=${plant%%:*}; d=$w/no_$rail
  mkdir -p $d
  grep -vE "^tie +$rail " build/scell/$c.scell > $d/$c.scell
  $SV layout --desc $d/$c.scell -o $d/$c.gds > /dev/null
  if $PYTHON_EXE flow/klayout/check_cell.py $c $d/$c.gds cells/$c/$c.cdl $d/out --tap build/gds/scv_tapdbl_1.gds \
       cells/scv_tapdbl_1/scv_tapdbl_1.cdl --probe build/gds/t_probe.gds tests/cases/probe/t_probe.cdl > $d/check.log 2>&1; then
    echo "FAIL planted ${plant#*:}: the check passed"; rc=1
  else echo "PASS planted ${plant#*:} caught: $(grep -E '^(DRC|LVS)' $d/check.log | tr '\n' ';')"; fi
done
exit $rc
