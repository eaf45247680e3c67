#!/usr/bin/env python3
"""A target that was met and is lost again fails, and no committed figure may get worse: the PPA figures are made
again now (flow/ppa/ppa.py into WORKDIR) and every ours/kit ratio of every cell and corner compared with the
committed reports/ppa.json; a ratio above the committed one by more than 0.5 % fails (the figures are STA numbers
on the committed Liberty: they reproduce exactly unless the cells, the Liberty or the kit mapping changed).
Planted, on copies of the committed record: one ratio recorded 1 % better than now (must fail), one 0.2 % better
(within the tolerance: must pass).
usage: spec_figures_check.py WORKDIR CELL...      Prints PASS/FAIL lines; exit 1 on any failure."""
import copy
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TOL = 0.005
fails = 0


def check(name, ok, why=""):
    global fails
    print(f"{'PASS' if ok else 'FAIL'} {name}{'' if ok else ': ' + why}")
    fails += not ok


def worse(committed, now):
    out = []
    for cell, corners in committed.items():
        for corner, figs in corners.items():
            for q, (kit, ours) in figs.items():
                n = now.get(cell, {}).get(corner, {}).get(q)
                if n is None:
                    out.append(f"{cell} {corner} {q}: no longer measured")
                    continue
                was, is_ = ours / kit, n[1] / n[0]
                if is_ > was * (1 + TOL):
                    out.append(f"{cell} {corner} {q}: ours/kit {is_:.4f}, committed {was:.4f}")
    return out


def main():
    wd, cells = sys.argv[1], sys.argv[2:]
    os.makedirs(wd, exist_ok=True)
    md = os.path.join(wd, "ppa.md")
    r = subprocess.run([sys.executable, "flow/ppa/ppa.py", md, os.path.join(ROOT, "build")] + cells, cwd=ROOT,
                       capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode:
        check("figures_remade", False, r.stderr.strip()[-400:])
        return 1
    now = json.load(open(os.path.join(wd, "ppa.json")))
    committed = json.load(open(os.path.join(ROOT, "reports", "ppa.json")))
    bad = worse(committed, now)
    check("figures_no_worse_than_committed", not bad, "; ".join(bad))
    cell = sorted(now)[0]
    corner = sorted(now[cell])[0]
    for tag, better, must_fail in (("1pct_better", 0.01, True), ("0p2pct_better", 0.002, False)):
        c = copy.deepcopy(now)
        kit, ours = c[cell][corner]["area"]
        c[cell][corner]["area"] = [kit, ours * (1 - better)]
        b = worse(c, now)
        check(f"planted_committed_{tag}_{'caught' if must_fail else 'passes'}", bool(b) == must_fail,
              f"reported {b or 'nothing'}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
