# Independent check of the typ Liberty (lib/scv_<typ Liberty name of spec/scint.yaml>.lib) of both threshold flip-flops: its own decks,
# stimuli and measurement (tests/flow/indep/, nothing from flow/liberty or src/train) on the cells re-extracted from
# source now. Every entry type is compared at the table corners and one inner point (constraints by bracketing at
# the smallest point), the function over 32 minterms x both previous outputs, then planted copies of the Liberty
# (made here from the file under test, in build/test/indep/planted) must fail just outside each tolerance and pass
# just inside. One PASS/FAIL line per comparison group and planted case; stated vs measured in
# build/test/indep/<cell>.txt; ngspice core-seconds and wall time in build/test/indep/cost.txt.
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
d=build/test/indep
rm -rf $d; mkdir -p $d
cells="scv_tlff5_maj3_1 scv_tlff5_seed4_1"
# the corners this check covers (flow/unmet.py reads this line): check.py simulates at the typ corner of the spec
corners="typ"
args=""
for c in $cells; do
  net=build/post/$c/robust/x/sim.spice
  # the netlist is (re)made from source by the post-layout rule: regenerated layout, Magic extraction
  if ! make --no-print-directory $net > $d/make_$c.log 2>&1; then
    tail -5 $d/make_$c.log; echo "FAIL indep_${c}_netlist: make $net failed"; exit 1
  fi
  grep -q "^.subckt ${c}_sim A B C D E CLK TL_0 TL_1 TL_2 TR_0 TR_1 TR_2 Y VDD VSS N1 N2" $net ||
    { echo "FAIL indep_${c}_netlist: $net lacks subckt ${c}_sim with the expected ports"; exit 1; }
  args="$args $c:$PWD/$net"
done
python3 tests/flow/indep/check.py lib/scv_$(python3 flow/spec.py get corners.$corners.liberty).lib $d $args
