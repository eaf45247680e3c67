"""Setup and hold of a threshold flip-flop's data pins, worst case over data and history (flow/liberty/char.py).

A constraint case: data pin `pin` moves from its old value to `new` at dt ns from the CLK 50 % point, the other
inputs hold a minterm `m` on which the pin alone decides Y, and the previous output is Y0 (set by a set-up cycle).
Setup: the cell must capture f(new); hold: f(old). The push-out criterion decides "captures":
  * where Y switches, clk->Y (50/50) <= PUSHOUT x the delay of the same case with the data far from the edge,
  * where Y holds, Y stays within GLITCH x VDD of its rail over the whole cycle,
  * and Y at the end of the cycle is the captured value.
The boundary in dt is found per case by a bracketing search that uses the continuous margin g (delay ratio minus
PUSHOUT, or glitch height minus GLITCH; g <= 0 passes) for secant steps (Illinois) and halves the bracket where g
is unknown (a wrong capture); it stops when the bracket is at most RES wide and returns its passing end (the safe
side). In u = dt (setup) or u = -dt (hold) every case passes for u <= u*, and the constraint value is -u*:
setup = how long before the edge the data must arrive, hold = how long after it must stay.
"""
import math

PUSHOUT = 1.10   # clk->Y may grow by 10 % where Y switches
GLITCH = 0.10    # fraction of VDD that Y may move where it holds
RES = 0.004      # ns: bracket width at which a search stops
MAX_STEPS = 24   # a search that has not closed its bracket by then is an error (count, not time)


class SearchError(RuntimeError):
    pass


class Search:
    """Pass/fail boundary of one case along u; feed results with add(), ask for the next u with propose()."""

    def __init__(self, u0, step):
        self.u0, self.step = u0, step
        self.P = self.F = None    # best passing / failing u so far, each as (u, g)
        self.last_side = None     # Illinois: which end moved last, and how often in a row
        self.same = 0
        self.n = 0
        self.widths = []          # bracket width after each step, once bracketed

    def add(self, u, ok, g):
        self.n += 1
        if self.n > MAX_STEPS:
            raise SearchError(f"no bracket of {RES} ns after {MAX_STEPS} steps (pass {self.P}, fail {self.F})")
        side = "P" if ok else "F"
        if ok and (self.P is None or u > self.P[0]):
            self.P = (u, g)
        if not ok and (self.F is None or u < self.F[0]):
            self.F = (u, g)
        self.same = self.same + 1 if side == self.last_side else 1
        self.last_side = side
        if self.P is not None and self.F is not None:
            self.widths.append(self.F[0] - self.P[0])

    def done(self):
        return self.P is not None and self.F is not None and self.F[0] - self.P[0] <= RES

    def result(self):
        return self.P[0]

    def propose(self):
        if self.P is None and self.F is None:
            return self.u0
        if self.P is None:          # only failures: walk towards the passing side, doubling the step
            u = self.F[0] - self.step
            self.step *= 2
            return u
        if self.F is None:
            u = self.P[0] + self.step
            self.step *= 2
            return u
        (up, gp), (uf, gf) = self.P, self.F
        w = uf - up
        # halve where a margin is unknown, where the bracket is nearly closed, and where the secant steps have not
        # halved the bracket over the last three steps (a flat margin)
        slow = len(self.widths) >= 4 and w > 0.5 * self.widths[-4]
        if gf is None or gp is None or w <= 4 * RES or slow:
            return up + w / 2
        # Illinois: when the same end moved twice in a row, halve the other end's margin in the secant
        if self.same >= 2:
            if self.last_side == "P":
                gf = gf / 2 ** (self.same - 1)
            else:
                gp = gp / 2 ** (self.same - 1)
        u = up + w * (-gp) / (gf - gp) if gf != gp else up + w / 2
        # aim a little past the estimate, away from the end that moved last, so that the next result moves the
        # other end and the bracket closes from both sides; stay strictly inside
        u += 0.4 * RES if self.last_side == "P" else -0.4 * RES
        return min(max(u, up + RES / 2), uf - RES / 2)


def verdict(r, expect, prev, ref, vdd):
    """(passes, g) of one simulated case; g None when the cell captured the wrong value or Y did not switch after
    the edge (clk->Y missing or <= 0). SearchError for a broken set-up cycle or a reference that is not > 0."""
    if abs(r["ypre"] - prev * vdd) > GLITCH * vdd:
        raise SearchError(f"Y before the edge is {r['ypre']:.3f} V, the set-up cycle should have left {prev}")
    if (r["yend"] > vdd / 2) != bool(expect):
        return False, None
    if expect != prev:
        # the ratio is a bound only against a reference that is a delay (> 0): from any other it decides nothing
        if not (ref > 0 and math.isfinite(ref)):
            raise SearchError(f"push-out reference clk->Y {ref} ns is not a delay")
        # a 50 % crossing at or before the CLK 50 % point (or at no finite time) was not caused by this edge: not
        # captured here
        if r["delay"] is None or not (r["delay"] > 0 and math.isfinite(r["delay"])):
            return False, None
        g = r["delay"] / ref - PUSHOUT
    else:
        g = (r["ymax"] / vdd if expect == 0 else (vdd - r["ymin"]) / vdd) - GLITCH
    return g <= 0, g
