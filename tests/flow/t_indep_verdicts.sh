# The independent Liberty check's comparisons of a stated and a measured value (tests/flow/indep), on crafted
# waveforms and records, without ngspice: the full checks (t_views_indep.sh, t_views_indep_arcs.sh) cost 100-2500
# core-seconds and a bound that a value of the wrong sign, zero or nan meets passes there unseen. Each must fail:
#  - the constraint criterion (benches.read_constraints): Y crossing 50 % before or at the CLK 50 % point (clk->Y
#    <= 0, under the push-out bound) is not a capture; a far-field reference that is not > 0 (negative, zero, nan)
#    is a bench error naming it;
#  - the corner of the Liberty (check.corner_mismatch): nom_voltage or nom_temperature nan or not a number;
#  - the pin capacitance (benches.read_caps, check.CellCheck._caps): a swing whose charge is against its sign (the
#    source delivers charge on a rise and takes it back on a fall), zero or nan;
#  - the setup/hold lines of the slow and fast check in t_views_indep_arcs.sh (its function listed): a listed miss
#    only for a cell's setup/hold verdict where the corner's records are not worst case, never for anything else;
#  - the exit status of check.py in t_views_indep_arcs.sh (its function corner_check, run here on stub commands):
#    a non-zero exit without a FAIL line, an exit 0 without a PASS line.
# The good case beside each must still pass.
set -uo pipefail
d=build/test/indep_verdicts
rm -rf $d; mkdir -p $d
rc=0
INDEP_CORNER=typ python3 - <<'PY' || rc=1
import math
import os
import sys

import numpy as np

sys.path.insert(0, "tests/flow/indep")
import benches as B  # noqa: E402
import check as C    # noqa: E402
import liberty as L  # noqa: E402
import locate as Lo  # noqa: E402
import spice as S    # noqa: E402

fails = 0


def check(name, ok, why=""):
    global fails
    print(f"{'PASS' if ok else 'FAIL'} {name}{'' if ok else ': ' + why}", flush=True)
    fails += not ok


def wavefile(t, y, currents=None):
    """A Wavefile of one instance from sample times t (ns, kept exact) and Y (V); currents: {name: samples}."""
    raw = {"time": np.array(t) * 1e-9, "v(clk_0)": np.zeros(len(t)), "v(y_0)": np.array(y, float),
           "i(vdd_0)": np.zeros(len(t))}
    raw.update({k: np.array(v, float) for k, v in (currents or {}).items()})
    wf = S.Wavefile(raw, 1)
    wf.t = np.array(t, float)
    return wf


# ---- constraint criterion: one switching case, CLK 50 % at T = 2 ns, Y from its previous rail to the captured one
cell = B.Cell("scv_tlff5_maj3_1", "cells/scv_tlff5_maj3_1/fingers.txt", None)
case = next(x for x in B.all_cases(cell, {(p, k, e): 0.0 for p in B.PINS for k in ("setup", "hold")
                                          for e in ("rise", "fall")}) if x.cap != x.p)
T = 2.0
meta = [{"case": case, "rs": 0.5, "T": T, "end": 5.0}]


def constraint(delay, ref):
    """read_constraints on Y crossing VDD/2 at T + delay (a 0.5 ns linear ramp centred there): the record, or the
    error's text (any error: only the bench error that names the reference counts as refused)."""
    a, b = S.VDD * case.p, S.VDD * case.cap
    tc = T + delay
    wf = wavefile([0.0, tc - 0.25, tc + 0.25, 10.0], [a, a, b, b])
    try:
        return B.read_constraints(cell, wf, meta, lambda m, p: ref, C.PUSH)[0]
    except Exception as e:  # noqa: BLE001
        return f"{type(e).__name__}: {e}"


r = constraint(0.5, 0.5)
check("constraint_switch_in_bound", isinstance(r, dict) and r["ok"] and r["margin"] > 0, f"gave {r}")
r = constraint(0.56, 0.5)
check("constraint_switch_past_bound", isinstance(r, dict) and not r["ok"], f"gave {r}")
for delay, name in ((-0.05, "before_edge"), (0.0, "at_edge")):
    r = constraint(delay, 0.5)
    ok = isinstance(r, dict) and abs(r["delay"] - delay) < 1e-12 and not r["ok"] and r["margin"] < 0
    check(f"constraint_switch_{name}_not_captured", ok, f"clk->Y {delay} ns against 0.5 ns gave {r}")
    why = C.CellCheck._why(None, r) if isinstance(r, dict) else ""
    check(f"constraint_switch_{name}_named", "not captured at this edge" in why, f"reason given: {why!r}")
for ref, delay, name in ((-0.5, -0.6, "negative"), (0.0, 0.3, "zero"), (math.nan, 0.3, "nan")):
    r = constraint(delay, ref)
    check(f"constraint_far_{name}_refused", isinstance(r, str) and "not a delay" in r and "minterm" in r,
          f"far-field clk->Y {ref} ns, clk->Y {delay} ns gave {r}")

# ---- the corner of the Liberty
V, TEMP = float(S.TYP["vdd"]), float(S.TYP["temp"])


def corner(v, t):
    return C.corner_mismatch(L.parse(f"library (x) {{ nom_voltage : {v}; nom_temperature : {t}; }}"))


check("corner_right", corner(repr(V), repr(TEMP)) is None, f"gave {corner(repr(V), repr(TEMP))}")
for v, t, name in ((V + 0.01, TEMP, "voltage_off"), ("nan", TEMP, "voltage_nan"), ("abc", TEMP, "voltage_text"),
                   (V, "nan", "temperature_nan"), (V, "inf", "temperature_inf")):
    try:
        why = corner(v, t)
    except Exception as e:  # noqa: BLE001 (a crash is not a verdict)
        check(f"corner_{name}_refused", False, f"nom_voltage {v}, nom_temperature {t}: {type(e).__name__}: {e}")
        continue
    check(f"corner_{name}_refused", why is not None, f"nom_voltage {v}, nom_temperature {t} accepted")

# ---- pin capacitance: pin A's source (ngspice's i(va_0): positive into its + terminal, so -i is delivered to the
# pin), 1 fC per swing over 0.1 ns
wins = [{"pin": "A", "dir": "rise", "state": "CLK low", "t0": 1.0, "t1": 2.0},
        {"pin": "A", "dir": "fall", "state": "CLK low", "t0": 3.0, "t1": 4.0}]
tt = [0.0, 1.2, 1.3, 1.4, 3.2, 3.3, 3.4, 5.0]


def caps(q_rise, q_fall):
    """read_caps with the charge (pC) delivered to the pin over the rise and the fall."""
    i = [0, 0, -1e-2 * q_rise, 0, 0, -1e-2 * q_fall, 0, 0]  # A; a triangle 0.2 ns wide holds 0.1 ns x peak (nC)
    return B.read_caps(wavefile(tt, [0.0] * len(tt), {"i(va_0)": i}), wins)


out, ydev, wrong = caps(1e-3, -1e-3)
want = 1e-3 / S.VDD
check("caps_right_signs", not wrong and len(out) == 2 and all(abs(v - want) < 1e-9 for v in out.values()),
      f"gave {out}, {wrong}")
for qr, qf, name, bad in ((-1e-3, -1e-3, "rise_against_swing", "rise"), (1e-3, 1e-3, "fall_against_swing", "fall"),
                          (0.0, -1e-3, "rise_zero", "rise"), (math.nan, -1e-3, "rise_nan", "rise")):
    out, ydev, wrong = caps(qr, qf)
    ok = len(wrong) == 1 and f"pin A {bad}" in wrong[0] and ("A", bad, "CLK low") not in out and len(out) == 1
    check(f"caps_{name}_refused", ok, f"gave {out}, {wrong}")

# the capacitance group on the committed typ Liberty's own values: passes; one swing against its sign fails it and
# names the swing
lib_path = f"lib/scv_{S.TYP['liberty']}.lib"
lib = L.parse(open(lib_path).read())
cc = C.CellCheck.__new__(C.CellCheck)
cc.name, cc.cell = "scv_tlff5_maj3_1", cell
pins = B.PINS + sorted(cell.trims) + ["CLK"]
stated = {p: Lo.capacitance(cc.name, p)(lib).value for p in pins}


def group(wrong_keys):
    rec = {(p, d, st): stated[p] for p in pins for d in ("rise", "fall") for st in ("CLK low", "CLK high")
           if (p, d, st) not in wrong_keys}
    msgs = [f"pin {p} {d} with {st}: charge -0.001 pC, not of the swing's sign" for p, d, st in wrong_keys]
    cc.groups = {"capacitance": C.GroupResult("capacitance")}
    cc.records = lambda key: ((rec, 0.0, msgs), None)
    cc._caps()
    return cc.groups["capacitance"].verdict(lib)


ok, bad = group([])
check("caps_group_right_passes", ok, "; ".join(bad))
ok, bad = group([("B", "fall", "CLK high")])
check("caps_group_wrong_sign_fails", not ok and any("pin B fall with CLK high" in b for b in bad), f"gave {ok} {bad}")
ok, bad = group([("C", d, st) for d in ("rise", "fall") for st in ("CLK low", "CLK high")])
check("caps_group_no_right_swing_fails", not ok and any("pin C: no swing" in b for b in bad), f"gave {ok} {bad}")
sys.exit(1 if fails else 0)
PY

# ---- t_views_indep_arcs.sh: check.py's own exit status through its output filter (corner_check, taken from there)
fn=$(sed -n '/^corner_check() {$/,/^}$/p' tests/flow/t_views_indep_arcs.sh)
if [[ -z $fn ]]; then
  echo "FAIL arcs_status_function: no corner_check() in tests/flow/t_views_indep_arcs.sh"; exit 1
fi
eval "$fn"
# arcs_status NAME WANT_STATUS WANT_PATTERN CMD...: corner_check on CMD returns WANT_STATUS and prints WANT_PATTERN
arcs_status() {
  local name=$1 want=$2 pat=$3
  shift 3
  corner_check x $d/$name.out "$@" > $d/$name.log 2>&1; local s=$?
  if [[ $s == "$want" ]] && grep -qE "$pat" $d/$name.log; then echo "PASS arcs_status_$name"
  else echo "FAIL arcs_status_$name: status $s (want $want), printed: $(tr '\n' '|' < $d/$name.log)"; rc=1; fi
}
arcs_status silent_crash 1 "^FAIL indep_x_check: exit status 1 without a FAIL line" bash -c 'exit 1'
arcs_status crash_after_pass 1 "^FAIL indep_x_check: exit status 3 without" bash -c 'echo PASS indep_a; exit 3'
arcs_status silent_exit0 1 "^FAIL indep_x_check: exit status 0 without a PASS line" bash -c 'exit 0'
arcs_status fail_line_kept 1 "^FAIL indep_x_a: bad$" bash -c 'echo "FAIL indep_a: bad"; exit 1'
arcs_status pass 0 "^PASS indep_x_a$" bash -c 'echo PASS indep_a; exit 0'
if grep -q "^FAIL indep_x_check" $d/fail_line_kept.log $d/pass.log; then
  echo "FAIL arcs_status_no_extra_line: a FAIL line added where check.py's own lines decide"; rc=1
else echo "PASS arcs_status_no_extra_line"; fi

# ---- t_views_indep_arcs.sh: the slow/fast setup/hold lines as verdicts (listed, taken from there): a group verdict
# is a listed miss only where the corner's records are not worst case; a planted copy's FAIL, a crash's FAIL and any
# FAIL of worst-case records stand
fn=$(sed -n '/^listed() {$/,/^}$/p' tests/flow/t_views_indep_arcs.sh)
if [[ -z $fn ]]; then
  echo "FAIL cons_listed_function: no listed() in tests/flow/t_views_indep_arcs.sh"; exit 1
fi
eval "$fn"
group="FAIL indep_cons_slow_scv_tlff5_maj3_1_hold_rising: A rise_constraint: stated 0.1 too optimistic"
group4="FAIL indep_cons_slow_scv_tlff5_seed4_1_setup_rising: A rise_constraint: stated 0.1 too optimistic"
bench="FAIL indep_cons_slow_scv_tlff5_maj3_1_hold_rising_bench: point (0, 0): bench error: far-field not a delay"
planted="FAIL indep_cons_slow_planted_scv_tlff5_seed4_1_hold_B_above_tol: gave PASS"
abort="FAIL indep_cons_slow_scv_tlff5_maj3_1: check aborted: KeyError"
crash="FAIL indep_cons_slow_check: exit status 1 without a FAIL line"
# cons_listed NAME STATUS "WORST CELLS" WANT_STATUS WANT_PATTERN NOT_PATTERN LINES...
cons_listed() {
  local name=$1 st=$2 w=$3 want=$4 pat=$5 notpat=$6
  shift 6
  printf '%s\n' "$@" | listed slow $st "$w" > $d/cons_$name.log; local s=$?
  if [[ $s == "$want" ]] && grep -qE "$pat" $d/cons_$name.log && ! grep -qE "$notpat" $d/cons_$name.log; then
    echo "PASS cons_listed_$name"
  else echo "FAIL cons_listed_$name: status $s (want $want), printed: $(tr '\n' '|' < $d/cons_$name.log)"; rc=1; fi
}
m3=scv_tlff5_maj3_1; s4=scv_tlff5_seed4_1
cons_listed not_worst_group_miss 1 "" 0 "^MISS indep_cons_slow_${m3}_hold_rising: records not worst" \
  "^FAIL" "$group" "PASS indep_cons_slow_${m3}_setup_rising"
cons_listed not_worst_planted_fails 1 "" 1 "^FAIL indep_cons_slow_planted" "^FAIL indep_cons_slow_scv" \
  "$group" "$planted"
cons_listed not_worst_bench_fails 1 "" 1 "^FAIL indep_cons_slow_${m3}_hold_rising_bench" "^MISS.*bench" \
  "$bench" "$group"
cons_listed not_worst_abort_fails 1 "" 1 "^FAIL indep_cons_slow_${m3}: check aborted" "^MISS" "$abort"
cons_listed not_worst_crash_line_fails 1 "" 1 "^FAIL indep_cons_slow_check" "^MISS" "$crash"
cons_listed not_worst_crash_status_fails 3 "" 1 "^FAIL indep_cons_slow_check: check.py exit status 3" \
  "^FAIL indep_cons_slow_scv" "$group"
cons_listed worst_group_fails 1 "$m3 $s4" 1 "^FAIL indep_cons_slow_${m3}_hold_rising" "^MISS" "$group"
cons_listed one_cell_worst_its_fail_stands 1 "$m3" 1 "^FAIL indep_cons_slow_${m3}_hold_rising" \
  "^MISS indep_cons_slow_${m3}" "$group" "$group4"
cons_listed one_cell_worst_other_miss 1 "$m3" 1 "^MISS indep_cons_slow_${s4}_setup_rising" \
  "^FAIL indep_cons_slow_${s4}" "$group" "$group4"
cons_listed worst_pass 0 "$m3 $s4" 0 "^PASS indep_cons_slow_scv" "^(FAIL|MISS)" \
  "PASS indep_cons_slow_${m3}_hold_rising"
cons_listed other_corner_not_miss 1 "" 1 "^FAIL indep_cons_fast_scv" "^MISS" "FAIL indep_cons_fast_${m3}_hold_rising: x"
exit $rc
