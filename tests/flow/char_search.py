#!/usr/bin/env python3
"""The characteriser's constraint gates without a simulator (flow/liberty/constraints.py, char.py):
  * the push-out verdict at its limits, each kind of case (Y switches up, switches down, holds 0, holds 1), just
    inside (passes) and just past (fails), and a wrong captured value or a broken set-up cycle; planted, a crossing
    at or before the CLK edge (clk->Y <= 0, or nan) fails, and a push-out reference that is not > 0 is refused, in
    the verdict and in char.references;
  * the boundary search on model margins: the bracket closes to RES, the result is its passing end (never past
    the true boundary), from a start on either side; a margin that never turns is refused after MAX_STEPS;
  * the function check's sequence holds every minterm after both previous outputs;
  * the table search of char.constraint_tables on a model of every case's boundary (linear in the index position,
    one case worst at the smallest point, another 40 ps better there but the worst at the far corner): every table
    point must be the worst case's value; planted, the same search without the check of every case at the table
    corners must miss the far corner's worst case.
Prints one PASS/FAIL line per check; exit 1 on any failure."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow", "liberty"))
import constraints as cons  # noqa: E402

from cellinfo import CORNERS  # noqa: E402
V = CORNERS["typ"][1]   # VDD of the typ corner
fails = 0


def check(name, ok, why=""):
    global fails
    print(f"{'PASS' if ok else 'FAIL'} {name}{'' if ok else ': ' + why}")
    fails += not ok


def case(ypre, yend, delay=None, ymax=0.0, ymin=V):
    return {"ypre": ypre, "yend": yend, "delay": delay, "ymax": ymax, "ymin": ymin}


eps = 1e-6
ref = 0.5
lim = cons.PUSHOUT * ref
# Y switches: 0 -> 1 and 1 -> 0, the delay just inside and just past the push-out limit
for prev, expect, name in ((0, 1, "rise"), (1, 0, "fall")):
    yend = expect * V
    check(f"verdict_switch_{name}_inside", cons.verdict(case(prev * V, yend, lim - eps), expect, prev, ref, V)[0])
    check(f"verdict_switch_{name}_past", not cons.verdict(case(prev * V, yend, lim + eps), expect, prev, ref, V)[0])
    check(f"verdict_switch_{name}_wrong_value",
          cons.verdict(case(prev * V, (1 - expect) * V, lim - eps), expect, prev, ref, V) == (False, None))
    check(f"verdict_switch_{name}_no_edge", cons.verdict(case(prev * V, yend, None), expect, prev, ref, V) == (False, None))
    # a 50 % crossing at or before the CLK 50 % point (or at no finite time) is not a capture at this edge, though
    # it lies under the push-out bound; the smallest delay after the edge still passes
    for d, dname in ((-0.05, "before_edge"), (0.0, "at_edge"), (float("nan"), "nan_delay")):
        got = cons.verdict(case(prev * V, yend, d), expect, prev, ref, V)
        check(f"verdict_switch_{name}_{dname}", got == (False, None), f"clk->Y {d} gave {got}")
    check(f"verdict_switch_{name}_just_after_edge", cons.verdict(case(prev * V, yend, 1e-6), expect, prev, ref, V)[0])
# a push-out reference that is not a delay (> 0) is refused, never a verdict: with -0.5 ns a 2 ns delay gave g < 0
for rf, rname in ((-0.5, "negative"), (0.0, "zero"), (float("nan"), "nan")):
    try:
        got = cons.verdict(case(0, V, 2.0), 1, 0, rf, V)
        refused = False
    except cons.SearchError:
        refused = True
    check(f"verdict_reference_{rname}_refused", refused, f"reference {rf} ns gave {None if refused else got}")
# Y holds 0 and holds 1: the glitch just inside and just past its limit
g = cons.GLITCH * V
check("verdict_hold0_inside", cons.verdict(case(0, 0, ymax=g - eps), 0, 0, None, V)[0])
check("verdict_hold0_past", not cons.verdict(case(0, 0, ymax=g + eps), 0, 0, None, V)[0])
check("verdict_hold1_inside", cons.verdict(case(V, V, ymin=V - g + eps), 1, 1, None, V)[0])
check("verdict_hold1_past", not cons.verdict(case(V, V, ymin=V - g - eps), 1, 1, None, V)[0])
check("verdict_hold_wrong_value", cons.verdict(case(0, V, ymax=V), 0, 0, None, V) == (False, None))
for ypre, name in ((g + 0.001, "broken_refused"), (g - 0.001, "within_accepted")):
    try:
        cons.verdict(case(ypre, V, 0.5), 1, 0, ref, V)
        refused = False
    except cons.SearchError:
        refused = True
    check(f"verdict_setup_cycle_{name}", refused == (ypre > g), f"Y before the edge {ypre} V refused={refused}")


# the search on model margins: g rises through 0 at u*, a push-out curve that diverges past it (no value: a wrong
# capture) and a flat far field on the passing side
def margin(u, ustar):
    uc = ustar + 0.03
    if u >= uc:
        return False, None
    r = 1 + 0.003 / (uc - u) - cons.PUSHOUT
    return r <= 0, r


for ustar in (-0.4, -0.13, 0.0, 0.21, 0.9):
    for u0, step in ((-0.1, 0.1), (ustar + 0.05, 0.02), (ustar - 0.03, 0.02)):
        s = cons.Search(u0, step)
        while not s.done():
            u = s.propose()
            s.add(u, *margin(u, ustar))
        closed = s.F[0] - s.P[0] <= cons.RES
        safe = s.result() <= ustar + 1e-12 and ustar - s.result() <= cons.RES
        check(f"search_u{ustar:+.2f}_from{u0:+.2f}", closed and safe,
              f"result {s.result():.4f} true {ustar:.4f} after {s.n} steps")
s = cons.Search(0.0, 0.1)
try:
    for _ in range(cons.MAX_STEPS + 1):
        u = s.propose()
        s.add(u, True, -0.1)  # never fails: no boundary
    check("search_refuses_endless", False, "no error after MAX_STEPS")
except cons.SearchError:
    check("search_refuses_endless", True)

# the function check's order
import char  # noqa: E402
from cellinfo import Cell, MINTERMS  # noqa: E402
for cell in ("scv_tlff5_maj3_1", "scv_tlff5_seed4_1"):
    c = Cell(cell, None, "typ", os.path.join(ROOT, "cells"))
    seq = char.function_sequence(c)
    y, ok = 0, True
    for prev, m in seq:
        ok &= prev == y
        y = c.f(m)
    check(f"function_sequence_{cell}", ok and {(p, m) for p, m in seq} == {(p, m) for p in (0, 1) for m in MINTERMS},
          f"{len(seq)} steps")

# the table search on a model: u*(case) = base + a * i + b * j at index point (i, j) of the 4x4 constraint index
import concurrent.futures as cf  # noqa: E402
import random  # noqa: E402


def model_tables(cell, verify=True):
    rnd = random.Random(7)
    groups = char.cons_groups(cell)
    model = {}
    for g, lst in groups.items():
        for k, d in enumerate(lst):
            model[(g, d["m"], d["prev"])] = (-0.20 + 0.04 * rnd.random(), 0.01 * rnd.random(), 0.01 * rnd.random())
        first, last = lst[0], lst[-1]
        model[(g, first["m"], first["prev"])] = (-0.25, 0.0, 0.0)       # the worst at the smallest point
        model[(g, last["m"], last["prev"])] = (-0.21, -0.03, -0.03)      # 40 ps better there, the worst far out

    def ustar(g, d, sd, sc):
        b, a, c = model[(g, d["m"], d["prev"])]
        return b + a * char.CONS.index(sd) + c * char.CONS.index(sc)

    def search_point(cell, pool, group, cases, sd, sc, ref, u0, step, margin):
        us = [ustar(group, d, sd, sc) for d in cases]
        lo = min(us)
        return [("above", u) if u > lo + margin else u for u in us]

    def fails_at(cell, pool, group, cases, sd, sc, ref, value):
        return [k for k, d in enumerate(cases) if ustar(group, d, sd, sc) < -value - 1e-12] if verify else []

    saved = char.references, char.search_point, char.fails_at
    char.references, char.search_point, char.fails_at = (lambda cell, pool, groups: {}), search_point, fails_at
    try:
        with cf.ThreadPoolExecutor(8) as ex:
            out, _, _ = char.constraint_tables(cell, None, ex)
    finally:
        char.references, char.search_point, char.fails_at = saved
    bad = []
    for (pin, new, kind), lst in groups.items():
        t = out[f"{kind}_{pin}_{'rise' if new else 'fall'}"]
        for i, sd in enumerate(char.CONS):
            for j, sc in enumerate(char.CONS):
                want = max(-ustar((pin, new, kind), d, sd, sc) for d in lst)
                if abs(t[i][j] - want) > 1e-9:
                    bad.append(f"{kind}_{pin}_{new} [{i}][{j}] {t[i][j]:.4f} worst {want:.4f}")
    return bad


c = Cell("scv_tlff5_maj3_1", None, "typ", os.path.join(ROOT, "cells"))
char.log = lambda cell, msg: None


# char.references on model results (no simulator): a reference clk->Y that is not a delay (> 0) stops the
# characterisation with a message; a positive one is taken
M = (0, 0, 1, 1, 1)


def references_with(delay):
    class run_cases:
        def __init__(self, pool, chain, cases):
            self.n = len(cases)

        def result(self):
            return [{"delay": delay}] * self.n

    saved = char.run_cases, char.cons_chain
    char.run_cases, char.cons_chain = run_cases, (lambda cell: None)
    try:
        return char.references(c, None, {("A", 1, "setup"): [{"m": M, "prev": 0, "expect": 1, "ref": M}]})
    except SystemExit as e:
        return str(e)
    finally:
        char.run_cases, char.cons_chain = saved


for d, rname in ((-0.05, "negative"), (0.0, "zero"), (float("nan"), "nan")):
    got = references_with(d)
    check(f"references_{rname}_refused", isinstance(got, str) and "not a delay" in got, f"clk->Y {d} gave {got}")
got = references_with(0.52)
check("references_positive_taken", got == {(sc, M): 0.52 for sc in char.CONS}, f"gave {got}")
bad = model_tables(c)
check("table_search_model_worst_everywhere", not bad, "; ".join(bad[:3]))
bad = model_tables(c, verify=False)
check("planted_table_search_without_corner_check_caught", any("[3][3]" in b for b in bad),
      "the far corner's worst case was found without the check of every case")
sys.exit(1 if fails else 0)
