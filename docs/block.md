# Block flow: scv_ cells placed and routed among kit cells (issue 7)

    make block          # place and route, merged GDS, kit DRC + LVS, OpenSTA; build/block/result.txt
    make block-report   # reports/block.md from those numbers
    tests/run.py block  # the flow test tests/flow/t_block_pnr.sh (runs everything again in build/test-block)

Everything lies in `flow/openroad/` and `mk/block.mk`; outputs (DEF, ODB, GDS, netlists, SPEF, picture) stay in
`build/block/`. Tools: OpenROAD and OpenSTA from the image, the kit under `$PDK_ROOT`, ORFS's ihp-sg13g2 platform
files used where they lie (`make_tracks.tcl`, `setRC.tcl`, `IHP_rcx_patterns.rules`).

## The block
`tests/cases/block_pixels.v`: four pixels of five hit inputs; pixels 0 and 2 decide with `scv_tlff5_maj3_1`,
pixels 1 and 3 with `scv_tlff5_seed4_1`. Their outputs feed kit logic (OR of all, two coincidences, a 2-bit counter)
registered in four `sg13g2_dfrbp_1`. The trim inputs TL/TR are tied by kit `sg13g2_tielo`/`tiehi` cells to each
cell's trained `trimcode`. Tap and fill cells are added by the flow.

## Steps (flow/openroad/block.tcl, one OpenROAD run)
1. LEFs: kit tech + kit cells + `build/block/scv_route.lef`, the routing abstract of `lib/scv.lef` written by
   `pin_access_lef.py`: the Metal1 part of our signal pins becomes Metal1 OBS, the Metal2 landing pad stays the pin.
   With the Metal1 part as pin, the router dropped its own Via1 on the gate strap, overlapping the cell's Via1
   (kit DRC V1.a, V1.b, M2.c1). Liberty: kit typ; `lib/scv_typ_1p20V_25C.lib` too when it exists.
2. `initialize_floorplan -site CoreSite -additional_sites CoreSiteDbl`: 5 row pairs, 210 sites wide.
3. Double rows 1 and 3 are laid out by a Tcl loop (`place_inst ... -status FIRM`): tap, 11 columns of our fill, tap,
   maj3 flop, tap, seed4 flop, tap, then fill with a tap every 40 sites (19.2 um < LU.a/LU.b 20 um). The flops
   carry their own ties (README, "Cells") and need no taps; the taps stay so that the block places every cell of
   the library. Our fill goes on these rows before placement, so kit
   cells cannot land there; the other double rows (pairs 0, 2, 4) overlap the kit rows and stay free of our cells.
4. Power: Metal1 follow-pins on every 3.78 um rail (our VSS-VDD-VSS rails lie on the same lines), one TopMetal1
   stripe per net, TopMetal2 stripes. The Metal1-to-TopMetal1 via stacks carry Metal2..Metal5 squares on the rails;
   over a flop they would short its Metal2 wires along the rails (seen: kit DRC M2.b), so the two TopMetal1 stripes
   sit over the fill columns left and right of the flops (VDD left, VSS right).
5. `place_pins`, `global_placement`, `detailed_placement`, `filler_placement sg13g2_fill_2 sg13g2_fill_1` (kit rows).
6. `global_route`, `detailed_route` (Metal2..Metal5); the router's own report `pnr/drt.rpt` is counted.
7. `write_def`, `write_db`, `write_verilog` (with and without power), `extract_parasitics` (ORFS RCX rules) -> SPEF.

## Sign-off
- `merge_gds.py`: KLayout reads the DEF with the kit's LEF/DEF layer map, cells as placeholders, fills them from the
  kit GDS and `build/gds/scv_*.gds` (fails on any cell without a view). The pin labels inside the placed cells are
  removed: the kit deck runs LVS flat, and flat, a cell's label ('A') joins the block's net name ('A,hit[5]'); the
  deck's strict port check then fails on every port. The block's own labels (DEF pins) are kept. A second file,
  `block_labelled.gds`, keeps the cells' labels for the deck's deep (hierarchical) mode, which compares each cell as
  a subcircuit: maj3's five inputs are symmetric, and without its pin names the comparer paired layout pin A with
  schematic pin B, so the block's ports hit[6..8] came out rotated (every circuit matched; the strict port check
  failed).
- `v2cdl.py`: the routed netlist to the LVS reference: X lines in the port order of the kit CDL and
  `cells/*/*.cdl` (Verilog `TL[k]` = CDL `TL<k>`). Deviceless cells (our tap and fill, kit fill) are left out: the
  deck extracts nothing from them, so they are absent from the extracted netlist too; their count is printed.
- `check_block.py`: kit DRC through `flow/klayout/drc.py` (count from the lyrdb), kit LVS flat (`block.gds`) and
  deep (`--run_mode=deep`, `block_labelled.gds`; it matches since every transistor cell ties its own substrate and
  NWell) through `flow/klayout/lvs.py`, each with two more conditions: no error entry in the lvsdb log and the deck's own
  "Netlists match" (the xref alone said Match while the deck's port check failed). Writes `result.txt` only when the
  router has 0 violations, DRC 0, both LVS runs match and no slack is negative; otherwise `result.fail`.
- `sta.tcl` (OpenSTA): 5 ns clock on `clk`, propagated; I/O delays 20 % of the period; RCX parasitics.
  Without our Liberty the threshold flops are black boxes and only kit paths are timed.
