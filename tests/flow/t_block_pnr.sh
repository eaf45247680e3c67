#!/bin/bash
# Flow test (issue 7): the block tests/cases/block_pixels.v placed and routed by OpenROAD from scratch in its own
# folder, then checked: router violations 0 (its DRC report and its log), kit DRC of the merged GDS 0 errors
# (count from the lyrdb), kit LVS match flat and deep (xref, lvsdb error entries and the deck's own verdict), no
# negative slack; and the checks can fail: LVS (flat and deep) against a netlist with two pixel inputs exchanged
# must not match.
set -u
export PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3} PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cd "$(dirname "$0")/../.."
B=build/test-block
rm -rf $B
fail=0
ok()  { echo "PASS block_$1"; }
bad() { echo "FAIL block_$1: $2"; fail=1; }
start=$(date +%s)
make -s BLK=$B $B/result.txt > $B.log 2>&1
rc=$?
cat $B.log
echo "block run: $(( $(date +%s) - start )) s (make exit $rc)"
R=$B/result.txt
[ $rc -eq 0 ] && [ -f $R ] || bad run "make exit $rc, no result.txt"
v() { awk -v k="$1" '$1 == k {print $2}' $R 2>/dev/null; }
# FILE KEY...: each KEY given once in FILE, with a number >= 0. The value must read as a number: awk takes a word
# (nan, -nan, N/A, missing) as 0, which '< 0' and '>= 0' tests would both pass; a key absent or given twice fails.
nonneg() {
  local f=$1; shift
  awk -v keys="$*" 'BEGIN { n = split(keys, k, " "); for (i = 1; i <= n; i++) want[k[i]] = 1 }
    $1 in want { seen[$1]++; if ($2 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ || $2 + 0 < 0) bad = 1 }
    END { for (i = 1; i <= n; i++) if (seen[k[i]] != 1) bad = 1; exit bad }' "$f"
}
# router: its own report file and the last iteration's count in the log
n=-1; [ -f $B/pnr/drt.rpt ] && n=$(grep -c '^violation type' $B/pnr/drt.rpt)
last=$(grep -o 'Number of violations = [0-9]*' $B/pnr/pnr.log | tail -1 | awk '{print $NF}')
[ -f $B/pnr/drt.rpt ] && [ "$n" = 0 ] && [ "$last" = 0 ] && [ "$(v drt_violations)" = 0 ] \
  && ok drt_zero || bad drt_zero "report $n, log '$last'"
[ "$(v drc)" = 0 ] && ls $B/drc/*_full.lyrdb > /dev/null 2>&1 && ok drc_clean || bad drc_clean "drc $(v drc)"
[ "$(v lvs_flat)" = match ] && grep -q 'Congratulations! Netlists match.' $B/lvs/lvs.log && ok lvs_match || bad lvs_match "lvs $(v lvs_flat)"
[ "$(v lvs_deep)" = match ] && grep -q 'Congratulations! Netlists match.' $B/lvs_deep/lvs.log && ok lvs_deep_match \
  || bad lvs_deep_match "lvs_deep $(v lvs_deep)"
# every scv_ cell is in the routed block
for c in $(ls cells | grep '^scv_'); do
  grep -q "^ *$c " $B/pnr/block.v || bad cells_used "$c not placed"
done
grep -q "count:master:scv_tapdbl_1" $B/pnr/block_pnr.rpt && ok cells_used
nonneg $R sta_wns_ns sta_whs_ns && ok sta_no_negative_slack || bad sta_no_negative_slack "$(grep sta_ $R)"
# with our Liberty, every threshold flop is timed (none a black box) and the paths they launch meet timing
[ "$(v sta_scv_liberty)" = lib/scv_$(python3 flow/spec.py get corners.$(python3 flow/spec.py get block_sdc.corner).liberty).lib ] && [ "$(v sta_untimed_scv_instances)" = 0 ] \
  && nonneg $R sta_scv_launch_slack_ns \
  && ok sta_scv_timed || bad sta_scv_timed "$(grep 'sta_scv\|untimed' $R | tr '\n' ' ')"
# negative control: exchange hit[0] (pixel 0) and hit[5] (pixel 1) in the reference
sed -e 's/^\(Xp0\) hit\[0\] /\1 hit[5] /' -e 's/^\(Xp1\) hit\[5\] /\1 hit[0] /' $B/block.cdl > $B/swapped.cdl
if cmp -s $B/block.cdl $B/swapped.cdl; then bad lvs_detects_swap "mutation did not apply"
elif $PYTHON_EXE flow/openroad/check_block.py --lvs-only $B/block.gds $B/swapped.cdl $B/lvs_swapped; then
  bad lvs_detects_swap "swapped netlist matched"
else ok lvs_detects_swap; fi
if $PYTHON_EXE flow/openroad/check_block.py --lvs-only $B/block_labelled.gds $B/swapped.cdl $B/lvs_deep_swapped --deep; then
  bad lvs_deep_detects_swap "swapped netlist matched in deep mode"
else ok lvs_deep_detects_swap; fi
exit $fail
