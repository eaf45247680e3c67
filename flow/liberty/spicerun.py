"""Run ngspice decks for the characteriser: one batch process per deck, one thread each, from one job pool.

Every deck runs in its own scratch folder beside a copy of the kit's .spiceinit (which loads the OSDI models) with
`set num_threads=1` appended: ngspice otherwise runs two threads per simulation whatever OMP_NUM_THREADS says, and
a pool sized to the cores would then ask for twice the cores it has.
"""
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import tempfile

# Simulator settings of every characterisation transient (the cookbook's "ngspice speed" section: trap with these
# tolerances and a 10 ps maximum step is 1.9-2.1x faster than gear at 5 ps with every logic value the same and
# every clk->Y within 0.32 ps; 8 ps exactly aborts, 50 ps gives wrong logic values).
OPTIONS = ".options method=trap vntol=1e-5 abstol=1e-10"
TSTEP, TMAX = "2p", "10p"
# Setup and hold searches: 5 ps. Where the data ramp is slow the push-out curve is shallow (seed4 C hold at 2.5 ns
# data and CLK slews: clk->Y moves 4 ps over 35 ps of data timing), so a delay error becomes a constraint error many
# times as large: at 10 ps the limit came out 35 ps late and not monotonic in the data timing; 5 ps is within 5 ps
# of 3 ps and of gear at 1.5 ps (which agree to 0.1 ps in clk->Y); 2 ps aborts on a PWL corner.
TMAX_CONS = "5p"

_MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


class SpiceError(RuntimeError):
    pass


def run(deck, workdir, need=()):
    """Run one deck; returns {meas name (lower case): value}. Names in `need` must all be present."""
    d = tempfile.mkdtemp(dir=workdir)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(deck)
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    with open(init) as src, open(os.path.join(d, ".spiceinit"), "w") as dst:
        dst.write(src.read() + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, env=env)
    meas = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(p.stdout)}
    missing = [n for n in need if n.lower() not in meas]
    if p.returncode != 0 or missing or "timestep too small" in (p.stdout + p.stderr).lower():
        with open(os.path.join(d, "ngspice.out"), "w") as f:
            f.write(p.stdout + "\n--- stderr ---\n" + p.stderr)
        raise SpiceError(f"ngspice exit {p.returncode} in {d}" + (f"; missing measures {missing[:5]}" if missing else "")
                         + "\n" + (p.stdout + p.stderr)[-1200:])
    shutil.rmtree(d, ignore_errors=True)
    return meas


class Pool:
    """One pool of ngspice workers for the whole characterisation (sized to the cores this process may use)."""

    def __init__(self, jobs, workdir):
        self.ex = cf.ThreadPoolExecutor(max(1, jobs))
        self.workdir = workdir
        os.makedirs(workdir, exist_ok=True)

    def submit(self, deck, need=()):
        return self.ex.submit(run, deck, self.workdir, need)

    def map(self, decks):
        """decks: list of (deck, need) -> list of results, in order."""
        futs = [self.submit(d, n) for d, n in decks]
        return [f.result() for f in futs]

    def close(self):
        self.ex.shutdown()
