#!/usr/bin/env python3
"""The area of every cell, read three ways, and the PPA record's area of ours against them.

usage: area_check.py LEF GDS_DIR PPA_JSON LIB [LIB ...]
  LEF       lib/scv.lef: each MACRO's SIZE W BY H (the LEF writer's)
  GDS_DIR   build/gds: each cell's prBoundary (layer 189/4), read here with KLayout's database
  PPA_JSON  reports/ppa.json: "area" [kit, ours] per cell and corner (flow/ppa/ppa.py)
  LIB       each Liberty's 'area' of each cell (flow/liberty/write_lib.py)
Every Liberty area and every PPA 'ours' area must equal W x H of the cell's LEF SIZE, and W x H must equal the
prBoundary's, within TOL relative (the files round to 4 decimals of um2). Prints 'PASS area_<what>' or
'FAIL area_<what>: why'; exit 1 if any FAIL, or if a file, a cell's macro, area or boundary is missing or unreadable.
The kit side of the PPA ratio (Yosys `stat -liberty` on the kit's typ Liberty) is not checked here.
"""
import json
import os
import re
import sys

TOL = 1e-4   # relative: the rounding of 4 decimals on the smallest cell (3.6288 um2) is 1.4e-5


def lef_sizes(path):
    text = open(path).read()
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.M | re.S):
        s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(2), re.M)
        if s:
            out[m.group(1)] = float(s.group(1)) * float(s.group(2))
    return out


def lib_areas(path):
    """{cell: area text} of a Liberty: the 'area' attribute directly inside each cell group, before its first inner
    group (comments removed); a cell without one is absent."""
    text = re.sub(r"/\*.*?\*/", " ", open(path).read(), flags=re.S)
    out = {}
    for m in re.finditer(r"^\s*cell\s*\(\s*(\w+)\s*\)\s*\{", text, re.M):
        head = re.split(r"[{}]", text[m.end():], maxsplit=1)[0]
        a = re.search(r"(?:^|;)\s*area\s*:\s*([^;]+);", head)
        if a:
            out[m.group(1)] = a.group(1).strip()
        else:
            out.setdefault(m.group(1), "missing")
    return out


def boundary_area(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(gds)
    li = ly.find_layer(189, 4)
    if li is None:
        return None
    b = ly.top_cell().bbox_per_layer(li)
    return None if b.empty() else b.width() * ly.dbu * b.height() * ly.dbu


def same(a, b):
    return isinstance(a, float) and isinstance(b, float) and b > 0 and abs(a - b) <= TOL * b


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    lef, gds_dir, ppa, libs = argv[0], argv[1], argv[2], argv[3:]
    fails = []

    def verdict(name, ok, why):
        print(f"PASS area_{name}" if ok else f"FAIL area_{name}: {why}")
        if not ok:
            fails.append(name)

    try:
        size = lef_sizes(lef)
    except OSError as e:
        verdict("lef", False, f"{lef}: {e}")
        return 1
    verdict("lef_read", bool(size), f"{lef}: no MACRO with a SIZE")
    for cell, a in sorted(size.items()):
        g = os.path.join(gds_dir, cell + ".gds")
        b = boundary_area(g) if os.path.exists(g) else None
        verdict(f"gds_{cell}", same(a, b), f"LEF SIZE {a:.4f} um2, {g}: prBoundary "
                + ("missing" if b is None else f"{b:.4f} um2"))
    for lib in libs:
        try:
            got = lib_areas(lib)
        except OSError as e:
            verdict(f"lib_{os.path.basename(lib)}", False, f"{lib}: {e}")
            continue
        if not got:
            verdict(f"lib_{os.path.basename(lib)}", False, f"{lib}: no cell with an area")
        for cell in sorted(set(got) | set(size)):
            try:
                v = float(got.get(cell, "missing"))
            except ValueError:
                v = None
            verdict(f"{os.path.basename(lib)[:-4]}_{cell}", cell in size and same(v, size[cell]),
                    f"{lib}: area {got.get(cell, 'missing')}, LEF SIZE "
                    + (f"{size[cell]:.4f} um2" if cell in size else "missing"))
    try:
        rec = json.load(open(ppa))
    except (OSError, ValueError) as e:
        verdict("ppa_read", False, f"{ppa}: {e}")
        return 1
    if not rec:
        verdict("ppa_read", False, f"{ppa}: no cell")
    for cell, corners in sorted(rec.items()):
        for corner, row in sorted(corners.items()):
            pair = row.get("area")
            ours = pair[1] if isinstance(pair, list) and len(pair) == 2 else None
            verdict(f"ppa_{cell}_{corner}", cell in size and same(ours, size[cell]),
                    f"{ppa}: ours {ours}, LEF SIZE " + (f"{size[cell]:.4f} um2" if cell in size else "missing"))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
