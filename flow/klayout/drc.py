#!/usr/bin/env python3
"""Run the kit's KLayout DRC deck on one GDS cell and decide pass/fail from the report database.

usage: drc.py GDS TOPCELL RUN_DIR
Prints 'DRC <cell>: N error(s)' and one line per violated rule; exit 0 only for zero errors.
The verdict is read from the .lyrdb, never from the script's exit code alone: a missing report is a failure.
A KLayout crash (no verdict) runs the deck again: kit_deck.py.
"""
import glob, os, sys

import klayout.rdb as rdb

import kit_deck


def run_drc(gds, top, run_dir, quiet=False):
    """Returns the number of violations (negative when the deck produced no report) and prints a summary."""
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    for old in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(old)
    deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
    log = os.path.join(run_dir, "drc.log")
    rc = kit_deck.run([sys.executable, deck, f"--path={os.path.abspath(gds)}", f"--topcell={top}", "--no_density",
                       f"--run_dir={run_dir}"], log, os.path.join(run_dir, "*_full.lyrdb"), f"DRC {top}")
    dbs = glob.glob(os.path.join(run_dir, "*_full.lyrdb"))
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
