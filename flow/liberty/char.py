#!/usr/bin/env python3
"""Liberty characterisation of the threshold flip-flops with ngspice (PSP103 through OSDI).

usage: char.py CELL NETLIST.sp CORNER OUT.json [--jobs N] [--quick | --leakage-only]
  NETLIST.sp  a SPICE subcircuit of CELL (ports as `scint-vote schematic --spice` writes them:
              A B C D E CLK TL_k.. TR_k.. Y VDD VSS), the extracted netlist when there is one
  CORNER      typ | slow | fast  (mos_tt 1.20 V 25 C, mos_ss 1.08 V 125 C, mos_ff 1.32 V -40 C)
  --quick     one CLK->Y point only (the test re-simulates one arc against the table)

Measured, all with ideal ramps on the pins (the Liberty convention; index slews are 20-80 %):
  * CLK->Y rise/fall delay (50 %-50 %) and Y transition (20-80 %) on the kit's 7x7 grid of CLK slew x Y load;
  * internal energy of the CLK->Y arcs (supply energy of the event minus C*VDD^2 on a rising output), and of a
    clock cycle that leaves Y unchanged (the sense amplifier precharges and evaluates every cycle);
  * input pin capacitance (charge drawn from the pin's source over a full swing / VDD);
  * setup and hold of every data input against CLK, by bisection on a sensitising minterm;
  * leakage with CLK low and high, Y = 0 and Y = 1, after 45 us of settling (--leakage-only redoes just that).
The trim pins are tied to the trained codes of cells/CELL/fingers.txt.
"""
import argparse, concurrent.futures as cf, itertools, json, os, re, shutil, subprocess, sys, tempfile

SLEW = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]  # ns, kit index_1
LOAD = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]         # pF, kit index_2
CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125), "fast": ("mos_ff", 1.32, -40)}
DATA_SLEW = 0.0966  # ns, data and trim-pin slew where a table does not vary it
MIN_CLK_SLEW = 0.3294  # ns: a cell that is wrong at a CLK slew up to this index point is not characterised
INPUTS = "ABCDE"


def fingers(cell):
    w, t, code = {}, None, {"L": 0, "R": 0}
    ntrim = {"L": 0, "R": 0}
    for line in open(f"cells/{cell}/fingers.txt"):
        f = line.split("#")[0].split()
        if not f:
            continue
        if f[0] == "function":
            w = dict(zip(INPUTS, map(int, f[1:6])))
            t = int(f[6])
        elif f[0] == "trimcode":
            code[f[1]] = int(f[2])
        elif f[0] == "trim":
            ntrim[f[1]] += 1
    return w, t, code, ntrim


def fn(w, t, m):
    return int(sum(w[x] * m[x] for x in INPUTS) >= t)


class Deck:
    def __init__(s, a, corner):
        s.cell, s.netlist = a.cell, os.path.abspath(a.netlist)
        s.lib, s.vdd, s.temp = CORNERS[corner]
        s.w, s.t, s.code, s.ntrim = fingers(a.cell)
        s.extracted = f".subckt {a.cell}_sim " in open(a.netlist).read().lower()

    def head(s, trim_ramp=None):
        """trim_ramp: {pin: t_ns}: that trim pin rises 0 -> VDD at t (pin capacitance); otherwise trims are DC."""
        v = s.vdd
        d = [f"* {s.cell}", f".lib cornerMOSlv.lib {s.lib}", f".include {s.netlist}", f".temp {s.temp}",
             ".options method=gear", f"VDD vdd 0 {v}", "VSS vss 0 0"]
        for side in "LR":
            for k in range(s.ntrim[side]):
                p = f"T{side}_{k}"
                if trim_ramp and p in trim_ramp:
                    d.append(Deck.pwl(p, p, s.waves([(trim_ramp[p], 1, DATA_SLEW)], 0)))
                else:
                    d.append(f"VT{side}{k} {p} 0 {v if (s.code[side] >> k) & 1 else 0}")
        trims = " ".join(f"T{side}_{k}" for side in "LR" for k in range(s.ntrim[side]))
        if s.extracted:  # the post-layout flow's subcircuit <cell>_sim also brings out N1 N2 (left open here)
            d.append(f"X1 A B C D E CLK {trims} Y vdd vss sense_n1 sense_n2 {s.cell}_sim")
        else:
            d.append(f"X1 A B C D E CLK {trims} Y vdd vss {s.cell}")
        return d

    @staticmethod
    def pwl(name, node, points):
        return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"

    def waves(s, events, t0_level):
        """events: list of (time_ns, level 0/1, slew_ns) -> PWL points (full-swing ramp = slew / 0.6)."""
        pts, lvl = [(0, t0_level * s.vdd)], t0_level
        for t, new, slew in events:
            if new == lvl:
                continue
            r = slew / 0.6
            pts += [(t - r / 2, lvl * s.vdd), (t + r / 2, new * s.vdd)]
            lvl = new
        return pts


def run(deck_text, workdir):
    d = tempfile.mkdtemp(dir=workdir)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(deck_text)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), d)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, env=env)
    meas = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M):
        meas[m.group(1).lower()] = float(m.group(2))
    if "failed" in p.stdout.lower() and not meas:
        raise RuntimeError(f"ngspice failed in {d}:\n{p.stdout[-1500:]}")
    shutil.rmtree(d, ignore_errors=True)
    return meas


def clk_deck(D, slew, load, clk_only=False):
    """Cycle 1 (CLK rises at 1 ns) loads Y = f(m_off) = 0; cycle 2 loads f(m_on) = 1 (Y rises); cycle 3 loads 0
    again (Y falls). With clk_only, cycle 3 keeps m_on so Y stays: the energy of a clock cycle alone.
    Energies are integrated over whole clock cycles (rising edge to rising edge), so the precharge at the falling
    edge and a slow output transition at a large load are inside the window."""
    r = slew / 0.6
    per = max(4.0, 2 * r + 3.0)
    e1, e2, e3 = 1.0, 1.0 + per, 1.0 + 2 * per
    off, on = {x: 0 for x in INPUTS}, {x: 1 for x in INPUTS}
    v = D.vdd
    d = D.head()
    d.append(f"CL Y 0 {load}p")
    clk = []
    for e in (e1, e2, e3):
        clk += [(e, 1, slew), (e + per / 2, 0, slew)]
    d.append(Deck.pwl("CLK", "CLK", D.waves(clk, 0)))
    for x in INPUTS:
        lv = [(0.0, off[x]), (e1 + per / 2 + 0.3, on[x]), (e2 + per / 2 + 0.3, on[x] if clk_only else off[x])]
        d.append(Deck.pwl(x, x, D.waves([(t, l, DATA_SLEW) for t, l in lv[1:]], lv[0][1])))
    h = v / 2
    a0 = r / 2 + 0.01  # a window starts just before the clock ramp
    d += [f".tran 2p {e3 + per}n 0 10p",
          f".meas tran yend find v(Y) at={e3 + per - 0.05}n"]
    if not clk_only:
        d += [f".meas tran dr trig v(CLK) val={h} rise=2 targ v(Y) val={h} rise=1 td={e2 - 0.2}n",
              f".meas tran tr trig v(Y) val={0.2 * v} rise=1 td={e2 - 0.2}n targ v(Y) val={0.8 * v} rise=1 td={e2 - 0.2}n",
              f".meas tran er integ i(VDD) from={e2 - a0}n to={e3 - a0}n",
              f".meas tran df trig v(CLK) val={h} rise=3 targ v(Y) val={h} fall=1 td={e3 - 0.2}n",
              f".meas tran tf trig v(Y) val={0.8 * v} fall=1 td={e3 - 0.2}n targ v(Y) val={0.2 * v} fall=1 td={e3 - 0.2}n",
              f".meas tran ef integ i(VDD) from={e3 - a0}n to={e3 + per - a0}n"]
    else:
        d += [f".meas tran ecyc integ i(VDD) from={e3 - a0}n to={e3 + per - a0}n",
              f".meas tran ecr integ i(VDD) from={e3 - a0}n to={e3 + per / 2 - a0}n",
              f".meas tran ecf integ i(VDD) from={e3 + per / 2 - a0}n to={e3 + per - a0}n"]
    return "\n".join(d + [".end", ""])


def function_deck(D, prev, m, clk_slew):
    """Cycle 1 loads the minterm `prev`, cycle 2 evaluates m; Y is read before the end."""
    per, e1 = 2.0, 1.0
    e2 = e1 + per
    d = D.head() + ["CL Y 0 0.005p"]
    d.append(Deck.pwl("CLK", "CLK", D.waves([(e1, 1, clk_slew), (e1 + per / 2, 0, clk_slew), (e2, 1, clk_slew),
                                               (e2 + per / 2, 0, clk_slew)], 0)))
    for x in INPUTS:
        d.append(Deck.pwl(x, x, D.waves([(e2 - 0.5, m[x], DATA_SLEW)], prev[x])))
    d += [f".tran 2p {e2 + per}n 0 10p", f".meas tran yend find v(Y) at={e2 + per - 0.05}n"]
    return "\n".join(d + [".end", ""])


def function_check(ex, wd, D):
    """Before any table is written: every minterm, after an all-0 and after an all-1 cycle (Y switching and Y
    holding), at every CLK slew of the table index, with ideal sources as the tables assume. Returns the largest
    CLK slew up to which every case is right (the CLK pin's max_transition); exits if that is below MIN_CLK_SLEW,
    since a Liberty model of a cell that computes the wrong function would be worse than none."""
    jobs = []
    for slew in SLEW:
        for bits in itertools.product([0, 1], repeat=5):
            m = dict(zip(INPUTS, bits))
            for pv in (0, 1):
                prev = {x: pv for x in INPUTS}
                jobs.append((slew, bits, pv, fn(D.w, D.t, m), ex.submit(run, function_deck(D, prev, m, slew), wd)))
    bad = [(s, f"{''.join(map(str, b))} after {'1' * 5 if pv else '0' * 5} at CLK slew {s} ns")
           for s, b, pv, f, j in jobs if (j.result()["yend"] > D.vdd / 2) != f]
    ok_slews = [s for s in SLEW if all(b[0] > s for b in bad)]
    max_slew = ok_slews[-1] if ok_slews else 0.0
    msg = f"{D.cell} {D.lib}: function check {len(jobs) - len(bad)}/{len(jobs)} right"
    if bad:
        msg += f"; wrong: {len(bad)}, e.g. " + "; ".join(b[1] for b in bad[:3])
    print(msg + f"; CLK max_transition {max_slew} ns", file=sys.stderr)
    if max_slew < MIN_CLK_SLEW:
        sys.exit(f"char.py: {D.cell} {D.lib}: wrong Y below a CLK slew of {MIN_CLK_SLEW} ns: not characterised")
    return max_slew


def sens(D, i):
    """A minterm on which input i alone decides f (f flips when x_i flips), or None."""
    for bits in itertools.product([0, 1], repeat=5):
        m = dict(zip(INPUTS, bits))
        m[i] = 0
        a = fn(D.w, D.t, m)
        m[i] = 1
        if fn(D.w, D.t, m) != a:
            return m
    return None


def constraint_deck(D, i, m, new, dt):
    """Input i goes to `new` at (CLK edge + dt) (dt < 0: before the edge); the rest of m stays. Cycle 1 loads
    f with x_i = not new. Y is read at the end of cycle 2."""
    per, e1 = 2.0, 1.0
    e2 = e1 + per
    d = D.head()
    d.append("CL Y 0 0.005p")
    d.append(Deck.pwl("CLK", "CLK", D.waves([(e1, 1, DATA_SLEW), (e1 + per / 2, 0, DATA_SLEW),
                                               (e2, 1, DATA_SLEW), (e2 + per / 2, 0, DATA_SLEW)], 0)))
    for x in INPUTS:
        if x == i:
            d.append(Deck.pwl(x, x, D.waves([(e2 + dt, new, DATA_SLEW)], 1 - new)))
        else:
            d.append(f"V{x} {x} 0 {m[x] * D.vdd}")
    d += [f".tran 2p {e2 + per}n 0 10p", f".meas tran yend find v(Y) at={e2 + per - 0.05}n"]
    return "\n".join(d + [".end", ""])


def bisect(pool, wd, D, i, m, new, want_new, lo, hi, steps=9):
    """Smallest dt in [lo, hi] (ns) at which the captured value is f(new) (want_new) / f(old) (not want_new);
    setup: new value must be captured when it arrives at dt <= -setup; hold: old value when it leaves at dt >= hold."""
    m2 = dict(m)
    m2[i] = new
    f_new = fn(D.w, D.t, m2)
    good = lambda dt: (run(constraint_deck(D, i, m, new, dt), wd)["yend"] > D.vdd / 2) == (f_new if want_new else 1 - f_new)
    # want_new (setup): good for dt very negative, bad for dt late; search the crossing
    for _ in range(steps):
        mid = (lo + hi) / 2
        if good(mid) == want_new:
            lo = mid
        else:
            hi = mid
    return lo if want_new else hi


LEAK_SETTLE_US = 45.0  # us: the foot node NT charges through sub-threshold legs for microseconds after CLK falls


def leakage(D, wd):
    """Static power (pW) in the four CLK/Y states: a clock pulse sets the state (all inputs 1 -> Y = 1, all 0 ->
    Y = 0, for both functions), CLK then stays low or rises again, and the supply current is averaged over
    45-50 us. A window a few ns after the last edge measures the settling of the foot node NT (tens of nA decaying
    over microseconds), not leakage; by 45 us the current is flat (within 1 % of the 10 us value) and agrees with a
    DC operating point of the precharged state. A DC operating point cannot be used for every state: the sense
    amplifier's symmetric metastable solution is one too."""
    leak = {}
    for clk, y in itertools.product((0, 1), (0, 1)):
        dd = D.head() + ["CL Y 0 0.001p"]
        dd.append(Deck.pwl("CLK", "CLK", D.waves([(1.0, 1, DATA_SLEW), (2.0, 0, DATA_SLEW)] +
                                                  ([(3.0, 1, DATA_SLEW)] if clk else []), 0)))
        for x in INPUTS:
            dd.append(f"V{x} {x} 0 {y * D.vdd}")
        t_end = LEAK_SETTLE_US + 5.0
        # the maximum step (100 ns) keeps the long settling run to about a second of simulation
        dd += [f".tran 10p {t_end}u 0 100n", f".meas tran ileak avg i(VDD) from={LEAK_SETTLE_US}u to={t_end}u",
               ".end", ""]
        leak[f"{'CLK' if clk else '!CLK'}&{'Y' if y else '!Y'}"] = -run("\n".join(dd), wd)["ileak"] * D.vdd * 1e12
    return leak


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cell")
    ap.add_argument("netlist")
    ap.add_argument("corner", choices=CORNERS)
    ap.add_argument("out")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--quick", action="store_true")
    ap.add_argument("--leakage-only", action="store_true",
                    help="re-measure the leakage of an existing OUT.json and rewrite only that entry")
    a = ap.parse_args()
    D = Deck(a, a.corner)
    wd = os.path.abspath(os.path.join("build", "char", f"sim-{a.cell}-{a.corner}-{os.getpid()}"))  # scratch, never in lib/
    os.makedirs(wd, exist_ok=True)
    if a.leakage_only:
        res = json.load(open(a.out))
        res["leakage"] = leakage(D, wd)
        json.dump(res, open(a.out, "w"), indent=1, sort_keys=True)
        print(f"{a.cell} {a.corner}: leakage {res['leakage']} pW -> {a.out}", file=sys.stderr)
        return
    res = {"cell": a.cell, "corner": a.corner, "lib": D.lib, "vdd": D.vdd, "temp": D.temp,
           "slew": SLEW, "load": LOAD, "netlist": a.netlist}
    pts = [(SLEW[1], LOAD[1])] if a.quick else [(s, c) for s in SLEW for c in LOAD]
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        if not a.quick:
            res["clk_max_transition"] = function_check(ex, wd, D)
        done = 0
        tabs = {}
        futs = {ex.submit(run, clk_deck(D, s, c), wd): (s, c) for s, c in pts}
        for f in cf.as_completed(futs):
            tabs[futs[f]] = f.result()
            done += 1
            if done % 7 == 0 or done == len(pts):
                print(f"{a.cell} {a.corner}: CLK->Y {done}/{len(pts)}", file=sys.stderr, flush=True)
        v = D.vdd
        for key in ("dr", "tr", "df", "tf"):
            res[key] = [[tabs[(s, c)][key] * 1e9 for c in LOAD] for s in SLEW] if not a.quick else tabs[pts[0]][key] * 1e9
        # energies (pJ): supply energy of the event; a rising output also charged its load with C*V^2
        if a.quick:
            res["quick_point"] = pts[0]
            json.dump(res, open(a.out, "w"), indent=1, sort_keys=True)
            return
        # Internal energy of a CLK->Y arc (pJ): supply energy of the clock cycle in which Y switches, minus that of a
        # cycle at the same CLK slew in which Y holds (the CLK pin's own internal power, counted by the tools on
        # every clock edge), minus C*VDD^2 drawn to charge the load on a rising output.
        ck = {s: f for s, f in zip(SLEW, ex.map(lambda s: run(clk_deck(D, s, LOAD[0], clk_only=True), wd), SLEW))}
        eclk = {s: -ck[s]["ecyc"] * v * 1e12 for s in SLEW}
        res["er"] = [[-tabs[(s, c)]["er"] * v * 1e12 - eclk[s] - c * v * v for c in LOAD] for s in SLEW]
        res["ef"] = [[-tabs[(s, c)]["ef"] * v * 1e12 - eclk[s] for c in LOAD] for s in SLEW]
        # the CLK pin: energy of a cycle without an output change, split at the falling edge (index_1 slew point)
        res["eclk_rise"], res["eclk_fall"] = -ck[SLEW[1]]["ecr"] * v * 1e12, -ck[SLEW[1]]["ecf"] * v * 1e12
        # setup / hold by bisection, per input and direction, in parallel
        jobs = {}
        for i in INPUTS:
            m = sens(D, i)
            if m is None:
                continue
            for new in (0, 1):
                jobs[ex.submit(bisect, ex, wd, D, i, m, new, True, -1.0, 1.0)] = ("setup", i, new)
                jobs[ex.submit(bisect, ex, wd, D, i, m, new, False, -1.0, 1.0)] = ("hold", i, new)
        cons = {}
        for n, f in enumerate(cf.as_completed(jobs)):
            kind, i, new = jobs[f]
            dt = f.result()
            # setup time = how long before the edge the data must arrive; hold = how long after it must stay
            cons[f"{kind}_{i}_{'rise' if new else 'fall'}"] = -dt if kind == "setup" else dt
            if (n + 1) % 5 == 0 or n + 1 == len(jobs):
                print(f"{a.cell} {a.corner}: setup/hold {n + 1}/{len(jobs)}", file=sys.stderr, flush=True)
        res["constraints"] = cons
    # input capacitance (data, clock and trim pins) and leakage: one deck each
    trims = [f"T{side}_{k}" for side in "LR" for k in range(D.ntrim[side])]
    t0 = 1.0 + 2.0 * (len(INPUTS) + 1)
    ramp = {p: t0 + 2.0 * n for n, p in enumerate(trims)}
    d = D.head(trim_ramp=ramp) + ["CL Y 0 0.001p"]
    t = 1.0
    meas = []
    for p in list(INPUTS) + ["CLK"]:
        d.append(Deck.pwl(p, p, D.waves([(t, 1, DATA_SLEW)], 0)))
        meas.append(f".meas tran q{p} integ i(V{p}) from={t - 0.2}n to={t + 0.8}n")
        t += 2.0
    for p in trims:
        meas.append(f".meas tran q{p} integ i(V{p}) from={ramp[p] - 0.2}n to={ramp[p] + 0.8}n")
        t += 2.0
    d += [f".tran 2p {t}n 0 10p"] + meas + [".end", ""]
    q = run("\n".join(d), wd)
    res["cap"] = {p: abs(q[f"q{p.lower()}"]) / D.vdd * 1e12 for p in list(INPUTS) + ["CLK"] + trims}  # pF
    res["leakage"] = leakage(D, wd)  # pW
    json.dump(res, open(a.out, "w"), indent=1, sort_keys=True)
    print(f"{a.cell} {a.corner}: -> {a.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
