#!/bin/bash
# Energy per cycle in one ngspice bench (flow/ppa/energy_bench.py) against an independent simulation
# (tests/flow/energy_indep.py: its own deck and netlist reader, the reference transient settings, average supply
# current instead of the integral; planted records swapped, doubled, just past and just inside its 3 % tolerance),
# on the compact maj3 schematic and on the library maj3 cell's extracted netlist; and the committed figures equal the
# ones made again here (reports/arch.json, reports/energy_bench.json: ratio within 1 %).
set -uo pipefail
SV=build/bin/scint-vote
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
w=build/test/energy
rm -rf $w && mkdir -p $w
rc=0
cell=scv_tlff5_maj3_1
make --no-print-directory char-netlists > /dev/null
$SV schematic $cell --fingers cells/$cell/compact/fingers.txt --spice -o $w/compact.sp > /dev/null
for kind in compact library; do
  if [[ $kind == compact ]]; then sp=$w/compact.sp; f=cells/$cell/compact/fingers.txt; else
    sp=build/post/$cell/robust/x/sim.spice; f=cells/$cell/fingers.txt; fi
  $PYTHON_EXE flow/ppa/energy_bench.py $cell $sp $f $w/$kind.json || { echo "FAIL energy_${kind}_bench"; rc=1; continue; }
  python3 tests/flow/energy_indep.py $w/$kind.json $sp $f $w/indep_$kind | sed "s/^\(PASS\|FAIL\) /\1 ${kind}_/" \
    | tee $w/indep_$kind.txt || rc=1
done
# the swap is planted at least in the library record (energy_indep.py leaves it out where the two energies differ by
# at most its tolerance x the smaller one, as the compact maj3's do)
grep -q "^PASS library_planted energies swapped caught" $w/indep_library.txt && echo "PASS swap_planted_in_library" ||
  { echo "FAIL swap_planted_in_library: the library record's swap was not planted or not caught"; rc=1; }
python3 - $w $cell <<'PY' || rc=1
import json, sys
w, cell = sys.argv[1:3]
ok = True
for kind, committed in (("compact", json.load(open("reports/arch.json"))[cell]["compact"].get("energy_ratio")),
                        ("library", json.load(open("reports/energy_bench.json"))[cell]["typ"]["ratio"])):
    fresh = json.load(open(f"{w}/{kind}.json"))["ratio"]
    good = committed is not None and abs(committed - fresh) <= 0.01 * fresh
    print(f"{'PASS' if good else 'FAIL'} energy_{kind}_committed_ratio ({committed} committed, {fresh:.4f} made again)")
    ok &= good
sys.exit(0 if ok else 1)
PY
exit $rc
