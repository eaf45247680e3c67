#!/usr/bin/env python3
"""Sign-off of the routed block: router violations, kit DRC and kit LVS of the merged GDS, STA numbers.

usage: check_block.py BLOCK_DIR     (BLOCK_DIR = build/block, written by mk/block.mk)
       check_block.py --lvs-only GDS CDL RUN_DIR [--deep]   (the strict LVS verdict alone; exit 0 on match)
Reads BLOCK_DIR/pnr/block_pnr.rpt (drt_violations from the router's own DRC report, counted by block.tcl),
runs flow/klayout/drc.py and lvs.py (verdicts from the report databases, never from exit codes) on
BLOCK_DIR/block.gds (deep LVS: block_labelled.gds, the same geometry with the cells' pin labels) against
BLOCK_DIR/block.cdl, reads 'sta: key = value' lines of BLOCK_DIR/sta.rpt.
Writes BLOCK_DIR/result.txt (key value lines) and build/summary.d/block.txt; exit 0 only if the router reports
0 violations, DRC counts 0 errors, LVS matches flat and in the deck's deep mode (the cells' own ties join their
rails and wells inside each cell) and STA has no negative setup/hold slack.
"""
import glob, math, os, re, shutil, sys, time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "klayout"))
from drc import run_drc  # noqa: E402
from lvs import run_lvs  # noqa: E402


def kv_file(path, prefix=""):
    out = {}
    if os.path.exists(path):
        for line in open(path):
            m = re.match(rf"{prefix}(\S+) = (.*)", line.strip())
            if m:
                out[m.group(1)] = m.group(2).strip()
    return out


def slack_met(sta, k):
    """sta's slack k (ns) is a finite number >= 0: missing, a word, NaN or inf (which '>= 0' would take) fail."""
    try:
        v = float(sta[k])
    except (KeyError, ValueError):
        return False
    return math.isfinite(v) and v >= 0


def strict_lvs(gds, cdl, lvs_dir, deep=False):
    """kit LVS of the merged GDS, flat or in the deck's deep (hierarchical) mode, where every cell is compared as a
    subcircuit of its own; True only if the xref matches AND the deck's own verdict is a match"""
    shutil.rmtree(lvs_dir, ignore_errors=True)
    lvs = run_lvs(gds, cdl, "block_pixels", lvs_dir, deep=deep)
    # flow/klayout/lvs.py reads the circuit cross-reference only; the kit deck's strict port check
    # (flag_missing_ports: every schematic port net must carry the same name in the layout) writes error entries
    # to the lvsdb log and 'Netlists don't match' to the log while the xref still says Match. Require both.
    lvs_errors = 0
    for f in glob.glob(os.path.join(lvs_dir, "*.lvsdb")):
        lvs_errors += sum(1 for line in open(f) if re.match(r"\s*M\(E ", line))
    logf = os.path.join(lvs_dir, "lvs.log")
    log = open(logf).read() if os.path.exists(logf) else ""
    deck_says = "Congratulations! Netlists match." in log and "Netlists don't match" not in log
    print(f"LVS block_pixels{' (deep)' if deep else ''}: xref {'match' if lvs else 'MISMATCH'}, {lvs_errors} error entries, "
          f"deck verdict {'match' if deck_says else 'no match'}")
    return lvs and lvs_errors == 0 and deck_says


def main():
    if len(sys.argv) in (5, 6) and sys.argv[1] == "--lvs-only":
        return 0 if strict_lvs(*sys.argv[2:5], deep=sys.argv[5:] == ["--deep"]) else 1
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    d = sys.argv[1]
    res_path = os.path.join(d, "result.txt")
    if os.path.exists(res_path):
        os.remove(res_path)
    pnr = kv_file(os.path.join(d, "pnr", "block_pnr.rpt"))
    sta = kv_file(os.path.join(d, "sta.rpt"), "sta: ")
    drt = int(pnr.get("drt_violations", "-1"))
    shutil.rmtree(os.path.join(d, "drc"), ignore_errors=True)   # old run logs would be listed again
    t0 = time.time()
    ndrc = run_drc(os.path.join(d, "block.gds"), "block_pixels", os.path.join(d, "drc"))
    t_drc = time.time() - t0
    t0 = time.time()
    flat = strict_lvs(os.path.join(d, "block.gds"), os.path.join(d, "block.cdl"), os.path.join(d, "lvs"))
    deep = strict_lvs(os.path.join(d, "block_labelled.gds"), os.path.join(d, "block.cdl"), os.path.join(d, "lvs_deep"),
                      deep=True)
    lvs = flat and deep
    t_lvs = time.time() - t0

    sta_ok = slack_met(sta, "wns_ns") and slack_met(sta, "whs_ns")
    ok = drt == 0 and ndrc == 0 and lvs and sta_ok
    lines = [f"drt_violations {drt}", f"drc {ndrc}", f"lvs {'match' if lvs else 'MISMATCH'}",
             f"lvs_flat {'match' if flat else 'MISMATCH'}", f"lvs_deep {'match' if deep else 'MISMATCH'}",
             f"drc_seconds {t_drc:.1f}", f"lvs_seconds {t_lvs:.1f}",
             f"sta_wns_ns {sta.get('wns_ns', 'missing')}", f"sta_whs_ns {sta.get('whs_ns', 'missing')}",
             f"sta_clock_period_ns {sta.get('clock_period_ns', 'missing')}",
             f"sta_corner {sta.get('corner', 'missing')}",
             f"sta_scv_liberty {sta.get('scv_liberty', 'missing')}",
             f"sta_untimed_scv_instances {sta.get('untimed_scv_instances', 'missing')}",
             f"sta_scv_launch_slack_ns {sta.get('scv_launch_slack_ns', 'missing')}",
             f"verdict {'ok' if ok else 'FAIL'}"]
    text = "\n".join(lines) + "\n"
    print("block_pixels sign-off\n" + text, end="")
    summ = os.path.join(os.path.dirname(os.path.abspath(d)), "summary.d")
    os.makedirs(summ, exist_ok=True)
    with open(os.path.join(summ, "block.txt"), "w") as f:
        f.write(f"{'block_pixels (P&R)':<22} {'clean' if ndrc == 0 else f'{ndrc} errors':<16} "
                f"{'match' if lvs else 'MISMATCH':<15} {'router ' + str(drt) + ' viol.':<24} "
                f"{'ok' if ok else 'FAIL'}\n")
    # a failed sign-off leaves no result.txt, so make reruns it
    with open(res_path if ok else os.path.join(d, "result.fail"), "w") as f:
        f.write(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
