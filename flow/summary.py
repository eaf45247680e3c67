#!/usr/bin/env python3
"""The verification summary that `make` prints: one line per checked cell and the array, from build/check/*/result.txt.
Exit 1 when any check failed or is missing."""
import glob, os, sys


def read_result(path):
    """A build/check/<cell>/result.txt as (DRC error count, -1 when no report; LVS verdict; all its key-value lines)."""
    kv = {k: v.strip() for k, v in (l.split(None, 1) for l in open(path).read().splitlines() if " " in l)}
    try:
        drc = int(kv.get("drc", "-1"))
    except ValueError:
        drc = -1
    return drc, kv.get("lvs", "missing"), kv


def main():
    build = sys.argv[1] if len(sys.argv) > 1 else "build"
    rows, bad = [], 0
    for res in sorted(glob.glob(os.path.join(build, "check", "*", "result.txt"))):
        name = os.path.basename(os.path.dirname(res))
        drc, lvs, kv = read_result(res)
        ok = drc == 0 and lvs in ("match", "n/a")
        bad += not ok
        rows.append((name, "clean" if drc == 0 else ("no report" if drc < 0 else f"{drc} errors"), lvs,
                     kv.get("lvs_context", "-"), "ok" if ok else "FAIL"))
    extra = sorted(glob.glob(os.path.join(build, "summary.d", "*.txt")))  # other stages add their lines here
    print("\nscint-vote verification summary")
    print(f"{'cell':<22} {'DRC (kit deck)':<16} {'LVS (kit deck)':<15} {'LVS context':<24} verdict")
    for r in rows:
        print(f"{r[0]:<22} {r[1]:<16} {r[2]:<15} {r[3]:<24} {r[4]}")
    for e in extra:
        print(open(e).read().rstrip())
    if not rows:
        print("no checks ran")
        return 1
    print(f"{len(rows) - bad} of {len(rows)} checks passed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
