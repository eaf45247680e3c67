#!/bin/bash
# Post-layout truth tables (docs/postlayout.md): each threshold cell is regenerated from its committed fingers
# (schematic -> place -> layout), extracted with Magic in its tap context with all parasitic capacitances (the
# netlist of the post-layout rule, build/post/<cell>/robust/x: flow/postlayout/extract.sh of the committed fingers,
# made by tests/run.py's set-up before the tests and shared by every test that reads it), and the
# extracted netlist must give the Verilog model's table (simulated with Icarus Verilog) for all 32 minterms at tt,
# ss and ff. One result line per cell and corner.
# The benches' transient settings (spec/scint.yaml `transient:`) are checked against the reference settings
# (`transient_check:`): the same tables at tt and ss simulated with those give every output the same and every clk->Y
# within the tolerance (tests/flow/transient_check.py, with its planted cases).
set -uo pipefail
SV=build/bin/scint-vote
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
spec() { $PYTHON_EXE flow/spec.py get "$1"; }
ref_method=$(spec transient_check.method) && ref_step=$(spec transient_check.maxstep_ps) || exit 1
rc=0
for cell in scv_tlff5_maj3_1 scv_tlff5_seed4_1; do
  w=build/test-post/$cell
  rm -rf $w && mkdir -p $w
  table=$(flow/ngspice/verilog_table.sh $cell) || { echo "FAIL ${cell}_iverilog"; rc=1; continue; }
  [[ ${#table} == 32 ]] || { echo "FAIL ${cell}_iverilog: table '$table'"; rc=1; continue; }
  x=build/post/$cell/robust/x
  make --no-print-directory $x/sim.spice > $w/make.log 2>&1 || { tail -5 $w/make.log; echo "FAIL ${cell}_extract"; rc=1; continue; }
  for run in bench ref; do
    extra=(--corners tt,ss,ff); [[ $run == ref ]] && extra=(--corners tt,ss --method "$ref_method" --maxstep "$ref_step")
    start=$SECONDS
    $SV bench $cell --table "$table" --netlist $x/sim.spice --work $w/$run --jobs "$(nproc)" \
      "${extra[@]}" > $w/$run.txt
    echo "$cell: ${extra[*]:-the transient settings of the spec}: $((SECONDS - start)) s"
  done
  cat $w/bench.txt
  for c in tt ss ff; do
    if grep -q "^# $c .*: 32/32 correct" $w/bench.txt; then echo "PASS ${cell}_$c"; else
      echo "FAIL ${cell}_$c: $(grep "^# $c " $w/bench.txt)"; rc=1; fi
  done
  grep -v '^ff ' $w/bench.txt > $w/bench_ttss.txt
  $PYTHON_EXE tests/flow/transient_check.py table $w/ref.txt $w/bench_ttss.txt || rc=1
done
$PYTHON_EXE tests/flow/transient_check.py planted build/test-post/transient_planted || rc=1
exit $rc
