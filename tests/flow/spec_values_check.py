#!/usr/bin/env python3
"""The values the flow hands to the tools equal the specification's (spec/scint.yaml):
  * the block's SDC (flow/openroad/block_sdc.py): clock period, uncertainty, input and output delays, driving cell
    and pin, output load, late and early derates;
  * the corner-RC pairs the block flow is given (the .corner file beside the SDC), every corner;
  * every committed Liberty's header: nominal voltage and temperature, operating conditions, thresholds, the index
    sets of its table templates, default max_transition, Y max_capacitance.
The artefacts are parsed here with their own patterns (not through the writers). Planted copies, each must fail and
name what is wrong: the clock period one unit off in its last digit; one corner's temperature wrong while the other
corners are right; two corners' RC pairs swapped (on a specification with two RC corners, tests/cases/spec/
two_rc.yaml) while the third is right; each derate just past its value on each side; the clock period and one
corner's temperature and one index of a table template written as nan, and the period as a word or of the wrong sign.
A value agrees only if it reads as a finite number within the tolerance of the specification's (the test for
agreement: a NaN fails every comparison).
usage: spec_values_check.py WORKDIR      Prints PASS/FAIL lines; exit 1 on any failure."""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spec  # noqa: E402

fails = 0


def check(name, ok, why=""):
    global fails
    print(f"{'PASS' if ok else 'FAIL'} {name}{'' if ok else ': ' + why}")
    fails += not ok


def num(x):
    """x as a finite number, or None (a word, nan, inf)."""
    try:
        v = float(x)
    except ValueError:
        return None
    return v if math.isfinite(v) else None


def near(x, want, tol):
    """The text x reads as a finite number within tol of want; written as the test for agreement, since every
    comparison with a NaN is false and a test for failure ('> tol') would pass it."""
    v = num(x)
    return v is not None and abs(v - want) <= tol


def sdc_values(text):
    """The SDC's values by command, from its own text."""
    v = {}
    pats = {"clock_period_ns": r"^create_clock\s.*-period\s+(\S+)",
            "clock_uncertainty_ns": r"^set_clock_uncertainty\s+(\S+)",
            "input_delay_ns": r"^set_input_delay\s+(\S+)",
            "output_delay_ns": r"^set_output_delay\s+(\S+)",
            "driving_cell": r"^set_driving_cell\s.*-lib_cell\s+(\S+)",
            "driving_pin": r"^set_driving_cell\s.*-pin\s+(\S+)",
            "output_load_pf": r"^set_load\s+(\S+)",
            "derate_late": r"^set_timing_derate\s+-late\s+(\S+)",
            "derate_early": r"^set_timing_derate\s+-early\s+(\S+)"}
    for k, p in pats.items():
        m = re.findall(p, text, re.M)
        v[k] = m[0] if len(m) == 1 else None  # missing or given twice: no value
    return v


def sdc_wrong(text, S):
    b, d = S["block_sdc"], S["derates"]
    p = b["clock_period_ns"]
    want = {"clock_period_ns": p, "clock_uncertainty_ns": b["clock_uncertainty_ns"],
            "input_delay_ns": b["input_delay_frac"] * p, "output_delay_ns": b["output_delay_frac"] * p,
            "driving_cell": b["driving_cell"], "driving_pin": b["driving_pin"], "output_load_pf": b["output_load_pf"],
            "derate_late": d["late"], "derate_early": d["early"]}
    got = sdc_values(text)
    bad = []
    for k, w in want.items():
        g = got[k]
        if g is None:
            bad.append(f"{k} missing")
        elif isinstance(w, str):
            if g != w:
                bad.append(f"{k} {g} (spec {w})")
        elif not near(g, w, 1e-9 * max(1.0, abs(w))):
            bad.append(f"{k} {g} (spec {w})")
    return bad


def pairs_wrong(text, S):
    got = {}
    for line in text.splitlines():
        f = line.split()
        if f[:1] == ["pair"] and len(f) == 4:
            got[f[1]] = (f[2], f[3])
    bad = []
    for c in S["corners"]:
        rc = S["corner_rc"][c]
        w = (rc, S["rc_corners"][rc])
        if got.get(c) != w:
            bad.append(f"corner {c} paired with {got.get(c)} (spec {w})")
    return bad


def lib_wrong(text, corner, S):
    c, th, lim, li = S["corners"][corner], S["liberty"]["thresholds_pct"], S["limits"], S["liberty"]
    bad = []

    def scalar(attr, want):
        m = re.findall(rf"^\s*{attr}\s*:\s*([^;]+);", text, re.M)
        if not m:
            bad.append(f"{attr} missing")
        elif not all(near(x, want, 1e-9) for x in m):
            bad.append(f"{attr} {', '.join(sorted(set(m)))} (spec {want})")

    scalar("nom_voltage", c["vdd"])
    scalar("nom_temperature", c["temp"])
    scalar("voltage", c["vdd"])
    scalar("temperature", c["temp"])
    for edge in ("rise", "fall"):
        scalar(f"input_threshold_pct_{edge}", th["input"])
        scalar(f"output_threshold_pct_{edge}", th["output"])
        scalar(f"slew_lower_threshold_pct_{edge}", th["slew_lower"])
        scalar(f"slew_upper_threshold_pct_{edge}", th["slew_upper"])
    scalar("default_max_transition", lim["default_max_transition_ns"])
    scalar("max_capacitance", lim["y_max_capacitance_pf"])

    def template(name, want1, want2):
        m = re.search(rf"(lu_table_template|power_lut_template)\s*\({name}\)\s*\{{(.*?)\}}", text, re.S)
        if not m:
            return False
        for k, w in (("index_1", want1), ("index_2", want2)):
            if w is None:
                continue
            i = re.search(rf'{k}\s*\("([^"]*)"\)', m.group(2))
            got = i.group(1).split(",") if i else None
            if got is None or len(got) != len(w) or not all(near(a, b, 1e-9) for a, b in zip(got, w)):
                bad.append(f"{name} {k} {i.group(1) if i else 'missing'} (spec {w})")
        return True

    for name in ("delay_template_7x7", "power_template_7x7"):
        if not template(name, li["delay_slew_ns"], li["delay_load_pf"]):
            bad.append(f"{name} missing")
    template("constraint_template_4x4", li["constraint_slew_ns"], li["constraint_slew_ns"])  # worst-case files only
    template("passive_power_template_7x1", li["delay_slew_ns"], None)
    return bad


def main():
    wd = sys.argv[1]
    os.makedirs(wd, exist_ok=True)
    S = spec.load()
    sdc, cor = os.path.join(wd, "block.sdc"), os.path.join(wd, "block.corner")
    r = subprocess.run([sys.executable, "flow/openroad/block_sdc.py", sdc, cor], cwd=ROOT, capture_output=True,
                       text=True)
    if r.returncode:
        check("spec_values_sdc_written", False, r.stderr.strip())
        return 1
    sdc_text, cor_text = open(sdc).read(), open(cor).read()
    bad = sdc_wrong(sdc_text, S)
    check("spec_values_block_sdc", not bad, "; ".join(bad))
    bad = pairs_wrong(cor_text, S)
    check("spec_values_corner_rc_pairs", not bad, "; ".join(bad))
    libs = {}
    for k, c in S["corners"].items():
        p = os.path.join(ROOT, "lib", f"scv_{c['liberty']}.lib")
        if not os.path.exists(p):
            check(f"spec_values_liberty_{k}", False, f"{os.path.relpath(p, ROOT)} missing")
            continue
        libs[k] = open(p).read()
        bad = lib_wrong(libs[k], k, S)
        check(f"spec_values_liberty_{k}", not bad, "; ".join(bad))

    # ---- planted copies
    def planted(name, bad, must):
        check(f"planted_{name}_caught", bool(bad) and any(must in b for b in bad),
              f"reported {bad or 'nothing'} (must name '{must}')")

    p = S["block_sdc"]["clock_period_ns"]
    m = re.search(r"-period\s+(\S+)", sdc_text).group(1)
    last = len(m.split(".")[1]) if "." in m else 0
    step = 10 ** -last
    for sign, tag in ((1, "up"), (-1, "down")):
        v = f"{p + sign * step:.{last}f}"
        planted(f"clock_period_last_digit_{tag}", sdc_wrong(sdc_text.replace(f"-period {m}", f"-period {v}"), S),
                "clock_period_ns")
    # values no comparison can pass: not a number, of the wrong sign
    for tag, v in (("nan", "nan"), ("word", "N/A"), ("negative", f"-{m}")):
        planted(f"clock_period_{tag}", sdc_wrong(sdc_text.replace(f"-period {m}", f"-period {v}"), S),
                "clock_period_ns")
    for kind in ("late", "early"):
        d = S["derates"][kind]
        cur = re.search(rf"-{kind}\s+(\S+)", sdc_text).group(1)
        for sign, tag in ((1, "above"), (-1, "below")):
            v = d + sign * 1e-3
            planted(f"derate_{kind}_just_{tag}",
                    sdc_wrong(sdc_text.replace(f"-{kind} {cur}", f"-{kind} {v:.3f}"), S), f"derate_{kind}")
        # just inside: the same value written differently must pass
        check(f"derate_{kind}_same_value_passes",
              not sdc_wrong(sdc_text.replace(f"-{kind} {cur}", f"-{kind} {d:.6f}"), S))
    # one corner's temperature wrong, the others right: only that corner's file is flagged
    k0 = sorted(libs)[-1]
    t0 = S["corners"][k0]["temp"]
    bad_lib = re.sub(r"(nom_temperature\s*:\s*)[^;]+;", rf"\g<1>{t0 + 1};", libs[k0])
    flagged = [k for k in libs if lib_wrong(bad_lib if k == k0 else libs[k], k, S)]
    check(f"planted_one_corner_temperature_caught", flagged == [k0],
          f"corners flagged {flagged} (planted {k0} nom_temperature {t0 + 1})")
    nan_lib = re.sub(r"(nom_temperature\s*:\s*)[^;]+;", r"\g<1>nan;", libs[k0])
    flagged = [k for k in libs if lib_wrong(nan_lib if k == k0 else libs[k], k, S)]
    check(f"planted_one_corner_temperature_nan_caught", flagged == [k0],
          f"corners flagged {flagged} (planted {k0} nom_temperature nan)")
    idx = re.search(r'(delay_template_7x7\s*\)\s*\{[^}]*?index_1\s*\(")([^,"]+)', libs[k0])
    bad = lib_wrong(libs[k0][:idx.start(2)] + "nan" + libs[k0][idx.end(2):], k0, S)
    planted("template_index_nan", bad, "delay_template_7x7 index_1")
    # two corners' RC pairs swapped, the third right (a specification with two RC corners)
    S2 = spec.load(os.path.join(ROOT, "tests", "cases", "spec", "two_rc.yaml"))
    r = subprocess.run([sys.executable, "flow/openroad/block_sdc.py", sdc + ".2", cor + ".2", "--spec",
                        os.path.join(ROOT, "tests", "cases", "spec", "two_rc.yaml")], cwd=ROOT, capture_output=True,
                       text=True)
    good = open(cor + ".2").read() if r.returncode == 0 else ""
    check("spec_values_two_rc_pairs", r.returncode == 0 and not pairs_wrong(good, S2), r.stderr.strip())
    lines = good.splitlines()
    pl = [i for i, l in enumerate(lines) if l.startswith("pair ")]
    a, b = pl[0], pl[1]
    fa, fb = lines[a].split(), lines[b].split()
    lines[a] = " ".join(fa[:2] + fb[2:])
    lines[b] = " ".join(fb[:2] + fa[2:])
    bad = pairs_wrong("\n".join(lines), S2)
    check("planted_rc_pair_swap_caught", len(bad) == 2 and fa[1] in bad[0] + bad[1] and fb[1] in bad[0] + bad[1],
          f"reported {bad}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
