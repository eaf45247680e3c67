#!/usr/bin/env python3
"""The committed post-layout report (reports/postlayout.md) says what made it, and it is what that made: its header
names the command's settings and the commit of its sources (flow/postlayout/report.sh writes both); every Monte
Carlo row of a variant it ran holds the samples the settings name, and a variant it did not run has no figures;
the robust rows were made on the netlist that the committed cells extract to now (the digest of the truth table,
flow/postlayout/netlist_digest.py) with the committed fingers and trim codes.

usage: post_report_check.py REPORT POSTDIR [--repo DIR]
  POSTDIR  the build's post-layout folder, whose <cell>/robust/x/sim.spice are the cells extracted now
Prints 'PASS report_<what>' / 'FAIL report_<what>: why'; exit 1 on any failure (an unreadable report fails).
"""
import argparse
import os
import re
import shlex
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "flow", "postlayout"))
import netlist_digest  # noqa: E402  (the report's digest: Magic orders the capacitors differently on every run)

fails = 0


def say(name, ok, why=""):
    global fails
    print(f"{'PASS' if ok else 'FAIL'} report_{name}{'' if ok else ': ' + why}")
    fails += not ok


def section(text, head):
    """The table lines of the first section after a line starting with HEAD (up to the next blank-line paragraph)."""
    i = text.find(head)
    if i < 0:
        return None
    rows = []
    for line in text[i:].splitlines()[1:]:
        if line.startswith("|"):
            rows.append([c.strip() for c in line.strip().strip("|").split("|")])
        elif rows:
            break
    return rows[2:] if len(rows) >= 2 else []


def fingers_text(path):
    """The bench's '# cell' summary of a fingers file: w=[..] threshold L/R=a/b trim code L/R=c/d."""
    w, th, code = {}, {}, {}
    for line in open(path):
        t = line.split("#")[0].split()
        if len(t) == 3 and t[0] == "weight":
            w[t[1]] = t[2]
        elif len(t) == 3 and t[0] == "threshold":
            th[t[1]] = t[2]
        elif len(t) == 3 and t[0] == "trimcode":
            code[t[1]] = t[2]
    return (f"w=[{','.join(w[k] for k in sorted(w))}] threshold L/R={th.get('L', '0')}/{th.get('R', '0')} "
            f"trim code L/R={code.get('L', '0')}/{code.get('R', '0')}")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("report")
    ap.add_argument("post")
    ap.add_argument("--repo", default=os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
    a = ap.parse_args()
    if not os.path.exists(a.report):
        say("readable", False, f"{a.report} missing")
        sys.exit(1)
    text = open(a.report).read()
    flat = re.sub(r"\s+", " ", text)
    m = re.search(r"Made by `make post-report ([^`]*)` at commit (\S+?)( with uncommitted changes)? \(", flat)
    if not m:
        say("header", False, "no 'Made by `make post-report SETTINGS` at commit REV (' in the header")
        sys.exit(1)
    settings = dict(kv.split("=", 1) for kv in shlex.split(m.group(1)) if "=" in kv)
    missing = [k for k in ("MC_SAMPLES", "MC_STAT_SAMPLES", "POST_VARIANTS") if k not in settings]
    say("header", not missing, f"the header's settings lack {missing}")
    if missing:
        sys.exit(1)
    rev = m.group(2)
    known = subprocess.run(["git", "-C", a.repo, "cat-file", "-e", rev + "^{commit}"], capture_output=True).returncode == 0
    say("commit", known and not m.group(3),
        f"commit {rev} {'is not in this repository' if not known else 'had uncommitted changes'}")
    variants = settings["POST_VARIANTS"].split()
    counts = {"## Monte Carlo, ": settings["MC_SAMPLES"], "Global process variation plus mismatch": settings["MC_STAT_SAMPLES"]}
    for head, n in counts.items():
        rows = section(text, head)
        kind = "mc" if head.startswith("##") else "mcstat"
        if not rows:
            say(f"{kind}_table", False, f"no table after '{head}'")
            continue
        bad = []
        for r in rows:
            if len(r) < 4:
                bad.append(f"unparsed row {r}")
            elif r[1] in variants and r[2] != n:
                bad.append(f"{r[0]} {r[1]}: {r[2]} samples, the header names {n}")
            elif r[1] not in variants and r[2] != "not run":
                bad.append(f"{r[0]} {r[1]}: figures of a variant the header's POST_VARIANTS does not name")
        seen = {r[1] for r in rows if len(r) >= 2}
        bad += [f"variant {v} has no row" for v in variants if v not in seen]
        say(f"{kind}_counts", not bad, "; ".join(bad))
    rows = section(text, "## Truth table")
    if not rows:
        say("robust_netlist", False, "no truth table")
    else:
        robust = [r for r in rows if len(r) >= 4 and r[1] == "robust"]
        bad = [] if robust else ["no robust row"]
        for r in robust:
            cell, fingers, digest = r[0], r[2], r[3]
            net = os.path.join(a.post, cell, "robust", "x", "sim.spice")
            if not os.path.exists(net):
                bad.append(f"{net} missing (make {net})")
                continue
            now = netlist_digest.digest(net)[:16]
            if digest != now:
                bad.append(f"{cell}: report made on netlist {digest}, the cell extracts to {now} now")
            want = fingers_text(os.path.join(a.repo, "cells", cell, "fingers.txt"))
            if fingers != want:
                bad.append(f"{cell}: report's fingers '{fingers}', committed '{want}'")
        say("robust_netlist", not bad, "; ".join(bad))
    sys.exit(1 if fails else 0)


if __name__ == "__main__":
    main()
