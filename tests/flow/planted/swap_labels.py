#!/usr/bin/env python3
"""DELIBERATE TEST BUG: exchanges two pin labels of a cell in a COPY of its GDS (t_post_fault_swap.sh), so that the
extracted netlist connects pin P where Q belongs and Q where P belongs. Never run on a file of the product.

usage: swap_labels.py GDS CELL P Q   (rewrites GDS in place; exactly one label each of P and Q must exist)
"""
import sys

import klayout.db as db

gds, cell, p, q = sys.argv[1:]
layout = db.Layout()
layout.read(gds)
top = layout.cell(cell)
n = 0
for li in layout.layer_indexes():
    for s in top.shapes(li).each():
        if s.is_text() and s.text.string in (p, q):
            t = s.text
            t.string = q if t.string == p else p
            s.text = t
            n += 1
if n != 2:
    sys.exit(f"swap_labels.py: found {n} labels of {p}/{q} in {gds}, expected 2")
layout.write(gds)
print(f"planted fault: pin labels {p} and {q} swapped in {gds}")
