#!/usr/bin/env python3
"""How far the characteriser's simulator settings move its numbers (docs/liberty.md, "Simulator settings").

usage: speed_study.py CELL NETLIST [--jobs N]
Runs every switching case (each on-set minterm after Y = 0, each off-set minterm after Y = 1) and the two hold cases
at the smallest and the largest table point with three settings: the characteriser's (trap, 10 ps maximum step),
the earlier default (gear, 5 ps) and a reference (trap, 5 ps: trap and gear at 2 ps abort on these chained decks with
"Timestep too small" at the CLK source). Prints, per setting and point, the largest difference from the reference in
clk->Y, transition and cycle energy, whether every captured value is the same, and the wall time each setting took
on the given workers.
"""
import argparse
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benches  # noqa: E402
import spicerun  # noqa: E402
from benches import Case, Chain  # noqa: E402
from cellinfo import Cell, SPEC  # noqa: E402

SLEW, LOAD = SPEC["liberty"]["delay_slew_ns"], SPEC["liberty"]["delay_load_pf"]

SETTINGS = {"trap 10 ps (characteriser)": (spicerun.OPTIONS, "10p"),
            "gear 5 ps (earlier default)": (".options method=gear", "5p"),
            "trap 5 ps (reference)": (spicerun.OPTIONS, "5p")}
POINTS = [(SLEW[0], LOAD[0]), (SLEW[-1], LOAD[-1])]   # the smallest and the largest table point
Z, O = (0,) * 5, (1,) * 5


def run_setting(cell, pool, opts, tmax):
    benches.OPTIONS = opts  # the chain writes it into every deck
    out, t0 = {}, time.time()
    for s, c in POINTS:
        cases = ([Case(Z, m, s) for m in cell.on_set()] + [Case(O, m, s) for m in cell.off_set()] +
                 [Case(Z, Z, s), Case(O, O, s)])
        ch = Chain(c, cell.vdd, cell.header(), tmax=tmax)
        futs = [ch.run(pool, cases[k:k + 8]) for k in range(0, len(cases), 8)]
        out[(s, c)] = [r for f in futs for r in f.result()]
    return out, time.time() - t0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("netlist")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    a = ap.parse_args()
    cell = Cell(a.cell, a.netlist, "typ")
    pool = spicerun.Pool(a.jobs, os.path.abspath(os.path.join("build", "char", f"speed-{a.cell}")))
    res = {}
    for name, st in SETTINGS.items():
        try:
            res[name] = run_setting(cell, pool, *st)
        except spicerun.SpiceError as e:  # a setting that aborts is a finding, not a crash of the study
            why = next((line for line in str(e).splitlines() if "too small" in line), str(e).splitlines()[0])
            print(f"{name:30s} aborted: {why.strip()}")
    ref = res["trap 5 ps (reference)"][0]
    for name, (r, wall) in res.items():
        for pt in POINTS:
            dd = dt = de = 0.0
            same = True
            for x, y in zip(r[pt], ref[pt]):
                same &= (x["yend"] > cell.vdd / 2) == (y["yend"] > cell.vdd / 2)
                if x["delay"] is not None and y["delay"] is not None:
                    dd = max(dd, abs(x["delay"] - y["delay"]))
                for k in ("trise", "tfall"):
                    if x[k] is not None and y[k] is not None:
                        dt = max(dt, abs(x[k] - y[k]) / y[k])
                de = max(de, abs(x["e"] - y["e"]) / abs(y["e"]))
            print(f"{name:30s} slew {pt[0]} ns load {pt[1]} pF: clk->Y within {dd * 1000:.2f} ps, transition "
                  f"{100 * dt:.1f} %, cycle energy {100 * de:.2f} % of the reference; captured values "
                  f"{'all the same' if same else 'DIFFER'}")
        print(f"{name:30s} {wall:.0f} s wall on {a.jobs} workers")
    pool.close()


if __name__ == "__main__":
    main()
