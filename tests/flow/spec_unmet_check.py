#!/usr/bin/env python3
"""The specification reader (flow/spec.py) and the unmet list (flow/unmet.py) on the cases of tests/cases/spec/.
  * a bad file is refused naming FILE:LINE of the fault (syntax, unknown figure, a corner paired with no RC corner, a
    key given twice, an unknown key asked for), with no value printed;
  * every target kind just inside its limit is not listed and just past it is, on each side (max and min), the Monte
    Carlo sample count just short of its minimum is listed; a record that is missing is listed as not built;
  * a record of a ratio's kit or our value, or of a clk->Y delay, that is negative, zero, NaN or "n/a" (a bench
    summary line of flow/arch_report.py with no delay or a table not all correct) is listed as invalid, never met;
  * an owed cell absent, present but not signed off, and signed off; a corner where one cell of two is not worst
    case (its CLK->Y tables, or its setup/hold) names that cell only; a corner checked independently for CLK->Y
    only is listed; a planted fault whose test is missing is listed.
Prints one PASS/FAIL line per check; exit 1 on any failure."""
import json
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spec  # noqa: E402
import unmet  # noqa: E402
import arch_report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "spec")
fails = 0


def check(name, ok, why=""):
    global fails
    print(f"{'PASS' if ok else 'FAIL'} {name}{'' if ok else ': ' + why}")
    fails += not ok


# ---- the reader: FILE:LINE errors, nothing printed on stdout
for case, line in (("bad_syntax.yaml", 3), ("bad_figure.yaml", 15), ("bad_rc_pair.yaml", 7),
                   ("bad_twice.yaml", 6)):
    p = subprocess.run([sys.executable, "flow/spec.py", "get", "corners.typ.vdd", "--spec",
                        os.path.join(CASES, case)], cwd=ROOT, capture_output=True, text=True)
    want = f"{case}:{line}:"
    check(f"spec_refuses_{case[:-5]}", p.returncode == 2 and want in p.stderr and not p.stdout,
          f"exit {p.returncode}, stdout {p.stdout!r}, stderr {p.stderr.strip()!r} (want '{want}')")
p = subprocess.run([sys.executable, "flow/spec.py", "get", "corners.nokit.vdd", "--spec",
                    os.path.join(CASES, "minimal.yaml")], cwd=ROOT, capture_output=True, text=True)
check("spec_unknown_key_refused", p.returncode == 2 and "minimal.yaml:3:" in p.stderr and not p.stdout,
      f"exit {p.returncode}, {p.stderr.strip()!r}")
p = subprocess.run([sys.executable, "flow/spec.py", "get", "corners.slow.temp", "--spec",
                    os.path.join(CASES, "minimal.yaml")], cwd=ROOT, capture_output=True, text=True)
check("spec_get_value", p.returncode == 0 and p.stdout.strip() == "125", f"{p.stdout!r} {p.stderr!r}")
p = subprocess.run([sys.executable, "flow/spec.py", "check"], cwd=ROOT, capture_output=True, text=True)
check("spec_committed_file_valid", p.returncode == 0, p.stderr.strip())

# ---- the unmet list on a made-up tree of records
S = spec.load(os.path.join(CASES, "minimal.yaml"))
TT = S["corners"]["typ"]
EPS = 1e-4


def tree(area=0.45, delay=0.40, energy=0.90, area_kit=1.0, delay_kit=1.0, energy_kit=1.0, mc=(1000, 1000),
         make_s=3600, cells=("a", "b"), drc=(0, 0),
         worst=("typ", "slow"), arcs=("typ", "slow"), indep=("typ", "slow"), arc_indep=(), cons_indep=(), demo=True,
         sweep=117,
         planted=True,
         ctx=("alone", "alone"), deep=("match", "match"), kit_types="80/80", arch=(48, 199, 200, 350.0),
         ideal=32, setup=("typ",)):
    d = tempfile.mkdtemp(prefix="unmet-")
    os.makedirs(os.path.join(d, "reports"))
    os.makedirs(os.path.join(d, "lib", "char"))
    os.makedirs(os.path.join(d, "tests", "flow"))
    json.dump({"scv_tlff5_a_1": {"typ": {"area": [area_kit, area], "total_delay": [1.0, 0.3]},
                                 "slow": {"area": [1.0, area], "total_delay": [delay_kit, delay]}}},
              open(os.path.join(d, "reports", "ppa.json"), "w"))
    if energy is not None:
        json.dump({"scv_tlff5_a_1": {"typ": {"kit_pj": energy_kit, "ours_pj": energy}}},
                  open(os.path.join(d, "reports", "energy_bench.json"), "w"))
    if mc is not None:
        open(os.path.join(d, "reports", "postlayout.md"), "w").write(
            f"## Monte Carlo, {TT['model']}_mismatch {TT['vdd']} V {TT['temp']} C\n\n"
            "| cell | variant | samples | yield (32/32) |\n|---|---|---|---|\n"
            f"| scv_tlff5_a_1 | robust | {mc[1]} | {mc[0]}/{mc[1]} ({100 * mc[0] / mc[1]:.1f}%) |\n")
    open(os.path.join(d, "tests", "flow", "durations.txt"), "w").write(f"# (2 cores: {make_s} s in all)\n")
    for k, c in enumerate(cells):
        name = f"scv_tlff5_{c}_1"
        os.makedirs(os.path.join(d, "cells", name))
        os.makedirs(os.path.join(d, "build", "check", name))
        open(os.path.join(d, "build", "check", name, "result.txt"), "w").write(
            f"drc {drc[k]}\nlvs match\nlvs_context {ctx[k]}\nlvs_deep {deep[k]}\n")
        open(os.path.join(d, "cells", name, f"{name}.cdl"), "w").write(
            f".SUBCKT {name} A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS\n")
        for corner in ("typ", "slow"):
            rec = {**({"cons_worst": {}} if corner in worst or (corner, c) in worst else {}),
                   **({"arc_candidates": {}} if corner in arcs or (corner, c) in arcs else {})}
            json.dump(rec, open(os.path.join(d, "lib", "char", f"{name}_{corner}.json"), "w"))
    for corner in ("typ", "slow"):
        open(os.path.join(d, "lib", f"scv_{S['corners'][corner]['liberty']}.lib"), "w").write("")
    if arch is not None:
        c = {"fingers": arch[0], "mc_ss": {"right": arch[1], "samples": arch[2]}, "clk_to_y_tt_load_ps": arch[3],
             **({"table_ideal_tt": ideal} if ideal is not None else {}),
             **{f"setup_{k}_ps": 10.0 for k in setup}}
        json.dump({"scv_tlff5_a_1": {"compact": c}}, open(os.path.join(d, "reports", "arch.json"), "w"))
    os.makedirs(os.path.join(d, "build", "check", "array"))
    open(os.path.join(d, "build", "check", "array", "result.txt"), "w").write(
        "drc 0\nlvs n/a\n" + (f"kit_types {kit_types}\n" if kit_types else ""))
    open(os.path.join(d, "tests", "flow", "t_views_indep.sh"), "w").write(f'corners="{" ".join(indep)}"\n')
    open(os.path.join(d, "tests", "flow", "t_views_indep_arcs.sh"), "w").write(
        f'arc_corners="{" ".join(arc_indep)}"\n' + (f'cons_corners="{" ".join(cons_indep)}"\n' if cons_indep else ""))
    if demo:
        open(os.path.join(d, "reports", "demo.md"), "w").write("demo\n")
    if sweep is not None:
        open(os.path.join(d, "reports", "sweep.md"), "w").write(f"{sweep} of 117 functions built\n")
    if planted:
        open(os.path.join(d, "tests", "flow", "t_planted_drc.sh"), "w").write("")
    return d


def rows(run=None, **kw):
    d = tree(**kw)
    try:
        return unmet.unmet(S, d, os.path.join(d, "build"), run)
    finally:
        shutil.rmtree(d)


base = rows()
check("unmet_all_at_limit_empty", base == [], "; ".join(base))
for name, kw, key in (
        ("area_just_past", {"area": 0.45 + EPS}, "area_ratio"),
        ("delay_just_past", {"delay": 0.40 + EPS}, "total_delay_ratio"),
        ("energy_just_past", {"energy": 0.90 + EPS}, "energy_ratio_same_bench"),
        ("energy_not_built", {"energy": None}, "energy_ratio_same_bench scv_tlff5_a_1 typ: reports/energy_bench.json missing"),
        ("mc_yield_just_short", {"mc": (999, 1000)}, "mc_yield_design_code"),
        ("mc_samples_just_short", {"mc": (999, 999)}, "mc_yield_design_code"),
        ("mc_not_built", {"mc": None}, "mc_yield_design_code scv_tlff5_a_1 typ: reports/postlayout.md missing"),
        ("make_test_just_past", {"make_s": 3601}, "make_test_s_2core"),
        ("owed_cell_absent", {"cells": ("a",)}, "owed cell scv_tlff5_b_1"),
        ("owed_cell_not_signed_off", {"drc": (0, 1)}, "owed cell scv_tlff5_b_1: not signed off (DRC 1"),
        ("corner_one_cell_cons_not_worst", {"worst": ("typ", ("slow", "a"))},
         "corner slow: Liberty setup/hold not worst case for scv_tlff5_b_1 ("),
        ("corner_one_cell_arcs_not_worst", {"arcs": ("typ", ("slow", "a"))},
         "corner slow: Liberty CLK->Y not worst case for scv_tlff5_b_1 ("),
        ("corner_not_checked", {"indep": ("typ",)}, "corner slow: lib/scv_slow_1p08V_125C.lib not checked"),
        ("corner_arcs_only_checked", {"indep": ("typ",), "arc_indep": ("slow",)},
         "corner slow: lib/scv_slow_1p08V_125C.lib checked by the independent simulation for CLK->Y delays and "
         "transitions only"),
        ("corner_arcs_and_first_cons_checked", {"indep": ("typ",), "arc_indep": ("slow",), "cons_indep": ("slow",)},
         "corner slow: lib/scv_slow_1p08V_125C.lib checked by the independent simulation for CLK->Y delays and "
         "transitions and setup/hold at the first constraint point only"),
        ("block_not_built", {"demo": False}, "owed block demo"),
        ("sweep_one_short", {"sweep": 116}, "function sweep: 116 of 117"),
        ("planted_test_missing", {"planted": False}, "planted fault drc_damage"),
        ("one_cell_in_tap_context", {"ctx": ("alone", "ctx_scv_tlff5_b_1")}, "cell scv_tlff5_b_1: not self-tapped"),
        ("one_cell_deep_lvs_fails", {"deep": ("MISMATCH", "match")}, "cell scv_tlff5_a_1: not self-tapped"),
        ("array_one_kit_type_short", {"kit_types": "79/80"}, "abutment array: beside 79/80"),
        ("array_without_record", {"kit_types": None}, "abutment array: beside no record"),
        ("arch_fingers_one_past", {"arch": (49, 199, 200, 350.0)}, "arch_fingers scv_tlff5_a_1: measured 49"),
        ("arch_mc_one_sample_short", {"arch": (48, 198, 200, 350.0)}, "arch_mc_yield scv_tlff5_a_1 slow: measured 99.0%"),
        ("arch_mc_too_few_samples", {"arch": (48, 199, 199, 350.0)}, "arch_mc_yield scv_tlff5_a_1 slow"),
        ("arch_delay_just_past", {"arch": (48, 199, 200, 350.0 + EPS)}, "arch_clk_to_y_load_ps scv_tlff5_a_1 typ"),
        ("arch_ideal_one_wrong", {"ideal": 31}, "arch_ideal_right scv_tlff5_a_1 typ: measured 31"),
        ("arch_ideal_not_run", {"ideal": None}, "arch_ideal_right scv_tlff5_a_1 typ: not run"),
        ("arch_setup_hold_not_measured", {"setup": ()}, "compact circuit scv_tlff5_a_1: worst setup/hold not measured"),
        ("arch_not_built", {"arch": None}, "arch_fingers scv_tlff5_a_1: reports/arch.json missing")):
    r = rows(**kw)
    # a missing record lists each of its targets and the owed benches; every other case exactly one row
    want = 5 if name == "arch_not_built" else 1
    check(f"unmet_{name}_listed", len(r) == want and r[0].startswith(key), "; ".join(r) or "nothing listed")
# a value of the wrong sign, zero or NaN on either side of a ratio (each of which met the one-sided bound before:
# ours -0.1 / kit 0.25 = -0.4 <= 0.90, NaN > max is False), both sides negative (a positive ratio), and a clk->Y
# delay <= 0, NaN or n/a: one row saying the record is invalid
NAN = float("nan")
for fig, ours, kit in (("area", "area", "area_kit"), ("delay", "delay", "delay_kit"),
                       ("energy", "energy", "energy_kit")):
    key = {"area": "area_ratio", "delay": "total_delay_ratio", "energy": "energy_ratio_same_bench"}[fig]
    for tag, kw in (("ours_negative", {ours: -0.1}), ("ours_zero", {ours: 0.0}), ("ours_nan", {ours: NAN}),
                    ("kit_negative", {kit: -0.25}), ("kit_zero", {kit: 0.0}), ("kit_nan", {kit: NAN}),
                    ("both_negative", {ours: -0.1, kit: -1.0})):
        r = rows(**kw)
        check(f"unmet_{fig}_{tag}_invalid_listed", len(r) == 1 and r[0].startswith(key) and "record invalid" in r[0],
              "; ".join(r) or "nothing listed")
for tag, v in (("negative", -5.0), ("zero", 0.0), ("nan", NAN), ("na", "n/a")):
    r = rows(arch=(48, 199, 200, v))
    check(f"unmet_arch_delay_{tag}_invalid_listed", len(r) == 1 and r[0].startswith("arch_clk_to_y_load_ps")
          and "record invalid" in r[0], "; ".join(r) or "nothing listed")
# the backstop of every upper bound: a finger count or a test time of zero or below is invalid too
for tag, kw in (("arch_fingers_zero", {"arch": (0, 199, 200, 350.0)}), ("make_test_zero", {"make_s": 0})):
    r = rows(**kw)
    check(f"unmet_{tag}_invalid_listed", len(r) == 1 and "record invalid" in r[0], "; ".join(r) or "nothing listed")
# flow/arch_report.py on bench summary lines: the delay of `scint-vote bench` is n/a when a minterm has none; an older
# line's number stands only when all 32 are correct and it is > 0; each n/a delay is then listed, a good one is not
_tt = spec.load()["corners"]["typ"]
HEAD = f"# tt ({_tt['model']} {_tt['vdd']} V {_tt['temp']} C): "   # the bench's summary head, from the spec
for tag, line, want in (("no_delay", "32/32 correct, max clk->Y n/a (3 minterm(s) without a delay)", "n/a"),
                        ("wrong_table", "31/32 correct, max clk->Y n/a", "n/a"),
                        ("wrong_table_old_number", "31/32 correct, max clk->Y 250.0 ps", "n/a"),
                        ("zero_old_number", "32/32 correct, max clk->Y 0.0 ps", "n/a"),
                        ("good", "32/32 correct, max clk->Y 320.1 ps", 320.1)):
    got = arch_report.table_figures(HEAD + line + "\n").get("tt", (None, None))[1]
    r = rows(arch=(48, 199, 200, got)) if got is not None else ["not read"]
    ok = got == want and (r == [] if want != "n/a" else len(r) == 1 and "record invalid" in r[0])
    check(f"arch_report_table_{tag}_{'listed' if want == 'n/a' else 'not_listed'}", ok,
          f"clk->Y {got!r}; unmet: {'; '.join(r) or 'nothing'}")
for name, kw in (("area_just_inside", {"area": 0.45 - EPS}), ("delay_just_inside", {"delay": 0.40 - EPS}),
                 ("energy_just_inside", {"energy": 0.90 - EPS}), ("make_test_just_inside", {"make_s": 3599}),
                 ("arch_delay_just_inside", {"arch": (48, 199, 200, 350.0 - EPS)}),
                 ("arch_mc_all_right", {"arch": (47, 200, 200, 300.0)})):
    r = rows(**kw)
    check(f"unmet_{name}_not_listed", r == [], "; ".join(r))
# make test's own time (tests/run.py --this-run CORES:WALL_S:CORE_S) beside the record (durations.txt, 3000 s here):
# the larger stands; on 2 cores the wall time, on any other count core-seconds / 2; a record of a faster run must not
# hide a slow one, and an unreadable time is a row, never met
for name, run, listed in (("this_run_2core_just_past", "2:3601:7000", True),
                          ("this_run_2core_just_inside", "2:3599:7000", False),
                          ("this_run_8core_just_past", "8:900:7202", True),
                          ("this_run_8core_just_inside", "8:900:7198", False),
                          ("this_run_1core_just_past", "1:9000:7202", True),
                          ("this_run_faster_record_slow", "2:1000:2000", False),   # the record (3000 s) stands
                          ("this_run_subset", "subset", False),
                          ("this_run_garbled", "2:abc:7000", True), ("this_run_no_cores", "0:100:200", True),
                          ("this_run_missing_field", "2:3601", True)):
    r = rows(run=run, make_s=3000)
    hit = [x for x in r if x.startswith("make_test_s_2core")]
    check(f"unmet_{name}_{'listed' if listed else 'not_listed'}", bool(hit) == listed and len(r) == len(hit),
          "; ".join(r) or "nothing listed")


def record_rows(text):
    """The unmet rows of a tree whose tests/flow/durations.txt holds text."""
    d = tree()
    open(os.path.join(d, "tests", "flow", "durations.txt"), "w").write(text)
    try:
        return unmet.unmet(S, d, os.path.join(d, "build"))
    finally:
        shutil.rmtree(d)


# a total that is no whole number of seconds standing alone is no total (the list says so; it is never met)
for name, text in (("record_decimal_total", "# 2942.6 s in all\n"), ("record_thousands_total", "# 12,345 s in all\n")):
    r = record_rows(text)
    check(f"unmet_{name}_not_measured", len(r) == 1 and "not measured" in r[0], "; ".join(r) or "nothing listed")
# a run whose core-seconds need more than its wall time on 2 cores: the core-seconds stand
r = rows(run="2:100:7202", make_s=3000)
check("unmet_this_run_2core_core_seconds_listed", len(r) == 1 and "7202 core-seconds" in r[0],
      "; ".join(r) or "nothing")
# a Monte Carlo record with more right than samples is invalid, never a yield above the bound
r = rows(arch=(48, 201, 200, 350.0))
check("unmet_arch_mc_more_right_than_samples_invalid", len(r) == 1 and "record invalid" in r[0],
      "; ".join(r) or "nothing")
# a record of two runs: the larger total stands, in either order
for name, text in (("record_slow_run_second", "# 2000 s in all, then 3601 s in all\n"),
                   ("record_slow_run_first", "# 3601 s in all, then 2000 s in all\n")):
    r = record_rows(text)
    check(f"unmet_{name}_listed", len(r) == 1 and "measured 3601" in r[0], "; ".join(r) or "nothing listed")
# make test's listed misses (tests/run.py --misses FILE: a test's MISS lines): each one a row; an unreadable file a row
for name, content, want in (("misses_two_listed", "views_indep_arcs/x: why\nviews_indep_arcs/y: why\n", 2),
                            ("misses_none", "", 0), ("misses_file_missing", None, 1)):
    d = tree()
    mf = os.path.join(d, "misses.txt")
    if content is not None:
        open(mf, "w").write(content)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "unmet.py"), "--root", d, "--build",
                        os.path.join(d, "build"), "--misses", mf], capture_output=True, text=True)
    shutil.rmtree(d)
    got = [x for x in p.stdout.splitlines() if "UNMET test miss" in x or "listed misses" in x]
    check(f"unmet_{name}", p.returncode == 0 and len(got) == want, p.stdout[-300:] + p.stderr[-300:])
r = rows(run="2:1000:2000", make_s=3601)
check("unmet_this_run_fast_record_slow_listed", any("measured 3601" in x for x in r), "; ".join(r) or "nothing")
sys.exit(1 if fails else 0)
