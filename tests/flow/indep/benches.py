"""Benches of the independent Liberty check: the cell's function from fingers.txt, chained clocked decks (function,
arcs, output and clock energy), constraint decks (bracketing), data-pin energy, pin capacitance and leakage decks,
and the reading of each from the waveforms.

Minterm convention: an integer m whose bit (4 - i) is the value of input i (A = most significant bit).
"""
import math

from spice import Bench, PINS, SPEC, TIMING_SCALE, CORNER, VDD, full_ramp

FAST = SPEC["liberty"]["delay_slew_ns"][0]   # the smallest slew index (ns): where a slew is not what is measured
RF = full_ramp(FAST)    # its full ramp, 31 ps
# CLK low time before every evaluation edge. clk->Y grows slowly with it (a node inside the cell recovers after
# precharge): measured on maj3 minterm 00111, 0.5160 / 0.5203 / 0.5219 / 0.5255 ns for 0.75 / 1.0 / 1.5 / 4.0 ns
# low; 1.0 ns sits within 1 % of every value from 0.75 ns to 4 ns, and the delay tolerance covers that spread.
LOW = 1.0


def low_time(rc):
    """CLK low time before an edge whose energy window is not read: a slow rising ramp keeps CLK under the sense
    threshold (~40 % of VDD) for 0.37 of its length, which counts as low time too (clk->Y at the slowest CLK moved
    by 0.1 % between 1 ns and 0.25 ns of low)."""
    return max(0.25, LOW - 0.37 * rc)


# Constraint decks: CLK is low LOW before every edge (not low_time: near a push-out limit the cell is far more
# sensitive to the recovery of its inner node than with the data far from the edge: seed4 C hold at 2.5 ns data and
# CLK slews, 0.25 ns against 1.2 ns of low, moved clk->Y 4.5 ps near the limit but 1.3 ps far from it, and so the
# limit by about 10 ps), and the maximum step is 5 ps: where the data ramp is slow the push-out curve is so shallow
# (clk->Y 4 ps over 35 ps of data timing) that the 10 ps step's clk->Y noise (2-3 ps, not monotonic in the data
# timing) moved that limit by 35 ps; at 5 ps it lies within 5 ps of its value at 3 ps and gear at 1.5 ps.
CON_TMAX = "5p"
# Where the data ramp is fast (data slew at most CON_FAST_DATA ns: the two smallest constraint slews) the push-out
# curve is steep and the 10 ps step of the arc decks is taken, also in the far-field decks those cases are read
# against. Compared with 5 ps on both cells (check.py on the typ Liberty, 2026-12-18): every verdict the same, each
# table's least margin at the points (0.0186, 0.0186), (0.0186, 2.5074) and (0.51636, 0.51636) within 0.03 (lower
# at 10 ps in all but one table; the criterion's 1.10 x far-field clk->Y spans 1.00 of margin), and the bisected
# limit of seed4 pin B hold rise at (0.0186, 0.0186) in the same bracket, 0.14313-0.14438 ns; ngspice 2102 against
# 2626 core-seconds in those two runs (CI runs on different days do not show it: the machine's speed drifts more).
# That comparison was at typ only, so the 10 ps step is taken at typ only: at fast (clk->Y 0.35 ns) a 10 ps deck read
# seed4 D setup rise at (0.0186, 0.0186) 0.9 ps of clk->Y past its criterion where the 5 ps decks pass every setup
# and hold entry of both cells (check.py --cons-first on the fast Liberty, 2026-12-20).
CON_FAST_DATA = 0.6
CON_TMAX_FAST = "10p"
CON_FAST_CORNERS = ("typ",)


def con_tmax(sd):
    """Maximum step of a Liberty check's constraint deck whose cases have data slew sd (ns) at this corner; a
    far-field reference deck takes the step of the decks it is the reference of. Compared on the extracted cells at
    typ only: cons_point.py (the compact schematic, clk->Y 0.17 ns at typ) keeps CON_TMAX (at 10 ps one seed4 setup
    case at typ read 0.3 ps past its criterion)."""
    return CON_TMAX_FAST if sd <= CON_FAST_DATA and CORNER in CON_FAST_CORNERS else CON_TMAX


# the far-field reference of a constraint case: the same case with the data edge this long after the CLK edge
# (Y has switched by then at every point: clk->Y <= 0.95 ns at 1 fF)
FAR_HOLD = 1.5

# other inputs settle at least this long before the CLK 50 % point ("settled long before the edge"): moving the
# data from 0.2 ns to 3.5 ns before the edge changed clk->Y by under 2 ps.
LEAD = 0.6


def bit(m, i):
    return (m >> (4 - i)) & 1


def with_bit(m, i, v):
    return (m & ~(1 << (4 - i))) | (v << (4 - i))


def mstr(m):
    return format(m, "05b")


class Cell:
    """The cell as fingers.txt states it: function weights and threshold, committed trim codes."""

    def __init__(self, name, fingers_path, netlist):
        self.name, self.netlist = name, netlist
        self.w = None
        code = {"L": 0, "R": 0}
        with open(fingers_path) as f:
            for line in f:
                t = line.split("#")[0].split()
                if not t:
                    continue
                if t[0] == "function":
                    v = [int(x) for x in t[1:7]]
                    self.w, self.T = v[:5], v[5]
                elif t[0] == "trimcode":
                    code[t[1]] = int(t[2])
        if self.w is None:
            raise ValueError(f"{fingers_path}: no function line")
        self.trims = {f"T{s}_{k}": (code[s] >> k) & 1 for s in "LR" for k in range(3)}
        self.code = code

    def f(self, m):
        return int(sum(self.w[i] * bit(m, i) for i in range(5)) >= self.T)

    def weight(self, m):
        return sum(self.w[i] * bit(m, i) for i in range(5))

    def cls(self, v):
        return [m for m in range(32) if self.f(m) == v]

    def energy_minterms(self, per_class=2):
        """Minterms whose output energy is read: per output value the ones of smallest and largest weighted sum
        (ties: smallest m); with per_class=1 only the one nearest the threshold (smallest sum of the on-set,
        largest of the off-set)."""
        out = []
        for v in (1, 0):
            ms = self.cls(v)
            lo = min(ms, key=lambda m: (self.weight(m), m))
            hi = min(ms, key=lambda m: (-self.weight(m), m))
            if per_class == 1:
                out.append(lo if v else hi)
            else:
                out += [lo] + ([hi] if hi != lo else [])
        return out

    def sensitising(self, i):
        """Minterms of the other four inputs (as full minterms with input i = 0) on which input i alone decides Y."""
        return [m for m in range(32) if bit(m, i) == 0 and self.f(m) != self.f(with_bit(m, i, 1))]


# ------------------------------------------------------------------------------------------------ clocked decks

def clock_timing(sc, load, sf=FAST):
    """Offsets (ns, from the CLK rise start) of one cycle: fall start F, data change start, and two periods:
    P_short for a cycle whose energy is not read, P_long for an energy window and the cycle before it.

    The estimates of clk->Y (d_est) and of the Y 20-80 % transition (tr_est) lie above every value the committed
    tables give (0.46-1.62 ns, 0.02-1.22 ns). CLK falls once the output latch has surely flipped. Every period
    leaves Y at 99 % of its swing by the next CLK 50 % point (50 % -> 99 % takes 1.94 x the 20-80 % time on this
    output). An energy window is bounded by quiet instants: CLK low for LOW before it starts and before it ends
    (the precharge tail of the cycle before must not fall into it: with a 0.25 ns low time the switch - hold
    difference at the slowest CLK scattered from 8 to 30 fJ, with 1 ns it stays within 3 %), and Y past 95 % of
    its swing at its end (the load's charge is taken as measured). The reading checks every one of these."""
    rc, rf = full_ramp(sc), full_ramp(sf)
    k = TIMING_SCALE[CORNER]
    d_est = k * (0.56 + 0.13 * sc + 2.9 * load)
    tr_est = k * (0.04 + 4.1 * load)
    F = max(rc, rc / 2 + d_est) + 0.15
    t_dc = F + rf + 0.1
    base = max(t_dc + RF + LEAD - rc / 2, d_est + 2.0 * tr_est - 0.1)
    P_short = max(base, F + rf + low_time(rc))
    P_long = max(base, F + rf + LOW, rc / 2 + d_est + 1.5 * tr_est + 0.1)
    return {"sc": sc, "sf": sf, "rc": rc, "rf": rf, "F": F, "t_dc": t_dc, "P_short": P_short, "P_long": P_long,
            "load": load}


def blocks_to_cycles(cell, blocks):
    """blocks: list of (minterm, n, energy): n consecutive cycles of one minterm, the first of which must switch Y;
    with energy (n >= 3) the first two windows (switch, hold) are energy windows with the data unchanged in them.
    Returns the cycle list [(m, kind, energy)] (cycle 0 initialises), inserting a one-cycle filler of the other
    class wherever two consecutive blocks would leave Y at the value the next block must switch away from."""
    first = blocks[0][0]
    init = cell.cls(1 - cell.f(first))[0]
    cyc = [(init, "init", False)]
    y = cell.f(init)
    for j, (m, n, energy) in enumerate(blocks):
        if energy and n < (2 if j == len(blocks) - 1 else 3):
            raise ValueError("an energy block needs three cycles (switch, hold, hold with the data change)")
        if cell.f(m) == y:
            filler = cell.cls(1 - y)[0]
            cyc.append((filler, "filler", False))
            y = 1 - y
        for k in range(n):
            cyc.append((m, "sw" if k == 0 else "hold", energy and k < 2))
        y = cell.f(m)
    return cyc


def alternate(cell, ms):
    """Order minterms so that the output classes alternate as far as the counts allow (fewest fillers)."""
    on = [m for m in ms if cell.f(m)]
    off = [m for m in ms if not cell.f(m)]
    out = []
    a, b = (on, off) if len(on) >= len(off) else (off, on)
    while a or b:
        if a:
            out.append(a.pop(0))
        if b:
            out.append(b.pop(0))
    return out


def clocked_deck(cell, cycles, tm):
    """A chained clocked deck: one evaluation edge per cycle, the data of cycle k+1 applied in cycle k's low phase.
    Returns (bench, meta): meta per cycle with its times and flags."""
    b = Bench(cell.name, cell.netlist, loads_pf=(tm["load"],), trims=cell.trims)
    w = b.w[0]
    rs = 0.3
    meta = []
    prev_m = None
    for k, (m, kind, energy) in enumerate(cycles):
        nxt_e = cycles[k + 1][2] if k + 1 < len(cycles) else False
        P = tm["P_long"] if (energy or nxt_e) else tm["P_short"]
        if k == 0:
            for i, p in enumerate(PINS):
                w[p].ramp(0.05, VDD * bit(m, i), RF)
        w["CLK"].ramp(rs, VDD, tm["rc"])
        w["CLK"].ramp(rs + tm["F"], 0.0, tm["rf"])
        nm = cycles[k + 1][0] if k + 1 < len(cycles) else m
        if nm != m:
            for i, p in enumerate(PINS):
                w[p].ramp(rs + tm["t_dc"], VDD * bit(nm, i), RF)
        if energy and nm != m:
            raise ValueError("data change inside an energy window")
        meta.append({"k": k, "m": m, "kind": kind, "energy": energy, "rs": rs, "c50": rs + tm["rc"] / 2,
                     "F": rs + tm["F"], "end": rs + P, "prev_m": prev_m})
        prev_m = m
        rs += P
    b.stop = rs
    return b, meta


def read_clocked(cell, wf, meta, tm):
    """Per cycle: expected prev / capture, whether Y had the intended previous value, the captured value, clk->Y and
    Y transition for switching cycles, energies of the whole window and of its rising and falling halves."""
    y = wf.y[0]
    out = []
    for c in meta:
        if c["k"] == 0:
            continue
        r = dict(c)
        prev = cell.f(c["prev_m"])
        exp = cell.f(c["m"])
        r["prev"], r["exp"] = prev, exp
        # Y is read at CLK 50 % points: the previous output at this edge, the captured one at the next edge (a slow
        # CLK ramp starts the next window before a heavily loaded Y has finished, and the next evaluation moves Y
        # only a clk->Y after that edge)
        y0 = wf.at(y, c["c50"])
        t_read = min(c["end"] + tm["rc"] / 2, wf.t[-1])
        y1 = wf.at(y, t_read)
        r["prev_ok"] = abs(y0 - VDD * prev) <= 0.1 * VDD
        # the previous transition has ended before this edge (a late tail would bend this cycle's delay)
        r["settled"] = abs(y0 - VDD * prev) <= 0.01 * VDD
        r["got"] = int(y1 > VDD / 2)
        r["y_end_dev"] = abs(y1 - VDD * exp)
        r["switch"] = prev != exp
        if r["switch"]:
            d = 1 if exp else -1
            lo, hi = (0.2 * VDD, 0.8 * VDD) if d > 0 else (0.8 * VDD, 0.2 * VDD)
            t50 = wf.cross(y, VDD / 2, c["rs"], t_read, d)
            ta = wf.cross(y, lo, c["rs"], t_read, d)
            tb = wf.cross(y, hi, c["rs"], t_read, d)
            r["ncross"] = wf.crossings(y, VDD / 2, c["rs"], t_read)
            r["delay"] = None if t50 is None else t50 - c["c50"]
            r["trans"] = None if (ta is None or tb is None) else tb - ta
        else:
            mn, mx = wf.extreme(y, c["c50"], t_read)
            r["dev"] = max(abs(mn - VDD * exp), abs(mx - VDD * exp))
        # the load's own charge comes from VDD only while Y rises: C x VDD x (every upward move of Y in the window)
        # is the definition's C*VDD^2 on a rising Y, measured; it also takes out the tail of the previous cycle's
        # rise at a heavy load (19 mV at 0.3 pF and the slowest CLK, 7 fJ: a third of the energy read)
        r["e_win"] = wf.energy_pj(0, c["rs"], c["end"])
        r["y_win_end_dev"] = abs(wf.at(y, c["end"]) - VDD * exp)
        r["e_load"] = tm["load"] * VDD * wf.total_rise(y, c["rs"], c["end"])  # pF * V * V = pJ
        r["e_rise_half"] = wf.energy_pj(0, c["rs"], c["F"])
        r["e_fall_half"] = wf.energy_pj(0, c["F"], c["end"])
        r["right"] = r["prev_ok"] and r["got"] == exp and r["y_end_dev"] <= 0.1 * VDD and (
            (r["switch"] and r["delay"] is not None) or (not r["switch"] and r["dev"] <= 0.1 * VDD))
        out.append(r)
    return out


# ------------------------------------------------------------------------------------------------ constraints

class Case:
    """One sensitising case of a constraint: pin i, data edge (+1: 0->1, -1: 1->0), minterm of the other inputs
    (bit i = 0), previous output p, kind 'setup' or 'hold', offset (ns; setup: data 50 % that long before the CLK
    50 %, hold: that long after)."""

    def __init__(self, cell, i, edge, o, p, kind, offset):
        self.i, self.edge, self.o, self.p, self.kind, self.offset = i, edge, o, p, kind, offset
        old, new = (0, 1) if edge > 0 else (1, 0)
        self.m_old = with_bit(o, i, old)
        self.m_new = with_bit(o, i, new)
        self.cap = cell.f(self.m_new) if kind == "setup" else cell.f(self.m_old)

    @property
    def table(self):
        return (PINS[self.i], self.kind, "rise" if self.edge > 0 else "fall")

    def key(self):
        return (self.i, self.edge, self.o, self.p, self.kind)

    def label(self):
        return f"{PINS[self.i]} {self.kind} {'rise' if self.edge > 0 else 'fall'} others={mstr(self.o)} prev={self.p}"


def all_cases(cell, offsets):
    """Every sensitising case; offsets: dict (pin, kind, 'rise'|'fall') -> offset (ns)."""
    out = []
    for i in range(5):
        for o in cell.sensitising(i):
            for edge in (1, -1):
                for kind in ("setup", "hold"):
                    for p in (0, 1):
                        key = (PINS[i], kind, "rise" if edge > 0 else "fall")
                        out.append(Case(cell, i, edge, o, p, kind, offsets[key]))
    return out


def chain_cases(cases):
    """Order cases so that each one's previous output is the value the case before it captures (when every case
    behaves). Cases whose required previous output no remaining case leads to get a reset cycle (None entry)."""
    rest = list(cases)
    out = []
    y = None
    while rest:
        pick = None
        if y is not None:
            # prefer a case that keeps the walk able to continue: one whose capture still has cases starting there
            cands = [c for c in rest if c.p == y]
            for c in cands:
                if any(d.p == c.cap for d in rest if d is not c):
                    pick = c
                    break
            if pick is None and cands:
                pick = cands[0]
        if pick is None:
            pick = rest[0]
            out.append(None)
        rest.remove(pick)
        out.append(pick)
        y = pick.cap
    return out


def constraint_deck(cell, seq, sd, sc, tmax, reset_each=False):
    """A deck of constraint cases at data slew sd and CLK slew sc, Y load 1 fF. seq: cases (None = a reset cycle
    that sets Y to the next case's previous output with a far-from-edge minterm). With reset_each, every case gets
    its reset cycle. Each case's timing adapts to its offset: other inputs and the pin's old value settle LEAD
    before the edge; CLK stays high until the data ramp has ended; CLK is low LOW before every edge. Maximum step
    tmax (CON_TMAX, or con_tmax of the data slew)."""
    b = Bench(cell.name, cell.netlist, loads_pf=(0.001,), trims=cell.trims)
    w = b.w[0]
    rc, rd = full_ramp(sc), full_ramp(sd)
    # CLK stays high 0.75 ns past its 50 % point at the smallest slew, 1.37 x the slowest far-from-edge clk->Y
    # (0.55 ns): the output latch of a case within the criterion has flipped before CLK falls
    d_est = 0.6 + 0.13 * sc
    items = []
    for c in seq:
        if reset_each and c is not None and (not items or items[-1] is not None):
            items.append(None)
        items.append(c)
    # the first entry initialises (a reset cycle)
    if not items or items[0] is not None:
        items.insert(0, None)
    meta = []
    t = 0.05
    prev_fall_end = -10.0
    for idx, c in enumerate(items):
        if c is None:
            nxt = next((x for x in items[idx + 1:] if x is not None), None)
            target = 0 if nxt is None else nxt.p
            m_set = 0 if target == 0 else 31
            if cell.f(m_set) != target:
                m_set = cell.cls(target)[0]
        else:
            m_set = c.m_old
        t_set = t
        for i, p in enumerate(PINS):
            w[p].ramp(t_set, VDD * bit(m_set, i), RF)
        T = max(t_set + RF + LEAD, prev_fall_end + LOW + rc / 2, t_set + RF + 0.1 + rc / 2)
        if c is not None:
            if c.kind == "setup":
                T = max(T, t_set + RF + 0.05 + c.offset + rd / 2)
                t50 = T - c.offset
            else:
                T = max(T, t_set + RF + 0.05 - c.offset + rd / 2)
                t50 = T + c.offset
            td0 = t50 - rd / 2
            td1 = td0 + rd
        else:
            td0 = td1 = T
        rs = T - rc / 2
        w["CLK"].ramp(rs, VDD, rc)
        if c is not None:
            new = bit(c.m_new, c.i)
            w[PINS[c.i]].ramp(td0, VDD * new, rd)
        F = max(T + rc / 2, T + d_est, td1) + 0.15
        w["CLK"].ramp(F, 0.0, RF)
        prev_fall_end = F + RF
        t = max(F + RF + 0.1, td1 + 0.05)
        meta.append({"case": c, "rs": rs, "T": T, "F": F, "td0": td0, "td1": td1, "m_set": m_set})
    for k in range(len(meta)):
        nxt_rs = meta[k + 1]["rs"] if k + 1 < len(meta) else None
        meta[k]["end"] = nxt_rs
    # the last cycle ends LOW after its fall
    last = meta[-1]
    last["end"] = last["F"] + RF + LOW
    b.stop = last["end"] + 0.05
    b.tmax = tmax
    return b, meta


def far_cases(cell):
    """One case per far-field reference a constraint case is measured against (captured minterm m, previous
    output p, Y switching): a hold case that captures m with the data edge FAR_HOLD after the CLK edge."""
    out = {}
    for c in all_cases(cell, {(p, k, d): FAR_HOLD for p in PINS for k in ("setup", "hold") for d in ("rise", "fall")}):
        if c.kind == "hold" and c.cap != c.p:
            out.setdefault((c.m_old, c.p), c)
    return out


def read_far(cell, wf, meta):
    """far(m, p) from a deck of far_cases: clk->Y of each case that had its previous output and captured m."""
    tab = {}
    for r in read_constraints(cell, wf, meta, lambda m, p: 1.0):
        c = r["case"]
        if r["prev_ok"] and r["delay"] is not None and r["got"] == c.cap:
            tab[(c.m_old, c.p)] = r["delay"]
    return tab


def read_constraints(cell, wf, meta, far, push=1.10):
    """Per case: whether Y had the intended previous value, the criterion (switch: 0 < clk->Y <= push x far and the
    right final value; hold: Y within 10 % of VDD of its rail from the edge to the end of the cycle), its margin
    (>= 0 passes; 0 at the limit), and the numbers behind it. far(m, p) -> clk->Y with the data far from the edge
    (ValueError if it is not > 0)."""
    y = wf.y[0]
    out = []
    for c in meta:
        case = c["case"]
        if case is None:
            continue
        r = {"case": case}
        y0 = wf.at(y, c["rs"])
        r["prev_ok"] = abs(y0 - VDD * case.p) <= 0.1 * VDD
        y1 = wf.at(y, c["end"])
        r["got"] = int(y1 > VDD / 2)
        if case.cap != case.p:
            d = 1 if case.cap else -1
            # the last crossing in the direction of the capture, so a glitch before it cannot shorten the delay
            t50 = None
            t = c["rs"]
            while True:
                tc = wf.cross(y, VDD / 2, t, c["end"], d)
                if tc is None:
                    break
                t50, t = tc, tc
            m_ref = case.m_new if case.kind == "setup" else case.m_old
            ref = far(m_ref, case.p)
            # the push-out bound means something only for a far-field clk->Y > 0: from zero, a negative or a
            # non-finite reference it fails every case (a must-fail side would read that as the limit found) or,
            # with the delay unchecked, passes ones that switched before the edge; so it is a bench error
            if not (ref > 0 and math.isfinite(ref)):
                raise ValueError(f"far-field clk->Y of minterm {mstr(m_ref)} from Y = {case.p} is {ref}: not a delay")
            r["far"] = ref
            r["delay"] = None if t50 is None else t50 - c["T"]
            # Y crossing 50 % at or before the CLK 50 % point (or at no finite time) was not caused by this edge:
            # not captured here, whatever the bound
            capt = r["delay"] is not None and math.isfinite(r["delay"]) and r["delay"] > 0 and r["got"] == case.cap
            ok = capt and r["delay"] <= push * ref
            r["margin"] = 1.0 - (r["delay"] / ref - 1.0) / (push - 1.0) if capt else -1.0
        else:
            mn, mx = wf.extreme(y, c["T"], c["end"])
            dev = max(abs(mn - VDD * case.p), abs(mx - VDD * case.p))
            r["dev"] = dev
            ok = dev <= 0.1 * VDD and r["got"] == case.cap
            r["margin"] = 1.0 - dev / (0.1 * VDD) if r["got"] == case.cap else -1.0
        r["ok"] = ok and r["prev_ok"]
        r["evaluated"] = r["prev_ok"]
        out.append(r)
    return out


# ------------------------------------------------------------------------------------------------ data-pin energy

def data_power_deck(cell, slews, settle=0.4):
    """CLK low ('!CLK', after a cycle that evaluated 00000) then CLK high after an evaluation of 00000 ('CLK'): in
    each state and for each slew, a reference window, then every data pin rising and falling (one window each,
    from the ramp start until the cell has settled), then a second reference window. Windows of one slew are of
    equal length. 0.4 ns after a ramp the supply current is back at the reference level (the last 0.25 ns of each
    window read the same energy as 0.25 ns of its reference window, to 1e-5 pJ)."""
    b = Bench(cell.name, cell.netlist, loads_pf=(0.001,), trims=cell.trims)
    w = b.w[0]
    m0 = 0
    windows = []
    t = 0.3
    w["CLK"].ramp(t, VDD, RF)           # initialising cycle
    w["CLK"].ramp(t + 0.8, 0.0, RF)
    t += 0.8 + RF + LOW
    w["CLK"].ramp(t, VDD, RF)           # the cycle that sets the '!CLK' state
    w["CLK"].ramp(t + 0.8, 0.0, RF)
    t += 0.8 + RF + LOW
    for state in ("!CLK", "CLK"):
        if state == "CLK":
            w["CLK"].ramp(t, VDD, RF)   # evaluation of 00000; CLK then stays high
        # the supply current after a clock edge decays for ns (precharge, evaluation tails): the first reference
        # window read 10x the later ones 1 ns after the edge; 3 ns brings it under 2 % of the smallest transition
        t += 3.0
        for s in slews:
            W = full_ramp(s) + settle
            windows.append({"state": state, "slew": s, "pin": None, "dir": "ref", "t0": t, "t1": t + W})
            t += W
            for i, p in enumerate(PINS):
                for d in (1, -1):
                    w[p].ramp(t, VDD * (1 if d > 0 else 0), full_ramp(s))
                    windows.append({"state": state, "slew": s, "pin": p, "dir": "rise" if d > 0 else "fall",
                                    "t0": t, "t1": t + W})
                    t += W
            windows.append({"state": state, "slew": s, "pin": None, "dir": "ref", "t0": t, "t1": t + W})
            t += W
    b.stop = t + 0.05
    return b, windows, m0


def read_data_power(wf, windows):
    """Energy of each pin transition minus the mean of its slew group's two reference windows."""
    res = {}
    refs = {}
    for x in windows:
        if x["dir"] == "ref":
            refs.setdefault((x["state"], x["slew"]), []).append(wf.energy_pj(0, x["t0"], x["t1"]))
    for x in windows:
        if x["dir"] == "ref":
            continue
        ref = sum(refs[(x["state"], x["slew"])]) / 2
        res[(x["state"], x["slew"], x["pin"], x["dir"])] = wf.energy_pj(0, x["t0"], x["t1"]) - ref
    y = wf.y[0]
    ydev = max(abs(v) for v in (wf.extreme(y, windows[0]["t0"], windows[-1]["t1"])))
    return res, refs, ydev


# ------------------------------------------------------------------------------------------------ capacitance

def cap_deck(cell, settle=0.4):
    """Every data and trim pin swings away from its value and back (the smallest slew index), first with CLK low after an
    evaluation of 00000 (Y = 0), then with CLK high after the next evaluation of 00000; between the two, CLK makes
    its rising edge (a hold of 00000) and at the end its falling edge. Charge from each pin's own source per swing;
    the trim pins sit on leg gates whose channel follows the CLK state, so both states are read."""
    b = Bench(cell.name, cell.netlist, loads_pf=(0.001,), trims=cell.trims)
    w = b.w[0]
    wins = []
    t = 0.3
    w["CLK"].ramp(t, VDD, RF)
    w["CLK"].ramp(t + 0.8, 0.0, RF)
    t += 0.8 + RF + LOW
    trim_pins = sorted(cell.trims)
    for state in ("CLK low", "CLK high"):
        if state == "CLK high":
            w["CLK"].ramp(t, VDD, RF)
            wins.append({"pin": "CLK", "dir": "rise", "state": "", "t0": t, "t1": t + 0.8})
            t += 0.8
        for p in PINS + trim_pins:
            v0 = cell.trims.get(p, 0)
            for v in (1 - v0, v0):
                w[p].ramp(t, VDD * v, RF)
                wins.append({"pin": p, "dir": "rise" if v else "fall", "state": state, "t0": t,
                             "t1": t + RF + settle})
                t += RF + settle
    w["CLK"].ramp(t, 0.0, RF)
    wins.append({"pin": "CLK", "dir": "fall", "state": "", "t0": t, "t1": t + RF + LOW})
    t += RF + LOW
    b.stop = t + 0.05
    b.extra_save = [f"i(v{p.lower()}_0)" for p in PINS + trim_pins + ["CLK"]]
    return b, wins


def read_caps(wf, wins):
    """Charge delivered by the pin's source over each swing / VDD (pF), and the swings whose charge is not of the
    swing's sign (a rise charges the pin: the source delivers charge, > 0; a fall takes it back, < 0) or not
    finite, as messages: those have no value."""
    out, wrong = {}, []
    for x in wins:
        i = -wf.raw[f"i(v{x['pin'].lower()}_0)"]   # out of the source's + terminal into the pin
        q = wf.integral(i, x["t0"], x["t1"])  # A*ns = nC
        c = (q if x["dir"] == "rise" else -q) * 1e3 / VDD  # nC -> pC; pC / V = pF
        # abs(q) would read a charge against its swing (a bench or sign fault) as a capacitance
        if c > 0 and math.isfinite(c):
            out[(x["pin"], x["dir"], x["state"])] = c
        else:
            wrong.append(f"pin {x['pin']} {x['dir']}{' with ' + x['state'] if x['state'] else ''}: charge "
                         f"{q * 1e3:.4g} pC, not of the swing's sign")
    ydev = max(abs(v) for v in wf.extreme(wf.y[0], wins[0]["t0"], wins[-1]["t1"]))
    return out, ydev, wrong


# ------------------------------------------------------------------------------------------------ leakage

LEAK_STATES = [("!CLK&!Y", 0, 0), ("!CLK&Y", 0, 1), ("CLK&!Y", 1, 0), ("CLK&Y", 1, 1)]


def leak_deck(cell, settle_us=50.0):
    """Four instances, one per state: an initialising cycle of the opposite output, then the cycle that sets the
    output (inputs stay at the minterm that set it: 00000 for Y = 0, 11111 for Y = 1), CLK left low or high.
    Simulated to 50 us after each instance's last clock edge."""
    b = Bench(cell.name, cell.netlist, n=4, loads_pf=(0.001,), trims=cell.trims)
    # 50 us at a 10 ps step is 5 M points: the long settling runs with gear (L-stable; trap rings once its steps
    # grow to tens of ns and read negative supply currents) and a 100 ns step limit; 20 ns and 100 ns limits gave
    # the same 45-50 us average to 0.01 %, and the edges stay on ngspice's breakpoints with small steps
    b.options = ".options method=gear vntol=1e-5 abstol=1e-10"
    b.tmax = "100n"
    last = []
    for k, (_, clk, yv) in enumerate(LEAK_STATES):
        w = b.w[k]
        m_init = 0 if yv else 31
        m_set = 31 if yv else 0
        if cell.f(m_init) == yv or cell.f(m_set) != yv:
            raise ValueError("00000 / 11111 do not give 0 / 1")
        for i, p in enumerate(PINS):
            w[p].ramp(0.05, VDD * bit(m_init, i), RF)
        w["CLK"].ramp(0.3, VDD, RF)
        w["CLK"].ramp(1.1, 0.0, RF)
        for i, p in enumerate(PINS):
            w[p].ramp(1.3, VDD * bit(m_set, i), RF)
        w["CLK"].ramp(2.2, VDD, RF)
        te = 2.2 + RF / 2
        if not clk:
            w["CLK"].ramp(3.0, 0.0, RF)
            te = 3.0 + RF / 2
        last.append(te)
    b.stop = max(last) + settle_us * 1e3 + 1.0
    return b, last


def read_leak(wf, last, cell):
    out = {}
    for k, (name, clk, yv) in enumerate(LEAK_STATES):
        t0, t1 = last[k] + 45e3, last[k] + 50e3
        i_avg = wf.integral(wf.idd[k], t0, t1) / (t1 - t0)  # A
        yend = wf.y[k][-1]
        out[name] = {"pw": VDD * i_avg * 1e12, "y_ok": abs(yend - VDD * yv) < 0.05 * VDD,
                     "clk_ok": abs(wf.clk[k][-1] - VDD * clk) < 1e-6}
    return out
