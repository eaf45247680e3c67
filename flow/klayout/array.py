#!/usr/bin/env python3
"""Abutment array: our cells beside each other and beside every kit cell type, three double rows stacked (the
middle one flipped, so rows share VSS rails both ways).

usage: array.py OUT.gds TOPCELL [--kit NAME,NAME...] GDS:CELL...
(--kit: only these kit cell types, for small planted arrays; the default is every one)
- our cells against each other: three double rows (the middle one flipped), every cell beside every other and
  itself, plain and mirrored; the tap cell (the first GDS:CELL given) starts each row and repeats often enough for
  the latch-up rules;
- our cells against the kit, in stacked double rows above: every cell type of the kit's sg13g2_stdcell library
  with a boundary, as a row pair (the cell, and the cell flipped above it: VSS-VDD-VSS like our site), on both
  sides of each of our cells (see below). Kit cells carry their own ties under their rails.
"""
import os, sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import tech  # noqa: E402  (tech/sg13g2.tech)

ROW = 2 * tech.param_nm("site.row")  # nm, the double-height site
PIECE = 60000     # nm, longest piece of a kit chain (a piece may hold one wider cell of ours)
ROW_LEN = 600000  # nm, length of a double row of pieces
SITE = tech.param_nm("site.width")  # nm: every cell sits on this grid, as a placer puts it
GAP = 6 * SITE    # between pieces: past every spacing rule, so pieces meet only through the rows above and below
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    out, top = sys.argv[1:3]
    args = sys.argv[3:]
    only = None
    if args[:1] == ["--kit"]:
        only = set(args[1].split(","))
        args = args[2:]
    specs = [s.split(":") for s in args]
    lay = db.Layout()
    lay.dbu = 0.001
    topc = lay.create_cell(top)
    cells = {}
    for gds, name in specs:
        src = db.Layout()
        src.read(gds)
        c = lay.create_cell(name)
        c.copy_tree(src.cell(name))
        cells[name] = (c, src.cell(name).bbox_per_layer(src.find_layer(189, 4)).width())
    kit = db.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], KIT_GDS))
    kb = kit.find_layer(189, 4)
    kits, n_types = [], 0
    for kc_src in sorted(kit.each_cell(), key=lambda c: c.name):
        bb = kc_src.bbox_per_layer(kb)
        n_types += not bb.empty()
        if bb.empty() or (only is not None and kc_src.name not in only):
            continue
        if bb.height() * 2 != ROW or bb.left != 0 or bb.bottom != 0:
            sys.exit(f"array.py: kit cell {kc_src.name} has boundary {bb}, not a row of half the double site")
        kc = lay.create_cell(kc_src.name)
        kc.copy_tree(kc_src)
        kits.append((kc, bb.width()))
    if not kits or (only is not None and len(kits) != len(only)):
        sys.exit(f"array.py: kit cells asked for {sorted(only or [])}, found {[k[0].name for k in kits]} in {KIT_GDS}")

    names = [n for _, n in specs]
    tap = names[0]
    seq = []
    for a in names:
        for b in names:
            seq += [(a, False), (b, False), (b, True)]  # a | b | b mirrored about the y axis
    max_gap = 15000  # nm between taps, well inside LU.a/LU.b (20 um)

    def place(c, x, y, mirror_y=False, flip_x=False):
        if flip_x and mirror_y:
            t = db.Trans(db.Trans.R180, x + c[1], y + ROW)
        elif flip_x:
            t = db.Trans(db.Trans.M0, x, y + ROW)
        elif mirror_y:
            t = db.Trans(db.Trans.M90, x + c[1], y)
        else:
            t = db.Trans(x, y)
        topc.insert(db.CellInstArray(c[0].cell_index(), t))

    def place_kit(k, x, y):
        # a normal row and a flipped one above it; the pair is its own image when the double row is flipped
        topc.insert(db.CellInstArray(k[0].cell_index(), db.Trans(x, y)))
        topc.insert(db.CellInstArray(k[0].cell_index(), db.Trans(db.Trans.M0, x, y + ROW)))

    for r in range(3):
        y, flip = r * ROW, (r == 1)
        x, since_tap = 0, 0
        place(cells[tap], x, y, flip_x=flip)
        x += cells[tap][1]
        for name, mir in seq:
            c = cells[name]
            if name == tap:
                since_tap = 0
            elif since_tap + c[1] > max_gap:
                place(cells[tap], x, y, flip_x=flip)
                x += cells[tap][1]
                since_tap = 0
            place(c, x, y, mirror_y=mir, flip_x=flip)
            x += c[1]
            since_tap += c[1]
        place(cells[tap], x, y, flip_x=flip)
        x += cells[tap][1]
    # Our cells against the kit, above those rows: for each cell of ours the chain kit0 | cell | kit1 | cell | ... |
    # cell | kitN, so that the cell's left side meets every kit type's right side and its right side every kit type's
    # left side. The chain is cut into pieces that start and end on a kit pair (a cut repeats that pair), laid side by
    # side with gaps in stacked double rows, our cells normal and flipped in turn from piece to piece (a double row is
    # VSS-VDD-VSS either way): merged rails and bands stay short, which keeps the deck's time low.
    pieces = []
    for name in names:
        c = cells[name]
        piece, width = [("kit", kits[0])], kits[0][1]
        for j in range(len(kits)):
            nxt = kits[(j + 1) % len(kits)]
            if len(piece) > 1 and width + c[1] + nxt[1] > PIECE:
                pieces.append(piece)
                piece, width = [("kit", kits[j])], kits[j][1]
            piece += [("ours", c), ("kit", nxt)]
            width += c[1] + nxt[1]
        pieces.append(piece)
    y0, r, x = 3 * ROW, 0, 0
    for i, piece in enumerate(pieces):
        w = sum(e[1][1] for e in piece)
        if x > 0 and x + w > ROW_LEN:
            r, x = r + 1, 0
        y, flip = y0 + r * ROW, i % 2 == 1
        for kind, e in piece:
            if kind == "kit":
                place_kit(e, x, y)
            else:
                place(e, x, y, flip_x=flip)
            x += e[1]
        x += GAP
    lay.write(out)
    # read by mk/cells.mk into the array's result (flow/unmet.py lists an array that misses kit cell types)
    print(f"array: kit_types {len(kits)}/{n_types}: {len(names)} cells of ours beside each other and on both sides "
          f"of {len(kits)} of the kit's {n_types} cell types -> {out}")


if __name__ == "__main__":
    main()
