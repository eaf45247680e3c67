#!/usr/bin/env python3
"""Implant and well bands at the cell sides, measured on the kit's cells and compared with ours.

A cell abuts its neighbour through what it draws on its side and past it: the pSD band at a VSS rail, the pSD band
over the PMOS strip, the NWell (and nSD, where drawn). A band that reaches past the kit's (higher, lower or further
out) meets the N+ diffusion a kit cell keeps near its side (sg13g2_fill_1/_2: pSD.d), so our bands must be the
kit's.

The side profile of a layer is what the layer covers on a cell side and past it: the layer inside the strip from
one manufacturing grid step inside the side to PAST um outside it, in a frame whose x is the distance past the side
(the left side mirrored onto the right one), merged. For a kit cell the profile of its row pair (the cell, and the
cell flipped above it: VSS-VDD-VSS like our double site) is formed from the single row. The kit's profile is the
one most kit cell types share (per layer; the others are listed by `kit`).

Criterion: every one of our cells has, on both sides and for every layer, exactly the kit's common profile (XOR
empty), or exactly the profile of a side of some other kit cell type (these differ from the common one only in how
far a band reaches past the side; a one-site cell of ours takes one, see psd.ptie.overhang.wide in
tech/sg13g2.tech). Anything else fails, a band edge one grid step inside the kit's included: equal is the
criterion, and the abutment array's kit DRC (array.py) shows that the cells are clean beside every kit cell type.

usage: bands.py kit                 the kit's profiles, how many kit cell types share each
       bands.py check GDS...        our cells (top cell = file name) against the kit's profile; exit 1 on a difference
"""
import collections, os, sys

import klayout.db as db

LAYERS = {"pSD": (14, 0), "nSD": (7, 0), "NWell": (31, 0)}
BOUNDARY = (189, 4)
PAST = 2000   # nm past the side that is looked at: more than any overhang or spacing rule of these layers
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def tech_grid(path):
    for line in open(path):
        w = line.split("#")[0].split()
        if len(w) >= 3 and w[0] == "rule" and w[1] == "grid":
            return int(round(float(w[2]) * 1000))
    sys.exit(f"{path}: no 'rule grid'")


def side_profiles(cell, ly, grid, row_pair_of=None):
    """{(layer, 'left'|'right'): the merged Region in the side frame (x: nm past the side, y: nm)}.
    row_pair_of: the kit row height; the cell is taken with its flipped copy above it."""
    bi = ly.find_layer(*BOUNDARY)
    b = cell.bbox_per_layer(bi) if bi is not None else db.Box()
    if b.empty():
        raise ValueError(f"{cell.name}: no boundary on {BOUNDARY}")
    out = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        reg = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        if row_pair_of is not None:
            h = row_pair_of
            reg = reg + reg.transformed(db.Trans(db.Trans.M0, 0, 2 * h))
        reg.merge()
        whole = reg.bbox() + b
        ylo, yhi = whole.bottom, whole.top
        right = (reg & db.Region(db.Box(b.right - grid, ylo, b.right + PAST, yhi))).moved(-b.right, 0)
        left = (reg & db.Region(db.Box(b.left - PAST, ylo, b.left + grid, yhi))).transformed(
            db.Trans(db.Trans.M90, b.left, 0))
        for side, r in (("left", left), ("right", right)):
            r = r.merged()
            out[(name, side)] = r
    return out


def key(reg):
    return tuple(sorted(str(p) for p in reg.merged().each()))


def describe(reg):
    """y intervals of the profile with how far past the side each lies."""
    if reg.is_empty():
        return "none"
    parts = []
    for p in sorted(reg.merged().each(), key=lambda p: p.bbox().bottom):
        bb = p.bbox()
        shape = "" if p.is_box() else " (not a box)"
        parts.append(f"y {bb.bottom / 1000:.3f}..{bb.top / 1000:.3f} past {bb.right / 1000:.3f}{shape}")
    return "; ".join(parts)


def kit_profiles(grid):
    ly = db.Layout()
    ly.read(os.path.join(os.environ["PDK_ROOT"], KIT_GDS))
    bi = ly.find_layer(*BOUNDARY)
    per_layer = collections.defaultdict(lambda: collections.defaultdict(list))
    regs = {}
    for c in ly.each_cell():
        if c.bbox_per_layer(bi).empty():
            continue
        h = c.bbox_per_layer(bi).height()
        for (name, side), r in side_profiles(c, ly, grid, row_pair_of=h).items():
            k = key(r)
            per_layer[name][k].append(f"{c.name}:{side}")
            regs[k] = r
    common = {}
    for name, groups in per_layer.items():
        best = max(groups, key=lambda k: len(groups[k]))
        common[name] = (regs[best], groups, regs)
    return common, h


def cmd_kit(grid):
    common, h = kit_profiles(grid)
    print(f"kit row pair: a cell of {h / 1000:.2f} um and its flipped copy above it")
    for name, (reg, groups, regs) in common.items():
        n = sum(len(v) for v in groups.values())
        best = max(groups, key=lambda k: len(groups[k]))
        print(f"{name}: common profile ({len(groups[best])} of {n} cell sides): {describe(reg)}")
        for k, sides in sorted(groups.items(), key=lambda kv: -len(kv[1])):
            if k == best:
                continue
            print(f"  other ({len(sides)}): {describe(regs[k])}  [{', '.join(sides[:4])}{' ...' if len(sides) > 4 else ''}]")
    return 0


def cmd_check(grid, paths):
    common, _ = kit_profiles(grid)
    bad = 0
    for path in paths:
        ly = db.Layout()
        ly.read(path)
        top = os.path.splitext(os.path.basename(path))[0]
        cell = ly.cell(top)
        if cell is None:
            print(f"FAIL bands_{top}: no top cell {top} in {path}")
            bad += 1
            continue
        diffs, other = [], []
        for (name, side), r in side_profiles(cell, ly, grid).items():
            want, groups, _ = common[name]
            if (r ^ want).is_empty():
                continue
            k = key(r)
            if k in groups:
                other.append(f"{name} {side} as {groups[k][0]}")
            else:
                diffs.append(f"{name} {side}: {describe(r)}; differs from the kit's common {describe(want)} at "
                             f"{describe(r ^ want)}")
        if diffs:
            bad += 1
            print(f"FAIL bands_{top}: " + " | ".join(diffs))
        else:
            print(f"PASS bands_{top}" + (f" (kit profile: {', '.join(other)})" if other else ""))
    return 1 if bad or not paths else 0


def main():
    grid = tech_grid(os.path.join(os.path.dirname(os.path.abspath(__file__)), "../../tech/sg13g2.tech"))
    if len(sys.argv) >= 2 and sys.argv[1] == "kit":
        return cmd_kit(grid)
    if len(sys.argv) >= 3 and sys.argv[1] == "check":
        return cmd_check(grid, sys.argv[2:])
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main())
