#!/usr/bin/env python3
"""Independent check of an energy-per-cycle record of flow/ppa/energy_bench.py (no code shared with it).

usage: energy_indep.py RECORD.json OURS.spice FINGERS WORKDIR
The record's stimulus (its `vectors`, one A..E vector per clock edge) is simulated again in a deck written here:
the kit side from the record's Yosys gate netlist (data) by this script's own reader and the kit's SPICE cells; our cell with its trim pins at the fingers file's
codes; inputs and clock from kit-inverter drivers per side, each side on its own supply, the Liberty's second load on
Y; the reference transient settings of the specification (transient_check:), not the bench's. Energy per cycle =
VDD x the average supply current over the record's window x the clock period (the bench integrates instead). Each side must agree with the record within TOL_REL, and the registered outputs must be right.
Planted (each must fail): the record's two energies swapped; ours twice the measured; the kit's at +TOL_REL x 1.5;
and a copy at +TOL_REL x 0.5 must pass. PASS/FAIL lines; exit 1 on any failure. A swap of two energies that differ by
at most TOL_REL x the smaller one changes no figure past the tolerance (the compact maj3 at 1.00x the kit's): it is
then not planted, and a NOTE line says so (t_energy.sh plants it in the library record, 4x apart, every run). A figure
agrees only if the one simulated here is positive and finite, the record's finite, and their difference within TOL_REL
of the simulated one: a NaN, infinite or missing figure on either side is a failure."""
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spec  # noqa: E402  (the specification's values only)

TOL_REL = 0.03   # the same stimulus and models; the step control and the measure differ
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def function_of(path):
    for line in open(path):
        t = line.split("#")[0].split()
        if t and t[0] == "function":
            return list(map(int, t[1:6])), int(t[6])
    sys.exit(f"{path}:1: no function")


def codes_of(path):
    c = {"L": 0, "R": 0}
    for line in open(path):
        t = line.split("#")[0].split()
        if t and t[0] == "trimcode":
            c[t[1]] = int(t[2])
    return c


def kit_side(net):
    """X lines of the kit cone + flop from the gate netlist the record names (Yosys' mapping, read as data by this
    script's own parser), each kit cell from the kit's SPICE port list."""
    spice = os.path.join(PDK, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    order = {}
    for line in open(spice):
        if line.lower().startswith(".subckt"):
            p = line.split()
            order[p[1]] = p[2:]
    body = open(net).read()
    out = []
    k = 0
    for cellname, conns in re.findall(r"\b(sg13g2_\w+)\s+\S+\s*\((.*?)\);", body, re.S):
        pins = {a: b.strip() for a, b in re.findall(r"\.(\w+)\s*\(([^()]*)\)", conns)}
        nets = []
        for p in order[cellname]:
            if p == "VDD":
                nets.append("vk")
            elif p == "VSS":
                nets.append("0")
            else:
                n = pins.get(p, "")
                n = "vk" if n in ("1'b1", "1'h1") else "0" if n in ("1'b0", "1'h0") else n
                nets.append("k_" + re.sub(r"\W", "_", n) if n and n not in ("vk", "0") else (n or f"k_open{k}_{p}"))
        out.append(f"XK{k} {' '.join(nets)} {cellname}")
        k += 1
    return out, spice


def simulate(rec, ours_sp, fingers, work):
    S = spec.load()
    corner = S["corners"][rec["corner"]]
    vdd, per = float(corner["vdd"]), rec["period_ns"] * 1e-9
    w, t = function_of(os.path.join(ROOT, "cells", rec["cell"], "fingers.txt"))
    kit, kit_spice = kit_side(os.path.join(ROOT, rec["kit_netlist"]))
    ours = open(ours_sp).read()
    m = re.search(rf"^\.subckt\s+({re.escape(rec['cell'])}\w*)\s+(.*)$", ours, re.M | re.I)
    code = codes_of(fingers)
    conn = []
    for p in m.group(2).split():
        tm = re.fullmatch(r"T([LR])_(\d+)", p)
        conn.append(("vo" if code[tm.group(1)] >> int(tm.group(2)) & 1 else "0") if tm else
                    {"VDD": "vo", "VSS": "0", "Y": "o_y"}.get(p, f"o_{p}"))
    vec = rec["vectors"]
    t0 = rec["first_edge_ns"] * 1e-9
    edge = 25e-12
    lines = [f"* independent energy deck for {rec['cell']}", f".lib cornerMOSlv.lib {corner['model']}",
             f".include {kit_spice}", ours,
             ".subckt inv1 o i pwr", "XN o i 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1",
             "XP o i pwr pwr sg13_lv_pmos w=1.12u l=0.13u ng=1", ".ends",
             f".temp {corner['temp']}", f"Vk vk 0 {vdd}", f"Vo vo 0 {vdd}",
             # CLK high from t0 + j * per for half a period; the source is the complement (each side's inverter)
             f"Vclk nclk 0 PULSE({vdd} 0 {t0} {edge} {edge} {per / 2 - edge} {per})"]
    for i, name in enumerate("ABCDE"):
        wave = [(0.0, vdd * (1 - int(vec[0][i])))]
        for j in range(1, len(vec)):
            if vec[j][i] != vec[j - 1][i]:
                tc = t0 + (j - 0.25) * per
                wave += [(tc, vdd * (1 - int(vec[j - 1][i]))), (tc + edge, vdd * (1 - int(vec[j][i])))]
        lines.append(f"Vin{name} n{name} 0 PWL(" + " ".join(f"{a:.6e} {b}" for a, b in wave) + ")")
        lines += [f"XIK{name} k_{name} n{name} vk inv1", f"XIO{name} o_{name} n{name} vo inv1"]
    lines += ["XIKCLK k_CLK nclk vk inv1", "XIOCLK o_CLK nclk vo inv1"]
    lines += kit
    lines += [f"XOURS {' '.join(conn)} {m.group(1)}",
              f"Cyk k_Y 0 {rec['load_pf']}p", f"Cyo o_y 0 {rec['load_pf']}p"]
    a, b = rec["window_ns"][0] * 1e-9, rec["window_ns"][1] * 1e-9
    lines += [f".meas tran ik avg i(Vk) from={a} to={b}", f".meas tran io avg i(Vo) from={a} to={b}"]
    for j in range(len(vec)):
        ts = t0 + (j + 0.55) * per
        lines += [f".meas tran qk{j} find v(k_Y) at={ts}", f".meas tran qo{j} find v(o_y) at={ts}"]
    # the reference transient settings (transient_check:, gear), not the bench's
    step = S["transient_check"]
    lines += [f".options method={step['method']}", f".tran 50p {t0 + (len(vec) + 0.7) * per} 0 {step['maxstep_ps']}p",
              ".end"]
    os.makedirs(work, exist_ok=True)
    open(os.path.join(work, "indep.cir"), "w").write("\n".join(lines) + "\n")
    init = open(os.path.join(PDK, "libs.tech/ngspice/.spiceinit")).read()
    open(os.path.join(work, ".spiceinit"), "w").write(init + "\nset num_threads=1\n")
    r = subprocess.run(["ngspice", "-b", "indep.cir"], cwd=work, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = r.stdout + r.stderr
    open(os.path.join(work, "indep.log"), "w").write(log)
    val = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-0-9.eE+]+)", log, re.M)}
    bad = []
    for j in range(len(vec)):
        want = int(sum(wi * int(x) for wi, x in zip(w, vec[j])) >= t)
        for side in "ko":
            q = val.get(f"q{side}{j}")
            if q is None or int(q > vdd / 2) != want:
                bad.append(f"{'kit' if side == 'k' else 'ours'} Y after edge {j}: {q}, want {want}")
    if "ik" not in val or "io" not in val:
        bad.append(f"no supply currents (ngspice exit {r.returncode})")
        return None, None, bad
    return -val["ik"] * vdd * per * 1e12, -val["io"] * vdd * per * 1e12, bad


def finite(x):
    return isinstance(x, (int, float)) and math.isfinite(x)


def pj(x):
    return f"{x:.4f}" if isinstance(x, (int, float)) else repr(x)


def compare(rec, kit_pj, ours_pj):
    why = []
    for name, got, want in (("kit", kit_pj, rec.get("kit_pj")), ("ours", ours_pj, rec.get("ours_pj"))):
        # passes only on a positive simulated figure and a finite record within TOL_REL of it: every comparison with
        # a NaN is false, so a test for failure ('> TOL_REL') would let a NaN through
        if not (finite(got) and got > 0 and finite(want) and abs(got - want) <= TOL_REL * got):
            why.append(f"{name} {pj(want)} pJ in the record vs {pj(got)} pJ here")
    return why


def swap_damages(rec):
    """A swap of the record's two energies, d apart, moves a figure past TOL_REL: on a record equal to the simulated
    figures compare() catches it when |d| > TOL_REL x the kit's figure or TOL_REL x ours, i.e. past TOL_REL x the
    smaller one. A NaN or a non-positive figure always counts (compare() fails it), so it is never left unplanted."""
    d, small = abs(rec["ours_pj"] - rec["kit_pj"]), min(rec["ours_pj"], rec["kit_pj"])
    return not (small > 0 and d <= TOL_REL * small)


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    rec_path, ours_sp, fingers, work = sys.argv[1:]
    rec = json.load(open(rec_path))
    kit_pj, ours_pj, bad = simulate(rec, ours_sp, fingers, work)
    ok = not bad
    print(f"{'PASS' if not bad else 'FAIL'} energy_{rec['cell']}_outputs_right" + ("" if not bad else ": " + "; ".join(bad[:4])))
    if kit_pj is None:
        return 1
    print(f"indep: kit {kit_pj:.4f} pJ, ours {ours_pj:.4f} pJ per cycle (record: {rec['kit_pj']:.4f}, {rec['ours_pj']:.4f})")
    why = compare(rec, kit_pj, ours_pj)
    print(f"{'PASS' if not why else 'FAIL'} energy_{rec['cell']}_record" + ("" if not why else ": " + "; ".join(why)))
    ok &= not why
    for name, change, must_fail in (
            ("energies swapped", lambda r: r.update(kit_pj=rec["ours_pj"], ours_pj=rec["kit_pj"]), True),
            ("ours twice", lambda r: r.update(ours_pj=2 * rec["ours_pj"]), True),
            ("kit just past the tolerance", lambda r: r.update(kit_pj=kit_pj * (1 + 1.5 * TOL_REL)), True),
            ("kit just inside the tolerance", lambda r: r.update(kit_pj=kit_pj * (1 + 0.5 * TOL_REL),
                                                                 ours_pj=ours_pj), False)):
        r = dict(rec)
        change(r)
        if name == "energies swapped" and not swap_damages(rec):
            print(f"NOTE planted {name}: not planted, the two energies differ by at most {TOL_REL} x the smaller "
                  f"({rec['ours_pj']:.4f}, {rec['kit_pj']:.4f} pJ), so a swap damages no figure past the tolerance")
            continue
        caught = bool(compare(r, kit_pj, ours_pj))
        good = caught == must_fail
        print(f"{'PASS' if good else 'FAIL'} planted {name} {'caught' if must_fail else 'passes'}")
        ok &= good
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
