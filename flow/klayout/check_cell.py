#!/usr/bin/env python3
"""DRC and LVS of one cell, in the context it is used in.

usage: check_cell.py CELL GDS CDL OUT_DIR --tap GDS CDL --probe GDS CDL

- A cell with transistors carries its own substrate and NWell ties under its rails, so it is checked alone: kit DRC,
  and kit LVS flat and in the deck's deep (hierarchical) mode. A cell without its ties fails there (LU.a/LU.b in
  DRC; a floating substrate or well in LVS).
- A cell without transistors (tap, fill) is DRC-checked alone. The kit LVS deck extracts no circuit from a cell
  without devices, so its LVS runs in a harness: probe | CELL | tap, where the probe (a two-inverter test cell
  with no ties) reaches the supplies, the substrate tie and the NWell tie only through CELL: a broken rail, a
  missing NWell or a missing tie in CELL gives the probe a supply or bulk net of its own, and LVS fails.
Writes OUT_DIR/result.txt ('drc N' / 'lvs match|MISMATCH', match only when every LVS run matched; 'lvs_flat',
'lvs_deep' for a transistor cell) and exits 0 only when all pass.
"""
import argparse, os, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdl as cdlmod  # noqa: E402
import place  # noqa: E402
from drc import run_drc  # noqa: E402
from lvs import run_lvs  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("gds")
    ap.add_argument("cdl")
    ap.add_argument("out")
    ap.add_argument("--tap", nargs=2, required=True, metavar=("GDS", "CDL"))
    ap.add_argument("--probe", nargs=2, required=True, metavar=("GDS", "CDL"))
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    subs = cdlmod.subckts(a.cdl)
    if a.cell not in subs:
        print(f"{a.cdl}: no .SUBCKT {a.cell}")
        return 2
    pins, has_devices, text = subs[a.cell]
    tap_name = os.path.splitext(os.path.basename(a.tap[0]))[0]
    tap_pins, _, tap_text = cdlmod.subckts(a.tap[1])[tap_name]
    probe_subs = cdlmod.subckts(a.probe[1])
    probe_name = next(iter(probe_subs))
    probe_pins, _, probe_text = probe_subs[probe_name]

    if has_devices:
        n = run_drc(a.gds, a.cell, os.path.join(a.out, "drc"))
        flat = run_lvs(a.gds, a.cdl, a.cell, os.path.join(a.out, "lvs"))
        deep = run_lvs(a.gds, a.cdl, a.cell, os.path.join(a.out, "lvs_deep"), deep=True)
        verdict = lambda ok: "match" if ok else "MISMATCH"  # noqa: E731
        with open(os.path.join(a.out, "result.txt"), "w") as f:
            f.write(f"drc {n}\ndrc_context {a.cell}\nlvs {verdict(flat and deep)}\nlvs_flat {verdict(flat)}\n"
                    f"lvs_deep {verdict(deep)}\nlvs_context alone\n")
        return 0 if n == 0 and flat and deep else 1
    # no devices: DRC alone, LVS in the probe harness
    ctx = f"lvs_{a.cell}"
    row = [(a.probe[0], probe_name, ""), (a.gds, a.cell, "")]
    parts = [(probe_name, probe_pins, {}), (a.cell, pins, {})]
    if a.cell != tap_name:
        row.append((a.tap[0], tap_name, ""))
        parts.append((tap_name, tap_pins, {}))
    ctx_pins = sorted(set(probe_pins) | set(pins))
    defs = probe_text + text + (tap_text if a.cell != tap_name else "")
    drc_gds, drc_top = a.gds, a.cell
    lvs_gds = os.path.join(a.out, ctx + ".gds")
    if not os.path.exists(lvs_gds):
        place.build(lvs_gds, ctx, [row])
    lvs_cdl = os.path.join(a.out, ctx + ".cdl")
    with open(lvs_cdl, "w") as f:
        f.write(f"* LVS context of {a.cell}, written by flow/klayout/check_cell.py\n" + defs +
                cdlmod.harness(ctx, parts, ctx_pins))

    n = run_drc(drc_gds, drc_top, os.path.join(a.out, "drc"))
    ok = run_lvs(lvs_gds, lvs_cdl, ctx, os.path.join(a.out, "lvs"))
    with open(os.path.join(a.out, "result.txt"), "w") as f:
        f.write(f"drc {n}\ndrc_context {drc_top}\nlvs {'match' if ok else 'MISMATCH'}\nlvs_context {ctx}\n")
    return 0 if n == 0 and ok else 1


if __name__ == "__main__":
    sys.exit(main())
