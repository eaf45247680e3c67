#!/usr/bin/env python3
"""Liberty characterisation of a threshold flip-flop with ngspice (PSP103 through OSDI), worst case over data and
history.

usage: char.py CELL NETLIST.sp CORNER OUT.json [--jobs N] [--fingers FILE]
               [--quick | --leakage-only | --arcs-only | --cons-only | --cons-first | --survey-only [--survey-smallest]]
  NETLIST.sp  a SPICE subcircuit of CELL (ports A B C D E CLK TL_k.. TR_k.. Y VDD VSS [N1 N2]), the extracted one
  CORNER      a corner of spec/scint.yaml (typ, slow, fast: its model section, VDD and temperature)
  --quick        CLK->Y at one grid point (index_1[1], index_2[1]), worst over every switching case (check_arc.py)
  --survey-only  the CLK->Y survey at the four table corners (with --survey-smallest: the smallest corner only),
                 every switching case (the survey test)
  --arcs-only    re-make the survey and every CLK->Y table of an existing OUT.json, keep the rest
  --cons-only    re-make the setup/hold tables of an existing OUT.json, keep the rest
  --cons-first   a new OUT.json with setup/hold at the first index point only (the compact circuit's report)
  --fingers      the fingers file of the netlist (default cells/CELL/fingers.txt)
  --leakage-only re-measure the leakage entries of an existing OUT.json

All pins are driven by ideal ramps (the Liberty convention: index slews are 20-80 %); the trim pins sit at the trained
codes of cells/CELL/fingers.txt. Cases are chained in long transients (benches.py), one thread per ngspice process,
all processes from one pool of --jobs workers. What is measured, and how the worst case is found:
  * function: every minterm after Y = 0 and after Y = 1, at every CLK slew of the delay index, every clock edge at
    that slew; CLK max_transition = the largest slew up to which all are right;
  * CLK->Y (cell_rise/fall, rise/fall_transition, 7x7 CLK slew x Y load): a survey of every switching case (each
    on-set minterm after Y = 0, each off-set minterm after Y = 1) at the four table corners names the slowest cases
    (arc_candidates); every table point is the maximum over those candidates. The minterm that left the
    previous output does not matter (every on-set minterm after 00000 and after its nearest off-set minterm gave
    the same clk->Y within 0.1 ps at the smallest point), so 00000 and 11111 set it;
  * internal energy of the Y arcs: supply energy of the switching cycle (data held) of the slowest minterm at the
    smallest point, minus that of the cycle in which the same minterm is held with Y already at its new value (the
    data pattern's own evaluation energy cancels), minus C*VDD^2 on a rising Y;
  * CLK internal energy (7x1 over CLK slew) per Y state: the high and the low part of those hold cycles;
  * setup and hold of every data pin and data edge on the kit's 4x4 constraint index (data slew x CLK slew), by the
    push-out criterion of constraints.py: every case (sensitising minterm x previous output) searched at the
    smallest point; the worst ones (within CAND_MARGIN, at most CAND_MAX) at the three other corners, where every
    case is then simulated at the value found and any that fails is searched too and joins the cases of the inner
    points; searches and their push-out references with a 5 ps maximum step (spicerun.TMAX_CONS);
  * data-pin internal energy (7x1 over data slew) with CLK held low and held high;
  * pin capacitance (charge drawn over a full swing / VDD); leakage in the four CLK/Y states after 45 us.
"""
import argparse
import concurrent.futures as cf
import hashlib
import json
import math
import os
import shutil
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import constraints as cons  # noqa: E402
import spicerun  # noqa: E402
from benches import Case, Chain, DATA_SLEW, pwl, ramp  # noqa: E402
from cellinfo import Cell, INPUTS, MINTERMS, SPEC, bits  # noqa: E402

SLEW = SPEC["liberty"]["delay_slew_ns"]        # ns, the kit's index_1 of the delay/power tables
LOAD = SPEC["liberty"]["delay_load_pf"]        # pF, the kit's index_2
CONS = SPEC["liberty"]["constraint_slew_ns"]   # ns, the kit's CONSTRAINT_4x4 index (both axes)
CONS_LOAD = LOAD[0]      # Y load while constraints are searched
MIN_CLK_SLEW = SLEW[3]   # ns: a cell wrong at a CLK slew up to this index point is not characterised
TRAN_TIE = 0.005         # relative: a transition-worst case joins only when this much above the delay-worst's
CAND_MARGIN = 0.010      # ns: constraint cases within this of the worst at the first point are searched everywhere
CAND_MAX = 2
LEAK_SETTLE_US = 45.0    # us: the foot node charges through sub-threshold legs for microseconds after CLK falls
TRACE = os.environ.get("SV_CHAR_TRACE")  # a file that gets every search step (u, verdict, margin)
CHUNK = 16               # cases per deck where a group is split for the pool
Z, O = (0,) * 5, (1,) * 5


T0 = time.time()


def log(cell, msg):
    print(f"{cell.name} {cell.corner} [{time.time() - T0:.0f} s]: {msg}", file=sys.stderr, flush=True)


class run_cases:
    """Cases split into decks of CHUNK and submitted to the pool; .result() gives the results in order."""

    def __init__(self, pool, chain, cases):
        self.futs = [chain.run(pool, cases[i:i + CHUNK]) for i in range(0, len(cases), CHUNK)]

    def result(self):
        return [r for f in self.futs for r in f.result()]


# ---------------------------------------------------------------- function check and CLK max_transition
def function_sequence(cell):
    """Minterms in an order in which every minterm follows a Y = 0 and a Y = 1 evaluation at least once (an Euler
    walk over previous output -> next output; where one side runs out, a minterm is repeated to change sides).
    Returns [(previous output, minterm)], the first after a set-up cycle of 00000."""
    todo = {(y, m) for y in (0, 1) for m in MINTERMS}
    seq, y = [], 0
    while todo:
        mine = sorted(m for yy, m in todo if yy == y)
        if mine:
            # prefer a minterm that leads to a side with work left
            m = next((m for m in mine if any(yy == cell.f(m) for yy, _ in todo)), mine[0])
        else:
            m = min(m for m in MINTERMS if cell.f(m) != y)  # a repeat, to change sides
        todo.discard((y, m))
        seq.append((y, m))
        y = cell.f(m)
    return seq


def function_check(cell, pool):
    """Every minterm after Y = 0 and after Y = 1, chained without set-up cycles (a wrong value anywhere fails that
    CLK slew, so a corrupted history cannot pass one), every edge at the slew under test."""
    ch = Chain(LOAD[0], cell.vdd, cell.header(), high=0.9, low_end=0.0)
    seq = function_sequence(cell)
    futs = {}
    for s in SLEW:
        # split into decks of CHUNK; each deck opens with a set-up cycle that gives its first case its history
        cases = [Case(None, m, s, ps=s) for _, m in seq]
        for k in range(0, len(seq), CHUNK):
            cases[k].pred = O if seq[k][0] else Z
        futs[s] = run_cases(pool, ch, cases)
    bad = []
    for s, res in futs.items():
        for (prev, m), r in zip(seq, res.result()):
            if (r["ypre"] > cell.vdd / 2) != bool(prev) or (r["yend"] > cell.vdd / 2) != bool(cell.f(m)):
                bad.append((s, f"{bits(m)} after Y={prev} at CLK slew {s} ns"))
    ok = [s for s in SLEW if all(b[0] > s for b in bad)]
    mx = ok[-1] if ok else 0.0
    n = len(SLEW) * len(seq)
    log(cell, f"function check {n - len(bad)}/{n} right" + (f"; wrong e.g. {[b[1] for b in bad[:3]]}" if bad else "")
        + f"; CLK max_transition {mx} ns")
    if mx < MIN_CLK_SLEW:
        sys.exit(f"char.py: {cell.name} {cell.lib}: wrong Y below a CLK slew of {MIN_CLK_SLEW} ns: not characterised")
    return mx


# ---------------------------------------------------------------- CLK->Y
def switching_cases(cell, s):
    rise = [Case(Z, m, s, tag=("rise", bits(m))) for m in cell.on_set()]
    fall = [Case(O, m, s, tag=("fall", bits(m))) for m in cell.off_set()]
    return rise, fall


def survey(cell, pool, points):
    """Every switching case at each (slew, load): {point: {"rise": {minterm: (delay, tran)}, "fall": ...}}."""
    out = {}
    jobs = []
    for s, c in points:
        rise, fall = switching_cases(cell, s)
        jobs.append(((s, c), rise, fall, run_cases(pool, Chain(c, cell.vdd, cell.header()), rise + fall)))
    for pt, rise, fall, f in jobs:
        res = f.result()
        d = {"rise": {}, "fall": {}}
        for case, r in zip(rise + fall, res):
            kind, m = case.tag
            tran = r["trise"] if kind == "rise" else r["tfall"]
            if r["delay"] is None or tran is None:
                raise SystemExit(f"char.py: {cell.name}: {kind} case {m} did not switch at {pt}")
            d[kind][m] = (r["delay"], tran)
        out[pt] = d
    return out


def arc_candidates(sv):
    """Per surveyed point and direction: the slowest case by delay (every one, where several tie), and the
    slowest by transition where its transition exceeds the delay-worst case's by more than TRAN_TIE (the output
    stage is shared, so the transitions of different minterms differ by fractions of a percent)."""
    cand = {"rise": set(), "fall": set()}
    for d in sv.values():
        for kind in ("rise", "fall"):
            x = d[kind]
            md = max(x, key=lambda m: x[m][0])
            cand[kind].update(m for m in x if x[m][0] == x[md][0])
            mt = max(x, key=lambda m: x[m][1])
            if x[mt][1] > x[md][1] * (1 + TRAN_TIE):
                cand[kind].add(mt)
    return {k: sorted(v) for k, v in cand.items()}


def arc_tables(cell, pool, cand, em):
    """7x7 delay, transition and internal energy tables. Delay and transition: the maximum over the candidates.
    Internal energy of the arc: the switching cycle of the energy minterm em[kind] less the cycle in which the same
    minterm is held with Y already at its new value (so the data pattern's own evaluation energy cancels and only
    the output's switching remains), less C*VDD^2 on a rising Y. The hold cycles run at the smallest load only (Y does
    not move: a larger load adds nothing but its window's leakage, below 0.1 % of the difference); they give the CLK
    pin's energy per Y state too."""
    v = cell.vdd
    mr, mf = (tuple(map(int, em[k])) for k in ("rise", "fall"))
    jobs = {}
    for s in SLEW:
        for c in LOAD:
            cases = ([Case(Z, tuple(map(int, m)), s, tag=("rise", m)) for m in cand["rise"]] +
                     [Case(O, tuple(map(int, m)), s, tag=("fall", m)) for m in cand["fall"]] +
                     ([Case(O, mr, s, tag=("hold1", "")), Case(Z, mf, s, tag=("hold0", ""))] if c == LOAD[0] else []))
            jobs[(s, c)] = (cases, Chain(c, v, cell.header()).run(pool, cases))
    t = {k: [[None] * len(LOAD) for _ in SLEW] for k in ("dr", "tr", "df", "tf", "er", "ef")}
    worst = {"rise": [[None] * len(LOAD) for _ in SLEW], "fall": [[None] * len(LOAD) for _ in SLEW]}
    clk = {"Y": {"rise": [], "fall": []}, "!Y": {"rise": [], "fall": []}}
    for i, s in enumerate(SLEW):
        for j, c in enumerate(LOAD):
            cases, f = jobs[(s, c)]
            res = f.result()
            by = {}
            for case, r in zip(cases, res):
                by.setdefault(case.tag[0], []).append((case.tag[1], r))
            if j == 0:
                h1, h0 = by["hold1"][0][1], by["hold0"][0][1]
                for r, y in ((h1, 1), (h0, 0)):
                    if (r["yend"] > v / 2) != bool(y) or r["ymax"] - r["ymin"] > 0.1 * v:
                        raise SystemExit(f"char.py: {cell.name}: the hold cycle of Y = {y} moved Y at CLK slew {s}")
            for kind, dk, tk, ek, tr_key, hold, cv2 in (("rise", "dr", "tr", "er", "trise", h1, c * v * v),
                                                         ("fall", "df", "tf", "ef", "tfall", h0, 0.0)):
                rows = by[kind]
                for m, r in rows:
                    if r["delay"] is None or r[tr_key] is None:
                        raise SystemExit(f"char.py: {cell.name}: {kind} case {m} did not switch at ({s}, {c})")
                m_w, r_w = max(rows, key=lambda x: x[1]["delay"])
                t[dk][i][j] = r_w["delay"]
                worst[kind][i][j] = m_w
                t[tk][i][j] = max(r[tr_key] for _, r in rows)
                r_e = next(r for m, r in rows if m == em[kind])
                t[ek][i][j] = r_e["e"] - hold["e"] - cv2
            if j == 0:
                clk["!Y"]["rise"].append(h0["e_rise"])
                clk["!Y"]["fall"].append(h0["e_fall"])
                clk["Y"]["rise"].append(h1["e_rise"])
                clk["Y"]["fall"].append(h1["e_fall"])
    return t, worst, clk


# ---------------------------------------------------------------- setup and hold
def cons_groups(cell):
    """(pin, new, kind) -> list of case descriptions (m, prev, expect, ref_minterm)."""
    groups = {}
    for pin in INPUTS:
        i = INPUTS.index(pin)
        sens = cell.sensitising(pin)
        for new in (1, 0):
            for kind in ("setup", "hold"):
                lst = []
                for m in sens:
                    mn = m[:i] + (new,) + m[i + 1:]
                    mo = m[:i] + (1 - new,) + m[i + 1:]
                    cap = mn if kind == "setup" else mo  # the minterm whose value must be captured
                    for prev in (0, 1):
                        lst.append({"m": m, "prev": prev, "expect": cell.f(cap), "ref": cap})
                if lst:
                    groups[(pin, new, kind)] = lst
    return groups


def cons_chain(cell):
    """Slots of the constraint decks and their push-out references: shorter set-up and end phases than the arc
    decks (Y drives CONS_LOAD only), the same CLK low time before the evaluation edge."""
    return Chain(CONS_LOAD, cell.vdd, cell.header(), high=0.9, setup_high=0.7, low_end=0.5, tmax=spicerun.TMAX_CONS)


def references(cell, pool, groups):
    """clk->Y at CONS_LOAD, per CLK slew of the constraint index, of every switching case a constraint case is
    measured against (the captured minterm after the other output): the push-out reference."""
    need = sorted({(d["prev"], d["ref"]) for lst in groups.values() for d in lst if d["expect"] != d["prev"]})
    ref = {}
    ch = cons_chain(cell)
    jobs = [(sc, [Case(O if prev else Z, m, sc) for prev, m in need]) for sc in CONS]
    jobs = [(sc, cases, run_cases(pool, ch, cases)) for sc, cases in jobs]
    for sc, cases, f in jobs:
        for case, r in zip(cases, f.result()):
            if r["delay"] is None:
                raise SystemExit(f"char.py: {cell.name}: reference case {bits(case.m)} did not switch at CLK slew {sc}")
            # the push-out bound (cons.verdict) is a bound only against a clk->Y that is a delay: a crossing at or
            # before the CLK 50 % point is not a reference
            if not (r["delay"] > 0 and math.isfinite(r["delay"])):
                raise SystemExit(f"char.py: {cell.name}: reference case {bits(case.m)} at CLK slew {sc}: clk->Y "
                                 f"{r['delay']} ns is not a delay (> 0)")
            ref[(sc, case.m)] = r["delay"]
    return ref


def search_point(cell, pool, group, cases, sd, sc, ref, u0, step, margin):
    """Searches of the given cases at one (data slew, CLK slew) point, every active case of a step in one deck.
    Only the worst case (smallest u*) and those within `margin` of it are wanted: a case that passed at a u larger
    than another case's failing u plus the margin cannot be among them and is dropped (its u* lies above its pass
    point). Returns per case u* (searched to RES) or ('above', u) for a dropped case."""
    pin, new, kind = group
    ch = cons_chain(cell)
    srch = [cons.Search(u0[k], step) for k in range(len(cases))]
    dropped = [False] * len(cases)
    while True:
        fails = [s.F[0] for s in srch if s.F is not None]
        if fails:
            bound = min(fails) + margin
            for k, s in enumerate(srch):
                if not dropped[k] and s.P is not None and s.P[0] > bound:
                    dropped[k] = True
        active = [k for k, s in enumerate(srch) if not dropped[k] and not s.done()]
        if not active:
            return [("above", s.P[0]) if dropped[k] else s.result() for k, s in enumerate(srch)]
        us = {k: srch[k].propose() for k in active}
        batch = []
        for k in active:
            d = cases[k]
            dt = us[k] if kind == "setup" else -us[k]
            batch.append(Case(Z if d["prev"] == 0 else O, d["m"], sc, pin=pin, new=new, dt=dt, sd=sd,
                              fs=DATA_SLEW))
        res = ch.run(pool, batch).result()
        for k, r in zip(active, res):
            d = cases[k]
            rf = ref[(sc, d["ref"])] if d["expect"] != d["prev"] else None
            try:
                ok, g = cons.verdict(r, d["expect"], d["prev"], rf, cell.vdd)
            except cons.SearchError as e:
                raise SystemExit(f"char.py: {cell.name} {group} case {bits(d['m'])}/Y0={d['prev']}: {e}")
            srch[k].add(us[k], ok, g)
            if TRACE:
                with open(TRACE, "a") as f:
                    f.write(f"{group} {sd} {sc} {bits(d['m'])}/{d['prev']} u={us[k]:.5f} ok={ok} g={g}\n")


def fails_at(cell, pool, group, cases, sd, sc, ref, value):
    """Indices of the cases that fail with the data edge at the constraint value `value` (one deck per CHUNK)."""
    pin, new, kind = group
    ch = cons_chain(cell)
    dt = -value if kind == "setup" else value
    runs = []
    for k0 in range(0, len(cases), CHUNK):
        part = cases[k0:k0 + CHUNK]
        batch = [Case(Z if d["prev"] == 0 else O, d["m"], sc, pin=pin, new=new, dt=dt, sd=sd, fs=DATA_SLEW)
                 for d in part]
        runs.append((k0, part, ch.run(pool, batch)))
    bad = []
    for k0, part, f in runs:
        for k, (d, r) in enumerate(zip(part, f.result())):
            rf = ref[(sc, d["ref"])] if d["expect"] != d["prev"] else None
            try:
                ok, _ = cons.verdict(r, d["expect"], d["prev"], rf, cell.vdd)
            except cons.SearchError as e:
                raise SystemExit(f"char.py: {cell.name} {group} case {bits(d['m'])}/Y0={d['prev']}: {e}")
            if not ok:
                bad.append(k0 + k)
    return bad


def first_point(cell, pool, ex):
    """Every case of every group searched at the first index point (smallest data and CLK slews). Returns the
    groups, the push-out references, the sweep (per case its value, or a bound for a case dropped as not among the
    worst) and the candidates (the worst cases, within CAND_MARGIN of the worst, at most CAND_MAX)."""
    groups = cons_groups(cell)
    ref = references(cell, pool, groups)
    log(cell, f"constraints: {len(groups)} pin/edge/kind groups, push-out references done")
    u0 = {"setup": -0.1, "hold": -0.12}
    first = {g: ex.submit(search_point, cell, pool, g, lst, CONS[0], CONS[0], ref, [u0[g[2]]] * len(lst), 0.1,
                          CAND_MARGIN) for g, lst in groups.items()}
    sweep, cand = {}, {}
    for g, f in first.items():
        us = f.result()
        # a dropped case is recorded as a bound: its constraint is below this value
        sweep[g] = [{"m": bits(d["m"]), "prev": d["prev"],
                     **({"below": -u[1]} if isinstance(u, tuple) else {"value": -u})} for d, u in zip(groups[g], us)]
        found = [k for k, u in enumerate(us) if not isinstance(u, tuple)]
        order = sorted(found, key=lambda k: us[k])
        cand[g] = [k for k in order if us[k] <= us[order[0]] + CAND_MARGIN][:CAND_MAX]
    log(cell, "constraints: every case searched at the first index point")
    return groups, ref, sweep, cand


def table_name(g):
    pin, new, kind = g
    return f"{kind}_{pin}_{'rise' if new else 'fall'}"


def constraint_first(cell, pool, ex):
    """Setup and hold of every data pin and edge at the first index point only, worst case over every sensitising
    minterm and previous output: {table: value}, {table: worst case}, the sweep."""
    groups, ref, sweep, cand = first_point(cell, pool, ex)
    val = {table_name(g): sweep[g][cand[g][0]]["value"] for g in groups}
    worst = {table_name(g): f"{sweep[g][cand[g][0]]['m']}/Y0={sweep[g][cand[g][0]]['prev']}" for g in groups}
    return val, worst, {table_name(g): sweep[g] for g in groups}


def constraint_tables(cell, pool, ex):
    groups, ref, sweep, cand = first_point(cell, pool, ex)
    tables = {g: [[None] * 4 for _ in CONS] for g in groups}
    which = {g: [[None] * 4 for _ in CONS] for g in groups}

    def point(g, i, j, guess, step, idx=None):
        idx = cand[g] if idx is None else idx
        lst = [groups[g][k] for k in idx]
        us = search_point(cell, pool, g, lst, CONS[i], CONS[j], ref, [guess] * len(lst), step, 0.0)
        k = min((x for x in range(len(us)) if not isinstance(us[x], tuple)), key=lambda x: us[x])
        return -us[k], f"{bits(lst[k]['m'])}/Y0={lst[k]['prev']}"

    def corner(g, i, j, guess, step):
        """A table corner: the candidates searched, then every case of the group simulated at the value found; a
        case that fails there is searched too and joins the candidates of the inner points (the order of the cases
        changes with the slews: maj3 D hold fall, 00101 after Y = 0, is not among the worst at the smallest point
        but is the worst at the far corner)."""
        v, w = point(g, i, j, guess, step)
        bad = [k for k in fails_at(cell, pool, g, groups[g], CONS[i], CONS[j], ref, v) if k not in cand[g]]
        if bad:
            v2, w2 = point(g, i, j, -v, 0.05, bad)
            if v2 > v:
                v, w = v2, w2
        return v, w, bad

    def corners(pts, guess, step):
        fut = {(g, i, j): ex.submit(corner, g, i, j, guess(g), step) for g in groups for i, j in pts}
        extra = {g: set() for g in groups}
        for (g, i, j), f in fut.items():
            tables[g][i][j], which[g][i][j], bad = f.result()
            extra[g].update(bad)
        for g, b in extra.items():
            if b:
                names = [f"{bits(groups[g][k]['m'])}/Y0={groups[g][k]['prev']}" for k in sorted(b)]
                log(cell, f"constraints: {g}: {', '.join(names)} fail at a corner's value, searched there and inside")
            cand[g] = cand[g] + sorted(b)

    for g in groups:
        k0 = cand[g][0]
        tables[g][0][0] = sweep[g][k0]["value"]
        which[g][0][0] = f"{sweep[g][k0]['m']}/Y0={sweep[g][k0]['prev']}"
    # the other three corners from the first point's value, then the inner points from the corners
    corners(((0, 3), (3, 0)), lambda g: -tables[g][0][0], 0.1)
    # the far corner from the two others (the slews' effects add, nearly)
    corners(((3, 3),), lambda g: -(tables[g][0][3] + tables[g][3][0] - tables[g][0][0]), 0.05)
    log(cell, "constraints: table corners done")
    fut = {}
    for g in groups:
        t = tables[g]
        for i in range(4):
            for j in range(4):
                if t[i][j] is not None:
                    continue
                a, b = i / 3, j / 3  # bilinear in the index position
                est = ((1 - a) * (1 - b) * t[0][0] + (1 - a) * b * t[0][3] + a * (1 - b) * t[3][0] + a * b * t[3][3])
                # start just below the estimate, one step of twice RES above it, then halve
                fut[(g, i, j)] = ex.submit(point, g, i, j, -est - 2 * cons.RES, 4 * cons.RES)
    for (g, i, j), f in fut.items():
        tables[g][i][j], which[g][i][j] = f.result()
    return ({table_name(g): tables[g] for g in groups}, {table_name(g): which[g] for g in groups},
            {table_name(g): sweep[g] for g in groups})


# ---------------------------------------------------------------- data-pin energy, capacitance, leakage
def pin_energy(cell, pool):
    """Supply energy (pJ) of each data pin's rise and fall, per data slew, with CLK held low and held high; the
    other inputs at 0. Each window runs from the ramp start until 1.5 ns after its end, less the same length of
    the quiet window just before it (the foot node's slow settling current)."""
    v = cell.vdd
    out = {}
    jobs = {}
    for pin in INPUTS:
        for clk in (0, 1):
            d = cell.header() + [f"CL Y 0 {LOAD[0]}p"]
            # one clock pulse sets Y = 0 (all inputs 0); with clk, CLK rises again and stays high
            ev = [(0.5, 1, SLEW[0]), (1.5, 0, SLEW[0])] + ([(3.0, 1, SLEW[0])] if clk else [])
            d.append(pwl("CLK", ev, v))
            t = 5.0
            pts, meas = [], []
            for k, s in enumerate(SLEW):
                r = ramp(s)
                for lvl, name in ((1, "rise"), (0, "fall")):
                    a = t + 1.0
                    c = a + r / 2
                    b = a + r + 1.5
                    pts.append((c, lvl, s))
                    meas += [f".meas tran q{name}{k} integ i(VDD) from={a - 0.01:.4f}n to={b:.4f}n",
                             f".meas tran b{name}{k} integ i(VDD) from={a - 1.0:.4f}n to={a - 0.01:.4f}n"]
                    t = b
            d += [pwl(x, [(0.1, 0, DATA_SLEW)] if x != pin else [(0.1, 0, DATA_SLEW)] + pts, v) for x in INPUTS]
            d += [spicerun.OPTIONS, f".tran {spicerun.TSTEP} {t + 0.2:.4f}n 0 {spicerun.TMAX}"] + meas + [".end", ""]
            need = [m.split()[2] for m in meas]
            jobs[(pin, clk)] = pool.submit("\n".join(d), need)
    for (pin, clk), f in jobs.items():
        q = f.result()
        e = {}
        for name in ("rise", "fall"):
            vals = []
            for k, s in enumerate(SLEW):
                r = ramp(s)
                span = r + 1.5 + 0.01
                vals.append(-(q[f"q{name}{k}"] - q[f"b{name}{k}"] * span / 0.99) * v * 1e12)
            e[name] = vals
        out.setdefault(pin, {})["CLK" if clk else "!CLK"] = e
    return out


def capacitance(cell, pool):
    """Charge drawn from each pin's source over a full swing (data, clock and trim pins), / VDD, in pF."""
    v = cell.vdd
    t0 = 1.0 + 2.0 * (len(INPUTS) + 1)
    ramp_at = {p: t0 + 2.0 * n for n, p in enumerate(cell.trims)}
    d = cell.header({p: pwl(p, [(ramp_at[p], 0, DATA_SLEW), (ramp_at[p] + 1e-3, 1, DATA_SLEW)], v)
                     for p in cell.trims}) + [f"CL Y 0 {LOAD[0]}p"]
    meas, t = [], 1.0
    for p in list(INPUTS) + ["CLK"]:
        d.append(pwl(p, [(0.0, 0, DATA_SLEW), (t, 1, DATA_SLEW)], v))
        meas.append(f".meas tran q{p} integ i(V{p}) from={t - 0.2}n to={t + 0.8}n")
        t += 2.0
    for p in cell.trims:
        meas.append(f".meas tran q{p} integ i(V{p}) from={ramp_at[p] - 0.2}n to={ramp_at[p] + 0.8}n")
    t = max(t, max(ramp_at.values(), default=t) + 2.0)
    d += [spicerun.OPTIONS, f".tran {spicerun.TSTEP} {t}n 0 {spicerun.TMAX}"] + meas + [".end", ""]
    q = pool.submit("\n".join(d), [m.split()[2] for m in meas]).result()
    return {p: abs(q[f"q{p.lower()}"]) / v * 1e12 for p in list(INPUTS) + ["CLK"] + cell.trims}


def leakage(cell, pool):
    """Static power (pW) in the four CLK/Y states, averaged 45-50 us after the clock pulse that set the state
    (a window a few ns after the edge reads the foot node's settling, 40x the leakage; by 45 us the current is flat
    within 1 % of its 10 us value and agrees with a DC operating point of the precharged state)."""
    v = cell.vdd
    futs = {}
    for clk in (0, 1):
        for y in (0, 1):
            d = cell.header() + [f"CL Y 0 {LOAD[0]}p"]
            d.append(pwl("CLK", [(1.0, 1, DATA_SLEW), (2.0, 0, DATA_SLEW)] + ([(3.0, 1, DATA_SLEW)] if clk else []), v))
            d += [f"V{x} {x} 0 {y * v}" for x in INPUTS]
            t_end = LEAK_SETTLE_US + 5.0
            # gear and a 100 ns maximum step keep the long settling run to about a second
            d += [".options method=gear", f".tran 10p {t_end}u 0 100n",
                  f".meas tran ileak avg i(VDD) from={LEAK_SETTLE_US}u to={t_end}u", ".end", ""]
            futs[f"{'CLK' if clk else '!CLK'}&{'Y' if y else '!Y'}"] = pool.submit("\n".join(d), ["ileak"])
    return {k: -f.result()["ileak"] * v * 1e12 for k, f in futs.items()}


def arcs(cell, pool, res):
    """The CLK->Y survey, its candidates and the 7x7 arc and energy tables, into the record res."""
    sv = survey(cell, pool, [(SLEW[i], LOAD[j]) for i in (0, 6) for j in (0, 6)])
    cand = arc_candidates(sv)
    res["survey"] = [{"slew": s, "load": c, **{k: {m: list(x) for m, x in d[k].items()} for k in d}}
                     for (s, c), d in sv.items()]
    res["arc_candidates"] = cand
    log(cell, f"CLK->Y survey at the four table corners: candidates rise {cand['rise']}, fall {cand['fall']}")
    # the energy minterms: the slowest switching case of each direction at the smallest corner
    small = sv[(SLEW[0], LOAD[0])]
    em = {k: max(small[k], key=lambda m: small[k][m][0]) for k in ("rise", "fall")}
    res["energy_minterms"] = em
    tabs, worst, clk = arc_tables(cell, pool, cand, em)
    res.update(tabs)
    res["arc_worst"] = worst
    res["clk_power"] = clk
    log(cell, "CLK->Y tables done")


# ---------------------------------------------------------------- main
def method():
    return {"pushout": cons.PUSHOUT, "glitch": cons.GLITCH, "res_ns": cons.RES, "cons_load_pf": CONS_LOAD,
            "spice": f"{spicerun.OPTIONS}; tmax {spicerun.TMAX}, setup/hold {spicerun.TMAX_CONS}"}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("netlist")
    ap.add_argument("corner", choices=["typ", "slow", "fast"])
    ap.add_argument("out")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--quick", action="store_true")
    g.add_argument("--survey-only", action="store_true")
    ap.add_argument("--survey-smallest", action="store_true", help="with --survey-only: the smallest corner only")
    g.add_argument("--leakage-only", action="store_true",
                   help="re-measure the leakage of an existing OUT.json and rewrite only that entry")
    g.add_argument("--arcs-only", action="store_true",
                   help="re-make the survey and the CLK->Y tables (delays, transitions, energies, CLK energy) of an "
                        "existing OUT.json and keep the rest")
    ap.add_argument("--fingers", help="the fingers file (default cells/CELL/fingers.txt)")
    g.add_argument("--cons-first", action="store_true",
                   help="a new OUT.json with setup/hold of every data pin and edge at the first index point only "
                        "(worst case over every sensitising minterm and previous output)")
    g.add_argument("--cons-only", action="store_true",
                   help="re-make the setup/hold tables, their worst cases and the first-point sweep of an existing "
                        "OUT.json and keep the rest")
    a = ap.parse_args()
    wd = os.path.abspath(os.path.join("build", "char", f"sim-{a.cell}-{a.corner}-{os.getpid()}"))  # never in lib/
    pool = spicerun.Pool(a.jobs, wd)
    # a private copy of the netlist: a make that re-extracts the cell meanwhile must not pull it from under the decks
    net = os.path.join(wd, "cell.spice")
    shutil.copy(a.netlist, net)
    cell = Cell(a.cell, net, a.corner, fingers=a.fingers)
    ex = cf.ThreadPoolExecutor(256)  # orchestration threads; the simulations themselves wait for pool workers
    t_start = time.time()
    tmp = a.out + ".tmp"
    try:
        if a.leakage_only:
            res = json.load(open(a.out))
            res["leakage"] = leakage(cell, pool)
        elif a.arcs_only:
            res = json.load(open(a.out))
            arcs(cell, pool, res)
        elif a.cons_only:
            res = json.load(open(a.out))
            res["constraints"], res["cons_worst"], res["cons_sweep"] = constraint_tables(cell, pool, ex)
            res["cons_index"] = CONS   # the index of the new tables (write_lib.py's template)
            res["method"] = method()
        elif a.cons_first:
            res = {"cell": a.cell, "corner": a.corner, "lib": cell.lib, "vdd": cell.vdd, "temp": cell.temp,
                   "netlist": a.netlist, "fingers": cell.fingers, "method": method(),
                   "netlist_sha256": hashlib.sha256(open(net, "rb").read()).hexdigest(),
                   "fingers_sha256": hashlib.sha256(open(cell.fingers, "rb").read()).hexdigest(),
                   "point": {"data_slew": CONS[0], "clk_slew": CONS[0], "load": CONS_LOAD}}
            res["cons_first"], res["cons_worst"], res["cons_sweep"] = constraint_first(cell, pool, ex)
        elif a.quick or a.survey_only:
            pts = ([(SLEW[1], LOAD[1])] if a.quick else [(SLEW[0], LOAD[0])] if a.survey_smallest else
                   [(SLEW[i], LOAD[j]) for i in (0, 6) for j in (0, 6)])
            sv = survey(cell, pool, pts)
            res = {"cell": a.cell, "corner": a.corner, "netlist": a.netlist,
                   "survey": [{"slew": s, "load": c, **{k: {m: list(x) for m, x in d[k].items()} for k in d}}
                              for (s, c), d in sv.items()]}
            if a.quick:
                d = sv[pts[0]]
                res["quick_point"] = list(pts[0])
                res["dr"] = max(x[0] for x in d["rise"].values())
                res["df"] = max(x[0] for x in d["fall"].values())
        else:
            res = {"cell": a.cell, "corner": a.corner, "lib": cell.lib, "vdd": cell.vdd, "temp": cell.temp,
                   "slew": SLEW, "load": LOAD, "cons_index": CONS, "netlist": a.netlist, "method": method()}
            res["clk_max_transition"] = function_check(cell, pool)
            arcs(cell, pool, res)
            res["constraints"], res["cons_worst"], res["cons_sweep"] = constraint_tables(cell, pool, ex)
            log(cell, "setup/hold tables done")
            res["pin_power"] = pin_energy(cell, pool)
            res["cap"] = capacitance(cell, pool)
            res["leakage"] = leakage(cell, pool)
        with open(tmp, "w") as f:
            json.dump(res, f, indent=1, sort_keys=True)
        os.replace(tmp, a.out)
    finally:
        pool.close()
        ex.shutdown(cancel_futures=True)
        if os.path.exists(tmp):
            os.remove(tmp)
    log(cell, f"-> {a.out} ({time.time() - t_start:.0f} s on {a.jobs} workers)")


if __name__ == "__main__":
    main()
