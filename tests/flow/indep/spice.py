"""Deck writing, ngspice runs and raw-file reading for the independent Liberty check.

Everything here is written for this check alone: stimuli are ideal PWL ramps (Liberty convention: a slew is the
20-80 % time, so a full ramp lasts slew / 0.6), one ngspice process per deck, one thread per process, one run folder
per deck. Every run is accounted in core-seconds (user + system time of the ngspice child, from wait4).
"""
import hashlib
import os
import shutil
import struct
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "flow"))
import spec  # noqa: E402  (spec/scint.yaml: the corner checked and the index sets; no characteriser code)

SPEC = spec.load()
# the corner checked: typ (the Liberty check); INDEP_CORNER names another corner of the spec (cons_point.py runs at
# every corner of its record)
CORNER = os.environ.get("INDEP_CORNER", "typ")
if CORNER not in SPEC["corners"]:
    raise SystemExit(f"INDEP_CORNER={CORNER}: not a corner of spec/scint.yaml ({', '.join(SPEC['corners'])})")
TYP = SPEC["corners"][CORNER]
VDD = TYP["vdd"]
# headroom of the clocked decks' timing estimates (benches.clock_timing, made for typ) at the corner checked: at the
# slow corner (1.08 V, 125 C) clk->Y and the Y transition are about 1.6x typ, at fast about 0.7x. A wrong scale cannot
# pass silently: the reading fails a cycle whose Y has not settled by the next edge.
TIMING_SCALE = {"typ": 1.0, "fast": 1.0, "slow": 1.8}
if CORNER not in TIMING_SCALE:
    raise SystemExit(f"INDEP_CORNER={CORNER}: no timing headroom for this corner in tests/flow/indep/spice.py")
PINS = ["A", "B", "C", "D", "E"]
TRIM = ["TL_0", "TL_1", "TL_2", "TR_0", "TR_1", "TR_2"]
PORTS = PINS + ["CLK"] + TRIM + ["Y", "VDD", "VSS", "N1", "N2"]
# the transient setting of the speed study in the shared cookbook: trap with a 10 ps maximum step (8 ps aborts,
# interp corrupts measurements; neither is used)
OPTIONS = ".options method=trap vntol=1e-5 abstol=1e-10"
TSTEP, TMAX = "2p", "10p"


def full_ramp(slew):
    """Duration (ns) of an ideal linear ramp whose 20-80 % time is `slew` (ns)."""
    return slew / 0.6


class Wave:
    """A piecewise-linear source: starts at v0 and holds each value until the next ramp."""

    def __init__(self, v0):
        self.pts = [(0.0, v0)]
        self.v = v0

    def ramp(self, t, v, dur):
        """Move to v starting at time t (ns) over dur (ns); a no-op when already at v."""
        if abs(v - self.v) < 1e-12:
            return
        last = self.pts[-1][0]
        if t < last - 1e-9:
            raise ValueError(f"ramp at {t:.4f} ns before the previous corner {last:.4f} ns")
        if t > last + 1e-9:
            self.pts.append((t, self.v))
        self.pts.append((t + dur, v))
        self.v = v

    def value_at(self, t):
        p = self.pts
        if t <= p[0][0]:
            return p[0][1]
        for (t0, v0), (t1, v1) in zip(p, p[1:]):
            if t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
        return p[-1][1]

    def spice(self):
        return "PWL(" + " ".join(f"{t:.6f}n {v:.6g}" for t, v in self.pts) + ")"


class Bench:
    """One deck: `n` instances of the cell, each with its own sources, supply and load."""

    def __init__(self, cell, netlist, n=1, loads_pf=(0.001,), trims=None, temp=TYP["temp"],
                 corner=TYP["model"]):
        self.cell, self.netlist, self.n, self.temp, self.corner = cell, netlist, n, temp, corner
        self.loads = list(loads_pf) if len(loads_pf) == n else [loads_pf[0]] * n
        trims = trims or {}
        self.w = []
        for k in range(n):
            d = {p: Wave(0.0) for p in PINS + ["CLK"]}
            for t in TRIM:
                d[t] = Wave(VDD * trims.get(t, 0))
            self.w.append(d)
        self.stop = 0.0
        self.extra_save = []
        self.options, self.tmax = OPTIONS, TMAX

    def cost(self):
        """Estimated time points x instances (the maximum step binds nearly every point)."""
        tmax_ns = float(self.tmax.rstrip("p").rstrip("n")) * (1e-3 if self.tmax.endswith("p") else 1.0)
        return self.stop / tmax_ns * self.n

    def deck(self):
        L = [f"* independent Liberty check: {self.cell}, {self.n} instance(s)",
             f".lib cornerMOSlv.lib {self.corner}", f".include {self.netlist}", f".temp {self.temp}", self.options,
             "VSS VSS 0 0"]
        save = []
        for k in range(self.n):
            s = f"_{k}"
            L.append(f"VDD{s} VDD{s} 0 {VDD}")
            for p, wv in self.w[k].items():
                L.append(f"V{p}{s} {p}{s} 0 {wv.spice()}")
            ports = " ".join(f"{p}{s}" if p not in ("VSS",) else "VSS" for p in PORTS)
            L.append(f"X{k} {ports} {self.cell}_sim")
            L.append(f"CL{s} Y{s} 0 {self.loads[k]}p")
            save += [f"v(clk{s})", f"v(y{s})", f"i(vdd{s})"]
        save += self.extra_save
        L.append(".save " + " ".join(save))
        L.append(f".tran {TSTEP} {self.stop:.6f}n 0 {self.tmax}")
        L.append(".end")
        return "\n".join(L) + "\n"


def read_raw(path):
    """ngspice binary raw file (real data) -> dict name -> numpy array (names lower case)."""
    with open(path, "rb") as f:
        data = f.read()
    k = data.index(b"Binary:\n")
    head = data[:k].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    invars = False
    for line in head:
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError("complex raw data")
        elif line.startswith("Variables:"):
            invars = True
        elif invars and line.strip():
            parts = line.split()
            names.append(parts[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise ValueError(f"{path}: unreadable raw header")
    arr = np.frombuffer(data[k + 8:k + 8 + 8 * nvar * npts], dtype="<f8")
    if arr.size != nvar * npts:
        raise ValueError(f"{path}: truncated raw data ({arr.size} of {nvar * npts} values)")
    arr = arr.reshape(npts, nvar)
    return {n: arr[:, i].copy() for i, n in enumerate(names)}


class Runner:
    """Runs decks in their own folders; counts core-seconds of every ngspice child.

    With INDEP_DECK_CACHE set (a folder), a deck whose text, included netlist and .spiceinit are byte for byte those
    of a deck already run into that folder is not simulated again: its log and raw file are copied from there (ngspice
    is deterministic, so the run would write the same). t_arch_cons.sh sets it to a folder of its own run, where every
    cons_point.py call of seed4 at typ simulates the same far-field deck."""

    def __init__(self, workdir):
        self.workdir = workdir
        self.core_s = 0.0
        self.runs = 0
        self.reused = 0
        self.cache = os.environ.get("INDEP_DECK_CACHE") or None
        self.lock = threading.Lock()
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.spiceinit = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        self.env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk, OMP_NUM_THREADS="1")

    def run(self, name, bench):
        d = os.path.join(self.workdir, name)
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        with open(self.spiceinit) as f:
            init = f.read()
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write(init.rstrip("\n") + "\nset num_threads=1\n")
        deck = bench.deck()
        with open(os.path.join(d, "deck.sp"), "w") as f:
            f.write(deck)
        t0 = time.time()
        hit = None
        if self.cache:
            h = hashlib.sha256()
            for part in (deck.encode(), open(bench.netlist, "rb").read(), (init + "\nset num_threads=1\n").encode()):
                h.update(len(part).to_bytes(8, "little") + part)
            hit = os.path.join(self.cache, h.hexdigest())
        if hit and os.path.isfile(os.path.join(hit, "out.raw")):
            for fn in ("log.txt", "out.raw"):
                shutil.copyfile(os.path.join(hit, fn), os.path.join(d, fn))
            returncode = 0
            with self.lock:
                self.reused += 1
            print(f"  ngspice {name}: the same deck and netlist as an earlier run, its output reused ({hit})",
                  file=sys.stderr, flush=True)
        else:
            with open(os.path.join(d, "log.txt"), "w") as log:
                p = subprocess.Popen(["ngspice", "-b", "-r", "out.raw", "deck.sp"], cwd=d, env=self.env,
                                     stdout=log, stderr=subprocess.STDOUT)
                _, status, ru = os.wait4(p.pid, 0)
                returncode = os.waitstatus_to_exitcode(status)
            cs = ru.ru_utime + ru.ru_stime
            with self.lock:
                self.core_s += cs
                self.runs += 1
            print(f"  ngspice {name}: {cs:.1f} core-s, {time.time() - t0:.1f} s wall, {bench.stop:.0f} ns simulated",
                  file=sys.stderr, flush=True)
            if hit and returncode == 0:
                tmp = f"{hit}.tmp{os.getpid()}.{threading.get_ident()}"
                os.makedirs(tmp, exist_ok=True)
                for fn in ("log.txt", "out.raw"):
                    shutil.copyfile(os.path.join(d, fn), os.path.join(tmp, fn))
                try:
                    os.rename(tmp, hit)
                except OSError:  # another run stored it first
                    shutil.rmtree(tmp, ignore_errors=True)
        with open(os.path.join(d, "log.txt"), errors="replace") as f:
            log = f.read()
        if returncode != 0:
            raise RuntimeError(f"ngspice {name}: exit status {returncode}: {log[-600:]}")
        for bad in ("Timestep too small", "singular matrix", "simulation(s) aborted", "Error:"):
            if bad.lower() in log.lower():
                raise RuntimeError(f"ngspice {name}: log reports '{bad}'")
        raw = read_raw(os.path.join(d, "out.raw"))
        t = raw.get("time")
        if t is None or t[-1] < bench.stop * 1e-9 * (1 - 1e-6):
            raise RuntimeError(f"ngspice {name}: transient ended at {0 if t is None else t[-1]:.3e} s, "
                               f"not at {bench.stop} ns")
        return Wavefile(raw, bench.n)


class Wavefile:
    """Waveforms of one run, time in ns, currents as drawn from the supply (positive = out of VDD)."""

    def __init__(self, raw, n):
        self.t = raw["time"] * 1e9
        self.clk = [raw[f"v(clk_{k})"] for k in range(n)]
        self.y = [raw[f"v(y_{k})"] for k in range(n)]
        self.idd = [-raw[f"i(vdd_{k})"] for k in range(n)]
        self.raw = raw

    def at(self, sig, t):
        return float(np.interp(t, self.t, sig))

    def cross(self, sig, level, t0, t1, direction):
        """First crossing of `level` in (t0, t1] in the given direction (+1 rise, -1 fall); None if none."""
        t = self.t
        i0 = max(int(np.searchsorted(t, t0)), 1)
        i1 = int(np.searchsorted(t, t1, side="right"))
        s = sig[i0 - 1:i1] - level
        if direction > 0:
            idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
        else:
            idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
        for j in idx:
            a, b = j + i0 - 1, j + i0
            tc = t[a] + (level - sig[a]) * (t[b] - t[a]) / (sig[b] - sig[a])
            if t0 < tc <= t1:
                return float(tc)
        return None

    def crossings(self, sig, level, t0, t1):
        """Number of crossings of `level` (either way) within [t0, t1]."""
        i0 = int(np.searchsorted(self.t, t0))
        i1 = int(np.searchsorted(self.t, t1, side="right"))
        s = np.sign(sig[i0:i1] - level)
        s = s[s != 0]
        return int(np.count_nonzero(s[1:] != s[:-1]))

    def extreme(self, sig, t0, t1):
        """(min, max) of sig over [t0, t1], the end points interpolated."""
        i0 = int(np.searchsorted(self.t, t0, side="right"))
        i1 = int(np.searchsorted(self.t, t1))
        v = [self.at(sig, t0), self.at(sig, t1)]
        if i1 > i0:
            v += [float(sig[i0:i1].min()), float(sig[i0:i1].max())]
        return min(v), max(v)

    def integral(self, sig, t0, t1):
        """Trapezoidal integral of sig over [t0, t1] (ns x unit), end points interpolated."""
        t = self.t
        i0 = int(np.searchsorted(t, t0, side="right"))
        i1 = int(np.searchsorted(t, t1))
        tt = np.concatenate(([t0], t[i0:i1], [t1]))
        vv = np.concatenate(([self.at(sig, t0)], sig[i0:i1], [self.at(sig, t1)]))
        return float(np.sum((tt[1:] - tt[:-1]) * (vv[1:] + vv[:-1]) / 2))

    def total_rise(self, sig, t0, t1):
        """Sum of the upward moves of sig over [t0, t1] (V)."""
        i0 = int(np.searchsorted(self.t, t0, side="right"))
        i1 = int(np.searchsorted(self.t, t1))
        v = np.concatenate(([self.at(sig, t0)], sig[i0:i1], [self.at(sig, t1)]))
        d = np.diff(v)
        return float(d[d > 0].sum())

    def energy_pj(self, k, t0, t1):
        """Supply energy (pJ) drawn from VDD of instance k over [t0, t1] ns: VDD * integral(I) (A*ns = nC)."""
        return VDD * self.integral(self.idd[k], t0, t1) * 1e3
