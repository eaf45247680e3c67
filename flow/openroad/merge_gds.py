#!/usr/bin/env python3
"""Merge the routed block into one GDS: routing, vias and pins from the DEF (kit layer map), cell views from GDS.

usage: merge_gds.py DEF OUT_GDS TOPCELL SCV_LEF GDS... [--labelled OUT2_GDS]
Reads the DEF with the kit's LEF/DEF layer map ($PDK_ROOT/.../klayout/tech/sg13g2.map) and the LEFs (kit tech,
kit cells, SCV_LEF: our cells' LEF), cells as empty placeholders; then fills every placed cell from the first GDS that holds
it (kit GDS, build/gds/<scv cell>.gds). Fails if a placed cell has no GDS view.
OUT_GDS has the placed cells' own pin labels removed (for DRC and the kit's flat LVS, see below); --labelled also
writes the same geometry with them kept, for the kit's deep LVS, which compares every cell as a subcircuit of its own
and needs its pin names where the cell's inputs are symmetric (a threshold flip-flop of equal weights).
"""
import os, sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
REF = os.path.join(KIT, "libs.ref/sg13g2_stdcell")
LEFS = [os.path.join(REF, "lef/sg13g2_tech.lef"), os.path.join(REF, "lef/sg13g2_stdcell.lef")]


def main():
    args = sys.argv[1:]
    labelled = None
    if "--labelled" in args:
        i = args.index("--labelled")
        if i + 1 >= len(args):
            sys.exit("merge_gds: --labelled needs a file name")
        labelled = args[i + 1]
        del args[i:i + 2]
    if len(args) < 5:
        sys.exit(__doc__)
    def_file, out, top, scv_lef, gdss = args[0], args[1], args[2], args[3], args[4:]
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.map")
    cfg.lef_files = [os.path.abspath(f) for f in LEFS + [scv_lef]]
    cfg.read_lef_with_def = False
    cfg.macro_resolution_mode = 2          # macros as empty cells, filled from GDS below
    cfg.dbu = 0.001
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    ly = db.Layout()
    ly.read(def_file, opt)
    topc = ly.cell(top) or ly.top_cell()
    topc.name = top

    sources = []
    for g in gdss:
        src = db.Layout()
        src.read(g)
        sources.append((g, src))
    missing = []
    used = {ly.cell(ci).name for ci in topc.each_child_cell()}
    for name in sorted(used):
        tgt = ly.cell(name)
        if not tgt.is_ghost_cell():        # vias and other cells the DEF itself defines
            continue
        for g, src in sources:
            sc = src.cell(name)
            if sc is not None:
                tgt.clear()
                tgt.copy_tree(sc)
                tgt.ghost_cell = False
                break
        else:
            missing.append(name)
    if missing:
        print("merge_gds: no GDS view for " + " ".join(missing))
        return 1
    # ghost cells left over would be empty in the stream: refuse
    ghosts = [ly.cell(ci).name for ci in topc.each_child_cell() if ly.cell(ci).is_ghost_cell()]
    if ghosts:
        print("merge_gds: unresolved cells " + " ".join(ghosts))
        return 1
    # Labels inside the placed cells (kit and ours name their own pins A, X, Q_N, ...) would be flattened by the
    # kit's flat-mode LVS into the block's net names ('A,hit[5]'), and the deck's strict port check compares
    # those names with the schematic's ports. Net names of the block come from its own pin labels (DEF PINS,
    # Metal*/PIN text, written at the top); connectivity is extracted from geometry either way.
    if labelled:
        ly.write(labelled)
        print(f"merge_gds: {top} with the placed cells' pin labels -> {labelled}")
    n_text = 0
    for ci in topc.each_child_cell():
        c = ly.cell(ci)
        for li in ly.layer_indexes():
            texts = [s for s in c.shapes(li).each(db.Shapes.STexts)]
            for t in texts:
                c.shapes(li).erase(t)
            n_text += len(texts)
    ly.write(out)
    print(f"merge_gds: {n_text} pin labels inside placed cells removed (block labels kept)")
    print(f"merge_gds: {top}: {len(used)} distinct cells, bbox {topc.dbbox()} -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
