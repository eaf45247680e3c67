#!/bin/bash
# The gates' comparisons of a stated and a measured value, each on crafted inputs, without the simulations
# and the place-and-route of the tests that run them (t_energy, t_post_tables, t_post_mc, t_views_char,
# t_planted_liberty, t_block_pnr): a value that is NaN, infinite, of the wrong sign, zero, a word or missing must fail,
# never meet the bound; a good one must still pass. The checkers' own functions are called (energy_indep.compare and
# swap_damages, char_survey_check.refused and resim_bad, check_block.slack_met), transient_check.py runs its planted
# tables, char_survey_check.py and check_arc.py run on crafted records and Liberty files they refuse before any
# simulation, and the shell functions that decide "caught" and "no negative slack" are taken from the test scripts
# themselves (survey_caught, arc_caught, nonneg) and given crafted outputs.
set -uo pipefail
cd "$(dirname "$0")/../.."
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
w=build/test/checker_inputs
rm -rf $w && mkdir -p $w
rc=0
# ---- energy_indep.py (t_energy.sh): the record against the simulated figures, and which swap is planted
python3 - <<'PY' || rc=1
import sys
sys.path.insert(0, "tests/flow")
from energy_indep import TOL_REL, compare, swap_damages
nan, inf = float("nan"), float("inf")
rec = {"kit_pj": 0.0621, "ours_pj": 0.2564}
ok = True
# (name, record changes, simulated kit, simulated ours, must fail)
for name, change, kit, ours, must_fail in (
        ("record_equal", {}, 0.0621, 0.2564, False),
        ("record_just_inside", {"kit_pj": 0.0621 * (1 + 0.9 * TOL_REL)}, 0.0621, 0.2564, False),
        ("record_just_past", {"kit_pj": 0.0621 * (1 + 1.1 * TOL_REL)}, 0.0621, 0.2564, True),
        ("record_kit_nan", {"kit_pj": nan}, 0.0621, 0.2564, True),
        ("record_ours_nan", {"ours_pj": nan}, 0.0621, 0.2564, True),
        ("record_ours_inf", {"ours_pj": inf}, 0.0621, 0.2564, True),
        ("record_kit_missing", {"kit_pj": None}, 0.0621, 0.2564, True),
        ("simulated_kit_nan", {}, nan, 0.2564, True),
        ("simulated_ours_zero_record_zero", {"ours_pj": 0.0}, 0.0621, 0.0, True),
        ("simulated_and_record_negative", {"kit_pj": -0.0621}, -0.0621, 0.2564, True)):
    r = dict(rec, **change)
    if r["kit_pj"] is None:
        del r["kit_pj"]
    caught = bool(compare(r, kit, ours))
    good = caught == must_fail
    print(f"{'PASS' if good else 'FAIL'} energy_compare_{name}_{'caught' if must_fail else 'passes'}"
          + ("" if good else f": compare {'passed' if must_fail else 'failed'} ({compare(r, kit, ours)})"))
    ok &= good
# the swap is left unplanted only where compare() cannot catch it: 5 % apart (past TOL_REL x the smaller, within
# 2 x TOL_REL x the larger, where a rule on the larger would skip it) is planted and caught; 2 % apart is not
# planted, and a swap there is indeed not caught; a NaN or a zero record is never skipped
for name, kit, ours, plant in (("5pct_apart", 1.0, 1.05, True), ("2pct_apart", 1.0, 1.02, False),
                               ("4x_apart", 0.0621, 0.2564, True), ("record_nan", nan, 1.0, True),
                               ("record_zero", 0.0, 0.0, True)):
    r = {"kit_pj": kit, "ours_pj": ours}
    planted = swap_damages(r)
    caught = bool(compare({"kit_pj": ours, "ours_pj": kit}, kit, ours))
    good = planted == plant and (caught if plant else not caught)
    print(f"{'PASS' if good else 'FAIL'} energy_swap_{name}_{'planted_and_caught' if plant else 'not_planted'}"
          + ("" if good else f": planted {planted}, caught {caught}"))
    ok &= good
sys.exit(0 if ok else 1)
PY
# ---- transient_check.py (t_post_tables.sh, t_post_mc.sh): its planted tables and Monte Carlo files
# (its lines' names made one word each, as the runner reads 'PASS name')
$PYTHON_EXE tests/flow/transient_check.py planted $w/transient | awk '/^(PASS|FAIL) / {
    r = substr($0, 6); i = index(r, ": "); n = i ? substr(r, 1, i - 1) : r; why = i ? substr(r, i) : ""
    gsub(/[ ,()]+/, "_", n); sub(/_$/, "", n); print $1 " transient_" n why; next } { print }' || rc=1
# ---- char_survey_check.py (t_views_char.sh): surveyed values of a copy of the committed record
rec=lib/char/scv_tlff5_maj3_1_typ.json
$PYTHON_EXE - $rec <<'PY' || rc=1
import copy, json, sys
sys.path.insert(0, "tests/flow")
from char_survey_check import SAME, refused, resim_bad
rec = json.load(open(sys.argv[1]))
sv = rec["survey"]
ok = True


def report(name, good, why):
    global ok
    print(f"{'PASS' if good else 'FAIL'} {name}" + ("" if good else f": {why}"))
    ok &= good


report("survey_committed_record_accepted", not refused(sv), refused(sv)[:2])
m = sorted(sv[1]["rise"])[1]   # not the first case: max() skips a NaN that does not come first
for name, k, value in (("delay_nan", 0, float("nan")), ("transition_nan", 1, float("nan")),
                       ("delay_inf", 0, float("inf")), ("delay_negative", 0, -sv[1]["rise"][m][0]),
                       ("delay_zero", 0, 0.0), ("delay_word", 0, "N/A")):
    bad = copy.deepcopy(sv)
    bad[1]["rise"][m][k] = value
    no = refused(bad)
    report(f"survey_record_{name}_refused", len(no) == 1 and f"rise {m} " in no[0], f"refused {no}")
small = sv[0]
now = copy.deepcopy(small)
report("survey_resim_same_passes", not resim_bad(small, now), resim_bad(small, now))
f = sorted(small["fall"])[1]
for name, value, must_fail in (("nan", float("nan"), True), ("negative", -small["fall"][f][0], True),
                               ("zero", 0.0, True), ("just_past", small["fall"][f][0] / (1 - 1.2 * SAME), True),
                               ("just_inside", small["fall"][f][0] / (1 - 0.8 * SAME), False)):
    n = copy.deepcopy(small)
    n["fall"][f][0] = value
    bad = resim_bad(small, n)
    report(f"survey_resim_{name}_{'caught' if must_fail else 'passes'}", bool(bad) == must_fail, bad or "passed")
n = copy.deepcopy(small)
del n["fall"][f]
report("survey_resim_case_missing_now_caught", bool(resim_bad(small, n)), "passed")
sys.exit(0 if ok else 1)
PY
# the script itself on a record with a NaN survey delay (not first): refused, naming it, before any check or simulation
$PYTHON_EXE - $rec $w/survey_nan.json <<'PY'
import json, sys
r = json.load(open(sys.argv[1]))
p = r["survey"][1]
p["rise"][sorted(p["rise"])[1]][0] = float("nan")
json.dump(r, open(sys.argv[2], "w"))
PY
# a record the check cannot read (no rise cases at one corner): it exits non-zero with a traceback, no table line
$PYTHON_EXE -c "
import json, sys
r = json.load(open('$rec')); del r['survey'][1]['rise']; json.dump(r, open('$w/survey_norise.json', 'w'))"
eval "$(sed -n '/^survey_caught() {/,/^}/p' tests/flow/t_views_char.sh)"
if ! declare -F survey_caught > /dev/null; then echo "FAIL survey_caught_defined: not found in t_views_char.sh"; rc=1
else
  # survey_nan.json: refused; survey_norise.json: a crash; the committed record planted: caught
  $PYTHON_EXE tests/flow/char_survey_check.py scv_tlff5_maj3_1 $w/survey_nan.json $w/cs --plant table > $w/nan.txt 2>&1
  s=$?
  if [ $s -ne 0 ] && grep -q "^FAIL survey_record_scv_tlff5_maj3_1: .*rise" $w/nan.txt \
    && ! grep -q survey_tables $w/nan.txt; then echo "PASS survey_record_nan_refused_by_the_script"
  else echo "FAIL survey_record_nan_refused_by_the_script: exit $s: $(tail -2 $w/nan.txt)"; rc=1; fi
  survey_caught $w/nan.txt scv_tlff5_maj3_1 table && { echo "FAIL survey_refused_is_no_catch: counted caught"; rc=1; } \
    || echo "PASS survey_refused_is_no_catch"
  $PYTHON_EXE tests/flow/char_survey_check.py scv_tlff5_maj3_1 $w/survey_norise.json $w/cs --plant table \
    > $w/crash.txt 2>&1
  s=$?
  [ $s -ne 0 ] && ! survey_caught $w/crash.txt scv_tlff5_maj3_1 table && echo "PASS survey_crash_is_no_catch" \
    || { echo "FAIL survey_crash_is_no_catch: exit $s, counted caught"; rc=1; }
  for p in table case; do
    $PYTHON_EXE tests/flow/char_survey_check.py scv_tlff5_maj3_1 $rec $w/cs --plant $p > $w/plant_$p.txt 2>&1
    survey_caught $w/plant_$p.txt scv_tlff5_maj3_1 $p && echo "PASS survey_plant_${p}_caught" \
      || { echo "FAIL survey_plant_${p}_caught: $(cat $w/plant_$p.txt)"; rc=1; }
  done
  # the plant 'table' damages dr: a line naming df only is not its catch
  survey_caught $w/plant_case.txt scv_tlff5_maj3_1 table && { echo "FAIL survey_other_table_is_no_catch"; rc=1; } \
    || echo "PASS survey_other_table_is_no_catch"
fi
# ---- check_arc.py as t_planted_liberty.sh counts it: only its cell_rise OUT OF TOLERANCE line is a catch
eval "$(sed -n '/^arc_caught() {/,/^}/p' tests/flow/t_planted_liberty.sh)"
if ! declare -F arc_caught > /dev/null; then echo "FAIL arc_caught_defined: not found in t_planted_liberty.sh"; rc=1
else
  typ=lib/scv_$(python3 flow/spec.py get corners.typ.liberty).lib
  # a Liberty whose maj3 cell_rise is unreadable (a value garbled): check_arc.py exits 1 before any simulation
  python3 -c "
s = open('$typ').read(); m = s.index('cell (scv_tlff5_maj3_1)')
i = s.index('values', s.index('cell_rise', m)); j = s.index(',', i)
open('$w/garbled.lib', 'w').write(s[:j - 2] + 'x' + s[j - 1:])"
  python3 flow/liberty/check_arc.py scv_tlff5_maj3_1 $w/garbled.lib $w/arc > $w/arc_garbled.txt 2>&1
  s=$?
  [ $s -ne 0 ] && ! arc_caught $w/arc_garbled.txt scv_tlff5_maj3_1 cell_rise && [ ! -e $w/arc/quick.json ] \
    && echo "PASS arc_refused_table_is_no_catch" || { echo "FAIL arc_refused_table_is_no_catch: exit $s"; rc=1; }
  head="scv_tlff5_maj3_1 cell_rise (typ) at slew 0.1 ns, load 0.02 pF: table 0.3153 ns, re-simulated 0.6305 ns"
  fall="scv_tlff5_maj3_1 cell_fall (typ) at slew 0.1 ns, load 0.02 pF: table 0.2000 ns, re-simulated 0.4000 ns"
  printf '%s\n' "$head (50.0 % of the simulated value, limit 10 %) OUT OF TOLERANCE" > $w/arc_out.txt
  printf '%s\n' "${head/table 0.3153/table 0.6300} (0.1 % of the simulated value, limit 10 %) ok" \
    "$fall (50.0 % of the simulated value, limit 10 %) OUT OF TOLERANCE" > $w/arc_fall.txt
  printf '%s\n' "Traceback (most recent call last):" "KeyError: 'dr'" > $w/arc_crash.txt
  for f in out:1 fall:0 crash:0; do
    n=${f%:*}; want=${f#*:}
    arc_caught $w/arc_$n.txt scv_tlff5_maj3_1 cell_rise; got=$(( $? == 0 ))
    [ $got = $want ] && echo "PASS arc_caught_$n ($([ $want = 1 ] && echo caught || echo not caught))" \
      || { echo "FAIL arc_caught_$n: caught $got, want $want"; rc=1; }
  done
fi
# ---- t_block_pnr.sh's slack verdict on result.txt (nonneg) and check_block.py's (slack_met)
eval "$(sed -n '/^nonneg() {/,/^}/p' tests/flow/t_block_pnr.sh)"
if ! declare -F nonneg > /dev/null; then echo "FAIL nonneg_defined: not found in t_block_pnr.sh"; rc=1
else
  good="drc 0
sta_wns_ns 0.000
sta_whs_ns 0.125
sta_scv_launch_slack_ns 1.250"
  # name, the line replaced (sed expression, empty: none), keys, want (1 met, 0 not)
  while IFS='|' read -r name ed keys want; do
    if [ -n "$ed" ]; then sed "$ed" <<< "$good"; else echo "$good"; fi > $w/result_$name.txt
    nonneg $w/result_$name.txt $keys; got=$(( $? == 0 ))
    [ $got = $want ] && echo "PASS block_slack_$name ($([ $want = 1 ] && echo met || echo refused))" \
      || { echo "FAIL block_slack_$name: met $got, want $want ($(tr '\n' ' ' < $w/result_$name.txt))"; rc=1; }
  done <<'EOF'
good||sta_wns_ns sta_whs_ns|1
launch_good||sta_scv_launch_slack_ns|1
wns_nan|s/^sta_wns_ns .*/sta_wns_ns nan/|sta_wns_ns sta_whs_ns|0
whs_minus_nan|s/^sta_whs_ns .*/sta_whs_ns -nan/|sta_wns_ns sta_whs_ns|0
wns_word|s/^sta_wns_ns .*/sta_wns_ns N\/A/|sta_wns_ns sta_whs_ns|0
whs_missing_word|s/^sta_whs_ns .*/sta_whs_ns missing/|sta_wns_ns sta_whs_ns|0
wns_negative|s/^sta_wns_ns .*/sta_wns_ns -0.001/|sta_wns_ns sta_whs_ns|0
wns_inf|s/^sta_wns_ns .*/sta_wns_ns inf/|sta_wns_ns sta_whs_ns|0
whs_absent|/^sta_whs_ns /d|sta_wns_ns sta_whs_ns|0
wns_twice|s/^sta_wns_ns .*/sta_wns_ns 0.000\nsta_wns_ns 0.100/|sta_wns_ns sta_whs_ns|0
launch_absent|/^sta_scv_launch/d|sta_scv_launch_slack_ns|0
launch_nan|s/^sta_scv_launch_slack_ns .*/sta_scv_launch_slack_ns nan/|sta_scv_launch_slack_ns|0
launch_negative|s/^sta_scv_launch_slack_ns .*/sta_scv_launch_slack_ns -0.250/|sta_scv_launch_slack_ns|0
launch_zero|s/^sta_scv_launch_slack_ns .*/sta_scv_launch_slack_ns 0.000/|sta_scv_launch_slack_ns|1
EOF
  nonneg $w/no_such_result.txt sta_wns_ns 2> /dev/null && { echo "FAIL block_slack_no_file: met"; rc=1; } \
    || echo "PASS block_slack_no_file (refused)"
fi
$PYTHON_EXE - <<'PY' || rc=1
import sys
sys.path.insert(0, "flow/openroad")
from check_block import slack_met
ok = True
for v, want in (("0.000", True), ("0.250", True), ("-0.001", False), ("inf", False), ("nan", False), ("-nan", False),
                ("N/A", False), (None, False)):
    sta = {} if v is None else {"wns_ns": v}
    good = slack_met(sta, "wns_ns") == want
    print(f"{'PASS' if good else 'FAIL'} check_block_wns_{v}_{'met' if want else 'refused'}"
          + ("" if good else ": the other verdict"))
    ok &= good
sys.exit(0 if ok else 1)
PY
exit $rc
