#!/usr/bin/env python3
"""reports/arch.md and reports/arch.json: the library's tlff5 circuit and the compact one side by side (docs/arch.md).

usage: arch_report.py ARCH_DIR OUT.md CELL...
Reads what mk/arch.mk made under ARCH_DIR/<cell>/: table.txt (compact, tt/ss/ff at 2 fF), table_ideal.txt (the same
with ideal pin drivers), table_load.txt (compact,
tt at the Liberty's second load point), tlff5_table.txt (the library fingers, same bench), window.txt (compact),
<corner>/mc.txt (compact, mismatch Monte Carlo at the committed trim code), compact_sim.sp (the schematic the setup/
hold records must have been made from); devices and fingers from `scint-vote schematic` of each circuit; setup and
hold from the committed records reports/arch_cons/<cell>_<corner>.json (`make arch-cons`; a record whose netlist
differs from compact_sim.sp, or whose fingers file (the trim codes) differs from today's, is reported as stale and
its figures are not used) and, for tlff5, the typ Liberty's
characterisation record lib/char/<cell>_typ.json at the same index point (the extracted layout). A part not built is
written as "not run". Writes OUT.md and, beside it, arch.json with the figures flow/unmet.py compares with the
specification's targets.
"""
import hashlib
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spec  # noqa: E402

CORNERS = list(spec.load()["corners"])   # typ, slow, fast
SV = os.path.join(ROOT, "build", "bin", "scint-vote")


def read(path):
    return open(path).read() if os.path.exists(path) else None


def schematic(cell, fingers, work):
    """(devices, fingers, NMOS fingers) of the circuit a fingers file describes."""
    out = os.path.join(work, os.path.basename(os.path.dirname(fingers)) + "_" + cell + ".cdl")
    subprocess.run([SV, "schematic", cell, "--fingers", fingers, "-o", out], cwd=ROOT, check=True,
                   capture_output=True)
    dev = fing = nfing = 0
    for line in open(out):
        if line.startswith("M"):
            ng = int(re.search(r"\bng=(\d+)", line).group(1))
            dev += 1
            fing += ng
            nfing += ng if "sg13_lv_nmos" in line else 0
    return dev, fing, nfing


def table_figures(text):
    """{corner: (correct of 32, worst clk->Y ps)} from a bench table's summary lines. The worst clk->Y is "n/a" unless
    all 32 are correct and it is a delay > 0: `scint-vote bench` states "n/a" when a minterm has no delay, and a
    largest over only some minterms (0.0 over none) would meet the upper bound on it (flow/unmet.py: unmet)."""
    out = {}
    for m in re.finditer(r"^# (\w\w) \(.*?\): (\d+)/32 correct, max clk->Y (?:([0-9.]+) ps|n/a)", text or "", re.M):
        ok, dl = int(m.group(2)), float(m.group(3) or "nan")
        out[m.group(1)] = (ok, dl if ok == 32 and dl > 0 else "n/a")
    return out


def mc_figures(text):
    m = re.search(r"^# mc (\S+) .*: yield (\d+)/(\d+) \(([0-9.]+)%\), worst-minterm clk->Y mean ([0-9.]+) ps", text or "",
                  re.M)
    return None if not m else {"lib": m.group(1), "right": int(m.group(2)), "samples": int(m.group(3)),
                               "clk_to_y_mean_ps": float(m.group(5))}


def cons_worst(rec):
    """(worst setup, worst hold) in ps over every data pin and edge of a setup/hold record at the first index point:
    the largest of each kind (a larger value is the stricter constraint)."""
    vals = rec.get("cons_first") or {k: v[0][0] for k, v in rec["constraints"].items()}
    worst = {}
    for kind in ("setup", "hold"):
        xs = [v for k, v in vals.items() if k.startswith(kind + "_")]
        if len(xs) != 10:
            raise SystemExit(f"arch_report.py: a setup/hold record with {len(xs)} {kind} entries (10 expected)")
        worst[kind] = max(xs) * 1000
    return worst["setup"], worst["hold"]


def compact_cons(cell, d):
    """{corner: (setup ps, hold ps)} of the committed records, and the corners whose record is stale or missing."""
    net = os.path.join(d, "compact_sim.sp")
    sha = hashlib.sha256(open(net, "rb").read()).hexdigest() if os.path.exists(net) else None
    fsha = hashlib.sha256(open(os.path.join(ROOT, "cells", cell, "compact", "fingers.txt"), "rb").read()).hexdigest()
    out, notes = {}, []
    for k in CORNERS:
        path = os.path.join(ROOT, "reports", "arch_cons", f"{cell}_{k}.json")
        if not os.path.exists(path):
            notes.append(f"{k}: not run")
            continue
        rec = json.load(open(path))
        if sha is None or rec.get("netlist_sha256") != sha:
            notes.append(f"{k}: stale (the record's netlist is not today's schematic)")
            continue
        if rec.get("fingers_sha256") != fsha:
            notes.append(f"{k}: stale (the record's fingers file, its trim codes, is not today's)")
            continue
        out[k] = cons_worst(rec)
    return out, notes


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    adir, out_md, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
    os.makedirs(os.path.dirname(os.path.abspath(out_md)), exist_ok=True)
    fig, rows, notes = {}, [], []
    for cell in cells:
        d = os.path.join(adir, cell)
        os.makedirs(d, exist_ok=True)
        comp = schematic(cell, os.path.join(ROOT, "cells", cell, "compact", "fingers.txt"), d)
        lib = schematic(cell, os.path.join(ROOT, "cells", cell, "fingers.txt"), d)
        t_c = table_figures(read(os.path.join(d, "table.txt")))
        t_i = table_figures(read(os.path.join(d, "table_ideal.txt")))
        t_l = table_figures(read(os.path.join(d, "tlff5_table.txt")))
        t_load = table_figures(read(os.path.join(d, "table_load.txt")))
        load = re.search(r"^# load ([0-9.]+) fF", read(os.path.join(d, "table_load.txt")) or "", re.M)
        w = read(os.path.join(d, "window.txt")) or ""
        hw = re.search(r"^# window bias .* half-width ([0-9.]+) weight units", w, re.M)
        aft = re.search(r"^# window after: codes L/R (\d+)/(\d+), .* margin ([0-9.]+) weight units", w, re.M)
        mc = {k: mc_figures(read(os.path.join(d, k, "mc.txt"))) for k in ("tt", "ss")}
        en = json.loads(read(os.path.join(d, "energy.json")) or "null")
        cons, cons_notes = compact_cons(cell, d)
        notes += [f"`{cell}` compact setup/hold {n}" for n in cons_notes]
        lib_rec = os.path.join(ROOT, "lib", "char", f"{cell}_typ.json")
        lib_cons = {"typ": cons_worst(json.load(open(lib_rec)))} if os.path.exists(lib_rec) else {}
        f = fig[cell] = {"compact": {"devices": comp[0], "fingers": comp[1], "nmos_fingers": comp[2]},
                         "tlff5": {"devices": lib[0], "fingers": lib[1], "nmos_fingers": lib[2]}}
        for k, (ok, dl) in t_c.items():
            f["compact"][f"table_{k}"] = ok
            f["compact"][f"clk_to_y_{k}_2fF_ps"] = dl
        for k, (ok, dl) in t_i.items():
            f["compact"][f"table_ideal_{k}"] = ok
            f["compact"][f"clk_to_y_ideal_{k}_2fF_ps"] = dl
        for k, (ok, dl) in t_l.items():
            f["tlff5"][f"table_{k}"] = ok
            f["tlff5"][f"clk_to_y_{k}_2fF_ps"] = dl
        if "tt" in t_load and load:
            f["compact"]["clk_to_y_tt_load_ps"] = t_load["tt"][1]
            f["compact"]["load_fF"] = float(load.group(1))
        if hw:
            f["compact"]["window_half_width"] = float(hw.group(1))
        if aft:
            f["compact"]["window_margin"] = float(aft.group(3))
            f["compact"]["window_codes"] = f"{aft.group(1)}/{aft.group(2)}"
        for k, m in mc.items():
            if m:
                f["compact"][f"mc_{k}"] = m
        for arch, cc in (("compact", cons), ("tlff5", lib_cons)):
            for k, (su, ho) in cc.items():
                f[arch][f"setup_{k}_ps"] = su
                f[arch][f"hold_{k}_ps"] = ho
        if en:
            f["compact"]["energy_ratio"] = en["ratio"]
            f["compact"]["energy_pj"] = en["ours_pj"]
            f["compact"]["kit_energy_pj"] = en["kit_pj"]

        def fmt(x, p=0, unit=""):
            return "not run" if x is None else (f"{x:.{p}f}{unit}" if isinstance(x, float) else f"{x}{unit}")

        for arch in ("tlff5", "compact"):
            a = f[arch]
            floor = math.ceil(a["fingers"] / 4)
            nfloor = math.ceil(a["nmos_fingers"] / 2)
            tabs = " / ".join(f"{a.get('table_' + k, 'not run')}" for k in ("tt", "ss", "ff"))
            tabs_i = " / ".join(f"{a.get('table_ideal_' + k, 'not run')}" for k in ("tt", "ss", "ff"))
            dly = " / ".join(fmt(a.get(f"clk_to_y_{k}_2fF_ps")) for k in ("tt", "ss", "ff"))
            mcs = " / ".join("not run" if not a.get(f"mc_{k}") else f"{a[f'mc_{k}']['right']}/{a[f'mc_{k}']['samples']}"
                             for k in ("tt", "ss"))
            cns = " / ".join(f"{fmt(a.get(f'setup_{k}_ps'))}, {fmt(a.get(f'hold_{k}_ps'))}" for k in CORNERS)
            rows.append(f"| `{cell}` | {arch} | {a['devices']} | {a['fingers']} | {floor} / {nfloor} | {tabs} | {tabs_i} | {dly} | "
                        f"{fmt(a.get('clk_to_y_tt_load_ps'))} | {cns} | {fmt(a.get('window_half_width'), 2)} | "
                        f"{a.get('window_codes', 'not run')} | {mcs} | "
                        f"{'not run' if 'energy_ratio' not in a else format(a['energy_pj'], '.4f') + ' (' + format(a['energy_ratio'], '.2f') + 'x)'} |")
    with open(out_md, "w") as o:
        o.write("# The threshold flip-flop's circuits side by side (schematic level)\n\n")
        o.write("Regenerated by `make arch-report` (mk/arch.mk, flow/arch_report.py); `make arch-mc-full` runs the 200-sample\n"
                "Monte Carlo and `make arch-report-commit` copies the report here. tlff5 = the library cells' circuit\n"
                "(cells/<cell>/fingers.txt), compact = the circuit under study (cells/<cell>/compact/fingers.txt, docs/arch.md).\n"
                "Benches: `scint-vote bench --fingers` on the schematic, inputs and clock from kit-sized inverters (sg13g2_inv_1)\n"
                "or, in the ideal-drive column, from ideal sources (`--drive ideal`), 2 fF on Y unless the column says\n"
                "otherwise; the window must hold with both drives (`scint-vote window --drives inv1,ideal`); Monte Carlo with the kit's mismatch sections, one sample per deck, every\n"
                "minterm chained, at the committed trim code.\n\n")
        o.write("| cell | circuit | devices | fingers | column floor: all / NMOS strips (sites) | tables 32 tt / ss / ff |"
                " tables 32 with ideal drive tt / ss / ff |"
                " worst clk->Y tt / ss / ff (ps) | worst clk->Y tt at the load below (ps) |"
                f" worst setup, hold {' / '.join(CORNERS)} (ps) | window half-width (weights) |"
                " trim code L/R | MC right tt / ss | energy per cycle, pJ (x the kit's in the same bench) |\n")
        o.write("|---|---|---:|---:|---|---|---|---|---:|---|---:|---|---|---|\n")
        o.write("\n".join(rows) + "\n\n")
        loads = sorted({f["compact"].get("load_fF") for f in fig.values() if f["compact"].get("load_fF")})
        o.write(f"Load of the loaded column: {', '.join(f'{x:g} fF' for x in loads) or 'not run'} (the Liberty's second "
                "load index, spec/scint.yaml). Column floor: every finger needs a gate slot in one of the double site's four\n"
                "diffusion rows (ceil(fingers / 4)); NMOS fingers have two of them (ceil(NMOS fingers / 2)).\n\n"
                "Energy: flow/ppa/energy_bench.py, the schematic beside the kit's cone + `sg13g2_dfrbp_1` (Yosys-mapped, the\n"
                "kit's SPICE netlists) in one ngspice bench, the spec's activity and clock period; the library cells' own\n"
                "(extracted) figures are in reports/energy_bench.json. The tlff5 rows hold the library fingers, trained on\n"
                "the extracted netlist (their trim codes are the post-layout ones, so the schematic tables may miss).\n\n"
                "Setup and hold: the largest over every data pin and edge at the first point of the Liberty's constraint\n"
                "index (data and CLK slews " + f"{spec.load()['liberty']['constraint_slew_ns'][0]} ns" + "), each the worst case over every sensitising minterm and\n"
                "previous output by the push-out criterion (flow/liberty/char.py, docs/liberty.md); ideal ramps on the pins.\n"
                "compact: `make arch-cons` (`char.py --cons-first` on the schematic, records in reports/arch_cons/,\n"
                "checked by tests/flow/t_arch_cons.sh with the independent decks of tests/flow/indep/); tlff5: the typ\n"
                "Liberty's record lib/char/<cell>_typ.json (the extracted layout) at the same point, typ only.\n")
        if notes:
            o.write("\nNot in the table: " + "; ".join(notes) + ".\n")
    json.dump(fig, open(os.path.join(os.path.dirname(os.path.abspath(out_md)), "arch.json"), "w"), indent=1,
              sort_keys=True)


if __name__ == "__main__":
    main()
