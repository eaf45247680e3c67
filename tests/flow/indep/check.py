#!/usr/bin/env python3
"""Independent check of a Liberty of the threshold flip-flops against ngspice on the re-extracted cells.

usage: [INDEP_CORNER=typ|slow|fast] check.py [--arcs-only | --cons-first] LIB OUTDIR CELL:NETLIST [CELL:NETLIST ...]
  INDEP_CORNER  the corner of spec/scint.yaml simulated (default typ); LIB must be that corner's (nom_voltage,
                nom_temperature)
  --arcs-only   only the CLK->Y delays and transitions, worst over every switching case, at the first point and the
                far corner of the 7x7 index (ARC_ONLY_POINTS), with planted copies: each group just outside and just
                inside its tolerance, a table at half its values, and the delays of the fastest switching case
  --cons-first  only the setup and hold entries, every pin, edge and kind at the first point of the constraint index
                (CON_POINTS[0]), bracketed over every sensitising case and previous output, with the planted copies
                of plant_constraint (one pin's hold just past and just inside the bracket on each side, at half)

Decks, stimuli and measurement are this folder's own (no code of flow/liberty or src/train). Prints one line
'PASS name' / 'FAIL name: why' per comparison group and per planted case, writes OUTDIR/<cell>.txt (stated vs
measured) and the planted Liberty copies under OUTDIR/planted/, progress to stderr. Exit status 1 if any FAIL.
"""
import os
import sys
import threading
import time
import traceback

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import benches as B   # noqa: E402
import liberty as L   # noqa: E402
import locate as Lo   # noqa: E402
import pool as P      # noqa: E402
import spice as S     # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))

# ---------------------------------------------------------------------------------------------- tolerances
# (relative, absolute floor) per entry type; an entry passes if the stated value lies in the measured band (one value
# for worst-case entries) widened by max(relative x value, floor). Chosen from what this bench can resolve, not from
# the file under test:
TOL = {
    # clk->Y: the CLK low time before the edge moves it by -0.8 % / +1.0 % (0.75 ns .. 4 ns against this bench's
    # 1 ns, benches.LOW), the 10 ps step by ~1 ps; the best minterms of this bench reproduce the committed (best-
    # minterm) tables to 0.2-0.5 %. 3 % still fails the best minterm stated for the worst (13 % at the smallest
    # point), rise for fall (20-25 %) and a factor of 2.
    "delay": (0.03, 0.003),
    # Y 20-80 % transition: the output stage alone (the worst and best minterm differ by < 3 %); the committed tables
    # are reproduced to 2 % at 1 fF (25-30 ps, where 1-2 ps of step matter: the floor) and 0.1 % at 0.3 pF.
    "transition": (0.03, 0.002),
    # energies are differences of two windows (switch - hold of one minterm in one deck; transition - reference
    # window). The switch - hold difference reads 20-22 fJ at every checked point and minterm (3 % spread); 10 %
    # covers the minterm chosen by a characteriser (this bench reads one or two per output value) and the
    # background current after an edge; it fails a factor of 2, and a C*VDD^2 left in at every load above 1.4 fF.
    # The floor, 0.5 fJ, is 2-5 % of the smallest energies read (10-22 fJ).
    "y_power": (0.10, 0.0005),
    "clk_power": (0.10, 0.0005),
    "data_power": (0.10, 0.0005),
    # pin charge over a swing / VDD: the band spans rising and falling swings with CLK low and high (the trim pins
    # sit on leg gates whose channel follows CLK: 15-18 % apart); data and CLK pins read the committed values to
    # 1 %. 10 % covers the slew and the other pins' state; fails a factor of 2 and the wrong trim bit (1:2:4).
    "capacitance": (0.10, 0.0001),
    # leakage at 45-50 us: 20-25 us and 44-49 us windows differ by 0.15 %, 20 ns / 100 ns gear steps by 0.01 %, the
    # committed values are reproduced to 0.2 %; 5 % fails a factor of 2 and a swap of the Y states (9-11 % apart).
    "leakage": (0.05, 0.0),
}
# constraints, bracketed: the data edge tol inside the stated value must give every case its criterion and tol
# outside at least one case must fail. 10 ps: a bisection in this bench resolves a limit to 1-2 ps, its history
# effects on clk->Y (1 %) move a limit by 1-3 ps, the committed values are multiples of 1/256 ns (3.9 ps). Fails
# setup for hold (~0.25 ns apart) and a factor of 2 (>= 40 ps at the committed values).
CON_TOL = 0.010
PUSH = 1.10          # push-out criterion: clk->Y <= 1.10 x clk->Y with the data far from the edge
Y_RAIL = 0.1         # held Y within 10 % of VDD of its rail

SC_INDEX = S.SPEC["liberty"]["delay_slew_ns"]        # the index sets the Liberty must use (spec/scint.yaml)
LOAD_INDEX = S.SPEC["liberty"]["delay_load_pf"]
CON_INDEX = S.SPEC["liberty"]["constraint_slew_ns"]
ARC_POINTS = [(0, 0), (0, 6), (2, 2), (6, 0), (6, 6)]   # 7x7 corners and one inner point
POWER_SLEWS = [SC_INDEX[0], SC_INDEX[2], SC_INDEX[6]]    # 7x1 ends and one inner point
# constraint points (data-slew index, CLK-slew index): the four corners of the 4x4 index and one inner point. At the
# smallest point every table is bracketed (every case of every pin, edge and kind); the other four points share the
# 20 tables of a cell between them (table k at the (k mod 4)-th of them), so that each point and each table is
# checked within the CI budget (all five points in full: about 1,400 more core-seconds when every constraint deck ran
# at 5 ps). INDEP_CONSTRAINT_FULL=1 brackets every table at every point.
CON_POINTS = [(0, 0), (0, 3), (3, 0), (3, 3), (1, 1)]
CON_FULL = os.environ.get("INDEP_CONSTRAINT_FULL") == "1"
PLANTED_CON_CELL = "scv_tlff5_seed4_1"   # one pin, one point: its pins B..E have one sensitising minterm each

# --arcs-only (the slow and fast Liberty): the first point, which every switching case is surveyed at, and the far
# corner, where the load dominates
ARC_ONLY_POINTS = [(0, 0), (6, 6)]
ARC_GROUPS = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
CON_GROUPS = ["setup_rising", "hold_rising"]
MODE = {"arcs_only": False, "cons_first": False}


def active_groups():
    return ARC_GROUPS if MODE["arcs_only"] else CON_GROUPS if MODE["cons_first"] else GROUPS


def con_points():
    """The constraint points this run brackets: the first only with --cons-first."""
    return CON_POINTS[:1] if MODE["cons_first"] else CON_POINTS


GROUPS = ["next_state", "cell_rise", "cell_fall", "rise_transition", "fall_transition", "y_rise_power",
          "y_fall_power", "setup_rising", "hold_rising", "data_power", "clk_power", "clk_max_transition",
          "capacitance", "leakage"]


def log(msg):
    print(msg, file=sys.stderr, flush=True)


class GroupResult:
    def __init__(self, name):
        self.name = name
        self.entries = []     # Entry objects (numeric groups)
        self.errors = []      # reasons that fail the group outright (bench errors, coverage, function)
        self.rows = []        # (label, stated, measured text, verdict) for the table file
        self.custom = None    # (ok, why) for non-numeric groups

    def verdict(self, lib):
        bad = list(self.errors)
        if not self.entries and self.custom is None and not self.rows and not bad:
            bad.append("nothing was checked")
        for e in self.entries:
            ok, st, why = e.verdict(lib)
            if not ok:
                bad.append(f"{e.label}: {why}")
        if self.custom is not None and not self.custom[0]:
            bad.append(self.custom[1])
        return (not bad), bad


class CellCheck:
    def __init__(self, name, netlist, pool, lib, text):
        self.name = name
        self.cell = B.Cell(name, os.path.join(ROOT, "cells", name, "fingers.txt"), netlist)
        self.pool, self.lib, self.text = pool, lib, text
        self.groups = {g: GroupResult(g) for g in GROUPS}
        self.em = self.cell.energy_minterms()
        self.con = {}        # (point, table) -> dict(stated, pass_ok, fail_found, details)
        self.best = {}       # (group, entry label) -> clk->Y of the fastest switching case (planted copies)

    # ------------------------------------------------------------------ wave 1
    def submit(self):
        c = self.cell
        allm = B.alternate(c, list(range(32)))
        self.decks = {}
        if MODE["arcs_only"]:  # every switching case, one cycle each, at the two points
            for (si, li) in ARC_ONLY_POINTS:
                self._submit_arc(si, li, [(m, 1, False) for m in allm])
            return
        if not MODE["cons_first"]:
            self._submit_others(allm)
        # far-field references of the constraint cases, per CLK slew of the constraint points: the constraint
        # deck's own timing (CLK low time, maximum step), the data edge far after the CLK edge
        fc = list(B.far_cases(c).values())
        for sc, step in sorted({(CON_INDEX[ci], self.con_step(CON_INDEX[di])) for di, ci in con_points()}):
            b, meta = B.constraint_deck(c, B.chain_cases(fc), B.FAST, sc, step)
            self.decks[("far", sc, step)] = (self.pool.submit(f"{self.name}_far_{sc}_{step}", b,
                                                              lambda wf, m=meta: B.read_far(c, wf, m)), None)
        # constraint pass decks (the Liberty's stated values, data edge CON_TOL inside)
        self.con_pass = {}
        for pt in con_points():
            self.con_pass[pt] = self._submit_con_pass(pt)

    def _submit_others(self, allm):
        """Every entry type but the constraints: the arcs, energies, capacitance, leakage."""
        c = self.cell
        em4, em2 = self.em, self.cell.energy_minterms(1)
        # blocks (minterm, cycles, energy): 2-cycle blocks give the minterm after both previous outputs (the
        # function); 1-cycle blocks every switching case; energy blocks switch, hold, hold (data unchanged in the
        # first two windows). The smallest point reads the energy of two minterms per output value, the others one.
        plans = {
            (0, 0): [(m, 3, True) if m in em4 else (m, 2, False) for m in allm],
            (0, 6): [(m, 3, True) if m in em2 else (m, 1, False) for m in allm],
            (2, 2): [(m, 3, True) if m in em2 else (m, 1, False) for m in allm],
            (6, 0): [(m, 3, True) if m in em2 else (m, 2, False) for m in allm],
            (6, 6): [(m, 3, True) if m in em2 else (m, 1, False) for m in allm],
        }
        for (si, li), blocks in plans.items():
            self._submit_arc(si, li, blocks)
        # clock energy with the falling ramp at the same slew as the rising one (the fast-fall decks above give the
        # smallest slew): one minterm per output value
        for s in POWER_SLEWS[1:]:
            tm = B.clock_timing(s, 0.001, sf=s)
            cyc = B.blocks_to_cycles(c, [(0, 3, True), (31, 2, True)])
            b, meta = B.clocked_deck(c, cyc, tm)
            self.decks[("clkp", s)] = (self.pool.submit(f"{self.name}_clkp_{s}", b,
                                                        lambda wf, m=meta, t=tm: B.read_clocked(c, wf, m, t)), tm)
        b, wins, _ = B.data_power_deck(c, POWER_SLEWS)
        self.decks["dp"] = (self.pool.submit(f"{self.name}_datapower", b,
                                             lambda wf, w=wins: B.read_data_power(wf, w)), None)
        b, wins = B.cap_deck(c)
        self.decks["cap"] = (self.pool.submit(f"{self.name}_cap", b, lambda wf, w=wins: B.read_caps(wf, w)), None)
        b, last = B.leak_deck(c)
        self.decks["leak"] = (self.pool.submit(f"{self.name}_leak", b,
                                               lambda wf, la=last: B.read_leak(wf, la, c)), None)

    def _submit_arc(self, si, li, blocks):
        c = self.cell
        tm = B.clock_timing(SC_INDEX[si], LOAD_INDEX[li])
        cyc = B.blocks_to_cycles(c, blocks)
        b, meta = B.clocked_deck(c, cyc, tm)
        self.decks[("arc", si, li)] = (self.pool.submit(f"{self.name}_arc_{si}{li}", b,
                                                        lambda wf, m=meta, t=tm: B.read_clocked(c, wf, m, t)), tm)

    def _stated_constraints(self, lib, pt):
        di, ci = pt
        out, missing = {}, {}
        for i, p in enumerate(B.PINS):
            for kind in ("setup", "hold"):
                for d in ("rise", "fall"):
                    try:
                        out[(p, kind, d)] = Lo.constraint(self.name, p, kind, d, CON_INDEX[di], CON_INDEX[ci])(lib).value
                    except (Lo.Missing, ValueError) as e:
                        missing[(p, kind, d)] = str(e)
        return out, missing

    def _submit_con_pass(self, pt):
        stated, missing = self._stated_constraints(self.lib, pt)
        offs = {k: v + CON_TOL for k, v in stated.items()}
        mine = set(self.tables_at(pt))
        cases = [x for x in B.all_cases(self.cell, {k: offs.get(k, 0.0) for k in self._all_tables()})
                 if x.table in offs and x.table in mine]
        seq = B.chain_cases(cases)
        di, ci = pt
        b, meta = B.constraint_deck(self.cell, seq, CON_INDEX[di], CON_INDEX[ci], self.con_step(CON_INDEX[di]))
        fut = self.pool.submit(f"{self.name}_con_pass_{di}{ci}", b, lambda wf, m=meta: (wf, m))
        return {"stated": stated, "missing": missing, "fut": fut, "ncases": len(cases)}

    def _all_tables(self):
        return [(p, k, d) for p in B.PINS for k in ("setup", "hold") for d in ("rise", "fall")]

    def tables_at(self, pt):
        """The tables bracketed at constraint point pt (CON_POINTS)."""
        tabs = self._all_tables()
        n = CON_POINTS.index(pt)
        if CON_FULL or n == 0:
            return tabs
        return [t for k, t in enumerate(tabs) if k % (len(CON_POINTS) - 1) == n - 1]

    # ------------------------------------------------------------------ reading
    def records(self, key):
        fut, tm = self.decks[key]
        return fut.result(), tm

    def con_step(self, sd):
        """Maximum step of the constraint decks at data slew sd (benches.con_tmax: compared on the extracted cells)."""
        return B.con_tmax(sd)

    def far(self, sc, sd):
        """far(m, p): clk->Y of minterm m switching from p at CLK slew sc, 1 fF, data far from the edge, simulated
        with the maximum step of the constraint decks at data slew sd."""
        tab, _ = self.records(("far", sc, self.con_step(sd)))

        def f(m, p):
            if (m, p) not in tab:
                raise RuntimeError(f"no far-from-edge clk->Y for minterm {B.mstr(m)} from {p}")
            return tab[(m, p)]
        return f

    def analyse(self):
        c = self.cell
        g = self.groups
        if MODE["cons_first"]:
            self._analyse_constraints()
            return
        if not MODE["arcs_only"]:
            # ---- function (next_state) at the smallest CLK slew, every minterm after both previous outputs
            self._function(g["next_state"])
        # ---- arcs and output energy
        for (si, li) in (ARC_ONLY_POINTS if MODE["arcs_only"] else ARC_POINTS):
            try:
                self._arcs(si, li)
            except Exception as e:
                for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "y_rise_power",
                          "y_fall_power"):
                    g[n].errors.append(f"point ({SC_INDEX[si]}, {LOAD_INDEX[li]}): not measurable: {e}")
                log(traceback.format_exc())
        if MODE["arcs_only"]:
            return
        for gn in ("y_rise_power", "y_fall_power"):
            try:
                self._y_power(gn)
            except Exception as e:
                g[gn].errors.append(f"bench error: {e}")
                log(traceback.format_exc())
        for fn, gn in ((self._clk_power, "clk_power"), (self._data_power, "data_power"), (self._caps, "capacitance"),
                       (self._leak, "leakage"), (self._max_transition, "clk_max_transition")):
            try:
                fn()
            except Exception as e:
                g[gn].errors.append(f"bench error: {e}")
                log(traceback.format_exc())
        self._analyse_constraints()

    def _analyse_constraints(self):
        for pt in con_points():
            try:
                self._constraints(pt)
            except Exception as e:
                for gn in CON_GROUPS:
                    self.groups[gn].errors.append(f"point {pt}: bench error: {e}")
                log(traceback.format_exc())

    def _function(self, gr):
        c = self.cell
        cg = None
        try:
            cg = Lo.cell_of(self.lib, self.name)
            ff = Lo._one(cg.sub("ff"), "ff group")
            if ff.args[:2] != ["IQ", "IQN"]:
                gr.errors.append(f"ff group is ff({', '.join(ff.args)}), expected ff(IQ, IQN)")
            if ff.value("clocked_on") != "CLK":
                gr.errors.append(f"clocked_on is {ff.value('clocked_on')}, expected CLK")
            ns = ff.value("next_state")
            fexpr = L.parse_bool(ns)
            yf = Lo.pin_of(cg, "Y").value("function")
            if yf is None or L.parse_bool(yf)({"IQ": 1, "IQN": 0}) != 1 or L.parse_bool(yf)({"IQ": 0, "IQN": 1}) != 0:
                gr.errors.append(f"pin Y function is {yf}, expected IQ")
        except (Lo.Missing, ValueError) as e:
            gr.errors.append(f"next_state unreadable: {e}")
            fexpr = None
        recs, _ = self.records(("arc", 0, 0))
        seen = {}
        for r in recs:
            if r["prev_ok"]:
                seen.setdefault((r["m"], r["prev"]), []).append(r)
        wrong_lib, wrong_cell, not_eval, wrong_sim_lib = [], [], [], []
        for m in range(32):
            v = {p: B.bit(m, i) for i, p in enumerate(B.PINS)}
            if fexpr is not None:
                try:
                    if fexpr(v) != c.f(m):
                        wrong_lib.append(B.mstr(m))
                except KeyError as e:
                    gr.errors.append(f"next_state names unknown pin {e}")
                    fexpr = None
            for p in (0, 1):
                rs = seen.get((m, p))
                if not rs:
                    not_eval.append(f"{B.mstr(m)}/prev{p}")
                    continue
                for r in rs:
                    if not r["right"] or r["got"] != c.f(m):
                        wrong_cell.append(f"{B.mstr(m)}/prev{p}: Y={r['got']}")
                        break
                if fexpr is not None and any(r["got"] != fexpr(v) for r in rs):
                    wrong_sim_lib.append(f"{B.mstr(m)}/prev{p}")
        if wrong_lib:
            gr.errors.append(f"next_state differs from fingers.txt function on {len(wrong_lib)} minterms: "
                             + " ".join(wrong_lib[:8]))
        if wrong_cell:
            gr.errors.append(f"simulated cell captures wrongly (slew {SC_INDEX[0]}): " + ", ".join(wrong_cell[:6]))
        if not_eval:
            gr.errors.append(f"not evaluated: {', '.join(not_eval[:6])}")
        if wrong_sim_lib:
            gr.errors.append(f"simulated capture differs from next_state on {len(wrong_sim_lib)} cases: "
                             + ", ".join(wrong_sim_lib[:6]))
        gr.rows.append(("next_state vs fingers.txt (32 minterms)", "-", f"{32 - len(wrong_lib)}/32 agree",
                        "ok" if not wrong_lib else "WRONG"))
        gr.rows.append(("simulated capture vs next_state (32 minterms x 2 prev)", "-",
                        "-" if fexpr is None else f"{64 - len(wrong_sim_lib) - len(not_eval)}/64 agree",
                        "ok" if fexpr is not None and not (wrong_sim_lib or not_eval) else "WRONG"))
        gr.rows.append((f"simulated capture (32 minterms x 2 prev, slew {SC_INDEX[0]})", "-",
                        f"{64 - len(wrong_cell) - len(not_eval)}/64 right", "ok" if not (wrong_cell or not_eval)
                        else "WRONG"))
        self.fexpr = fexpr

    def _arcs(self, si, li):
        c = self.cell
        recs, tm = self.records(("arc", si, li))
        sc, load = SC_INDEX[si], LOAD_INDEX[li]
        sw = [r for r in recs if r["switch"]]
        bad = [r for r in sw if not (r["prev_ok"] and r["right"] and r["delay"] is not None and r["trans"] is not None)]
        if bad:
            raise RuntimeError(f"{len(bad)} switching cycles not right (first: {B.mstr(bad[0]['m'])} prev "
                               f"{bad[0]['prev']})")
        multi = [r for r in sw if r["ncross"] != 1]
        if multi:
            raise RuntimeError(f"Y crosses 50 % {multi[0]['ncross']} times in cycle of {B.mstr(multi[0]['m'])}")
        early = [r for r in sw if not r["settled"]]
        if early:
            raise RuntimeError(f"Y not within 1 % of its rail at the edge of {len(early)} switching cycles")
        # energy windows must end with Y past 95 % of its swing (the rest of the load charge is taken as measured)
        unsettled = [r for r in recs if r["energy"] and r["y_win_end_dev"] > 0.05 * S.VDD]
        if unsettled:
            raise RuntimeError(f"Y not within 5 % of its rail at the end of {len(unsettled)} energy windows")
        for v, (dn, tn) in ((1, ("cell_rise", "rise_transition")), (0, ("cell_fall", "fall_transition"))):
            rs = [r for r in sw if r["exp"] == v]
            need = set(c.cls(v))
            got = set(r["m"] for r in rs)
            if need - got:
                raise RuntimeError(f"switching cases missing: {sorted(need - got)}")
            worst_d = max(rs, key=lambda r: r["delay"])
            best_d = min(rs, key=lambda r: r["delay"])
            worst_t = max(rs, key=lambda r: r["trans"])
            label = f"slew {sc}, load {load}"
            self.groups[dn].entries.append(Lo.Entry(
                dn, label, Lo.y_arc(self.name, dn, sc, load), worst_d["delay"], worst_d["delay"], TOL["delay"], "ns",
                f"worst {B.mstr(worst_d['m'])} of {len(rs)} cases; best {best_d['delay']:.5f}"))
            self.best[(dn, label)] = best_d["delay"]
            self.groups[tn].entries.append(Lo.Entry(
                tn, label, Lo.y_arc(self.name, tn, sc, load), worst_t["trans"], worst_t["trans"],
                TOL["transition"], "ns", f"worst {B.mstr(worst_t['m'])} of {len(rs)} cases"))

    def _y_power(self, gn):
        """Per point: switch window minus hold window of the same minterm in the same deck (equal windows), the
        load's own charge (C x VDD x its rise in the window) taken off both; band over the minterms read."""
        v = 1 if gn == "y_rise_power" else 0
        kind = "rise_power" if v else "fall_power"
        for si, li in ARC_POINTS:
            sc, load = SC_INDEX[si], LOAD_INDEX[li]
            recs, tm = self.records(("arc", si, li))
            sw, hold = {}, {}
            for r in recs:
                if r["energy"] and r["right"] and r["exp"] == v:
                    (sw if r["kind"] == "sw" else hold).setdefault(r["m"], r["e_win"] - r["e_load"])
            vals = {m: sw[m] - hold[m] for m in sw if m in hold}
            if not vals:
                raise RuntimeError(f"no switch/hold energy window pair at ({sc}, {load})")
            lo, hi = min(vals.values()), max(vals.values())
            ms = sorted(vals, key=lambda m: vals[m])
            self.groups[gn].entries.append(Lo.Entry(
                gn, f"slew {sc}, load {load}", Lo.y_power(self.name, kind, sc, load), lo, hi, TOL["y_power"], "pJ",
                f"{len(vals)} minterms " + " ".join(f"{B.mstr(m)}:{vals[m]:.5f}" for m in ms)))

    def _clk_power(self):
        gr = self.groups["clk_power"]
        for s in POWER_SLEWS:
            if s == SC_INDEX[0]:
                recs, tm = self.records(("arc", 0, 0))
            else:
                recs, tm = self.records(("clkp", s))
            for yv, when in ((1, "Y"), (0, "!Y")):
                rs = [r for r in recs if r["kind"] == "hold" and r["energy"] and r["right"] and r["exp"] == yv]
                if not rs:
                    raise RuntimeError(f"no clean hold window with Y={yv} at slew {s}")
                for kind, key in (("rise_power", "e_rise_half"), ("fall_power", "e_fall_half")):
                    vals = [r[key] for r in rs]
                    gr.entries.append(Lo.Entry("clk_power", f"when {when} {kind} slew {s}",
                                               Lo.pin_power(self.name, "CLK", when, kind, s), min(vals), max(vals),
                                               TOL["clk_power"], "pJ", f"{len(vals)} hold windows"))

    def _data_power(self):
        (res, refs, ydev), _ = self.records("dp")
        gr = self.groups["data_power"]
        if ydev > Y_RAIL * S.VDD:
            gr.errors.append(f"Y moved {ydev:.3f} V while data pins toggled")
        for p in B.PINS:
            for when, st in (("!CLK", "!CLK"), ("CLK", "CLK")):
                for kind, d in (("rise_power", "rise"), ("fall_power", "fall")):
                    for s in POWER_SLEWS:
                        e = res[(st, s, p, d)]
                        gr.entries.append(Lo.Entry("data_power", f"{p} when {when} {kind} slew {s}",
                                                   Lo.pin_power(self.name, p, when, kind, s), e, e,
                                                   TOL["data_power"], "pJ"))

    def _caps(self):
        (caps, ydev, wrong), _ = self.records("cap")
        gr = self.groups["capacitance"]
        if ydev > Y_RAIL * S.VDD:
            gr.errors.append(f"Y moved {ydev:.3f} V while pins swung")
        gr.errors += wrong
        for p in B.PINS + sorted(self.cell.trims) + ["CLK"]:
            vals = [v for (pp, d, st), v in caps.items() if pp == p]
            if not vals:
                gr.errors.append(f"pin {p}: no swing with a charge of its sign")
                continue
            gr.entries.append(Lo.Entry("capacitance", f"pin {p}", Lo.capacitance(self.name, p), min(vals), max(vals),
                                       TOL["capacitance"], "pF", f"{len(vals)} swings"))

    def _leak(self):
        res, _ = self.records("leak")
        gr = self.groups["leakage"]
        for name, clk, yv in B.LEAK_STATES:
            r = res[name]
            if not (r["y_ok"] and r["clk_ok"]):
                gr.errors.append(f"state {name} not reached (Y or CLK wrong at the end)")
            gr.entries.append(Lo.Entry("leakage", f"when {name}", Lo.leakage(self.name, name), r["pw"], r["pw"],
                                       TOL["leakage"], "pW"))

    def _max_transition(self):
        gr = self.groups["clk_max_transition"]
        self.func_at = {}
        recs, _ = self.records(("arc", 6, 0))
        self.func_at[SC_INDEX[6]] = self._function_right(recs)
        try:
            stated = Lo.max_transition(self.name)(self.lib).value
        except Lo.Missing as e:
            gr.custom = (False, f"missing: {e}")
            return
        gr.custom = self.max_transition_verdict(stated)
        gr.rows.append(("max_transition", f"{stated:g}", "function right at " + ", ".join(
            f"{k:g}: {'yes' if v[0] else 'no'}" for k, v in sorted(self.func_at.items())),
            "ok" if gr.custom[0] else "WRONG"))

    def func_right(self, s):
        """(right, why) of the function at CLK slew s (simulated on demand: 32 minterms x both previous outputs)."""
        if s not in self.func_at:
            self.func_at[s] = self._function_deck(s)
        return self.func_at[s]

    def _next_index(self, s):
        bigger = [x for x in SC_INDEX if x > s + 1e-9]
        return bigger[0] if bigger else None

    def _function_right(self, recs):
        c = self.cell
        seen = {}
        for r in recs:
            if r["prev_ok"]:
                seen.setdefault((r["m"], r["prev"]), r["right"] and r["got"] == c.f(r["m"]))
        missing = [(m, p) for m in range(32) for p in (0, 1) if (m, p) not in seen]
        wrong = [k for k, v in seen.items() if not v]
        return (not missing and not wrong), f"{len(wrong)} wrong, {len(missing)} not evaluated"

    def _function_deck(self, s):
        c = self.cell
        tm = B.clock_timing(s, 0.001)
        cyc = B.blocks_to_cycles(c, [(m, 2, False) for m in B.alternate(c, list(range(32)))])
        b, meta = B.clocked_deck(c, cyc, tm)
        recs = self.pool.submit(f"{self.name}_func_{s}", b, lambda wf: B.read_clocked(c, wf, meta, tm)).result()
        return self._function_right(recs)

    def max_transition_verdict(self, stated):
        """Right at the stated index point and, below the largest index, wrong at the next one (the next point is
        looked at first: when it is right the verdict needs no more simulation)."""
        if not any(abs(stated - x) < 1e-9 for x in SC_INDEX):
            return False, f"max_transition {stated:g} is not a CLK slew index point"
        st = min(SC_INDEX, key=lambda x: abs(x - stated))
        nx = self._next_index(st)
        if nx is not None and self.func_right(nx)[0]:
            return False, f"function still right at the next index point {nx:g}: stated {st:g} too small"
        right, why = self.func_right(st)
        if not right:
            return False, f"function wrong at the stated {st:g} ({why})"
        return True, ""

    # ------------------------------------------------------------------ constraints
    def _constraints(self, pt):
        di, ci = pt
        sd, sc = CON_INDEX[di], CON_INDEX[ci]
        info = self.con_pass[pt]
        far = self.far(sc, sd)
        wf, meta = info["fut"].result()
        res = B.read_constraints(self.cell, wf, meta, far, PUSH)
        del wf
        by_table = {}
        for r in res:
            by_table.setdefault(r["case"].table, []).append(r)
        # must-fail side: the smallest-margin case of each table whose pass side held, then two more if none failed,
        # then every other case (the push-out curve is so steep that 10 ps inside the limit every case reads a
        # margin near its far-field value: the margin ranks the cases only roughly)
        fail_found = {}
        pending = {t: sorted(rs, key=lambda r: r["margin"]) for t, rs in by_table.items()
                   if all(r["ok"] for r in rs)}
        for rnd, (a, b_) in enumerate(((0, 1), (1, 3), (3, None))):
            cases = []
            for t, rs in pending.items():
                if fail_found.get(t):
                    continue
                for r in rs[a:b_]:
                    k = r["case"]
                    cases.append(B.Case(self.cell, k.i, k.edge, k.o, k.p, k.kind, info["stated"][t] - CON_TOL))
            if not cases:
                break
            b, m3 = B.constraint_deck(self.cell, cases, sd, sc, self.con_step(sd), reset_each=True)
            wf3, m3 = self.pool.submit(f"{self.name}_con_fail{rnd}_{di}{ci}", b, lambda w, m=m3: (w, m)).result()
            for r in B.read_constraints(self.cell, wf3, m3, far, PUSH):
                if r["evaluated"] and not r["ok"]:
                    fail_found.setdefault(r["case"].table, []).append(r)
        self.con[pt] = {"by_table": by_table, "fail": fail_found, "stated": info["stated"],
                        "missing": info["missing"]}
        for kind in ("setup", "hold"):
            gr = self.groups[f"{kind}_rising"]
            for t in self.tables_at(pt):
                if t[1] != kind:
                    continue
                label = f"{t[0]} {t[2]}_constraint at ({sd}, {sc})"
                ok, why, meas = self.constraint_table_verdict(pt, t, info["stated"].get(t), by_table.get(t),
                                                              fail_found.get(t), info["missing"].get(t))
                if not ok:
                    gr.errors.append(f"{label}: {why}")
                st = info["stated"].get(t)
                gr.rows.append((label, "-" if st is None else f"{st:.5f}", meas, "ok" if ok else "WRONG"))

    def constraint_table_verdict(self, pt, t, stated, pass_res, fail_res, missing):
        if stated is None:
            return False, f"missing: {missing}", "-"
        if not pass_res:
            return False, "no cases simulated", "-"
        bad = [r for r in pass_res if r["evaluated"] and not r["ok"]]
        une = [r for r in pass_res if not r["evaluated"]]
        ev = [r for r in pass_res if r["evaluated"]]
        worst = min(ev, key=lambda r: r["margin"]) if ev else None
        kind = t[1]
        inside = f"data {'arrives' if kind == 'setup' else 'leaves'} {stated + CON_TOL:+.4f} ns " \
                 f"{'before' if kind == 'setup' else 'after'} CLK"
        meas = f"pass side ({inside}): {len(ev) - len(bad)}/{len(pass_res)} ok" + \
               (f", min margin {worst['margin']:.2f}" if worst else "") + \
               (f", {len(une)} not evaluated" if une else "") + \
               ("; fail side: not simulated (the pass side failed)" if bad or une else
                f"; fail side: {'failure found' if fail_res else 'no failure'}")
        if bad:
            return False, f"stated {stated:.5f} too optimistic: with the {inside}, {len(bad)} of {len(pass_res)} " \
                          f"cases fail (e.g. {bad[0]['case'].label()}: {self._why(bad[0])})", meas
        if une:
            return False, f"{len(une)} of {len(pass_res)} cases not evaluated (the previous output was wrong after " \
                          f"an earlier case's wrong capture)", meas
        if not fail_res:
            return False, f"stated {stated:.5f} too pessimistic: with the data edge {CON_TOL * 1e3:.0f} ps outside " \
                          f"it, none of the smallest-margin cases fails", meas
        return True, "", meas

    def _why(self, r):
        if not r["prev_ok"]:
            return "previous output not reached"
        if "delay" in r:
            if r["delay"] is None or r["got"] != r["case"].cap:
                return f"captured {r['got']}, expected {r['case'].cap}"
            if not r["delay"] > 0:
                return f"Y crossed 50 % {r['delay']:.4f} ns from the CLK 50 % point: not captured at this edge"
            return f"clk->Y {r['delay']:.4f} > {PUSH} x {r['far']:.4f}"
        return f"Y moved {r['dev']:.3f} V from its rail" if r["got"] == r["case"].cap else \
            f"captured {r['got']}, expected {r['case'].cap}"

    # ------------------------------------------------------------------ output
    def report(self, lib):
        lines, table = [], []
        for gn in active_groups():
            gr = self.groups[gn]
            ok, bad = gr.verdict(lib)
            if gn in CON_GROUPS and not con_points():
                ok, bad = False, ["no constraint point checked"]
            name = f"indep_{self.name}_{gn}"
            # a bench that failed (or checked nothing) is named on a line of its own, apart from the entries'
            # verdicts: t_views_indep_arcs lists a corner's setup/hold verdicts as misses while its records are not
            # worst case, never a broken bench
            broken = [b for b in bad if ": bench error: " in b or b == "nothing was checked"]
            if broken:
                lines.append(f"FAIL {name}_bench: " + "; ".join(broken[:4]))
            lines.append(f"PASS {name}" if ok else f"FAIL {name}: " + "; ".join(bad[:4]) +
                         (f" (+{len(bad) - 4} more)" if len(bad) > 4 else ""))
            for e in gr.entries:
                eok, st, why = e.verdict(lib)
                a, b = e.limits
                meas = f"{e.lo:.6g}" if e.lo == e.hi else f"{e.lo:.6g}..{e.hi:.6g}"
                table.append((gn, e.label, "missing" if st is None else f"{st:.6g}", meas, f"[{a:.6g}, {b:.6g}]",
                              "ok" if eok else "WRONG", e.detail))
            for row in gr.rows:
                table.append((gn, row[0], row[1], row[2], "", row[3], ""))
        return lines, table


# ---------------------------------------------------------------------------------------------- planted copies

def planted_copy(path, text, lib, edits):
    """Write the Liberty text with the (Slot, value) edits to path and parse it back: the parsed copy, or why not."""
    with open(path, "w") as f:
        f.write(Lo.planted_text(text, lib, edits))
    try:
        return L.parse(open(path).read())
    except ValueError as ex:
        return f"planted copy unreadable: {ex}"


def plant_numeric(cc, outdir, text, lib):
    """Per numeric group: copies with every checked entry right (mid of its band) except the first, which is set
    just outside each end of its tolerance (must FAIL) and just inside (must PASS)."""
    lines = []
    for gn in active_groups():
        gr = cc.groups[gn]
        if not gr.entries:
            continue
        slots = []
        for e in gr.entries:
            try:
                slots.append(e.get(lib))
            except (Lo.Missing, ValueError) as ex:
                slots.append(None)
                miss = str(ex)
        tag = f"indep_planted_{cc.name}_{gn}"
        if any(s is None for s in slots):
            lines.append(f"FAIL {tag}: cannot plant, the Liberty under test lacks an entry ({miss})")
            continue
        e0 = gr.entries[0]
        a, b = e0.limits
        eps_hi = 0.1 * (b - e0.hi) if b > e0.hi else 1e-6
        eps_lo = 0.1 * (e0.lo - a) if e0.lo > a else 1e-6
        variants = [("above_tol", b + eps_hi, False), ("below_tol", a - eps_lo, False),
                    ("inside_above", b - eps_hi, True), ("inside_below", a + eps_lo, True)]
        for vname, v, want in variants:
            edits = [(s, (e.lo + e.hi) / 2) for s, e in zip(slots[1:], gr.entries[1:])] + [(slots[0], v)]
            plib = planted_copy(os.path.join(outdir, f"{cc.name}_{gn}_{vname}.lib"), text, lib, edits)
            if isinstance(plib, str):
                lines.append(f"FAIL {tag}_{vname}: {plib}")
                continue
            ok = all(e.verdict(plib)[0] for e in gr.entries)
            good = ok == want
            lines.append(f"PASS {tag}_{vname}" if good else
                         f"FAIL {tag}_{vname}: {gr.entries[0].label} = {v:.6g} gave {'PASS' if ok else 'FAIL'}")
    return lines


def plant_arc_bounds(cc, outdir, text, lib):
    """CLK->Y tables that a bound over data and history must not be: each group's table at half its values, and every
    checked delay entry at the fastest switching case measured here (what the earlier slow and fast Liberty stated);
    each copy must FAIL."""
    lines = []
    for gn in ARC_GROUPS:
        gr = cc.groups[gn]
        tag = f"indep_planted_{cc.name}_{gn}"
        try:
            slots = [e.get(lib) for e in gr.entries]
        except (Lo.Missing, ValueError) as ex:
            lines.append(f"FAIL {tag}_half: cannot plant, the Liberty under test lacks an entry ({ex})")
            continue
        if not slots:
            lines.append(f"FAIL {tag}_half: no entry of this group was checked")
            continue
        t = slots[0].table
        variants = [("half", [(Lo.Slot(v, table=t, ij=(i, j)), 0.5 * v)
                              for i, row in enumerate(t.rows) for j, v in enumerate(row)])]
        if gn in ("cell_rise", "cell_fall"):
            variants.append(("fastest_case", [(sl, cc.best[(gn, e.label)]) for sl, e in zip(slots, gr.entries)]))
        for vname, edits in variants:
            plib = planted_copy(os.path.join(outdir, f"{cc.name}_{gn}_{vname}.lib"), text, lib, edits)
            if isinstance(plib, str):
                lines.append(f"FAIL {tag}_{vname}: {plib}")
                continue
            passed = all(e.verdict(plib)[0] for e in gr.entries)
            lines.append(f"FAIL {tag}_{vname}: the check passed it" if passed else f"PASS {tag}_{vname}")
    return lines


def plant_logic(cc, outdir, text, lib):
    """next_state: one minterm flipped must FAIL, an equivalent rewrite must PASS; max_transition: one index below
    the simulated largest-right point and a value off the index must FAIL, the right point must PASS."""
    lines = []
    c = cc.cell
    tag = f"indep_planted_{cc.name}"
    try:
        ff = Lo._one(Lo.cell_of(lib, cc.name).sub("ff"), "ff")
        a = ff.attr("next_state")
    except Lo.Missing as e:
        return [f"FAIL {tag}_next_state: cannot plant: {e}"]
    on = [m for m in range(32) if c.f(m)]
    names = B.PINS

    def sop(ms, style):
        terms = []
        for m in ms:
            lits = [(n if B.bit(m, i) else (n + "'" if style else "!" + n)) for i, n in enumerate(names)]
            terms.append(("(" + " * ".join(lits) + ")") if style else "(" + "&".join(lits) + ")")
        return (" + " if style else " | ").join(terms)
    flip = next(m for m in range(32) if not c.f(m))
    for vname, expr, want in (("flipped_minterm", sop(on + [flip], 0), False),
                              ("equivalent_rewrite", sop(on, 1), True)):
        t2 = L.replace_spans(text, [(a.span, f'"{expr}"')])
        path = os.path.join(outdir, f"{cc.name}_next_state_{vname}.lib")
        with open(path, "w") as f:
            f.write(t2)
        plib = L.parse(open(path).read())
        f2 = L.parse_bool(Lo._one(Lo.cell_of(plib, cc.name).sub("ff"), "ff").value("next_state"))
        ok = all(f2({n: B.bit(m, i) for i, n in enumerate(names)}) == c.f(m) for m in range(32))
        lines.append(f"PASS {tag}_next_state_{vname}" if ok == want else
                     f"FAIL {tag}_next_state_{vname}: gave {'PASS' if ok else 'FAIL'}")
    # max_transition: the truth is the largest index point at which the function was simulated right
    right = [s for s, v in cc.func_at.items() if v[0]]
    try:
        slot = Lo.max_transition(cc.name)(lib)
    except Lo.Missing as e:
        return lines + [f"FAIL {tag}_clk_max_transition: cannot plant: {e}"]
    if SC_INDEX[6] not in right:
        return lines + [f"FAIL {tag}_clk_max_transition: function not right at {SC_INDEX[6]}, no planted copy made"]
    for vname, v, want in (("one_index_below", SC_INDEX[5], False), ("off_index", 2.0, False),
                           ("right", SC_INDEX[6], True)):
        t2 = L.replace_spans(text, [Lo.L.simple_value_edit(slot.attr, v)])
        path = os.path.join(outdir, f"{cc.name}_max_transition_{vname}.lib")
        with open(path, "w") as f:
            f.write(t2)
        st = Lo.max_transition(cc.name)(L.parse(open(path).read())).value
        ok, why = cc.max_transition_verdict(st)
        lines.append(f"PASS {tag}_clk_max_transition_{vname}" if ok == want else
                     f"FAIL {tag}_clk_max_transition_{vname}: gave {'PASS' if ok else 'FAIL'} {why}")
    return lines


def plant_constraint(cc, outdir, text, lib):
    """One pin, one point (the smallest of the constraint index, hold_rising rise_constraint), decks of that pin's cases only: the
    limit is bracketed to 2 ps; copies with the value just past the tolerance on either side must FAIL, just inside
    must PASS; a copy with that pin's hold at half (every other pin as stated) must FAIL and name that pin."""
    lines = []
    tag = f"indep_planted_{cc.name}_hold"
    pt = (0, 0)
    if pt not in cc.con:
        return [f"FAIL {tag}: point {pt} was not checked"]
    con = cc.con[pt]
    sd = sc = CON_INDEX[0]
    tables = [(p, "hold", "rise") for p in B.PINS]
    base_ok = {t: cc.constraint_table_verdict(pt, t, con["stated"].get(t), con["by_table"].get(t),
                                              con["fail"].get(t), con["missing"].get(t))[0] for t in tables}
    cand = sorted(tables, key=lambda t: (len(cc.cell.sensitising(B.PINS.index(t[0]))), not base_ok[t]))
    t = cand[0]
    pin = t[0]
    S0 = con["stated"].get(t)
    if S0 is None:
        return [f"FAIL {tag}: {pin} hold rise not stated"]
    far = cc.far(sc, sd)
    i = B.PINS.index(pin)
    cache = {}

    def probe(off):
        off = round(off, 5)
        if off not in cache:
            cases = [B.Case(cc.cell, i, 1, o, p, "hold", off) for o in cc.cell.sensitising(i) for p in (0, 1)]
            b, meta = B.constraint_deck(cc.cell, B.chain_cases(cases), sd, sc, cc.con_step(sd))
            wf, meta = cc.pool.submit(f"{cc.name}_planted_{pin}_{off:+.5f}", b, lambda w, m=meta: (w, m)).result()
            res = B.read_constraints(cc.cell, wf, meta, far, PUSH)
            if not all(r["evaluated"] for r in res):
                b, meta = B.constraint_deck(cc.cell, cases, sd, sc, cc.con_step(sd), reset_each=True)
                wf, meta = cc.pool.submit(f"{cc.name}_planted_{pin}_{off:+.5f}_r", b,
                                          lambda w, m=meta: (w, m)).result()
                res = B.read_constraints(cc.cell, wf, meta, far, PUSH)
            cache[off] = (all(r["ok"] for r in res), any(r["evaluated"] and not r["ok"] for r in res))
            log(f"  planted {pin} hold rise at {off:+.5f} ns: all ok {cache[off][0]}")
        return cache[off]

    # bracket: lo fails, hi passes (count-limited widening, then bisection to 2 ps)
    lo, hi = S0 - CON_TOL, S0 + CON_TOL
    for _ in range(4):
        if probe(hi)[0]:
            break
        lo, hi = hi, hi + 4 * CON_TOL
    for _ in range(4):
        if not probe(lo)[0]:
            break
        hi, lo = lo, lo - 4 * CON_TOL
    if not probe(hi)[0] or probe(lo)[0]:
        return [f"FAIL {tag}: no bracket of {pin}'s hold limit found"]
    for _ in range(8):
        if hi - lo <= 0.002:
            break
        mid = (lo + hi) / 2
        if probe(mid)[0]:
            hi = mid
        else:
            lo = mid
    L_pass, L_fail = hi, lo
    log(f"  planted: {cc.name} {pin} hold rise limit in ({L_fail:+.5f}, {L_pass:+.5f}] ns, stated {S0:+.5f}")
    slot = Lo.constraint(cc.name, pin, "hold", "rise", sd, sc)(lib)

    def verdict_for(path):
        plib = L.parse(open(path).read())
        stated, missing = cc._stated_constraints(plib, pt)
        H = stated[t]
        # the side already simulated is read first; a side that fails settles the verdict without the other
        sides = [("pass", H + CON_TOL), ("fail", H - CON_TOL)]
        sides.sort(key=lambda x: round(x[1], 5) not in cache)
        mine_ok = True
        for side, off in sides:
            res = probe(off)
            if (side == "pass" and not res[0]) or (side == "fail" and not res[1]):
                mine_ok = False
                break
        bad = []
        for tt in cc._all_tables():
            if tt == t:
                if not mine_ok:
                    bad.append(f"{tt[0]} {tt[1]} {tt[2]}")
            elif stated.get(tt) != con["stated"].get(tt) or not cc.constraint_table_verdict(
                    pt, tt, con["stated"].get(tt), con["by_table"].get(tt), con["fail"].get(tt),
                    con["missing"].get(tt))[0]:
                bad.append(f"{tt[0]} {tt[1]} {tt[2]}")
        return not bad, bad

    half = L_pass / 2 if L_pass > 6 * CON_TOL else L_pass - 3 * CON_TOL
    variants = [("above_tol", L_pass + CON_TOL, False), ("below_tol", L_fail - CON_TOL, False),
                ("inside_above", L_fail + CON_TOL, True), ("inside_below", L_pass - CON_TOL, True)]
    for vname, v, want in variants:
        # every other hold/setup table as stated; the planted table's other points untouched
        path = os.path.join(outdir, f"{cc.name}_{pin}_hold_rise_{vname}.lib")
        with open(path, "w") as f:
            f.write(Lo.planted_text(text, lib, [(slot, v)]))
        ok, bad = verdict_for(path)
        mine = f"{pin} hold rise" not in bad
        # the planted table's own verdict is what the copy tests; other tables keep the file's verdicts
        good = mine == want
        lines.append(f"PASS {tag}_{pin}_{vname}" if good else
                     f"FAIL {tag}_{pin}_{vname}: stated {v:+.5f} (limit {L_fail:+.5f}..{L_pass:+.5f}) gave "
                     f"{'PASS' if mine else 'FAIL'}")
    path = os.path.join(outdir, f"{cc.name}_{pin}_hold_rise_half.lib")
    with open(path, "w") as f:
        f.write(Lo.planted_text(text, lib, [(slot, half)]))
    ok, bad = verdict_for(path)
    named = f"{pin} hold rise" in bad
    others = [b for b in bad if b != f"{pin} hold rise"]
    if not ok and named:
        lines.append(f"PASS {tag}_one_pin_half_named")
    else:
        lines.append(f"FAIL {tag}_one_pin_half_named: {pin} hold rise = {half:+.5f} gave "
                     f"{'PASS' if ok else 'FAIL naming ' + ', '.join(bad)}")
    if others:
        log(f"  planted half copy: other tables already fail in the file under test: {', '.join(others)}")
    lines.append(f"# planted hold limit {cc.name} {pin} rise at ({CON_INDEX[0]}, {CON_INDEX[0]}): {L_fail:+.5f}..{L_pass:+.5f} ns "
                 f"(stated {S0:+.5f})")
    return lines


# ---------------------------------------------------------------------------------------------- main

def corner_mismatch(lib):
    """Why the Liberty is not of the corner simulated (S.CORNER), or None."""
    got = {}
    for k in ("nom_voltage", "nom_temperature"):
        a = lib.attr(k)
        try:
            got[k] = float(a.value) if a is not None else None
        except ValueError:
            got[k] = a.value    # not a number: named as it reads
    want = {"nom_voltage": float(S.TYP["vdd"]), "nom_temperature": float(S.TYP["temp"])}
    # written as "not within": nan compares false both ways, so "differs by more than" would accept it
    bad = [f"{k} {got[k]} (corner {S.CORNER}: {want[k]})" for k in want
           if not (isinstance(got[k], float) and abs(got[k] - want[k]) <= 1e-9)]
    return "; ".join(bad) or None


def main(argv):
    argv = list(argv)
    for flag in ("--arcs-only", "--cons-first"):
        if flag in argv:
            argv.remove(flag)
            MODE[flag[2:].replace("-", "_")] = True
    if MODE["arcs_only"] and MODE["cons_first"]:
        print(__doc__, file=sys.stderr)
        return 2
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    lib_path, outdir = argv[1], argv[2]
    cells = [a.split(":", 1) for a in argv[3:]]
    os.makedirs(outdir, exist_ok=True)
    pdir = os.path.join(outdir, "planted")
    os.makedirs(pdir, exist_ok=True)
    text = open(lib_path).read()
    lib = L.parse(text)
    why = corner_mismatch(lib)
    if why:
        print(f"FAIL indep_corner: {lib_path} is not a Liberty of the corner simulated: {why}")
        return 1
    ncpu = len(os.sched_getaffinity(0)) or 1
    runner = S.Runner(os.path.join(outdir, "runs"))
    pool = P.Pool(ncpu, runner)
    t0 = time.time()
    log(f"indep: {len(cells)} cells, {ncpu} ngspice workers")
    ccs = [CellCheck(n, net, pool, lib, text) for n, net in cells]
    for cc in ccs:
        cc.submit()
    out = {}

    def work(cc):
        lines = []
        try:
            cc.analyse()
            lines, table = cc.report(lib)
            with open(os.path.join(outdir, f"{cc.name}.txt"), "w") as f:
                f.write(f"# independent check of {lib_path}, cell {cc.name} (stated vs measured)\n")
                f.write("# group | entry | stated | measured | accepted | verdict | note\n")
                for row in table:
                    f.write(" | ".join(row) + "\n")
            if not MODE["cons_first"]:
                lines += plant_numeric(cc, pdir, text, lib)
                lines += plant_arc_bounds(cc, pdir, text, lib)
            if MODE["cons_first"]:
                if cc.name == PLANTED_CON_CELL:
                    lines += plant_constraint(cc, pdir, text, lib)
            elif not MODE["arcs_only"]:
                lines += plant_logic(cc, pdir, text, lib)
                if cc.name == PLANTED_CON_CELL:
                    lines += plant_constraint(cc, pdir, text, lib)
            with open(os.path.join(outdir, f"{cc.name}.txt"), "a") as f:
                f.write("# planted copies (build/test/indep/planted):\n")
                for line in lines:
                    if "indep_planted" in line or line.startswith("#"):
                        f.write("# " + line.lstrip("# ") + "\n")
        except Exception as e:
            log(traceback.format_exc())
            lines.append(f"FAIL indep_{cc.name}: check aborted: {e}")
        out[cc.name] = lines

    th = [threading.Thread(target=work, args=(cc,)) for cc in ccs]
    for x in th:
        x.start()
    for x in th:
        x.join()
    pool.close()
    fail = False
    for n, _ in cells:
        for line in out.get(n, [f"FAIL indep_{n}: no result"]):
            if line.startswith("#"):
                log(line)
                continue
            print(line, flush=True)
            fail |= line.startswith("FAIL")
    wall = time.time() - t0
    log(f"indep: ngspice {runner.core_s:.0f} core-s in {runner.runs} runs, {wall:.0f} s wall on {ncpu} cores")
    with open(os.path.join(outdir, "cost.txt"), "w") as f:
        f.write(f"ngspice_core_s {runner.core_s:.1f}\nruns {runner.runs}\nwall_s {wall:.1f}\ncores {ncpu}\n")
    return 1 if fail else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception:   # a crash is exit status 3, apart from the 1 of a FAIL line (t_views_indep_arcs reads it)
        traceback.print_exc()
        sys.exit(3)
