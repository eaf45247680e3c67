#!/usr/bin/env python3
"""Turn Magic's flat extracted netlist of tap|CELL|tap into the bench subcircuit <CELL>_sim.

usage: pex.py MAGIC.spice CELL PINS OUT.spice
PINS: the cell's pins in bench order, comma separated, ngspice form (TL_0 for TL<0>), e.g. A,B,...,Y,VDD,VSS.
Node names: Magic names labelled nets '<instance>.<label>' (e.g. scv_tlff5_seed4_1_0.A, scv_tapdbl_1_0.VSS); they
become the bare label (TL<0> -> TL_0). The sense nodes N1, N2 carry no label in the GDS; they are found by topology
(docs/postlayout.md): the cross-coupled PMOS pair whose nodes are both precharged by a CLK-gated PMOS; N1 is the one
that gates a PMOS of the latch node Q (precharged: by a PMOS gated by CLK or by its internal buffered clock), where QB gates the output inverter's PMOS (drain Y).
Exits 1 (and writes nothing) if the netlist has no transistor, a pin is missing, or N1/N2 are not found uniquely.
"""
import re
import sys


def die(msg):
    sys.exit(f"pex.py: {msg}")


def main():
    src, cell, pins, out = sys.argv[1], sys.argv[2], sys.argv[3].split(","), sys.argv[4]
    text = open(src).read().replace("\n+", " ")
    lines = text.splitlines()
    body, devs = [], []
    nodes = set()

    def node(n):
        if "." in n:
            n = n.split(".", 1)[1]
        n = n.replace("<", "_").replace(">", "")
        n = n.replace("#", "_h")
        return n

    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*") or t[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if t[0][0] in "Xx":
            d, g, s, b = (node(x) for x in t[1:5])
            model = t[5]
            devs.append((model, d, g, s))
            nodes.update((d, g, s, b))
            body.append(" ".join([t[0], d, g, s, b] + t[5:]))
        elif t[0][0] in "Cc":
            a, b2 = node(t[1]), node(t[2])
            nodes.update((a, b2))
            body.append(" ".join([t[0], a, b2] + t[3:]))
        elif t[0][0] in "Rr":
            a, b2 = node(t[1]), node(t[2])
            body.append(" ".join([t[0], a, b2] + t[3:]))
        else:
            die(f"unexpected netlist line: {ln}")
    if not devs:
        die(f"{src}: no transistor extracted")
    for p in pins:
        if p not in nodes:
            die(f"{src}: pin {p} not in the extracted netlist (labels lost?)")
    pm = [(d, g, s) for m, d, g, s in devs if "pmos" in m]

    def other(dv, n):  # the diffusion terminal that is not n, or None
        d, g, s = dv
        return s if d == n else d if s == n else None

    # QB: gate of the PMOS with a diffusion on Y; Q: non-VDD diffusion of a PMOS gated by QB.
    qb = {g for d, g, s in pm if "Y" in (d, s)}
    if len(qb) != 1:
        die(f"output inverter not found (gates {qb})")
    qb = qb.pop()
    q = {other(dv, "VDD") for dv in pm if dv[1] == qb and other(dv, "VDD")}
    q.discard(None)
    q.discard("Y")
    if len(q) != 1:
        die(f"latch node Q not found ({q})")
    q = q.pop()
    # clock nets: CLK and the cell's internal clock buffer stages after it (CLK -> CKN -> CKI, two inverters)
    clks = {"CLK"}
    for _ in range(2):
        clks |= {other(dv, "VDD") for dv in pm if dv[1] in clks and other(dv, "VDD")}
    pre = {other(dv, "VDD") for dv in pm if dv[1] in clks and other(dv, "VDD")}
    pairs = set()
    for d1 in pm:
        a = other(d1, "VDD")
        if a is None:
            continue
        for d2 in pm:
            b = other(d2, "VDD")
            if b is not None and d1[1] == b and d2[1] == a and a != b and a in pre and b in pre:
                pairs.add(frozenset((a, b)))
    if len(pairs) != 1:
        die(f"sense pair N1/N2 not found uniquely ({[tuple(p) for p in pairs]})")
    a, b = tuple(pairs.pop())
    ga = any(dv[1] == a and q in (dv[0], dv[2]) for dv in pm)
    gb = any(dv[1] == b and q in (dv[0], dv[2]) for dv in pm)
    if ga == gb:
        die("cannot tell N1 from N2")
    n1, n2 = (a, b) if ga else (b, a)
    ren = {n1: "N1", n2: "N2"}
    for k in ("N1", "N2"):
        if k in nodes and k not in ren:
            die(f"node name {k} already used")
    out_lines = []
    for ln in body:
        t = ln.split()
        k = 5 if t[0][0] in "Xx" else 3
        out_lines.append(" ".join([t[0]] + [ren.get(x, x) for x in t[1:k]] + t[k:]))
    ncap = sum(1 for l in body if l[0] in "Cc")
    with open(out, "w") as f:
        f.write(f"* {cell}: extracted by Magic (tap|cell|tap, ext2spice cthresh 0) from {src}\n")
        f.write(f"* {len(devs)} transistors, {ncap} capacitors; N1={n1} N2={n2} (topology)\n")
        f.write(f".subckt {cell}_sim {' '.join(pins)} N1 N2\n")
        f.write("\n".join(out_lines) + "\n.ends\n")
    print(f"pex: {cell}: {len(devs)} transistors, {ncap} capacitors, N1={n1} N2={n2} -> {out}")


if __name__ == "__main__":
    main()
