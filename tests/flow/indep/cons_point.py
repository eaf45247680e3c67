#!/usr/bin/env python3
"""Independent check of a setup/hold record at the first constraint index point (smallest data and CLK slews), as
`flow/liberty/char.py --cons-first` writes it for the compact circuit (reports/arch_cons/).

usage: [INDEP_CORNER=corner] cons_point.py CELL FINGERS NETLIST RECORD.json OUTDIR [--tables T1,T2,...]

The record's corner must equal INDEP_CORNER (default typ). Every table of the record (setup and hold of each data pin
and edge) is bracketed with this folder's own decks, exactly as check.py brackets the Liberty's tables at that
point: with the data edge CON_TOL inside the stated value every sensitising case (minterm x previous output) must
meet the push-out criterion, and CON_TOL outside it at least one case must fail. Prints 'PASS name' / 'FAIL name:
why' per kind (setup, hold), writes OUTDIR/<cell>_<corner>.txt (stated vs measured); exit 1 on any FAIL, 2 on a bad
record or argument. --tables brackets only the named tables (e.g. setup_B_rise; the planted copies of
t_arch_cons.sh), each of which the record must hold.
"""
import json
import math
import os
import sys
import traceback

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import benches as B   # noqa: E402
import check as C     # noqa: E402
import pool as P      # noqa: E402
import spice as S     # noqa: E402

PT = (0, 0)


class ConsPoint(C.CellCheck):
    """The constraint part of check.CellCheck at PT, with the stated values from a record instead of a Liberty."""

    def __init__(self, name, fingers, netlist, pool, stated, only=None):
        self.name, self.only = name, only
        self.cell = B.Cell(name, fingers, netlist)
        self.pool, self.lib, self.text = pool, None, None
        self.stated = stated
        self.groups = {g: C.GroupResult(g) for g in ("setup_rising", "hold_rising")}
        self.con = {}

    def _stated_constraints(self, lib, pt):
        out, missing = {}, {}
        for t in self.tables_at(pt):
            key = f"{t[1]}_{t[0]}_{t[2]}"
            if key in self.stated:
                out[t] = float(self.stated[key])
            else:
                missing[t] = f"the record has no {key}"
        return out, missing

    def con_step(self, sd):
        """The compact schematic keeps the 5 ps step at every data slew (benches.con_tmax)."""
        return B.CON_TMAX

    def tables_at(self, pt):
        return [t for t in self._all_tables() if self.only is None or f"{t[1]}_{t[0]}_{t[2]}" in self.only]

    def submit(self):
        sd, sc = C.CON_INDEX[PT[0]], C.CON_INDEX[PT[1]]
        step = self.con_step(sd)
        fc = list(B.far_cases(self.cell).values())
        b, meta = B.constraint_deck(self.cell, B.chain_cases(fc), B.FAST, sc, step)
        self.decks = {("far", sc, step): (self.pool.submit(f"{self.name}_far_{sc}", b,
                                                     lambda wf, m=meta: B.read_far(self.cell, wf, m)), None)}
        self.con_pass = {PT: self._submit_con_pass(PT)}


def main(argv):
    only = None
    if len(argv) == 8 and argv[6] == "--tables":
        only = set(argv[7].split(","))
        argv = argv[:6]
    if len(argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    name, fingers, netlist, record, outdir = argv[1:]
    try:
        rec = json.load(open(record))
        stated = rec["cons_first"]
        corner = rec["corner"]
        want = only or {f"{k}_{p}_{e}" for k in ("setup", "hold") for p in S.PINS for e in ("rise", "fall")}
        # a value that is no finite number (NaN, inf: json reads both) cannot be bracketed
        bad = [t for t in want if not isinstance(stated.get(t), (int, float)) or isinstance(stated.get(t), bool)
               or not math.isfinite(stated[t])]
        if bad:
            raise KeyError(f"the record has no value for {', '.join(sorted(bad))}")
    except (OSError, ValueError, KeyError, TypeError) as e:
        print(f"FAIL indep_cons_{name}: record {record} unreadable or without cons_first/corner: {e}")
        return 2
    if corner != S.CORNER:
        print(f"FAIL indep_cons_{name}: record {record} is of corner {corner}, this check runs at {S.CORNER} "
              f"(set INDEP_CORNER)")
        return 2
    os.makedirs(outdir, exist_ok=True)
    ncpu = len(os.sched_getaffinity(0)) or 1
    runner = S.Runner(os.path.join(outdir, f"runs_{name}_{corner}"))
    pool = P.Pool(ncpu, runner)
    tag = f"indep_cons_{name}_{corner}"
    lines = []
    try:
        cc = ConsPoint(name, fingers, netlist, pool, stated, only)
        cc.submit()
        cc._constraints(PT)
        with open(os.path.join(outdir, f"{name}_{corner}.txt"), "w") as f:
            f.write(f"# independent check of {record} ({name}, {corner}) at data/CLK slew {C.CON_INDEX[PT[0]]} / "
                    f"{C.CON_INDEX[PT[1]]} ns; bracket +-{C.CON_TOL} ns\n# table | stated | measured | verdict\n")
            for gn, gr in cc.groups.items():
                for row in gr.rows:
                    f.write(" | ".join(row) + "\n")
                ok, bad = gr.verdict(None)
                lines.append(f"PASS {tag}_{gn}" if ok else f"FAIL {tag}_{gn}: " + "; ".join(bad[:4]) +
                             (f" (+{len(bad) - 4} more)" if len(bad) > 4 else ""))
    except Exception as e:
        traceback.print_exc()
        lines.append(f"FAIL {tag}: check aborted: {e}")
    finally:
        pool.close()
    for line in lines:
        print(line, flush=True)
    return 1 if any(x.startswith("FAIL") for x in lines) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
