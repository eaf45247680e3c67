"""The declared port order of a cell, which the .SUBCKT line of its schematic must follow.

The kit's LVS deck pairs ports by name, so a schematic whose .SUBCKT line lists two ports in another order still
matches the layout, while every netlist that instantiates the cell by position (SPICE `X` lines) wires it wrongly.
The order is the cell's interface as its other views declare it: the signal pins in the order of the cell's Verilog
model (cells/<cell>/<cell>.v; a bus bit 0 first, as the schematics write TL<0> TL<1> TL<2>) or, for a cell without a
model (tap, fill, test cells), of its .scell `pin` statements; then the power pin and the ground pin (VDD VSS), as
the kit's CDL orders them (`.SUBCKT sg13g2_inv_1 A Y VDD VSS`).
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SUPPLIES = {"power": 0, "ground": 1}


class PortError(ValueError):
    """FILE:LINE: what is wrong."""


def _line(text, pos):
    return text.count("\n", 0, pos) + 1


def from_verilog(path, cell):
    """Signal ports of module CELL in PATH, buses expanded bit 0 first, then VDD VSS."""
    text = open(path).read()
    code = re.sub(r"//[^\n]*", lambda m: " " * len(m.group(0)), text)
    m = re.search(r"\bmodule\s+" + re.escape(cell) + r"\s*\(([^)]*)\)\s*;", code)
    if not m:
        raise PortError(f"{path}:1: no 'module {cell} (...);'")
    names = [n.strip() for n in m.group(1).split(",") if n.strip()]
    body_end = code.find("endmodule", m.end())
    body = code[m.end():body_end if body_end >= 0 else len(code)]
    width = {}
    for d in re.finditer(r"\b(input|output|inout)\b\s*(?:reg|wire)?\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([^;]*);", body):
        lo = min(int(d.group(3)), int(d.group(4))) if d.group(2) else None
        hi = max(int(d.group(3)), int(d.group(4))) if d.group(2) else None
        for n in d.group(5).split(","):
            width[n.strip()] = (lo, hi)
    out = []
    for n in names:
        if n not in width:
            raise PortError(f"{path}:{_line(code, m.start())}: port {n} of {cell} has no direction declared")
        lo, hi = width[n]
        out += [n] if lo is None else [f"{n}<{b}>" for b in range(lo, hi + 1)]
    return out + ["VDD", "VSS"]


def from_scell(path):
    """Signal pins of a .scell in their statement order, then the power and the ground pin."""
    sig, sup = [], []
    for k, raw in enumerate(open(path), 1):
        t = raw.split("#")[0].split()
        if len(t) >= 3 and t[0] == "pin":
            if t[2] in SUPPLIES:
                sup.append((SUPPLIES[t[2]], t[1]))
            else:
                sig.append(t[1])
    if not sig and not sup:
        raise PortError(f"{path}:1: no pin statements")
    return sig + [n for _, n in sorted(sup)]


def declared(cell, path=None, root=ROOT):
    """(ports, source file) of CELL: PATH (.v or .scell) if given, else cells/CELL/CELL.v, else cells/CELL/CELL.scell.
    Raises PortError when none is found or the file cannot be read."""
    cands = [path] if path else [os.path.join(root, "cells", cell, f"{cell}.{e}") for e in ("v", "scell")]
    for p in cands:
        if p and os.path.exists(p):
            return (from_verilog(p, cell) if p.endswith(".v") else from_scell(p)), os.path.relpath(p)
    raise PortError(f"{cands[0]}:0: no declared port order for {cell} (no Verilog model or .scell; give --ports)")


def compare(declared_ports, subckt_ports):
    """None when the .SUBCKT ports are the declared ones in the declared order, else why not."""
    if list(subckt_ports) == list(declared_ports):
        return None
    if sorted(subckt_ports) != sorted(declared_ports):
        extra = sorted(set(subckt_ports) - set(declared_ports))
        miss = sorted(set(declared_ports) - set(subckt_ports))
        return f"ports differ: not declared {extra}, missing {miss}"
    moved = [f"{p} at {i + 1} (declared {declared_ports.index(p) + 1})" for i, p in enumerate(subckt_ports)
             if declared_ports[i] != p]
    return "port order differs: " + ", ".join(moved)
