# Block: block_pixels placed and routed with every scv_ cell

Made by `make block-report` at commit 161df04 (flow/openroad/block_report.py) from the files `make block` writes in build/block/: pnr/block_pnr.rpt (OpenROAD, flow/openroad/block.tcl), result.txt (flow/openroad/check_block.py: kit DRC `--no_density` and kit LVS of the merged GDS), sta.rpt (OpenSTA). How the flow works: docs/block.md. Picture: build/block/block.png.

## Verdict

| check | result |
|---|---|
| detailed routing (OpenROAD DRT) | 0 violations |
| kit DRC, merged GDS, `--no_density` | clean |
| kit LVS, merged GDS vs routed netlist (kit CDL + cells/*/*.cdl) | match |
| OpenSTA, clock 5 ns, corner typ, RCX parasitics | setup WNS 3.614 ns, hold WHS 0.327 ns |
| overall | ok |

## Floorplan and cells

- die 120.00 x 52.92 um; core 3810.2 um2; rows: 10 CoreSite (3.78 um) and 5 CoreSiteDbl (7.56 um) from `initialize_floorplan -site CoreSite -additional_sites CoreSiteDbl`; the threshold flops use two of the double rows, kit cells the CoreSite rows between them.
- logic area (all cells but tap/fill) 1625.7 um2: utilisation 42.7 % of the core; with tap and fill cells 100.0 %.
- power: Metal1 follow-pins on every rail, TopMetal1 stripes at x = 12.48 105.36 um (over fill columns, not over a flop), TopMetal2 stripes.

| cell | instances |
|---|---:|
| `scv_filldbl_1` | 4 |
| `scv_filldbl_2` | 2 |
| `scv_filldbl_4` | 2 |
| `scv_filldbl_8` | 6 |
| `scv_tapdbl_1` | 8 |
| `scv_tlff5_maj3_1` | 2 |
| `scv_tlff5_seed4_1` | 2 |
| `sg13g2_and2_1` | 3 |
| `sg13g2_buf_4` | 1 |
| `sg13g2_dfrbp_1` | 4 |
| `sg13g2_fill_1` | 18 |
| `sg13g2_fill_2` | 521 |
| `sg13g2_or2_1` | 1 |
| `sg13g2_or4_1` | 1 |
| `sg13g2_tiehi` | 4 |
| `sg13g2_tielo` | 4 |
| `sg13g2_xor2_1` | 2 |

## Timing

Liberty for our cells: lib/scv_typ_1p20V_25C.lib. The threshold flops are timed with it: worst slack of the paths they launch (CLK->Y into kit logic) 4.125 ns; their setup and hold against the pixel inputs are checked too.
Worst reported paths: 3.836 ns MET, 3.614 ns MET, 1.112 ns MET, 0.327 ns MET, 4.125 ns MET, 4.030 ns MET, 0.728 ns MET.

## Run time

- OpenROAD (floorplan to routed DEF, RCX): 27.6 s; kit DRC of the merged GDS 100.2 s; kit LVS 29.8 s (one run each, this machine; DRC and LVS
  of the merged GDS run again without place and route when only a cell's GDS changed).
