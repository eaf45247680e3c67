#!/usr/bin/env python3
"""A target that was met and is lost again fails, and no committed figure may get worse: the PPA figures are made
again now (flow/ppa/ppa.py into WORKDIR) and every ours/kit ratio of every cell and corner compared with the
committed reports/ppa.json; a ratio above the committed one by more than 0.5 % fails (the figures are STA numbers
on the committed Liberty: they reproduce exactly unless the cells, the Liberty or the kit mapping changed).
A kit or our value that is not a finite number > 0, in either record, fails (a negative or NaN ratio now is never
above the committed one, and a committed NaN is above nothing).
Planted, on copies of the committed record: one ratio recorded 1 % better than now (must fail), one 0.2 % better
(within the tolerance: must pass); a negative, zero and NaN kit and our value in the committed record and in the one
made now (must each fail). flow/ppa/ppa.py itself: the setup of a crafted OpenSTA report line of each sign is read
signed (the kit's as ours), and its targets row of a negative, zero or NaN kit or our value is invalid and not met
while a good one just inside its bound is met.
usage: spec_figures_check.py WORKDIR CELL...      Prints PASS/FAIL lines; exit 1 on any failure."""
import copy
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
from unmet import positive  # noqa: E402  (finite and > 0: the values a ratio ours/kit may be taken of)
sys.path.insert(0, os.path.join(ROOT, "flow", "ppa"))
import ppa  # noqa: E402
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
                if not (positive(kit, ours) and isinstance(n, list) and len(n) == 2 and positive(*n)):
                    out.append(f"{cell} {corner} {q}: [kit, ours] committed {[kit, ours]}, now {n}: each must be a "
                               f"finite number > 0")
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
    for rec in ("committed", "now"):
        for side, i in (("kit", 0), ("ours", 1)):
            for tag, v in (("negative", -0.1), ("zero", 0.0), ("nan", float("nan"))):
                c = copy.deepcopy(now)
                c[cell][corner]["area"][i] = v
                b = worse(c, now) if rec == "committed" else worse(now, c)
                check(f"planted_{rec}_{side}_{tag}_caught", len(b) == 1 and "finite number > 0" in b[0],
                      f"reported {b or 'nothing'}")
    # OpenSTA prints the setup negated: -0.1277 is a setup of +0.1277 ns, +0.0369 one of -0.0369 ns (not +0.0369)
    for tag, line, want in (("positive", "  -0.1277    9.8723   library setup time", 0.1277),
                            ("negative", "   0.0369   10.0369   library setup time", -0.0369)):
        got = ppa.setup_time("Startpoint: A\n" + line + "\n")
        check(f"planted_setup_{tag}_signed", got == want, f"read {got}, want {want}")
    t = {"cell": cell, "figure": "total_delay_ratio", "corner": corner, "max": 0.40}
    for tag, kit, ours, met in (("ours_negative", 1.0, -0.1, False), ("ours_zero", 1.0, 0.0, False),
                                ("ours_nan", 1.0, float("nan"), False), ("kit_negative", -1.0, 0.3, False),
                                ("kit_zero", 0.0, 0.3, False), ("kit_nan", float("nan"), 0.3, False),
                                ("both_negative", -1.0, -0.3, False), ("good_just_inside", 1.0, 0.3999, True)):
        row = ppa.target_line(t, kit, ours)
        ok = row.endswith("| yes |\n") if met else (row.endswith("| no |\n") and "invalid" in row)
        check(f"planted_ppa_target_{tag}_{'met' if met else 'invalid_not_met'}", ok, row.strip())
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
