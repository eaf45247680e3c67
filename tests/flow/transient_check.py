#!/usr/bin/env python3
"""The benches' transient settings (spec/scint.yaml `transient:`) against the reference settings
(`transient_check:`): two results of the same bench, one with each, must agree on every logic value, and every
clk->Y delay of a right result within `delay_tolerance_ps`. A right result switched (the bench loads the opposite class
first), so both its delays must be measured (finite, > 0); only a row wrong in both with no delay (-1) in both is not
compared. A delay that is NaN, negative or missing on a row that switched fails.

  transient_check.py table REF NEW     `scint-vote bench` truth tables (lines "corner minterm expect Y delay_ps")
  transient_check.py mc REF NEW        `scint-vote bench --mc --csv` files: per sample the 32 outputs (X where the
                                       cycle before was wrong) equal, the worst-minterm delay of a right sample
  transient_check.py planted WORKDIR   planted copies of a made-up table: a delay just past the tolerance on each
                                       side, a flipped output in one corner while the others are right, a reference
                                       delay of the wrong sign or none (-1) on a right row, a bench delay NaN or none
                                       must fail; a delay just inside passes; likewise a Monte Carlo pair: a worst
                                       delay NaN or none (-1) on a right sample fails, one just inside passes
Prints one PASS/FAIL line per comparison; exit 1 on any failure, 2 on a file it cannot read (FILE:LINE)."""
import csv
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spec  # noqa: E402


def tolerance():
    return float(spec.load()["transient_check"]["delay_tolerance_ps"])


def read_table(path):
    """{(corner, minterm): (expect, y, delay)} from a bench table; errors name FILE:LINE."""
    rows = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if line.startswith("#") or not line.strip():
                continue
            p = line.split()
            if len(p) < 5 or len(p[1]) != 5:
                sys.exit(f"{path}:{n}: not a bench table line: {line.strip()}")
            rows[(p[0], p[1])] = (p[2], p[3], float(p[4]))
    if not rows:
        sys.exit(f"{path}:1: no bench table lines")
    return rows


def same_delay(a, b, tol):
    """Two measured clk->Y delays (ps) agree: both finite and positive, within tol. Written as the test for
    agreement, since every comparison with a NaN is false and a test for failure ('> tol') would pass it."""
    return all(math.isfinite(x) and x > 0 for x in (a, b)) and abs(a - b) <= tol


def compare_tables(ref, new, tol):
    """Why the two tables disagree, one string per disagreement (empty: they agree)."""
    bad = []
    if set(ref) != set(new):
        bad.append(f"different minterms/corners: {sorted(set(ref) ^ set(new))[:4]}")
    for k in sorted(set(ref) & set(new)):
        (er, yr, dr), (en, yn, dn) = ref[k], new[k]
        if yr != yn:
            bad.append(f"{k[0]} {k[1]}: Y {yr} with the reference settings, {yn} with the bench's")
        elif yr != er and dr == dn == -1:
            continue  # wrong in both and Y did not switch in either: no delay to compare
        elif not same_delay(dr, dn, tol):
            # a right row switched on the evaluating edge, a wrong one with a delay switched too
            bad.append(f"{k[0]} {k[1]}: clk->Y {dn:.1f} ps vs {dr:.1f} ps (tolerance {tol} ps; both must be "
                       f"measured, > 0)")
    return bad


def read_mc(path):
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows or "table" not in rows[0]:
        sys.exit(f"{path}:1: not a Monte Carlo CSV (no table column)")
    return rows


def compare_mc(ref, new, tol):
    bad = []
    if len(ref) != len(new):
        return [f"{len(ref)} samples vs {len(new)}"]
    for a, b in zip(ref, new):
        if a["seed"] != b["seed"] or a["copy"] != b["copy"]:
            bad.append(f"sample {a['sample']}: seed/copy {a['seed']}/{a['copy']} vs {b['seed']}/{b['copy']}")
        elif a["table"] != b["table"]:
            bad.append(f"seed {a['seed']}: outputs {a['table']} vs {b['table']}")
        elif int(a["correct"]) == 32 and not same_delay(float(a["max_delay_ps"]), float(b["max_delay_ps"]), tol):
            # all 32 right: every minterm switched, so the worst delay is measured on both sides
            bad.append(f"seed {a['seed']}: worst clk->Y {b['max_delay_ps']} ps vs {a['max_delay_ps']} ps "
                       f"(tolerance {tol} ps; both must be measured, > 0)")
    return bad


def report(name, bad):
    print(f"{'PASS' if not bad else 'FAIL'} {name}" + ("" if not bad else ": " + "; ".join(bad[:5])))
    return not bad


def planted(work):
    """Made-up tables (three corners, four minterms) with one item changed at a time."""
    tol = tolerance()
    os.makedirs(work, exist_ok=True)
    base = {(c, m): ("1", "1", 400.0 + i) for c in ("tt", "ss", "ff") for i, m in enumerate(("00111", "01011", "10101", "11001"))}
    base[("ss", "00000")] = ("0", "0", 395.0)   # an off-set minterm: Y falls from the opposite class's 1
    base[("tt", "00000")] = ("0", "1", -1.0)    # wrong in both, Y did not switch: not compared

    def write(name, rows):
        p = os.path.join(work, name)
        with open(p, "w") as f:
            f.write("# corner minterm(ABCDE) expect Y delay_ps\n")
            for (c, m), (e, y, d) in sorted(rows.items()):
                f.write(f"{c} {m} {e} {y} {d:.2f}\n")
        return read_table(p)

    ref = write("ref.txt", base)
    ok = True
    k = ("ss", "01011")   # one minterm of one corner; the other corners stay equal
    for name, change, must_fail in (("delay just past the tolerance, later", +(tol + 0.05), True),
                                    ("delay just past the tolerance, earlier", -(tol + 0.05), True),
                                    ("delay just inside the tolerance", +(tol - 0.05), False),
                                    ("delay just inside the tolerance, earlier", -(tol - 0.05), False)):
        rows = dict(base)
        e, y, d = rows[k]
        rows[k] = (e, y, d + change)
        caught = bool(compare_tables(ref, write("p.txt", rows), tol))
        ok &= report(f"planted {name} ({k[0]} only) {'caught' if must_fail else 'passes'}", [] if caught == must_fail else
                     [f"the comparison {'passed' if must_fail else 'failed'}"])
    rows = dict(base)
    rows[("ff", "10101")] = ("1", "0", -1.0)
    caught = bool(compare_tables(ref, write("p.txt", rows), tol))
    ok &= report("planted flipped output (ff only) caught", [] if caught else ["the comparison passed"])
    rows = dict(base)
    rows[("ss", "00000")] = ("0", "1", 410.0)
    caught = bool(compare_tables(ref, write("p.txt", rows), tol))
    ok &= report("planted flipped output of an off-set minterm (ss only) caught", [] if caught else ["the comparison passed"])
    # a delay that is no measurement on a row that switched: in the reference (wrong sign, none) or the bench (NaN,
    # none); the unchanged tables, with their row wrong in both and no delay, pass
    e, y, d = base[k]
    for name, side, value in (("reference delay of the wrong sign", "ref", -3.0), ("reference no delay", "ref", -1.0),
                              ("bench delay NaN", "new", float("nan")), ("bench no delay", "new", -1.0)):
        rows = dict(base)
        rows[k] = (e, y, value)
        p = write("p.txt", rows)
        caught = bool(compare_tables(p, ref, tol) if side == "ref" else compare_tables(ref, p, tol))
        ok &= report(f"planted {name} on a right row ({k[0]} only) caught", [] if caught else ["the comparison passed"])
    ok &= report("planted unchanged tables (a row wrong in both, no delay) pass",
                 compare_tables(ref, write("p.txt", base), tol))
    # Monte Carlo: the worst delay of a right sample (32 correct); a wrong sample's is not compared
    def mc(delay, wrong_delay="-1.00"):
        rows = [{"sample": "0", "seed": "3", "copy": "0", "correct": "32", "max_delay_ps": delay, "table": "01" * 16},
                {"sample": "1", "seed": "4", "copy": "0", "correct": "31", "max_delay_ps": wrong_delay,
                 "table": "X1" + "01" * 15}]
        p = os.path.join(work, "mc.csv")
        with open(p, "w", newline="") as f:
            w = csv.DictWriter(f, fieldnames=list(rows[0]))
            w.writeheader()
            w.writerows(rows)
        return read_mc(p)
    mref = mc("412.00")
    for name, delay, must_fail in (("worst delay NaN", "nan", True), ("worst delay none (-1)", "-1.00", True),
                                   ("worst delay just past the tolerance", f"{412 + tol + 0.05:.2f}", True),
                                   ("worst delay just inside the tolerance", f"{412 + tol - 0.05:.2f}", False)):
        caught = bool(compare_mc(mref, mc(delay, "450.00"), tol))
        ok &= report(f"planted mc {name} of a right sample {'caught' if must_fail else 'passes'}",
                     [] if caught == must_fail else [f"the comparison {'passed' if must_fail else 'failed'}"])
    caught = bool(compare_mc(mc("-1.00"), mc("-1.00"), tol))
    ok &= report("planted mc no worst delay (-1) on both sides of a right sample caught",
                 [] if caught else ["the comparison passed"])
    return ok


def main(argv):
    if len(argv) == 2 and argv[0] == "planted":
        return 0 if planted(argv[1]) else 1
    if len(argv) != 3 or argv[0] not in ("table", "mc"):
        sys.exit(__doc__)
    kind, ref, new = argv
    tol = tolerance()
    if kind == "table":
        bad = compare_tables(read_table(ref), read_table(new), tol)
    else:
        bad = compare_mc(read_mc(ref), read_mc(new), tol)
    return 0 if report(f"{os.path.basename(new)} agrees with {os.path.basename(ref)} (logic values; clk->Y within "
                       f"{tol} ps)", bad) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
