#!/usr/bin/env python3
"""Run the kit's KLayout DRC deck on one GDS cell and decide pass/fail from the report database.

usage: drc.py GDS TOPCELL RUN_DIR
Prints 'DRC <cell>: N error(s)' and one line per violated rule; exit 0 only for zero errors.
The verdict is read from the .lyrdb, never from the script's exit code alone: a missing report is a failure.
KLayout 0.30.8 sometimes dies by SIGSEGV while freeing its deep shape store after the last rule (seen in CI on the
abutment array: every rule had run, no report was merged). Such a crash gives no verdict, so the deck is run again
(at most CRASH_RETRIES more times, each crash log kept as drc.crashN.log); a run that ends normally is never repeated.
"""
import glob, os, subprocess, sys

import klayout.rdb as rdb

CRASH_RETRIES = 2


def klayout_crashed(log):
    """True when the deck's KLayout died by a signal (its backtrace, or exit status 11 = SIGSEGV), not by a rule."""
    text = open(log, errors="replace").read()
    return "Backtrace:" in text or "returned non-zero exit status 11" in text or "returned non-zero exit status -11" in text


def run_drc(gds, top, run_dir, quiet=False):
    """Returns the number of violations (negative when the deck produced no report) and prints a summary."""
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    for old in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(old)
    deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
    log = os.path.join(run_dir, "drc.log")
    for attempt in range(CRASH_RETRIES + 1):
        with open(log, "w") as f:
            rc = subprocess.call([sys.executable, deck, f"--path={os.path.abspath(gds)}", f"--topcell={top}",
                                  "--no_density", f"--run_dir={run_dir}"], stdout=f, stderr=subprocess.STDOUT)
        dbs = glob.glob(os.path.join(run_dir, "*_full.lyrdb"))
        if dbs or rc == 0 or not klayout_crashed(log) or attempt == CRASH_RETRIES:
            break
        kept = os.path.join(run_dir, f"drc.crash{attempt + 1}.log")
        os.replace(log, kept)
        for old in glob.glob(os.path.join(run_dir, "*.lyrdb")):
            os.remove(old)
        print(f"DRC {top}: KLayout crashed (run_drc.py exit {rc}, log {kept}); running the deck again")
    if len(dbs) != 1:
        print(f"DRC {top}: no report database (run_drc.py exit {rc}); see {log}")
        return -1
    r = rdb.ReportDatabase("drc")
    r.load(dbs[0])
    per_rule = {}
    for item in r.each_item():
        cat = r.category_by_id(item.category_id()).name()
        per_rule[cat] = per_rule.get(cat, 0) + 1
    n = sum(per_rule.values())
    print(f"DRC {top}: {n} error(s)")
    for cat, k in sorted(per_rule.items()):
        print(f"  {cat}: {k}")
    if n == 0 and rc != 0:
        print(f"DRC {top}: run_drc.py exited {rc} with an empty report; see {log}")
        return -1
    return n


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    n = run_drc(*sys.argv[1:])
    return 0 if n == 0 else (2 if n < 0 else 1)


if __name__ == "__main__":
    sys.exit(main())
