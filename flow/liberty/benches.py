"""Chained evaluation windows for the characteriser (flow/liberty/char.py).

A *case* is one clock evaluation of the cell with a known previous output: a set-up cycle clocks the minterm `pred`
(so Y = f(pred) before the edge under study), the inputs then move to the minterm `m`, and the evaluation edge
(CLK slew `sc`) captures it. A constraint case also moves one pin (`pin`, to value `new`) at `dt` ns from the CLK
50 % point (negative: before the edge), with its own slew `sd`. Many cases are chained in one transient (the model
load costs 0.3 s a process, a window about 0.8 s), each case in its own time slot, so every case has its own set-up
cycle and nothing of one case's outcome leaks into the next.

Slot of one case, from its start t0 (all edges ideal ramps; a full ramp lasts slew / 0.6, the Liberty convention
for a 20-80 % slew):
    t0 + 0.15     inputs move to `pred` (data slew DATA_SLEW)
    t0 + 0.55     set-up edge (CLK slew SLEW_SETUP), CLK falls SETUP_HIGH later
    + 0.10        inputs move to `m` (the constrained pin stays at its old value)
    te            evaluation edge, at least LOW ns of CLK low before its ramp starts (the sense amplifier
                  precharges while CLK is low; 0.6 ns left a marginal minterm wrong at the slow corner)
    te + high     CLK falls (slew sc), `high` long enough for Y to finish switching into the load
    t_end         LOW_END ns after the falling ramp: the precharge is over, the next slot starts
Measured per case: Y just before the evaluation ramp (must be f(pred)), the first Y crossing of VDD/2 after the
ramp starts, the 20-80 % transition, the extremes of Y over the evaluation cycle, Y at t_end, and the supply energy
of the evaluation cycle (whole, and split at the start of the falling ramp).
"""
from dataclasses import dataclass, field

import spicerun
from cellinfo import SPEC
from spicerun import OPTIONS, TSTEP

INPUTS = "ABCDE"
DATA_SLEW = SPEC["liberty"]["delay_slew_ns"][1]   # ns: slew of data moves that no table varies
SLEW_SETUP = SPEC["liberty"]["delay_slew_ns"][0]  # ns: CLK slew of the set-up cycle (only sets the previous output)
SETUP_HIGH = 0.9     # ns: CLK high time of the set-up cycle (Y has switched into LOAD[0] by then)
LOW = 1.2            # ns: CLK low before the evaluation ramp starts
LOW_END = 1.0        # ns: CLK low after the evaluation cycle before the next slot
DATA_SETTLE = 0.25   # ns: after the set-up cycle's falling edge the constrained pin may start moving


def ramp(slew):
    """Full duration of a linear ramp whose 20-80 % time is `slew`."""
    return slew / 0.6


@dataclass
class Case:
    pred: tuple              # None: no set-up cycle, the previous case's evaluation left the output
    m: tuple
    sc: float
    pin: str = None
    new: int = None
    dt: float = None
    sd: float = DATA_SLEW
    ps: float = SLEW_SETUP   # CLK slew of the set-up cycle (the function check sets it to sc)
    fs: float = None         # CLK slew of the evaluation cycle's falling edge (None: sc)
    tag: object = None
    # filled by Chain.build
    te: float = 0.0
    t_end: float = 0.0
    t_fall: float = 0.0
    names: dict = field(default_factory=dict)


class Chain:
    """Builds one deck from a list of cases and reads its measures back per case.
    high: CLK high time of the evaluation cycle after its rising ramp (None: long enough for Y to switch fully
    into the load); the other slot times are the module's defaults unless given."""

    def __init__(self, load, vdd, header, high=None, setup_high=None, low=LOW, low_end=LOW_END, tmax=None):
        self.load, self.vdd, self.header = load, vdd, header  # header: deck lines (models, supplies, the cell)
        self.tmax = spicerun.TMAX if tmax is None else tmax
        # Y's delay plus a full output ramp into the load (about 9 ns/pF of ramp on the output inverter)
        self.high = 1.3 + 10.0 * load if high is None else high
        # the set-up cycle too must leave Y settled into the load before the evaluation window opens: a Y still
        # charging a 0.3 pF load drew its last charge from VDD inside the window (4x the fall energy)
        self.setup_high = SETUP_HIGH + 10.0 * load if setup_high is None else setup_high
        self.low, self.low_end = low, low_end

    def build(self, cases):
        v, h = self.vdd, self.vdd / 2
        wave = {p: [] for p in list(INPUTS) + ["CLK"]}  # (t_center, level, slew)
        meas = []
        t0 = 0.2
        # an initialising cycle: the flip-flop's start state is random otherwise
        for x, b in zip(INPUTS, cases[0].pred if cases[0].pred is not None else (0,) * 5):
            wave[x].append((t0, b, DATA_SLEW))
        wave["CLK"] += [(t0 + 0.4, 1, SLEW_SETUP), (t0 + 0.4 + self.setup_high, 0, SLEW_SETUP)]
        t0 += 0.4 + self.setup_high + self.low
        for k, c in enumerate(cases):
            rc, rd, rp = ramp(c.sc), ramp(c.sd), ramp(c.ps)
            rf = ramp(c.sc if c.fs is None else c.fs)
            if c.pred is not None:
                for x, b in zip(INPUTS, c.pred):
                    wave[x].append((t0 + 0.15, b, DATA_SLEW))
                tp = t0 + 0.55 + rp / 2                      # set-up edge (50 %)
                t_pf = tp + rp / 2 + self.setup_high           # its falling ramp starts
                wave["CLK"] += [(tp, 1, c.ps), (t_pf + rp / 2, 0, c.ps)]
            else:
                t_pf, rp = t0 - 0.1, 0.0   # as if a set-up cycle had ended just before the slot
            tm = t_pf + rp + 0.1
            for x, b in zip(INPUTS, c.m):
                wave[x].append((tm, 1 - c.new if x == c.pin else b, DATA_SLEW))
            te = t_pf + rp + self.low + rc / 2
            if c.pin is not None and c.dt is not None:
                te = max(te, t_pf + rp + DATA_SETTLE + rd / 2 - c.dt)
            t_fall = te + rc / 2 + self.high  # start of the falling ramp
            t_end = t_fall + rf + self.low_end
            if c.pin is not None and c.dt is not None:
                t_end = max(t_end, te + c.dt + rd / 2 + 0.3)
                wave[c.pin].append((te + c.dt, c.new, c.sd))
            wave["CLK"] += [(te, 1, c.sc), (t_fall + rf / 2, 0, c.sc if c.fs is None else c.fs)]
            c.te, c.t_end, c.t_fall = te, t_end, t_fall
            a = te - rc / 2 - 0.01  # the window starts just before the evaluation ramp
            n = {key: f"c{k}_{key}" for key in ("ypre", "tx", "r2", "r8", "f8", "f2", "ymax", "ymin", "yend",
                                                 "e", "er", "ef")}
            c.names = n
            meas += [f".meas tran {n['ypre']} find v(Y) at={a:.5f}n",
                     f".meas tran {n['tx']} when v(Y)={h} cross=1 td={a:.5f}n",
                     f".meas tran {n['r2']} when v(Y)={0.2 * v} rise=1 td={a:.5f}n",
                     f".meas tran {n['r8']} when v(Y)={0.8 * v} rise=1 td={a:.5f}n",
                     f".meas tran {n['f8']} when v(Y)={0.8 * v} fall=1 td={a:.5f}n",
                     f".meas tran {n['f2']} when v(Y)={0.2 * v} fall=1 td={a:.5f}n",
                     f".meas tran {n['ymax']} max v(Y) from={a:.5f}n to={t_end - 0.02:.5f}n",
                     f".meas tran {n['ymin']} min v(Y) from={a:.5f}n to={t_end - 0.02:.5f}n",
                     f".meas tran {n['yend']} find v(Y) at={t_end - 0.02:.5f}n",
                     f".meas tran {n['e']} integ i(VDD) from={a:.5f}n to={t_end - 0.02:.5f}n",
                     f".meas tran {n['er']} integ i(VDD) from={a:.5f}n to={t_fall:.5f}n",
                     f".meas tran {n['ef']} integ i(VDD) from={t_fall:.5f}n to={t_end - 0.02:.5f}n"]
            t0 = t_end
        d = list(self.header) + [f"CL Y 0 {self.load}p"]
        for p, ev in wave.items():
            d.append(pwl(p, ev, v))
        d += [OPTIONS, f".tran {TSTEP} {t0 + 0.1:.5f}n 0 {self.tmax}"] + meas + [".end", ""]
        need = [c.names[k] for c in cases for k in ("ypre", "ymax", "ymin", "yend", "e", "er", "ef")]
        return "\n".join(d), need

    def read(self, cases, meas):
        """Per case: dict with ypre, yend, ymax, ymin (V), delay (ns from the CLK 50 % point to the first Y crossing
        of VDD/2 inside the slot, or None), trise / tfall (20-80 %, ns, or None), e, e_rise, e_fall (pJ drawn from
        VDD over the evaluation cycle, its high part and its low part)."""
        out = []
        v = self.vdd
        for c in cases:
            g = lambda k: meas.get(c.names[k].lower())
            r = {k: g(k) for k in ("ypre", "yend", "ymax", "ymin")}
            inside = lambda t: t is not None and t * 1e9 < c.t_end
            tx = g("tx")
            r["delay"] = tx * 1e9 - c.te if inside(tx) else None
            r2, r8, f8, f2 = g("r2"), g("r8"), g("f8"), g("f2")
            r["trise"] = (r8 - r2) * 1e9 if inside(r2) and inside(r8) and r8 > r2 else None
            r["tfall"] = (f2 - f8) * 1e9 if inside(f8) and inside(f2) and f2 > f8 else None
            for k, name in (("e", "e"), ("er", "e_rise"), ("ef", "e_fall")):
                r[name] = -g(k) * v * 1e12
            out.append(r)
        return out

    def run(self, pool, cases):
        """Submit the deck; returns a future of the per-case results."""
        deck, need = self.build(cases)
        fut = pool.submit(deck, need)
        return _Then(fut, lambda meas: self.read(cases, meas))


class _Then:
    def __init__(self, fut, fn):
        self.fut, self.fn = fut, fn

    def result(self):
        return self.fn(self.fut.result())


def pwl(name, events, v):
    """A PWL source from (t_center, level, slew) events; the pin starts at the first event's level."""
    events = sorted(events, key=lambda e: e[0])
    lvl = events[0][1] if events else 0
    pts = [(0.0, lvl * v)]
    for t, new, slew in events:
        if new == lvl:
            continue
        r = ramp(slew)
        a = max(t - r / 2, pts[-1][0] + 1e-4)
        pts += [(a, lvl * v), (t + r / 2, new * v)]
        lvl = new
    return f"V{name} {name} 0 PWL(" + " ".join(f"{t:.5f}n {x:.4g}" for t, x in pts) + ")"
