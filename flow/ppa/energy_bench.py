#!/usr/bin/env python3
"""Energy per cycle of a threshold flip-flop and of the kit's cone + sg13g2_dfrbp_1 in ONE ngspice bench.

usage: energy_bench.py CELL OURS.spice FINGERS OUT.json [--corner typ] [--work DIR]
  OURS.spice   a subcircuit of the cell: `CELL` (scint-vote schematic --spice) or `CELL_sim` (an extracted netlist,
               flow/postlayout/extract.sh; its N1 N2 ports are left open)
  FINGERS      the fingers file whose trim codes tie the cell's TL/TR pins (as the cell is used)
  OUT.json     {kit_pj, ours_pj, ratio, cycles, ...} of this run (written only when both sides computed right)
usage: energy_bench.py merge OUT.json RUN.json...   {cell: {corner: run}} of several runs (reports/energy_bench.json)
The kit side is the function of cells/CELL/fingers.txt mapped by Yosys onto the kit cells (flow/ppa/kit_cone.py,
`synth -flatten; abc -liberty`, as flow/ppa/ppa.py does) and simulated from the kit's own SPICE netlists. Both sides
get the same input waveforms, each through its own kit-inverter drivers on its own supply (so each side pays for
charging its own input and clock pins), and the same load on Y (the Liberty's second load index). The inputs toggle
with the spec's activity per input and cycle (a fixed seed), changing mid-way through CLK's low phase; the energy is
the supply energy of each side over the measured cycles (the first cycle is a warm-up) divided by their count. Y of
both sides is sampled before every rising edge and must equal the registered function, else the run fails: an
energy of a circuit that computes something else means nothing.
"""
import json
import os
import random
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import spec  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "flow", "liberty"))
from cellinfo import INPUTS, read_fingers_file  # noqa: E402  (a fingers file's function and trim codes)
sys.path.insert(0, os.path.join(ROOT, "flow", "ppa"))
import kit_cone  # noqa: E402  (the kit's cone + flop and its Yosys mapping, as flow/ppa/ppa.py takes it)

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_SPICE = os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
KIT_LIB = os.path.join(KIT, "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_%s.lib")
S = spec.load()
BENCH = S["energy_bench"]


def kit_netlist(cell, work, corner):
    """X lines of the Yosys-mapped kit cone + flop, subckt kit_<cell> (A B C D E CLK Y VDD VSS)."""
    syn = kit_cone.synthesize(cell, work, KIT_LIB % S["corners"][corner]["liberty"])[0]
    ports = {}
    for line in open(KIT_SPICE):
        m = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
        if m:
            ports[m.group(1)] = m.group(2).split()
    text = open(syn).read()
    lines = [f".subckt kit_{cell} A B C D E CLK Y VDD VSS"]
    for m in re.finditer(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        master, inst, conns = m.group(1), m.group(2), m.group(3)
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", conns))
        nets = []
        for p in ports[master]:
            if p in ("VDD", "VSS"):
                nets.append(p)
                continue
            n = pins.get(p, "").strip()
            n = {"1'h1": "VDD", "1'b1": "VDD", "1'h0": "VSS", "1'b0": "VSS"}.get(n, n)
            nets.append(re.sub(r"[\[\]]", "_", n) if n else f"nc_{inst.strip('_')}_{p}")
        iname = re.sub(r"\W", "", inst)
        lines.append(f"X{iname} {' '.join(nets)} {master}")
    # an assign onto a net a cell or the output uses would be a connection the X lines miss (Yosys leaves ones for
    # unused bits of intermediate buses, e.g. 'assign sum[4:3] = 2'h0;')
    used = {re.sub(r"\[.*", "", n) for n in re.findall(r"\.\w+\(([^()]*)\)", text)} | {"Y"}
    for m in re.finditer(r"^\s*assign\s+(\S+)\s*=\s*(\S+);", text, re.M):
        if re.sub(r"\[.*", "", m.group(1)) in used:
            sys.exit(f"{syn}: an assign ({m.group(0).strip()}) the bench does not model")
    return "\n".join(lines) + "\n.ends\n"


def ours_instance(cell, ours_text, code):
    m = re.search(rf"^\.subckt\s+({re.escape(cell)}(?:_sim)?)\s+(.*)$", ours_text, re.M | re.I)
    if not m:
        sys.exit(f"no subcircuit {cell} or {cell}_sim")
    name, ports = m.group(1), m.group(2).split()
    nets = []
    for p in ports:
        t = re.fullmatch(r"T([LR])_(\d+)", p)
        if t:
            nets.append("VDDO" if code[t.group(1)] >> int(t.group(2)) & 1 else "0")
        elif p in INPUTS or p == "CLK":
            nets.append(f"{p}_o")
        else:
            nets.append({"Y": "yo", "VDD": "VDDO", "VSS": "0"}.get(p, f"open_{p}"))
    return f"XO {' '.join(nets)} {name}\n"


def merge(out, runs):
    data = {}
    for r in runs:
        rec = json.load(open(r))
        data.setdefault(rec["cell"], {})[rec["corner"]] = rec
    with open(out, "w") as f:
        json.dump(data, f, indent=1, sort_keys=True)
        f.write("\n")


def main():
    args = sys.argv[1:]
    if args[:1] == ["merge"] and len(args) >= 3:
        return merge(args[1], args[2:])
    opt = {"--corner": "typ", "--work": None}
    pos = []
    it = iter(args)
    for a in it:
        if a in opt:
            opt[a] = next(it, None)
        else:
            pos.append(a)
    if len(pos) != 4:
        sys.exit(__doc__)
    cell, ours_sp, fpath, out = pos
    corner = opt["--corner"]
    c = S["corners"][corner]
    vdd, period = float(c["vdd"]), float(S["ppa"]["clock_period_ns"]) * 1e-9
    act, ncyc, seed = float(S["ppa"]["activity"]), int(BENCH["cycles"]), int(BENCH["seed"])
    load = float(S["liberty"]["delay_load_pf"][1]) * 1e-12
    work = opt["--work"] or os.path.splitext(os.path.abspath(out))[0] + "_run"
    os.makedirs(work, exist_ok=True)
    wd, t, code = read_fingers_file(fpath)[:3]
    w = [wd[p] for p in INPUTS]
    kit = kit_netlist(cell, work, corner)
    ours = open(ours_sp).read()
    # input sequence: cycle k (k = 0 .. ncyc) holds vector x[k]; every input toggles with probability act
    rng = random.Random(seed)
    x = [[0] * 5]
    for _ in range(ncyc):
        x.append([b ^ (rng.random() < act) for b in x[-1]])
    tr = 30e-12
    t0 = period  # first rising CLK edge; the vector of cycle k is set before edge k (at t0 + (k - 1/4) * period)
    d = [f"* energy per cycle, {cell}: kit cone + sg13g2_dfrbp_1 and ours in one bench, corner {corner}",
         f".lib cornerMOSlv.lib {c['model']}", f".include {KIT_SPICE}", kit, ours,
         ".subckt drv Y A VDD VSS", "XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
         "XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1", ".ends", f".temp {c['temp']}",
         ".options method=" + S["transient"]["method"] + " " + S["transient"].get("options", ""),
         f"VDDK VDDK 0 {vdd}", f"VDDO VDDO 0 {vdd}", f"VSRC vsrc 0 {vdd}",
         # the clock source, inverted (the drivers invert back): CLK rises at t0 + k * period
         f"VCK ckb 0 PULSE({vdd} 0 {t0} {tr} {tr} {period / 2 - tr} {period})"]
    for i, p in enumerate(INPUTS):
        pts = [f"0 {0 if x[0][i] else vdd}"]
        for k in range(1, ncyc + 1):
            if x[k][i] != x[k - 1][i]:
                tc = t0 + (k - 1) * period + 0.75 * period
                pts.append(f"{tc} {0 if x[k - 1][i] else vdd} {tc + tr} {0 if x[k][i] else vdd}")
        d.append(f"V{p} {p}b 0 PWL({' '.join(pts)})")
        d += [f"XDK{p} {p}_k {p}b VDDK 0 drv", f"XDO{p} {p}_o {p}b VDDO 0 drv"]
    d += ["XCLKK CLK_k ckb VDDK 0 drv", "XCLKO CLK_o ckb VDDO 0 drv",
          "XK A_k B_k C_k D_k E_k CLK_k yk VDDK 0 kit_" + cell, ours_instance(cell, ours, code).strip(),
          f"CLK yk 0 {load}", f"CLO yo 0 {load}"]
    # Y after rising edge k (at t0 + k * period) registers x[k]: sampled at 0.6 of the cycle that follows
    tend = t0 + (ncyc + 0.7) * period
    for k in range(ncyc + 1):
        d.append(f".meas tran yk{k} find v(yk) at={t0 + (k + 0.6) * period}")
        d.append(f".meas tran yo{k} find v(yo) at={t0 + (k + 0.6) * period}")
    # whole cycles after the warm-up one: each holds one rising and one falling CLK edge and one input change
    e0, e1 = t0 + 0.5 * period, t0 + (ncyc - 0.5) * period
    d.append(f".meas tran ek integ par('-{vdd}*i(VDDK)') from={e0} to={e1}")
    d.append(f".meas tran eo integ par('-{vdd}*i(VDDO)') from={e0} to={e1}")
    d.append(f".tran 20p {tend} 0 {S['transient']['maxstep_ps']}p")
    d.append(".end")
    deck = os.path.join(work, "energy.cir")
    open(deck, "w").write("\n".join(d) + "\n")
    spiceinit = os.path.join(KIT, "libs.tech/ngspice/.spiceinit")
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write(open(spiceinit).read() + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "energy.cir"], cwd=work, capture_output=True, text=True, env=env)
    log = r.stdout + r.stderr
    open(os.path.join(work, "energy.log"), "w").write(log)

    def meas(name):
        m = re.search(rf"^{name}\s*=\s*([-0-9.eE+]+)", log, re.M)
        if not m:
            sys.exit(f"{work}/energy.log:1: no measurement {name} (ngspice exit {r.returncode})")
        return float(m.group(1))

    wrong = []
    for k in range(ncyc + 1):
        want = int(sum(wi * xi for wi, xi in zip(w, x[k])) >= t)   # the vector at edge k, registered there
        for side in ("k", "o"):
            got = int(meas(f"y{side}{k}") > vdd / 2)
            if got != want:
                wrong.append(f"{'kit' if side == 'k' else 'ours'} cycle {k}: Y {got}, want {want}")
    if wrong:
        sys.exit(f"{work}/energy.log:1: wrong outputs, no energy reported: " + "; ".join(wrong[:6]))
    n = ncyc - 1
    res = {"cell": cell, "corner": corner, "kit_pj": meas("ek") / n * 1e12, "ours_pj": meas("eo") / n * 1e12,
           "cycles": n, "activity": act, "period_ns": period * 1e9, "load_pf": load * 1e12, "seed": seed,
           "ours_netlist": os.path.relpath(os.path.abspath(ours_sp), ROOT),
           "kit_netlist": os.path.relpath(os.path.join(work, f"kit_{cell}_syn.v"), ROOT)}
    res["ratio"] = res["ours_pj"] / res["kit_pj"]
    # the stimulus as data (vector k = A..E before edge k) and the measured window, for an independent re-simulation
    res["vectors"] = ["".join(map(str, v)) for v in x]
    res["window_ns"] = [e0 * 1e9, e1 * 1e9]
    res["first_edge_ns"] = t0 * 1e9
    tmp = out + ".tmp"
    json.dump(res, open(tmp, "w"), indent=1, sort_keys=True)
    os.replace(tmp, out)
    print(f"energy {cell} ({os.path.basename(ours_sp)}) {corner}: kit {res['kit_pj']:.4f} pJ, ours {res['ours_pj']:.4f} pJ per cycle "
          f"({res['ours_pj'] / res['kit_pj']:.3f}x), {n} cycles at {act:.0%} activity, {period * 1e9:g} ns")


if __name__ == "__main__":
    main()
