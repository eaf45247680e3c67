# Independent check of the CLK->Y tables of the slow and fast Liberty (tests/flow/indep/check.py --arcs-only, its own
# decks and measurement, nothing of flow/liberty): at the first point of the 7x7 index and at the far corner, every
# switching case (each on-set minterm after Y = 0, each off-set minterm after Y = 1) simulated on the cells
# re-extracted from source at the corner's model section, voltage and temperature; each cell_rise / cell_fall entry
# must be the slowest case (3 % or 3 ps), each transition the largest. Planted copies made from the file under test
# must fail: each group just outside its tolerance on either side, each table at half its values, the delays of the
# fastest switching case (what the earlier slow and fast Liberty stated: tests/fixtures/c-liberty-slow-worst); just
# inside passes. A typ Liberty checked at another corner and a missing Liberty must fail too.
# The setup and hold entries of the slow and fast Liberty (check.py --cons-first): at the first point of the
# constraint index, every pin, edge and kind bracketed over every sensitising case and previous output (the data
# edge 10 ps inside the stated value passes every case, 10 ps outside fails one), so a value of the wrong sign, a
# factor of 2 and the first case stated for the worst fail (tests/fixtures/c-slow-constraints: the relation and the
# worst cases of an independent search); planted copies of one seed4 pin's hold just past and just inside the
# bracket and at half. Where a cell's records of a corner are not worst case yet (lib/char/CELL_CORNER.json without
# cons_worst: the unmet list's row "Liberty setup/hold not worst case" names the cell), its two verdict lines are
# listed misses (MISS: printed in the unmet list, not failures of CI); a record that claims the worst case and fails
# is a FAIL, as are a broken bench and a crash.
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
d=build/test/indep_arcs
rm -rf $d; mkdir -p $d
cells="scv_tlff5_maj3_1 scv_tlff5_seed4_1"
# the corners this check covers for CLK->Y (flow/unmet.py reads this line)
arc_corners="slow fast"
# the corners whose setup/hold this check covers at the first constraint point (flow/unmet.py reads this line)
cons_corners="slow fast"
args=""
for c in $cells; do
  net=build/post/$c/robust/x/sim.spice
  if ! make --no-print-directory $net > $d/make_$c.log 2>&1; then
    tail -5 $d/make_$c.log; echo "FAIL indep_arcs_${c}_netlist: make $net failed"; exit 1
  fi
  args="$args $c:$PWD/$net"
done
# corner_check CORNER OUT CMD...: runs CMD, prints its PASS/FAIL lines with the corner in their names (a copy in
# OUT); status 1 if CMD failed. CMD's own exit status is read from PIPESTATUS right after the pipe (after a `|| x`
# it would hold x's): a non-zero exit without a FAIL line (a crash, a kill) and an exit 0 without a PASS line are
# FAIL lines here. tests/flow/t_indep_verdicts.sh runs this function on stub commands.
corner_check() {
  local k=$1 out=$2
  shift 2
  "$@" | sed "s/^\(PASS\|FAIL\) indep_/\1 indep_${k}_/" | tee $out
  local st=("${PIPESTATUS[@]}")
  if [[ ${st[0]} != 0 ]]; then
    grep -q "^FAIL " $out || echo "FAIL indep_${k}_check: exit status ${st[0]} without a FAIL line"
    return 1
  fi
  if [[ ${st[1]} != 0 || ${st[2]} != 0 ]]; then
    echo "FAIL indep_${k}_check: its output was not passed on (sed ${st[1]}, tee ${st[2]})"; return 1
  fi
  grep -q "^PASS " $out || { echo "FAIL indep_${k}_check: exit status 0 without a PASS line"; return 1; }
}
rc=0
for k in $arc_corners; do
  lib=lib/scv_$(python3 flow/spec.py get corners.$k.liberty).lib || exit 1
  corner_check $k $d/$k.out env INDEP_CORNER=$k python3 tests/flow/indep/check.py --arcs-only $lib $d/$k $args || rc=1
done
# listed K STATUS "CELLS" < LINES: the --cons-first lines of corner K as verdicts. A cell's setup/hold verdict
# where its own records of the corner are not worst case (not among CELLS, the cells whose records are: the unmet
# list owes the others) is a listed miss (MISS); every other line stands: a bench error or an empty check (its own
# "_bench" line), a planted copy, an abort. Status 1 if a FAIL remains or check.py ended otherwise than by its verdict
# lines (exit status 0 or 1; a crash is 3). tests/flow/t_indep_verdicts.sh runs this function on crafted lines.
listed() {
  local k=$1 st=$2 worst=" $3 " bad=0 line
  local re="^FAIL (indep_cons_${k}_(scv_[a-z0-9_]+)_(setup|hold)_rising): (.*)$"
  while IFS= read -r line; do
    if [[ $line =~ $re && $worst != *" ${BASH_REMATCH[2]} "* ]]; then
      echo "MISS ${BASH_REMATCH[1]}: records not worst case: ${BASH_REMATCH[4]}"
    else
      echo "$line"; [[ $line == FAIL\ * ]] && bad=1
    fi
  done
  if [[ $st != 0 && $st != 1 ]]; then echo "FAIL indep_cons_${k}_check: check.py exit status $st"; bad=1; fi
  return $bad
}
# worst_cells K: the cells whose records of corner K hold worst-case setup/hold tables (char.py: cons_worst)
worst_cells() {
  python3 -c "
import json
print(' '.join(c for c in '$cells'.split() if 'cons_worst' in json.load(open(f'lib/char/{c}_$1.json'))))"
}
for k in $cons_corners; do
  lib=lib/scv_$(python3 flow/spec.py get corners.$k.liberty).lib || exit 1
  corner_check cons_$k $d/cons_$k.out env INDEP_CORNER=$k python3 tests/flow/indep/check.py --cons-first \
    $lib $d/cons_$k $args > $d/cons_$k.lines
  st=$?
  wc=$(worst_cells $k) || { echo "FAIL indep_cons_${k}_records: lib/char/*_$k.json unreadable"; rc=1; continue; }
  listed $k $st "$wc" < $d/cons_$k.lines || rc=1
done
# the typ Liberty is not a Liberty of the slow corner; a missing file cannot be checked
typ=lib/scv_$(python3 flow/spec.py get corners.typ.liberty).lib
if INDEP_CORNER=slow python3 tests/flow/indep/check.py --arcs-only $typ $d/wrong_corner $args > $d/wrong_corner.txt 2>&1; then
  echo "FAIL planted_typ_lib_at_slow: passed"; rc=1
elif grep -q "FAIL indep_corner" $d/wrong_corner.txt; then echo "PASS planted_typ_lib_at_slow"
else echo "FAIL planted_typ_lib_at_slow: failed without naming the corner"; rc=1; fi
if INDEP_CORNER=slow python3 tests/flow/indep/check.py --arcs-only $d/missing.lib $d/missing $args > /dev/null 2>&1; then
  echo "FAIL planted_missing_lib: passed"; rc=1
else echo "PASS planted_missing_lib"; fi
exit $rc
