#!/usr/bin/env python3
"""The CLK->Y survey behind the worst-case arcs (flow/liberty/char.py).

usage: char_survey_check.py CELL JSON WORK [--plant KIND]
The characterisation record (lib/char/CELL_typ.json) keeps the survey: clk->Y and transition of every switching case
(each on-set minterm after Y = 0, each off-set minterm after Y = 1) at the four table corners. Checked:
  1. at each surveyed corner, cell_rise / rise_transition / cell_fall / fall_transition equal the largest surveyed
     value (within SAME, or SAME_ABS for the smallest transitions), so the tables' candidate cases are the worst of
     all 32 there;
  2. the survey at the smallest corner is simulated again now, on the cell re-extracted from source, every case
     within SAME of the record (the record is of this cell and of this bench).
A surveyed value that is no measurement (not a finite number > 0: NaN, which max() would skip unless it came first,
inf, zero, negative, not a number) is refused before either check: the record fails, naming the case. A re-simulated
case agrees only if its value is > 0 and the record's is within SAME of it; both surveys must have the same cases.
--plant: damage the record first and check only (1); the check must then fail: 'table' sets cell_rise at the largest corner to the
second-largest surveyed value (a best-but-one minterm stated as the arc); 'case' raises one surveyed fall delay
above the table (a worst case the candidates missed).
"""
import argparse
import json
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SAME = 0.005      # relative: one bench, one cell; differences are the solver's (0.1 ps seen on delays)
SAME_ABS = 0.0015  # ns: a 25 ps transition measured with a 10 ps maximum step moves by up to 1.6 ps with the time
#                    points' placement (flow/liberty/speed_study.py; 0.7 ps seen between two decks of one case)


def measured(x):
    return isinstance(x, (int, float)) and math.isfinite(x) and x > 0


def refused(sv):
    """The surveyed values that are no measurement, one string per case."""
    return [f"{kind} {m} at slew {p['slew']} load {p['load']}: {x}" for p in sv for kind in ("rise", "fall")
            for m, x in p[kind].items() if not (isinstance(x, list) and len(x) == 2 and all(map(measured, x)))]


def resim_bad(small, now):
    """Why the survey simulated now disagrees with the recorded one at the same corner (empty: it agrees)."""
    bad = []
    for kind in ("rise", "fall"):
        if set(now[kind]) != set(small[kind]):
            bad.append(f"{kind} cases {sorted(set(now[kind]) ^ set(small[kind]))[:4]} in one survey only")
        # the test for agreement, never for failure ('> SAME'), which a NaN would pass
        bad += [f"{kind} {m}: {small[kind][m][0]:.4f} recorded, {x[0]} now" for m, x in now[kind].items()
                if m in small[kind] and not (measured(x[0]) and abs(x[0] - small[kind][m][0]) <= SAME * x[0])]
    return bad


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("json")
    ap.add_argument("work")
    ap.add_argument("--plant", choices=["table", "case"])
    a = ap.parse_args()
    rec = json.load(open(a.json))
    os.makedirs(a.work, exist_ok=True)
    sv = rec["survey"]
    if a.plant == "table":
        big = max(sv, key=lambda p: (p["slew"], p["load"]))
        vals = sorted((x[0] for x in big["rise"].values()), reverse=True)
        i, j = rec["slew"].index(big["slew"]), rec["load"].index(big["load"])
        second = next(v for v in vals if v < vals[0] * (1 - 2 * SAME))
        rec["dr"][i][j] = second
    elif a.plant == "case":
        m = sorted(sv[0]["fall"])[0]
        i, j = rec["slew"].index(sv[0]["slew"]), rec["load"].index(sv[0]["load"])
        sv[0]["fall"][m][0] = rec["df"][i][j] * (1 + 4 * SAME)
    no = refused(sv)
    if no:
        print(f"FAIL survey_record_{a.cell}: surveyed values that are no measurement: " + "; ".join(no[:4]))
        sys.exit(1)
    ok = True
    for p in sv:
        i, j = rec["slew"].index(p["slew"]), rec["load"].index(p["load"])
        for kind, dk, tk in (("rise", "dr", "tr"), ("fall", "df", "tf")):
            for k, key in ((0, dk), (1, tk)):
                worst = max(x[k] for x in p[kind].values())
                tab = rec[key][i][j]
                good = abs(tab - worst) <= max(SAME * worst, SAME_ABS)
                ok &= good
                if not good:
                    print(f"{a.cell} {key} at slew {p['slew']} load {p['load']}: table {tab:.4f} ns, worst surveyed "
                          f"{worst:.4f} ns")
    print(f"{'PASS' if ok else 'FAIL'} survey_tables_{a.cell}")
    if a.plant:  # a damaged record needs no simulation
        sys.exit(0 if ok else 1)
    # the smallest corner again, now
    out = os.path.join(a.work, "survey.json")
    net = f"build/post/{a.cell}/robust/x/sim.spice"
    subprocess.run(["make", "--no-print-directory", net], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), "flow/liberty/char.py", a.cell, net, rec["corner"],
                    out, "--survey-only", "--survey-smallest"], cwd=ROOT, check=True)
    now = json.load(open(out))["survey"][0]
    small = next(p for p in sv if p["slew"] == now["slew"] and p["load"] == now["load"])
    bad = resim_bad(small, now)
    print(f"{'PASS' if not bad else 'FAIL'} survey_resim_{a.cell}" + (": " + "; ".join(bad[:4]) if bad else ""))
    sys.exit(0 if ok and not bad else 1)


if __name__ == "__main__":
    main()
