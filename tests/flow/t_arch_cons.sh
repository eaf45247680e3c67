#!/bin/bash
# Setup and hold of the compact circuit (docs/arch.md "Setup and hold"), the committed records
# reports/arch_cons/<cell>_<corner>.json of `make arch-cons` (flow/liberty/char.py --cons-first on the schematic):
#  - every record was made from today's schematic and trim codes: its netlist hash equals that of the netlist
#    `scint-vote schematic --sim` writes now, its fingers hash that of cells/<cell>/compact/fingers.txt (a record of
#    an older circuit or code is stale and fails here; planted: one hash character changed in each);
#  - the independent decks of tests/flow/indep (cons_point.py) bracket every setup and hold table of both cells at
#    every corner of the spec (ARCH_CONS_CORNERS names fewer, for a quick look): the data edge 10 ps inside each
#    stated value passes every sensitising case, 10 ps outside fails at least one;
#  - planted copies of seed4's typ record (pin B: one sensitising minterm, so its four tables bracket cheaply):
#    setup_B_rise 20 ps later and 20 ps earlier, hold_B_fall 20 ps later and earlier, must each fail that table's
#    kind while the other kind passes; both moved 5 ps (inside the bracket) must pass; a record without one table,
#    one with a NaN value, an unreadable record and one of another corner must fail;
#  - flow/arch_report.py takes the largest setup and hold of a record (unequal values in both orders).
set -uo pipefail
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
w=build/test/arch_cons
rm -rf $w && mkdir -p $w
# a deck simulated once in this run is not simulated again (tests/flow/indep/spice.py): seed4's far-field deck at typ
# is the same in the record's check and in each of the six planted copies' checks
export INDEP_DECK_CACHE=$PWD/$w/deck-cache
rc=0
corners=${ARCH_CONS_CORNERS:-$(python3 flow/spec.py keys corners)}
cells="scv_tlff5_maj3_1 scv_tlff5_seed4_1"
current() {  # CELL RECORD -> exit 0 when the record's netlist and fingers hashes are today's; says why not
  local have fhave now fnow
  read -r have fhave < <(python3 -c "import json,sys; r = json.load(open(sys.argv[1]))
print(r.get('netlist_sha256'), r.get('fingers_sha256'))" $2 2>/dev/null || echo "unreadable unreadable")
  now=$(sha256sum build/arch/$1/compact_sim.sp | cut -d' ' -f1)
  fnow=$(sha256sum cells/$1/compact/fingers.txt | cut -d' ' -f1)
  [[ "$have" == "$now" && "$fhave" == "$fnow" ]] ||
    { echo "$2: netlist $have, schematic now $now; fingers $fhave, now $fnow (make arch-cons)"; return 1; }
}
for c in $cells; do
  make --no-print-directory build/arch/$c/compact_sim.sp > $w/make_$c.log 2>&1 || { echo "FAIL ${c}_netlist"; rc=1; continue; }
  for k in $(python3 flow/spec.py keys corners); do
    if why=$(current $c reports/arch_cons/${c}_$k.json); then echo "PASS ${c}_${k}_record_current"; else
      echo "FAIL ${c}_${k}_record_current: $why"; rc=1; fi
  done
  for k in $corners; do
    INDEP_CORNER=$k python3 tests/flow/indep/cons_point.py $c cells/$c/compact/fingers.txt \
      $PWD/build/arch/$c/compact_sim.sp reports/arch_cons/${c}_$k.json $w 2> $w/${c}_$k.log || rc=1
  done
done
# planted copies of seed4's typ record, pin B's four tables bracketed
c=scv_tlff5_seed4_1
rec=reports/arch_cons/${c}_typ.json
net=$PWD/build/arch/$c/compact_sim.sp
plant() {  # name table offset_ns -> record copy
  python3 - $rec $w/planted_$1.json $2 $3 <<'PY'
import json, sys
r = json.load(open(sys.argv[1]))
t, d = sys.argv[3], float(sys.argv[4])
if t == "drop":
    del r["cons_first"]["hold_B_rise"]
elif t == "corner":
    r["corner"] = "slow"
elif t == "nan":
    r["cons_first"]["hold_B_rise"] = float("nan")   # json writes NaN, and reads it back
else:
    r["cons_first"][t] += d
json.dump(r, open(sys.argv[2], "w"))
PY
}
check() {  # name expect(PASS|FAIL) kind(setup|hold) -> the verdict of that kind must be expect, the other kind PASS
  local out
  out=$(python3 tests/flow/indep/cons_point.py $c cells/$c/compact/fingers.txt $net $w/planted_$1.json $w/planted \
    --tables setup_B_rise,setup_B_fall,hold_B_rise,hold_B_fall 2> $w/planted_$1.log)
  local other=hold; [[ $3 == hold ]] && other=setup
  if grep -q "^$2 indep_cons_${c}_typ_$3_rising" <<<"$out" && grep -q "^PASS indep_cons_${c}_typ_${other}_rising" <<<"$out"
  then echo "PASS planted_$1 ($2 expected for $3)"; else echo "FAIL planted_$1: expected $2 for $3: $out"; rc=1; fi
}
plant setup_later setup_B_rise 0.020 && check setup_later FAIL setup
plant setup_earlier setup_B_rise -0.020 && check setup_earlier FAIL setup
plant setup_inside setup_B_rise 0.005 && check setup_inside PASS setup
plant hold_later hold_B_fall 0.020 && check hold_later FAIL hold
plant hold_earlier hold_B_fall -0.020 && check hold_earlier FAIL hold
plant hold_inside hold_B_fall -0.005 && check hold_inside PASS hold
for bad in drop corner nan; do
  plant $bad $bad 0
  out=$(python3 tests/flow/indep/cons_point.py $c cells/$c/compact/fingers.txt $net $w/planted_$bad.json $w/planted 2>&1)
  if [[ $? == 2 ]] && grep -q "^FAIL indep_cons_" <<<"$out"; then echo "PASS planted_record_$bad"; else
    echo "FAIL planted_record_$bad: $out"; rc=1; fi
done
# a record of other trim codes (its fingers hash one character off) and one of another netlist are stale
for key in fingers_sha256 netlist_sha256; do
  python3 - $rec $w/planted_stale_$key.json $key <<'PY'
import json, sys
r = json.load(open(sys.argv[1]))
r[sys.argv[3]] = ("0" if r[sys.argv[3]][0] != "0" else "1") + r[sys.argv[3]][1:]
json.dump(r, open(sys.argv[2], "w"))
PY
  if current $c $w/planted_stale_$key.json > /dev/null; then echo "FAIL planted_stale_$key: taken as current"; rc=1
  else echo "PASS planted_stale_$key"; fi
done
echo '{"corner": "typ", "cons_first": ' > $w/planted_garbled.json
out=$(python3 tests/flow/indep/cons_point.py $c cells/$c/compact/fingers.txt $net $w/planted_garbled.json $w/planted 2>&1)
if [[ $? == 2 ]]; then echo "PASS planted_record_garbled"; else echo "FAIL planted_record_garbled: $out"; rc=1; fi
# the report's worst values: the largest of each kind, whichever order the entries come in
$PYTHON_EXE - <<'PY' || rc=1
import sys
sys.path.insert(0, "flow")
import arch_report as A
ok = True
for order in (1, -1):
    vals = {f"{k}_{p}_{e}": 0.0 for k in ("setup", "hold") for p in "ABCDE" for e in ("rise", "fall")}
    keys = list(vals)[::order]
    for n, key in enumerate(keys):
        vals[key] = 0.001 * n - (0.05 if key.startswith("setup") else 0.0)
    su, ho = A.cons_worst({"cons_first": vals})
    want = (max(v for k, v in vals.items() if k.startswith("setup")) * 1000,
            max(v for k, v in vals.items() if k.startswith("hold")) * 1000)
    good = (su, ho) == want and su != min(v for k, v in vals.items() if k.startswith("setup")) * 1000
    print(f"{'PASS' if good else 'FAIL'} report_worst_is_largest_order{order:+d} ({su:.1f}, {ho:.1f} ps; want {want[0]:.1f}, {want[1]:.1f})")
    ok &= good
sys.exit(0 if ok else 1)
PY
exit $rc
