#!/usr/bin/env python3
"""reports/block.md from the numbers the block run wrote (make block-report).

usage: block_report.py BLOCK_DIR > reports/block.md
Reads BLOCK_DIR/pnr/block_pnr.rpt (OpenROAD, flow/openroad/block.tcl), BLOCK_DIR/result.txt
(flow/openroad/check_block.py) and BLOCK_DIR/sta.rpt (flow/openroad/sta.tcl). Prints nothing it did not read.
"""
import os, re, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def kv(path, sep=" = ", prefix=""):
    out = {}
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith(prefix) and sep in line:
            k, v = line[len(prefix):].split(sep, 1)
            out[k.strip()] = v.strip()
    return out


def main():
    d = sys.argv[1]
    p = kv(os.path.join(d, "pnr", "block_pnr.rpt"))
    r = {}
    for line in open(os.path.join(d, "result.txt")):
        k, _, v = line.strip().partition(" ")
        r[k] = v
    sta_txt = open(os.path.join(d, "sta.rpt")).read()
    masters = sorted((k.split(":", 2)[2], int(v)) for k, v in p.items() if k.startswith("count:master:"))
    o = []
    o.append("# Block: block_pixels placed and routed with every scv_ cell\n")
    made = subprocess.run([os.path.join(ROOT, "flow", "made_by.sh"), "make block-report"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    o.append(f"{made} (flow/openroad/block_report.py) from the files `make block` writes in "
             "build/block/: pnr/block_pnr.rpt (OpenROAD, flow/openroad/block.tcl), result.txt "
             "(flow/openroad/check_block.py: kit DRC `--no_density` and kit LVS of the merged GDS), sta.rpt (OpenSTA). "
             "How the flow works: docs/block.md. Picture: build/block/block.png.\n")
    o.append("## Verdict\n")
    o.append("| check | result |\n|---|---|")
    o.append(f"| detailed routing (OpenROAD DRT) | {r.get('drt_violations')} violations |")
    o.append(f"| kit DRC, merged GDS, `--no_density` | {'clean' if r.get('drc') == '0' else r.get('drc') + ' errors'} |")
    o.append(f"| kit LVS, merged GDS vs routed netlist (kit CDL + cells/*/*.cdl) | {r.get('lvs')} |")
    o.append(f"| OpenSTA, clock {r.get('sta_clock_period_ns')} ns, corner {r.get('sta_corner')}, RCX parasitics | "
             f"setup WNS {r.get('sta_wns_ns')} ns, hold WHS {r.get('sta_whs_ns')} ns |")
    o.append(f"| overall | {r.get('verdict')} |\n")
    o.append("## Floorplan and cells\n")
    o.append(f"- die {p.get('die_um')} um; core {p.get('core_area_um2')} um2; rows: {p.get('rows_coresite')} CoreSite "
             f"(3.78 um) and {p.get('rows_coresitedbl')} CoreSiteDbl (7.56 um) from "
             "`initialize_floorplan -site CoreSite -additional_sites CoreSiteDbl`; the threshold flops use two of the "
             "double rows, kit cells the CoreSite rows between them.")
    o.append(f"- logic area (all cells but tap/fill) {p.get('logic_area_um2')} um2: utilisation "
             f"{p.get('utilisation_logic_pct')} % of the core; with tap and fill cells {p.get('utilisation_all_pct')} %.")
    o.append(f"- power: Metal1 follow-pins on every rail, TopMetal1 stripes at x = {p.get('pdn_stripe_x_um')} um "
             "(over fill columns, not over a flop), TopMetal2 stripes.\n")
    o.append("| cell | instances |\n|---|---:|")
    for name, n in masters:
        o.append(f"| `{name}` | {n} |")
    o.append("")
    o.append("## Timing\n")
    lib = r.get("sta_scv_liberty")
    o.append(f"Liberty for our cells: {lib}. " + (
        f"Without it the {r.get('sta_untimed_scv_instances')} threshold flops are black boxes: their outputs are not "
        "startpoints and their inputs not endpoints, so what is timed now is the kit logic and kit flops "
        "(inputs/outputs at 20 % of the period, kit buffer drivers, 10 fF loads, propagated clock through the clock "
        "buffer). sta.tcl reads our Liberty of the block's corner as soon as it exists." if lib == "none" else
        f"The threshold flops are timed with it: worst slack of the paths they launch (CLK->Y into kit logic) "
        f"{r.get('sta_scv_launch_slack_ns')} ns; their setup and hold against the pixel inputs are checked too."))
    worst = re.findall(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", sta_txt, re.M)
    if worst:
        o.append(f"Worst reported paths: {', '.join(s + ' ns ' + m for s, m in worst)}.\n")
    o.append("## Run time\n")
    o.append(f"- OpenROAD (floorplan to routed DEF, RCX): {p.get('pnr_seconds')} s; kit DRC of the merged GDS "
             f"{r.get('drc_seconds')} s; kit LVS {r.get('lvs_seconds')} s (one run each, this machine; DRC and LVS\n  of the merged GDS run again without place and route when only a cell's GDS changed).")
    print("\n".join(o))


if __name__ == "__main__":
    main()
