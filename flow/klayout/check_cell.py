#!/usr/bin/env python3
"""DRC and LVS of one cell, in the context it is used in.

usage: check_cell.py CELL GDS CDL OUT_DIR --tap GDS CDL --probe GDS CDL [--ports FILE] [--lvs-only]

- The .SUBCKT line of CELL in CDL must list the cell's ports in its declared order (flow/klayout/ports.py: the
  Verilog model's or .scell's signal pins, then VDD VSS; --ports names the file, else cells/CELL/CELL.v or .scell):
  the kit deck pairs ports by name and would pass two swapped ports, which a netlist instantiating the cell by
  position wires wrongly. A port order that differs, or that cannot be read, is an LVS mismatch (lvs_ports).

- A cell with transistors carries its own substrate and NWell ties under its rails, so it is checked alone: kit DRC,
  and kit LVS flat and in the deck's deep (hierarchical) mode. A cell without its ties fails there (LU.a/LU.b in
  DRC; a floating substrate or well in LVS).
- A cell without transistors (tap, fill) is DRC-checked alone. The kit LVS deck extracts no circuit from a cell
  without devices, so its LVS runs in a harness: probe | CELL | tap, where the probe (a two-inverter test cell
  with no ties) reaches the supplies, the substrate tie and the NWell tie only through CELL: a broken rail, a
  missing NWell or a missing tie in CELL gives the probe a supply or bulk net of its own, and LVS fails.
Writes OUT_DIR/result.txt ('drc N' / 'lvs match|MISMATCH', match only when the port order and every LVS run
matched; 'lvs_ports', and 'lvs_flat', 'lvs_deep' for a transistor cell) and exits 0 only when all pass. With
--lvs-only no DRC runs ('drc not_run') and the exit status is the LVS verdict.
"""
import argparse, os, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cdl as cdlmod  # noqa: E402
import place  # noqa: E402
import ports as portsmod  # noqa: E402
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
    ap.add_argument("--ports", help="the file that declares the cell's port order (.v or .scell)")
    ap.add_argument("--lvs-only", action="store_true", help="no DRC")
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    subs = cdlmod.subckts(a.cdl)
    if a.cell not in subs:
        print(f"{a.cdl}: no .SUBCKT {a.cell}")
        return 2
    pins, has_devices, text = subs[a.cell]
    try:
        want, src = portsmod.declared(a.cell, a.ports)
        why = portsmod.compare(want, pins)
    except (portsmod.PortError, OSError) as e:
        src, why = "", str(e)
    ports_ok = why is None
    print(f"LVS ports {a.cell}: " + (f"the .SUBCKT order of {a.cdl} is the declared one ({src})" if ports_ok else
                                      f"{a.cdl}: {why}" + (f" (declared in {src}: {' '.join(want)})" if src else "")))
    drc = (lambda gds, top, d: "not_run") if a.lvs_only else run_drc
    drc_ok = (lambda n: True) if a.lvs_only else (lambda n: n == 0)
    tap_name = os.path.splitext(os.path.basename(a.tap[0]))[0]
    tap_pins, _, tap_text = cdlmod.subckts(a.tap[1])[tap_name]
    probe_subs = cdlmod.subckts(a.probe[1])
    probe_name = next(iter(probe_subs))
    probe_pins, _, probe_text = probe_subs[probe_name]

    verdict = lambda ok: "match" if ok else "MISMATCH"  # noqa: E731
    if has_devices:
        n = drc(a.gds, a.cell, os.path.join(a.out, "drc"))
        flat = run_lvs(a.gds, a.cdl, a.cell, os.path.join(a.out, "lvs"))
        deep = run_lvs(a.gds, a.cdl, a.cell, os.path.join(a.out, "lvs_deep"), deep=True)
        with open(os.path.join(a.out, "result.txt"), "w") as f:
            f.write(f"drc {n}\ndrc_context {a.cell}\nlvs {verdict(ports_ok and flat and deep)}\n"
                    f"lvs_ports {verdict(ports_ok)}\nlvs_flat {verdict(flat)}\nlvs_deep {verdict(deep)}\n"
                    f"lvs_context alone\n")
        return 0 if drc_ok(n) and ports_ok and flat and deep else 1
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

    n = drc(drc_gds, drc_top, os.path.join(a.out, "drc"))
    ok = run_lvs(lvs_gds, lvs_cdl, ctx, os.path.join(a.out, "lvs"))
    with open(os.path.join(a.out, "result.txt"), "w") as f:
        f.write(f"drc {n}\ndrc_context {drc_top}\nlvs {verdict(ports_ok and ok)}\nlvs_ports {verdict(ports_ok)}\n"
                f"lvs_context {ctx}\n")
    return 0 if drc_ok(n) and ports_ok and ok else 1


if __name__ == "__main__":
    sys.exit(main())
