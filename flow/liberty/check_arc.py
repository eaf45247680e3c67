#!/usr/bin/env python3
"""Re-simulate one CLK->Y arc of a threshold flip-flop and compare it with its Liberty table entry.

usage: check_arc.py CELL LIB WORKDIR [--tol 0.10]
The cell is regenerated and extracted from source (make build/post/CELL/robust/x/sim.spice), flow/liberty/char.py
--quick simulates every switching case (each on-set minterm after Y = 0, each off-set minterm after Y = 1) at one
grid point (CLK slew index_1[1], load index_2[1]) and takes the slowest rise and fall, and the values are read back
from LIB itself (cell_rise / cell_fall of pin Y), so a damaged table is caught as well as a changed cell. Exit 0
when both lie within the tolerance, 1 otherwise.
"""
import argparse, json, os, re, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def lib_table(lib, cell, name):
    """(index_1, index_2, values) of table NAME in the first timing group of pin Y of CELL."""
    text = open(lib).read()
    m = re.search(r"\bcell \(" + re.escape(cell) + r"\) \{", text)
    if not m:
        sys.exit(f"{lib}: no cell {cell}")
    body = text[m.end():]
    y = re.search(r"\bpin \(Y\) \{", body)
    if not y:
        sys.exit(f"{lib}: cell {cell} has no pin Y")
    t = re.search(name + r" \(\w+\) \{\s*index_1 \(\"([^\"]+)\"\);\s*index_2 \(\"([^\"]+)\"\);\s*values \((.*?)\);",
                  body[y.end():], re.S)
    if not t:
        sys.exit(f"{lib}: cell {cell} pin Y has no {name} table")
    idx1 = [float(x) for x in t.group(1).split(",")]
    idx2 = [float(x) for x in t.group(2).split(",")]
    rows = [[float(x) for x in r.split(",")] for r in re.findall(r"\"([^\"]+)\"", t.group(3))]
    return idx1, idx2, rows


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("lib")
    ap.add_argument("work")
    ap.add_argument("--tol", type=float, default=0.10)
    a = ap.parse_args()
    os.makedirs(a.work, exist_ok=True)
    net = f"build/post/{a.cell}/robust/x/sim.spice"
    subprocess.run(["make", "--no-print-directory", net], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    out = os.path.join(a.work, "quick.json")
    subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), "flow/liberty/char.py", a.cell, net, "typ", out,
                    "--quick"], cwd=ROOT, check=True, stderr=subprocess.DEVNULL)
    q = json.load(open(os.path.join(ROOT, out) if not os.path.isabs(out) else out))
    ok = True
    for key, table in (("dr", "cell_rise"), ("df", "cell_fall")):
        idx1, idx2, rows = lib_table(a.lib, a.cell, table)
        i, k = idx1.index(q["quick_point"][0]), idx2.index(q["quick_point"][1])
        tab, now = rows[i][k], q[key]
        dev = abs(now - tab) / tab
        good = dev <= a.tol
        ok &= good
        print(f"{a.cell} {table} at slew {idx1[i]} ns, load {idx2[k]} pF: table {tab:.4f} ns, re-simulated "
              f"{now:.4f} ns ({100 * dev:.1f} %, limit {100 * a.tol:.0f} %) {'ok' if good else 'OUT OF TOLERANCE'}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
