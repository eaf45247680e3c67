#!/usr/bin/env python3
"""Re-simulate one CLK->Y arc of a threshold flip-flop and compare it with its Liberty table entry.

usage: check_arc.py CELL LIB WORKDIR [--tol 0.10]
The cell is regenerated and extracted from source (make build/post/CELL/robust/x/sim.spice), flow/liberty/char.py
--quick simulates every switching case (each on-set minterm after Y = 0, each off-set minterm after Y = 1) at one
grid point (CLK slew index_1[1], load index_2[1]) at the Liberty's own corner (the spec corner whose Liberty name
is LIB's library name) and takes the slowest rise and fall, and the values are read back from LIB itself
(cell_rise / cell_fall of the rising_edge timing group of pin Y of CELL), so a damaged table is caught as well as
a changed cell. A table is looked up only inside its own cell, pin and timing group: a missing cell, pin, timing
group or table, a table given twice, one that cannot be read, or an entry that is no delay (zero or negative) fails,
naming FILE:LINE. The deviation is taken relative to the simulated value (the independent one, which must be positive:
a simulation that gives none is a failure), never to the table's, so a stated value of the wrong sign or zero cannot
meet the limit. Exit 0 when both lie within the tolerance, 1 otherwise.
"""
import argparse, json, os, re, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spec  # noqa: E402

# a Liberty token: a comment, a quoted string, a brace, or anything else up to one of those
_TOK = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]|[^{}"/]+|/', re.S)


class LibError(Exception):
    pass


def groups(text, lo, hi):
    """[(head, body_lo, body_hi)] of the groups directly inside text[lo:hi]: head is the text before the '{'
    (e.g. 'cell (scv_x)'), the body lies between the braces. Unbalanced braces raise LibError."""
    out, depth, head_lo, body_lo = [], 0, lo, None
    for m in _TOK.finditer(text, lo, hi):
        t = m.group(0)
        if t == "{":
            if depth == 0:
                body_lo = m.end()
                head = text[head_lo:m.start()]
            depth += 1
        elif t == "}":
            depth -= 1
            if depth < 0:
                raise LibError(f"{text.count(chr(10), 0, m.start()) + 1}: '}}' without its group")
            if depth == 0:
                head = re.sub(r"/\*.*?\*/", " ", head, flags=re.S)
                out.append((head.strip().split(";")[-1].strip(), body_lo, m.start()))
                head_lo = m.end()
        elif t.startswith("/*") or t.startswith('"'):
            continue
        elif depth == 0 and ";" in t:
            head_lo = m.start() + t.rfind(";") + 1
    if depth:
        raise LibError(f"{text.count(chr(10), 0, hi) + 1}: a group is not closed")
    return out


def one(text, lo, hi, pattern, what, where):
    """The single group directly inside text[lo:hi] whose head matches pattern: (body_lo, body_hi)."""
    hits = [(a, b) for h, a, b in groups(text, lo, hi) if re.fullmatch(pattern, h)]
    if len(hits) != 1:
        line = text.count("\n", 0, lo) + 1
        raise LibError(f"{line}: {where} has {'no' if not hits else len(hits)} {what}")
    return hits[0]


def lib_table(lib, cell, name):
    """(index_1, index_2, values) of table NAME in the rising_edge timing group of pin Y of CELL."""
    text = open(lib).read()
    try:
        top = one(text, 0, len(text), r"library\s*\(\s*[^)]*\)", "library group", lib)
        c = one(text, *top, r"cell\s*\(\s*" + re.escape(cell) + r"\s*\)", f"cell ({cell})", "the library")
        y = one(text, *c, r"pin\s*\(\s*Y\s*\)", "pin (Y)", f"cell {cell}")
        timing = [(a, b) for h, a, b in groups(text, *y) if re.fullmatch(r"timing\s*\(\s*\)", h)
                  and re.search(r"\btiming_type\s*:\s*rising_edge\s*;", text[a:b])
                  and re.search(r'\brelated_pin\s*:\s*"?CLK"?\s*;', text[a:b])]
        if len(timing) != 1:
            raise LibError(f"{text.count(chr(10), 0, y[0]) + 1}: pin Y of {cell} has "
                           f"{'no' if not timing else len(timing)} rising_edge timing group of CLK")
        t = one(text, *timing[0], re.escape(name) + r"\s*\(\s*\w+\s*\)", f"{name} table", f"the CLK->Y timing of {cell}")
    except LibError as e:
        sys.exit(f"{lib}:{e}")
    body = text[t[0]:t[1]]
    line = text.count("\n", 0, t[0]) + 1
    m = re.search(r'index_1\s*\(\s*"([^"]+)"\s*\)\s*;\s*index_2\s*\(\s*"([^"]+)"\s*\)\s*;\s*values\s*\((.*?)\)\s*;',
                  body, re.S)
    if not m:
        sys.exit(f"{lib}:{line}: {name} of {cell} pin Y: no index_1, index_2 and values")
    try:
        idx1 = [float(x) for x in m.group(1).split(",")]
        idx2 = [float(x) for x in m.group(2).split(",")]
        rows = [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]+)"', m.group(3))]
    except ValueError as e:
        sys.exit(f"{lib}:{line}: {name} of {cell} pin Y: {e}")
    if len(rows) != len(idx1) or any(len(r) != len(idx2) for r in rows):
        sys.exit(f"{lib}:{line}: {name} of {cell} pin Y: values are not {len(idx1)} x {len(idx2)}")
    bad = [(i, k) for i, r in enumerate(rows) for k, v in enumerate(r) if not v > 0]
    if bad:
        i, k = bad[0]
        sys.exit(f"{lib}:{line}: {name} of {cell} pin Y: entry {rows[i][k]} at slew {idx1[i]}, load {idx2[k]} is no "
                 f"delay (a CLK->Y delay is positive; {len(bad)} such entries)")
    return idx1, idx2, rows


def judge(stated, simulated, tol):
    """(deviation, within): |stated - simulated| relative to the simulated value, the independent one, and whether it
    is at most tol. A simulated value that is not positive (or not a number) cannot be judged: (None, False). A stated
    value of the wrong sign or zero is at least 100 % off; a stated value that is not a number is not within."""
    if not isinstance(simulated, (int, float)) or not simulated > 0:
        return None, False
    dev = abs(stated - simulated) / simulated
    return dev, dev <= tol


def lib_corner(lib):
    """The spec corner whose Liberty name is LIB's library name."""
    m = re.search(r"^\s*library\s*\(\s*scv_([^)\s]+)\s*\)", open(lib).read(), re.M)
    corners = {c["liberty"]: k for k, c in spec.load()["corners"].items()}
    if not m or m.group(1) not in corners:
        sys.exit(f"{lib}:1: library name {'scv_' + m.group(1) if m else '(none)'} is not a corner of spec/scint.yaml "
                 f"({', '.join('scv_' + n for n in corners)})")
    return corners[m.group(1)]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("lib")
    ap.add_argument("work")
    ap.add_argument("--tol", type=float, default=0.10)
    a = ap.parse_args()
    corner = lib_corner(a.lib)
    # both tables are read before anything is simulated: a missing or unreadable table fails at once
    tables = {t: lib_table(a.lib, a.cell, t) for t in ("cell_rise", "cell_fall")}
    os.makedirs(a.work, exist_ok=True)
    net = f"build/post/{a.cell}/robust/x/sim.spice"
    subprocess.run(["make", "--no-print-directory", net], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    out = os.path.join(a.work, "quick.json")
    subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), "flow/liberty/char.py", a.cell, net, corner, out,
                    "--quick"], cwd=ROOT, check=True, stderr=subprocess.DEVNULL)
    q = json.load(open(os.path.join(ROOT, out) if not os.path.isabs(out) else out))
    ok = True
    for key, table in (("dr", "cell_rise"), ("df", "cell_fall")):
        idx1, idx2, rows = tables[table]
        if q["quick_point"][0] not in idx1 or q["quick_point"][1] not in idx2:
            sys.exit(f"{a.lib}: {table} of {a.cell} has no point at slew {q['quick_point'][0]}, load {q['quick_point'][1]}")
        i, k = idx1.index(q["quick_point"][0]), idx2.index(q["quick_point"][1])
        tab, now = rows[i][k], q[key]
        dev, good = judge(tab, now, a.tol)
        ok &= good
        head = f"{a.cell} {table} ({corner}) at slew {idx1[i]} ns, load {idx2[k]} pF: table {tab:.4f} ns"
        if dev is None:
            print(f"{head}, re-simulated {now} ns: no positive delay, not judged: FAILED")
            continue
        print(f"{head}, re-simulated {now:.4f} ns ({100 * dev:.1f} % of the simulated value, limit "
              f"{100 * a.tol:.0f} %) {'ok' if good else 'OUT OF TOLERANCE'}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
