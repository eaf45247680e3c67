#!/usr/bin/env python3
"""The one list of unmet targets: every target of spec/scint.yaml that its measured figure does not meet, and every
owed cell, block, corner, sweep and planted fault the spec names that is not built yet. `make test` prints it just
before its closing line and `make` after its summary. It is empty only when all are met.

usage: unmet.py [--spec FILE] [--root DIR] [--build DIR] [--this-run CORES:WALL_S:CORE_S | subset] [--misses FILE]
  --root     where the records are read (reports/, lib/, cells/, tests/): the repository by default
  --build    where the sign-off results are read (BUILD/check/<cell>/result.txt): ROOT/build by default
  --this-run make test's own cores, wall seconds and core-seconds (tests/run.py; 'subset' when it ran some tests):
             make_test_s_2core is the larger of the record and this run's 2-core time (wall on 2 cores, else
             core-seconds / 2), so a run on a slower machine than the record's lists the row
  --misses   the listed misses of make test (tests/run.py: a test's 'MISS name: why' lines, one a line): each is a
             row (a case that fails where this list already owes the thing it checks)
Always exits 0 (the list does not fail a run); a record that cannot be read is itself a row.

Where each figure comes from (the command that measures it):
  area_ratio, total_delay_ratio      reports/ppa.json               make reports/ppa.md (flow/ppa/ppa.py)
  energy_ratio_same_bench            reports/energy_bench.json      make reports/energy_bench.json (flow/ppa/
                                                                    energy_bench.py: the kit netlist and ours in
                                                                    one ngspice bench)
  mc_yield_design_code               reports/postlayout.md          make post-report-commit with the settings its
                                                                    header names (Monte Carlo at the committed
                                                                    trim code, 'yield (32/32)' of the robust variant)
  make_test_s_2core                  tests/flow/durations.txt and   taskset -c 0,1 bash .ci/run on a clean clone
                                     this run (--this-run)
  make_s_2core                       reports/make_time.txt          taskset -c 0,1 make on a clean clone
  arch_fingers, arch_mc_yield,       reports/arch.json              make arch-mc-full arch-report-commit (the
  arch_clk_to_y_load_ps,                                            compact circuit, schematic level, docs/arch.md)
  arch_energy_ratio, arch_ideal_right
  compact_owed setup_hold            reports/arch.json              make arch-cons arch-report-commit
"""
import functools
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec as specmod  # noqa: E402
from summary import read_result  # noqa: E402  (the one reader of build/check/*/result.txt)


def _number(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def positive(*xs):
    """Every value a finite number > 0. The targets are one-sided bounds on ratios ours/kit and on delays: a value of
    the wrong sign or zero meets an upper bound (ours -0.1 / kit 0.25 = -0.4 <= 0.90), and a NaN meets any bound (it
    compares False both ways); such a figure is unmet, never met."""
    return all(_number(x) and x > 0 for x in xs)


def invalid(what, rec, how):
    return f"record invalid: {what} in {rec} (each must be a finite number > 0; {how})"


def ppa_figure(S, root, t):
    p = os.path.join(root, "reports", "ppa.json")
    if not os.path.exists(p):
        return None, "reports/ppa.json missing (make reports/ppa.md)"
    d = json.load(open(p))
    row = d.get(t["cell"], {}).get(t["corner"])
    if row is None:
        return None, f"no {t['corner']} row for {t['cell']} in reports/ppa.json"
    key = {"area_ratio": "area", "total_delay_ratio": "total_delay"}[t["figure"]]
    pair = row.get(key)
    if not (isinstance(pair, list) and len(pair) == 2 and positive(*pair)):
        return None, invalid(f"{key} [kit, ours] {pair}", "reports/ppa.json", "make reports/ppa.md")
    kit, ours = pair
    return ours / kit, "make reports/ppa.md"


def energy_figure(S, root, t):
    p = os.path.join(root, "reports", "energy_bench.json")
    if not os.path.exists(p):
        return None, "reports/energy_bench.json missing (make reports/energy_bench.json)"
    row = json.load(open(p)).get(t["cell"], {}).get(t["corner"])
    if row is None:
        return None, f"no {t['corner']} row for {t['cell']} in reports/energy_bench.json"
    kit, ours = row.get("kit_pj"), row.get("ours_pj")
    if not positive(kit, ours):
        return None, invalid(f"kit_pj {kit}, ours_pj {ours}", "reports/energy_bench.json",
                             "make reports/energy_bench.json")
    return ours / kit, "make reports/energy_bench.json"


def mc_figure(S, root, t):
    """(yield, samples) of the robust variant at the committed trim code, from the Monte Carlo table of the
    corner's mismatch model in reports/postlayout.md."""
    p = os.path.join(root, "reports", "postlayout.md")
    if not os.path.exists(p):
        return None, "reports/postlayout.md missing (make post-report-commit)"
    text = open(p).read()
    made = re.search(r"Made by `make post-report ([^`]*)`", re.sub(r"\s+", " ", text))
    how = "make post-report-commit" + (" " + made.group(1) if made else "")
    model = S["corners"][t["corner"]]["model"]
    m = re.search(rf"^## Monte Carlo, {model}_mismatch.*?\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not m:
        return None, f"not built: Monte Carlo at {model} (no '## Monte Carlo, {model}_mismatch' table)"
    for line in m.group(1).splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) > 3 and cols[0] == t["cell"] and cols[1] == "robust":
            y = re.match(r"(\d+)/(\d+)", cols[3])
            if not y:
                return None, f"not run: Monte Carlo at {model} for {t['cell']}"
            if int(y.group(2)) == 0 or int(y.group(1)) > int(y.group(2)):
                return None, (f"record invalid: Monte Carlo at {model} for {t['cell']}: {y.group(0)} right (0 samples or "
                              f"more right than run; {how})")
            return (int(y.group(1)) / int(y.group(2)), int(y.group(2))), how
    return None, f"no robust row for {t['cell']} in the {model} Monte Carlo table"


def recorded_total(path):
    """The largest 'N s in all' of a committed time record (tests/flow/durations.txt, reports/make_time.txt: each
    run it records), or None: the bound must hold on the slowest run recorded, not on the one that suits it."""
    # a whole number of seconds standing alone: '2942.6 s in all' or '12,345 s in all' is no total (it would read 6, 345)
    found = re.findall(r"(?<![\w.,])(\d+) s in all", open(path).read()) if os.path.exists(path) else []
    return max(float(x) for x in found) if found else None


def this_run_time(run):
    """make test's own time from tests/run.py's --this-run CORES:WALL_S:CORE_S: (seconds on 2 cores, how). The
    core-seconds / 2, which a 2-core run at this run's speed cannot beat (both cores busy throughout), or on 2 cores
    the wall time if that is longer. WALL_S counts from make test's start; on another core count tests/run.py adds
    the time before it started (the build) to CORE_S. None with the reason when it is unreadable (never met)."""
    m = re.fullmatch(r"(\d+):(\d+(?:\.\d+)?):(\d+(?:\.\d+)?)", run)
    if not m or int(m.group(1)) < 1:
        return None, f"this run's time unreadable: --this-run {run!r}"
    cores, wall, core = int(m.group(1)), float(m.group(2)), float(m.group(3))
    if cores == 2 and wall >= core / 2:
        return wall, f"this make test on 2 cores: {wall:.0f} s"
    return core / 2, f"this make test on {cores} cores: {core:.0f} core-seconds / 2 = {core / 2:.0f} s"


def time_figure(S, root, t, run=None):
    """make test (or make) on 2 cores: the committed record's total and, for make test, this run's own time (run:
    tests/run.py's --this-run; 'subset' when it ran some tests only), whichever is larger."""
    if t["figure"] == "make_test_s_2core":
        p, what = os.path.join(root, "tests", "flow", "durations.txt"), "taskset -c 0,1 bash .ci/run"
    else:
        p, what = os.path.join(root, "reports", "make_time.txt"), "taskset -c 0,1 make"
    rec = recorded_total(p)
    if rec is None:
        rec_how = f"not measured: {what} on a clean clone" + (f" ({os.path.relpath(p, root)} states no total)"
                                                                 if os.path.exists(p) else "")
    else:
        rec_how = f"{os.path.relpath(p, root)}: {rec:.0f} s, {what}"
    if run is None or run == "subset" or t["figure"] != "make_test_s_2core":
        return rec, (what if rec is not None else rec_how)
    now, now_how = this_run_time(run)
    if now is None:
        return None, now_how
    if rec is None or now >= rec:
        return now, f"{now_how}; {rec_how}"
    return rec, f"{rec_how}; {now_how}"


def arch_record(root):
    """reports/arch.json (flow/arch_report.py, committed by make arch-report-commit), or None when it is missing."""
    p = os.path.join(root, "reports", "arch.json")
    return json.load(open(p)) if os.path.exists(p) else None


def arch_figure(S, root, t):
    """The compact circuit's figures (flow/arch_report.py): fingers, Monte Carlo (right, samples) at the corner's
    model, worst clk->Y at tt with the Liberty's second load, energy ratio (not built yet)."""
    how = "make arch-mc-full arch-report-commit"
    rec = arch_record(root)
    if rec is None:
        return None, f"reports/arch.json missing ({how})"
    c = rec.get(t["cell"], {}).get("compact", {})
    if t["figure"] == "arch_fingers":
        return (c["fingers"], how) if "fingers" in c else (None, f"no compact fingers for {t['cell']} ({how})")
    if t["figure"] == "arch_energy_ratio":
        if "energy_ratio" not in c:
            return None, f"not run: the compact circuit's energy beside the kit in one bench ({how})"
        vals = (c["energy_ratio"], c.get("kit_energy_pj"), c.get("energy_pj"))   # flow/arch_report.py writes all three
        if not positive(*vals):
            return None, invalid(f"energy_ratio, kit_energy_pj, energy_pj {list(vals)}", "reports/arch.json", how)
        return c["energy_ratio"], how
    model = S["corners"][t["corner"]]["model"]
    if t["figure"] == "arch_ideal_right":
        k = f"table_ideal_{model[4:]}"
        return (c[k], how) if k in c else (None, f"not run: the compact circuit's table with ideal pin drive at "
                                                 f"{model} ({how})")
    if t["figure"] == "arch_mc_yield":
        m = c.get(f"mc_{model[4:]}")
        if not m:
            return None, f"not run: Monte Carlo of the compact circuit at {model} ({how})"
        if not (_number(m.get("right")) and positive(m.get("samples")) and 0 <= m["right"] <= m["samples"]):
            return None, invalid(f"mc_{model[4:]} right {m.get('right')!r} of {m.get('samples')!r} samples",
                                 "reports/arch.json", how)
        return (m["right"] / m["samples"], m["samples"]), how
    if model != "mos_tt" or "clk_to_y_tt_load_ps" not in c:
        return None, f"not run: clk->Y of the compact circuit at {model} with the Liberty's second load ({how})"
    # "n/a" (flow/arch_report.py): a minterm without a delay or a table not all correct in the bench
    if not positive(c["clk_to_y_tt_load_ps"]):
        return None, invalid(f"clk_to_y_tt_load_ps {c['clk_to_y_tt_load_ps']!r}", "reports/arch.json", how)
    return c["clk_to_y_tt_load_ps"], how


FIGURE = {"area_ratio": ppa_figure, "total_delay_ratio": ppa_figure, "energy_ratio_same_bench": energy_figure,
          "mc_yield_design_code": mc_figure, "make_test_s_2core": time_figure, "make_s_2core": time_figure,
          "arch_fingers": arch_figure, "arch_mc_yield": arch_figure, "arch_clk_to_y_load_ps": arch_figure,
          "arch_energy_ratio": arch_figure, "arch_ideal_right": arch_figure}


def target_rows(S, root, run=None):
    rows = []
    # this run's own time (tests/run.py --this-run) enters the time figures; the others read records only
    figure = dict(FIGURE, make_test_s_2core=functools.partial(time_figure, run=run))
    for t in S["targets"]:
        name = " ".join(x for x in (t["figure"], t.get("cell"), t.get("corner")) if x)
        v, how = figure[t["figure"]](S, root, t)
        if v is None:
            rows.append(f"{name}: {how}")
            continue
        if t["figure"] in ("mc_yield_design_code", "arch_mc_yield"):
            y, n = v
            if not (_number(y) and positive(n) and 0 <= y <= 1):
                rows.append(f"{name}: record invalid: yield {y!r} of {n!r} samples ({how})")
                continue
            need = t.get("min_samples", 0)
            if y < t["min"] - 1e-12 or n < need:
                rows.append(f"{name}: measured {y:.1%} of {n} samples, target >= {t['min']:.1%} of >= {need} ({how})")
            continue
        # a NaN or a non-number meets any bound; every figure under an upper bound (a ratio, delay, finger count,
        # time) is > 0, and zero or a negative value would meet it
        if not _number(v) or ("max" in t and not positive(v)):
            rows.append(f"{name}: record invalid: measured {v!r} ({how})")
        elif "max" in t and v > t["max"]:
            rows.append(f"{name}: measured {v:.4g}, target <= {t['max']} ({how})")
        elif "min" in t and v < t["min"]:
            rows.append(f"{name}: measured {v:.4g}, target >= {t['min']} ({how})")
    return rows


def signed_off(build, cell):
    p = os.path.join(build, "check", cell, "result.txt")
    if not os.path.exists(p):
        return False, f"no sign-off result ({os.path.relpath(p)}: make)"
    drc, lvs, _ = read_result(p)
    ok = drc == 0 and lvs == "match"
    return ok, "" if ok else f"DRC {drc if drc >= 0 else 'no report'} / LVS {lvs}"


def owed_rows(S, root, build):
    rows = []
    for c in S["owed_cells"]:
        if not os.path.isdir(os.path.join(root, "cells", c["name"])):
            rows.append(f"owed cell {c['name']} ({c['function']}): not built")
            continue
        ok, why = signed_off(build, c["name"])
        if not ok:
            rows.append(f"owed cell {c['name']}: not signed off ({why})")
    for b in S["owed_blocks"]:
        if not os.path.exists(os.path.join(root, b["report"])):
            rows.append(f"owed block {b['name']} ({b['what']}): not built ({b['report']} missing)")
    sw = S["sweep"]
    p = os.path.join(root, sw["report"])
    n = None
    if os.path.exists(p):
        m = re.search(r"(\d+) of (\d+) functions built", open(p).read())
        n = int(m.group(1)) if m else None
    if n is None or n < sw["functions"]:
        rows.append(f"function sweep: {0 if n is None else n} of {sw['functions']} threshold functions built "
                    f"({sw['report']}{' missing' if not os.path.exists(p) else ''})")
    return rows


def compact_rows(S, root):
    """The compact circuit's owed benches (spec compact_owed): worst setup and hold at each corner, for every cell
    with compact figures in reports/arch.json (absent, or its record stale, when arch.json has no setup there)."""
    rec = arch_record(root)
    if rec is None:
        return ["compact circuit: reports/arch.json missing (make arch-report-commit)"]
    rows = []
    for cell, d in sorted(rec.items()):
        miss = [k for k in S["compact_owed"]["setup_hold"] if f"setup_{k}_ps" not in d.get("compact", {})]
        if miss:
            rows.append(f"compact circuit {cell}: worst setup/hold not measured or stale at {', '.join(miss)} "
                        f"(make arch-cons arch-report-commit)")
    return rows


def corners_line(root, script, key):
    """The corners a test script names on its line KEY="..." (none when the script or the line is missing)."""
    p = os.path.join(root, "tests", "flow", script)
    m = re.search(r'^' + key + r'="([^"]*)"', open(p).read(), re.M) if os.path.exists(p) else None
    return m.group(1).split() if m else []


def corner_rows(S, root):
    rows = []
    tlffs = sorted(c["name"] for c in S["owed_cells"] if c["name"].startswith("scv_tlff")
                   and os.path.isdir(os.path.join(root, "cells", c["name"])))
    # the corners the independent check covers in full, those whose CLK->Y tables it covers, and those whose setup/hold
    # it covers at the first constraint point
    checked = corners_line(root, "t_views_indep.sh", "corners")
    arc_checked = corners_line(root, "t_views_indep_arcs.sh", "arc_corners")
    cons_checked = corners_line(root, "t_views_indep_arcs.sh", "cons_corners")
    for k in S["liberty"]["independently_checked"]:
        lib = f"lib/scv_{S['corners'][k]['liberty']}.lib"
        if not os.path.exists(os.path.join(root, lib)):
            rows.append(f"corner {k}: {lib} not built")
            continue
        old_arcs, old_cons = [], []
        for c in tlffs:
            p = os.path.join(root, "lib", "char", f"{c}_{k}.json")
            r = json.load(open(p)) if os.path.exists(p) else {}
            if "arc_candidates" not in r:
                old_arcs.append(c)
            if "cons_worst" not in r:
                old_cons.append(c)
        if old_arcs:
            rows.append(f"corner {k}: Liberty CLK->Y not worst case for {', '.join(old_arcs)} (lib/char/*_{k}.json "
                        f"from the earlier characteriser; make char-all)")
        if old_cons:
            rows.append(f"corner {k}: Liberty setup/hold not worst case for {', '.join(old_cons)} (scalar, the first "
                        f"sensitising minterm: lib/char/*_{k}.json from the earlier characteriser; make char-cons-{k})")
        if k in arc_checked and k not in checked:
            cons = " and setup/hold at the first constraint point" if k in cons_checked else ""
            rows.append(f"corner {k}: {lib} checked by the independent simulation for CLK->Y delays and transitions"
                        f"{cons} only (tests/flow/t_views_indep_arcs.sh), not its other entry types or points "
                        f"(t_views_indep.sh)")
        elif k not in checked:
            rows.append(f"corner {k}: {lib} not checked by the independent simulation (tests/flow/t_views_indep.sh)")
    return rows


def planted_rows(S, root):
    return [f"planted fault {p['name']}: not built ({p['test']} missing)" for p in S["planted"]
            if not os.path.exists(os.path.join(root, p["test"]))]


def has_devices(cdl):
    """A schematic with transistors (M lines, or X lines of the kit's MOS models)."""
    for line in open(cdl):
        t = line.split()
        if t and (t[0][0] in "Mm" or (t[0][0] in "Xx" and any(w.startswith("sg13_") for w in t))):
            return True
    return False


def library_rows(root, build):
    """Every transistor cell of cells/ self-tapped (its check ran alone and matched in deep LVS too), and the abutment
    array beside every kit cell type (its result's kit_types N/M, written by mk/cells.mk from flow/klayout/array.py)."""
    rows = []
    for name in sorted(os.listdir(os.path.join(root, "cells"))):
        cdl = os.path.join(root, "cells", name, f"{name}.cdl")
        if not os.path.exists(cdl) or not has_devices(cdl):
            continue
        p = os.path.join(build, "check", name, "result.txt")
        if not os.path.exists(p):
            continue    # owed_rows and the summary report a cell without a result
        _, _, kv = read_result(p)
        if kv.get("lvs_context") != "alone" or kv.get("lvs_deep") != "match":
            rows.append(f"cell {name}: not self-tapped (LVS context {kv.get('lvs_context', '?')}, deep LVS "
                        f"{kv.get('lvs_deep', 'not run')}; make check-cells)")
    p = os.path.join(build, "check", "array", "result.txt")
    if os.path.exists(p):
        kv = read_result(p)[2]
        m = re.fullmatch(r"(\d+)/(\d+)", kv.get("kit_types", ""))
        if not m or int(m.group(1)) < int(m.group(2)):
            rows.append(f"abutment array: beside {kv.get('kit_types', 'no record of the')} kit cell types, not every "
                        "one (make check-cells)")
    return rows


def unmet(S, root, build, run=None):
    return (target_rows(S, root, run) + owed_rows(S, root, build) + library_rows(root, build) + corner_rows(S, root)
            + compact_rows(S, root)
            + planted_rows(S, root))


def main(argv):
    args = {"--spec": None, "--root": specmod.ROOT, "--build": None, "--this-run": None, "--misses": None}
    it = iter(argv)
    for a in it:
        if a not in args:
            print(__doc__, file=sys.stderr)
            return 2
        args[a] = next(it, None)
    root = os.path.abspath(args["--root"])
    build = os.path.abspath(args["--build"] or os.path.join(root, "build"))
    try:
        S = specmod.load(args["--spec"])
        rows = unmet(S, root, build, args["--this-run"])
    except specmod.SpecError as e:
        rows = [f"the specification cannot be read: {e}"]
    if args["--misses"] is not None:
        try:
            rows += [f"test miss {m}" for m in open(args["--misses"]).read().splitlines() if m.strip()]
        except OSError as e:
            rows.append(f"the listed misses of make test cannot be read: {e}")
    print(f"\nunmet targets and owed items (spec/scint.yaml): {len(rows)}")
    for r in rows:
        print(f"  UNMET {r}")
    if not rows:
        print("  none: every target is met and every owed item is built")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
