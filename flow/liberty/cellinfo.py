"""What the characteriser knows of a threshold flip-flop: its function and trim codes (cells/CELL/fingers.txt), the
corner's model section, supply and temperature, and the deck lines that instantiate the cell."""
import itertools
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402  (spec/scint.yaml)

SPEC = spec.load()
INPUTS = "ABCDE"
# corner -> (kit model section, VDD, temperature)
CORNERS = {k: (c["model"], c["vdd"], c["temp"]) for k, c in SPEC["corners"].items()}
MINTERMS = list(itertools.product((0, 1), repeat=5))


def read_fingers_file(path):
    """(weights {pin: w}, threshold, trim codes {side: code}, trim bit counts {side: n}) of a fingers file."""
    w, t, code, ntrim = {}, None, {"L": 0, "R": 0}, {"L": 0, "R": 0}
    for line in open(path):
        f = line.split("#")[0].split()
        if not f:
            continue
        if f[0] == "function":
            w, t = dict(zip(INPUTS, map(int, f[1:6]))), int(f[6])
        elif f[0] == "trimcode":
            code[f[1]] = int(f[2])
        elif f[0] == "trim":
            ntrim[f[1]] += 1
    if t is None:
        raise SystemExit(f"{path}: no function line")
    return w, t, code, ntrim


def read_fingers(cells_dir, cell):
    """read_fingers_file of cells/CELL/fingers.txt"""
    return read_fingers_file(os.path.join(cells_dir, cell, "fingers.txt"))


class Cell:
    """netlist None: the function only (no deck can be written). fingers: the fingers file (function and trim codes),
    default cells_dir/CELL/fingers.txt (the compact circuit's is cells/CELL/compact/fingers.txt)."""

    def __init__(self, cell, netlist, corner, cells_dir="cells", fingers=None):
        self.name, self.corner = cell, corner
        self.netlist = os.path.abspath(netlist) if netlist else None
        self.lib, self.vdd, self.temp = CORNERS[corner]
        self.fingers = fingers or os.path.join(cells_dir, cell, "fingers.txt")
        self.w, self.t, self.code, self.ntrim = read_fingers_file(self.fingers)
        self.extracted = bool(netlist) and f".subckt {cell}_sim " in open(netlist).read().lower()
        self.trims = [f"T{s}_{k}" for s in "LR" for k in range(self.ntrim[s])]

    def f(self, m):
        """The threshold function of a minterm given as a tuple of 5 bits (A..E)."""
        return int(sum(self.w[x] * b for x, b in zip(INPUTS, m)) >= self.t)

    def on_set(self):
        return [m for m in MINTERMS if self.f(m)]

    def off_set(self):
        return [m for m in MINTERMS if not self.f(m)]

    def sensitising(self, pin):
        """Minterms (with the pin's own bit 0) on which `pin` alone decides Y."""
        i = INPUTS.index(pin)
        out = []
        for m in MINTERMS:
            if m[i]:
                continue
            m1 = m[:i] + (1,) + m[i + 1:]
            if self.f(m) != self.f(m1):
                out.append(m)
        return out

    def header(self, trim_ramp=None):
        """Deck lines: models, corner, supplies, trim pins at the trained codes, the cell instance (X1).
        trim_ramp: {pin: pwl line} replaces that trim pin's DC source (pin capacitance)."""
        v = self.vdd
        d = [f"* {self.name} at {self.corner}", f".lib cornerMOSlv.lib {self.lib}", f".include {self.netlist}",
             f".temp {self.temp}", f"VDD vdd 0 {v}", "VSS vss 0 0"]
        for p in self.trims:
            side, k = p[1], int(p[3:])
            if trim_ramp and p in trim_ramp:
                d.append(trim_ramp[p])
            else:
                d.append(f"V{p} {p} 0 {v if (self.code[side] >> k) & 1 else 0}")
        pins = " ".join(["A B C D E CLK"] + self.trims + ["Y vdd vss"])
        # the post-layout flow's subcircuit <cell>_sim also brings out the sense nodes N1 N2 (left open here)
        d.append(f"X1 {pins} sense_n1 sense_n2 {self.name}_sim" if self.extracted else f"X1 {pins} {self.name}")
        return d


def bits(m):
    return "".join(map(str, m))
