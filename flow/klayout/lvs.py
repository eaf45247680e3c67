#!/usr/bin/env python3
"""Run the kit's KLayout LVS deck on one cell against a hand-written CDL schematic.

usage: lvs.py GDS CDL TOPCELL RUN_DIR [--deep]
The kit script exits 0 even when the netlists differ, so the verdict is read from what it wrote, and all three must
agree: every circuit pair of the .lvsdb cross-reference is 'Match' (or 'MatchWithWarning'); the .lvsdb log holds no
error entry (the deck's strict port check, e.g. a schematic port whose net has another name in the layout, records
errors there while the cross-reference still says Match); and the run log says "Congratulations! Netlists match."
and not "Netlists don't match". A KLayout crash (no verdict) runs the deck again: kit_deck.py.
Prints 'LVS <cell>: match' or 'LVS <cell>: MISMATCH' with the reasons.
"""
import glob, os, re, sys

import klayout.db as db

import kit_deck


def run_lvs(gds, cdl, top, run_dir, deep=False):
    """True when the kit deck's cross-reference matches every circuit; prints the verdict. deep: the deck's
    hierarchical mode (--run_mode=deep: every cell of the layout compared as a subcircuit of its own)."""
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    for old in glob.glob(os.path.join(run_dir, "*.lvsdb")):
        os.remove(old)
    deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
    log = os.path.join(run_dir, "lvs.log")
    rc = kit_deck.run([sys.executable, deck, f"--layout={os.path.abspath(gds)}", f"--netlist={os.path.abspath(cdl)}",
                       f"--topcell={top}", f"--run_dir={run_dir}"] + (["--run_mode=deep"] if deep else []), log, os.path.join(run_dir, "*.lvsdb"), f"LVS {top}")
    dbs = glob.glob(os.path.join(run_dir, "*.lvsdb"))
    if len(dbs) != 1:
        print(f"LVS {top}: no lvsdb written (run_lvs.py exit {rc}); see {log}")
        return False
    lvs = db.LayoutVsSchematic()
    lvs.read(dbs[0])
    xref = lvs.xref()
    ok_states = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    pairs = list(xref.each_circuit_pair())
    bad = [p for p in pairs if p.status() not in ok_states]
    top_seen = any(p.first() and p.first().name == top for p in pairs)
    log_errors = [line.strip() for line in open(dbs[0]) if re.match(r"\s*M\(E ", line)]
    text = "".join(open(f).read() for f in glob.glob(os.path.join(run_dir, "*.log")))
    deck_says = "Congratulations! Netlists match." in text and "Netlists don't match" not in text
    mode = " (deep)" if deep else ""
    if not pairs or bad or not top_seen or log_errors or not deck_says:
        print(f"LVS {top}{mode}: MISMATCH")
        for e in log_errors[:5]:
            print(f"  lvsdb error entry: {e[:200]}")
        if not deck_says:
            print("  the kit script did not report 'Congratulations! Netlists match.'")
        for p in bad:
            a = p.first().name if p.first() else "-"
            b = p.second().name if p.second() else "-"
            print(f"  circuit {a} <-> {b}: {p.status()}")
        if not top_seen:
            print(f"  top cell {top} not in the cross-reference")
        print(f"  details: {log}")
        return False
    print(f"LVS {top}{mode}: match")
    return True


def main():
    args = [a for a in sys.argv[1:] if a != "--deep"]
    if len(args) != 4:
        sys.exit(__doc__)
    return 0 if run_lvs(*args, deep="--deep" in sys.argv[1:]) else 1


if __name__ == "__main__":
    sys.exit(main())
