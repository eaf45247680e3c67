#!/usr/bin/env python3
"""Every entry of the CLK->Y tables of a Liberty against its neighbours.

usage: lib_shape_check.py LIB [LIB ...]
For each threshold flip-flop of each file (cells scv_tlff*), each of cell_rise, cell_fall, rise_transition and
fall_transition of pin Y's CLK->Y timing group (7x7, CLK slew x Y load): every entry is predicted from its two
neighbours along the load axis and, apart, from its two neighbours along the slew axis (linear in the index value;
at an edge extrapolated from the two next inside), and must lie within TOL of each prediction, relative to the
prediction, which must be positive. The independent simulation (t_views_indep.sh, t_views_indep_arcs.sh) checks a
few points of each table; this check reaches every other one: a single entry halved or doubled anywhere lies 50 % or
more from both of its predictions. Prints 'PASS shape_<file>_<cell>_<table>' or 'FAIL ...: entry (slew, load) ...'
per table; exit 1 if any FAIL or if a file, cell or table cannot be read (named as FILE:LINE by the reader).
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "flow", "liberty"))
import check_arc  # noqa: E402  (lib_table: one table of pin Y's CLK->Y group; refuses a missing or garbled one)

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# (along load, along slew), relative to the prediction. Read off the committed tables of all three corners (largest
# deviations, 2026-12-20): delays 3.6 % along load and 5.8 % along slew; transitions 25 % along load (the first
# load's output edge is not linear in the load) and 13 % along slew. Each limit is about twice the largest seen and
# below the 50 % that a halved or doubled entry gives (tests/flow/t_views_lib_shape.sh halves and doubles every entry)
TOL = {"cell_rise": (0.10, 0.15), "cell_fall": (0.10, 0.15),
       "rise_transition": (0.45, 0.30), "fall_transition": (0.45, 0.30)}


def predict(vals, idx, k):
    """The value at position k of a row predicted from its two neighbours (linear in idx), or at an edge from the
    two next inside."""
    if 0 < k < len(vals) - 1:
        a, b = k - 1, k + 1
    elif k == 0:
        a, b = 1, 2
    else:
        a, b = k - 2, k - 1
    return vals[a] + (vals[b] - vals[a]) * (idx[k] - idx[a]) / (idx[b] - idx[a])


def deviations(rows, slew, load):
    """[(i, k, along, prediction, deviation)] of every entry: deviation |v - p| / p, None where p <= 0."""
    out = []
    for i in range(len(slew)):
        for k in range(len(load)):
            v = rows[i][k]
            for along, p in (("load", predict(rows[i], load, k)), ("slew", predict([r[k] for r in rows], slew, i))):
                out.append((i, k, along, p, abs(v - p) / p if p > 0 else None))
    return out


def table_faults(rows, slew, load, tol):
    """The entries of one table outside tol = (along load, along slew) of a prediction (or with none that is > 0)."""
    bad = []
    for i, k, along, p, dev in deviations(rows, slew, load):
        lim = tol[0] if along == "load" else tol[1]
        if dev is None or not dev <= lim:
            why = "no positive prediction" if dev is None else f"{100 * dev:.1f} % off, limit {100 * lim:.0f} %"
            bad.append(f"entry {rows[i][k]} at ({slew[i]}, {load[k]}): predicted {p:.5f} along {along}, {why}")
    return bad


def cells_of(lib):
    return sorted(set(re.findall(r"^\s*cell\s*\(\s*(scv_tlff\w+)\s*\)", open(lib).read(), re.M)))


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    rc = 0
    for lib in argv:
        if not os.path.exists(lib):
            print(f"FAIL shape_{os.path.basename(lib)}: {lib} missing")
            rc = 1
            continue
        cells = cells_of(lib)
        if not cells:
            print(f"FAIL shape_{os.path.basename(lib)}: {lib} has no threshold flip-flop cell")
            rc = 1
        for cell in cells:
            for t in TABLES:
                name = f"shape_{os.path.basename(lib)[:-4]}_{cell}_{t}"
                try:
                    slew, load, rows = check_arc.lib_table(lib, cell, t)
                except SystemExit as e:   # the reader's FILE:LINE message
                    print(f"FAIL {name}: {e}")
                    rc = 1
                    continue
                bad = table_faults(rows, slew, load, TOL[t])
                print(f"PASS {name}" if not bad else f"FAIL {name}: " + "; ".join(bad[:3])
                      + (f" (+{len(bad) - 3} more)" if len(bad) > 3 else ""))
                rc |= bool(bad)
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
