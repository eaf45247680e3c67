#!/usr/bin/env python3
"""The test runner behind `make test`.

Runs the C++ unit tests (build/bin/scint-vote-tests, one PASS/FAIL line per case) and every flow test
tests/flow/t_<stage>_<name>.sh (exit 0 = pass), flow tests in parallel on all cores. Prints per-stage
wall times, then the list of unmet targets and owed items (flow/unmet.py), and closes with the line
'N passed, N failed'. Exit status 1 if anything failed or nothing ran.
usage: tests/run.py [SUBSTRING]   (only tests whose name contains SUBSTRING)
"""
import concurrent.futures as cf
import os, re, shutil, subprocess, sys, time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOGS = os.path.join(ROOT, "build", "test-logs")
# cores this process may use (taskset/cgroup affinity), as `nproc` reports them; os.cpu_count() counts the machine's
NCPU = len(os.sched_getaffinity(0)) or 1


def run_unit(filt):
    exe = os.path.join(ROOT, "build", "bin", "scint-vote-tests")
    t0 = time.time()
    p = subprocess.run([exe] + ([filt] if filt else []), cwd=ROOT, capture_output=True, text=True)
    res = []
    for line in p.stdout.splitlines():
        m = re.match(r"(PASS|FAIL) (\S+)(.*)", line)
        if m:
            res.append(("unit", m.group(2), m.group(1) == "PASS", m.group(3).lstrip(": ")))
    if p.returncode not in (0, 1) or (p.returncode == 1 and all(r[2] for r in res)):
        res.append(("unit", "scint-vote-tests", False, f"exit {p.returncode}: {p.stderr[-500:]}"))
    return res, time.time() - t0


def run_counted(cmd, log):
    """Runs cmd in ROOT with its output in the file log: (exit status, core-seconds of it and every process it
    waited for, what it costs on any number of cores)."""
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    return os.waitstatus_to_exitcode(status), ru.ru_utime + ru.ru_stime


def run_flow(path):
    name = os.path.basename(path)[2:-3]
    stage = name.split("_")[0]
    log = os.path.join(LOGS, name + ".log")
    t0 = time.time()
    # no wall-clock limit: a verdict must not depend on how fast or loaded the machine is; each test bounds its own
    # work by counts (samples, iterations, reruns)
    rc, core = run_counted(["bash", path], log)
    dt = time.time() - t0
    with open(log) as f:
        lines = f.readlines()
    # a flow test may report several results itself, as lines 'PASS name' / 'FAIL name: why', and listed misses,
    # 'MISS name: why': a case that fails where the unmet list already owes it (printed there, not a failure)
    subs = [(m.group(2), m.group(1) == "PASS") for m in (re.match(r"(PASS|FAIL) (\S+)", l) for l in lines) if m]
    misses = [l.rstrip()[5:] for l in lines if l.startswith("MISS ")]
    tail = "" if rc == 0 else "".join(lines[-15:])
    return stage, name, rc == 0, tail, dt, core, subs, misses


T0 = time.time()


def main():
    filt = sys.argv[1] if len(sys.argv) > 1 else ""
    os.makedirs(LOGS, exist_ok=True)
    results, stage_time, flow_core_s, misses = [], {}, 0.0, []
    # Every cell is rebuilt from source and checked once, before the flow tests run in parallel: they read
    # build/gds and build/check, and two makes writing the same files at once would race. The extracted netlists
    # behind lib/char (read by check_arc.py in two Liberty tests) are made here for the same reason. The abutment
    # array (kit DRC on one core, about six minutes) is made by t_cells_check.sh alone, beside the other tests: here
    # it kept the other cores idle.
    t0 = time.time()
    for d in ("check", "gds", "scell"):
        shutil.rmtree(os.path.join(ROOT, "build", d), ignore_errors=True)
    _, setup_core_s = run_counted(["make", "--no-print-directory", f"-j{NCPU}", "check-each-cell", "char-netlists"],
                                  os.path.join(LOGS, "cells_make.log"))
    stage_time["setup"] = time.time() - t0
    unit, dt = run_unit(filt)
    unit_core_s = dt   # one process, one thread
    results += unit
    stage_time["unit"] = dt
    flows = sorted(os.path.join(ROOT, "tests", "flow", f) for f in os.listdir(os.path.join(ROOT, "tests", "flow"))
                   if f.startswith("t_") and f.endswith(".sh") and filt in f)
    # the longest first (measured times, tests/flow/durations.txt), so that the workers finish together
    est = {}
    with open(os.path.join(ROOT, "tests", "flow", "durations.txt")) as f:
        for line in f:
            w = line.split("#")[0].split()
            if len(w) in (2, 3):  # name, wall seconds[, core-seconds]
                est[w[0]] = float(w[1])
            elif w:
                sys.exit(f"tests/flow/durations.txt: unreadable line: {line.rstrip()}")
    flows.sort(key=lambda p: -est.get(os.path.basename(p)[2:-3], 60.0))
    workers = NCPU
    with cf.ThreadPoolExecutor(workers) as ex:
        for stage, name, ok, tail, dt, core, subs, miss in ex.map(run_flow, flows):
            misses += [f"{name}/{m}" for m in miss]
            if subs:  # counted per reported result; the script's exit status must agree with them
                results += [(stage, f"{name}/{s}", sok, "") for s, sok in subs]
                if not ok and all(sok for _, sok in subs):
                    results.append((stage, name, False, tail))
            else:
                results.append((stage, name, ok, tail))
            stage_time[stage] = stage_time.get(stage, 0.0) + dt
            flow_core_s += core
            print(f"{'PASS' if ok else 'FAIL'} {name} ({dt:.1f} s, {core:.0f} core-s)", flush=True)
            if not ok:
                print("  " + tail.replace("\n", "\n  ") + f"\n  (log: build/test-logs/{name}.log)")
    for r in results:
        if r[0] == "unit" and not r[2]:
            print(f"FAIL unit {r[1]}: {r[3]}")
    print("stage times (s, summed over tests): " + ", ".join(f"{k} {v:.1f}" for k, v in stage_time.items()))
    # make test's start (the Makefile's SV_TEST_T0, before the binaries are built), else the runner's
    t_start = float(os.environ.get("SV_TEST_T0") or T0)
    wall = time.time() - t_start
    # the time before the runner (the build) is not in its core-seconds: on a core count other than 2 it is added
    # as it took here, which a 2-core build cannot beat
    pre = max(0.0, T0 - t_start)
    print(f"core-seconds: setup {setup_core_s:.0f}, flow tests {flow_core_s:.0f} on {NCPU} cores, "
          f"{time.time() - T0:.0f} s since the runner started, {wall:.0f} s since make test started")
    # the one list of unmet targets and owed items (flow/unmet.py): printed, never a failure by itself. This run's
    # own time is given to it (make_test_s_2core): a committed record of a faster machine must not hide a slow run
    core_s = setup_core_s + flow_core_s + unit_core_s + (0.0 if NCPU == 2 else 2 * pre)
    run = f"{NCPU}:{wall:.0f}:{core_s:.0f}" if not filt else "subset"
    for m in misses:   # the listed misses also stand in the run's own output
        print(f"MISS {m}")
    miss_file = os.path.join(LOGS, "misses.txt")
    with open(miss_file, "w") as f:
        f.write("".join(m + "\n" for m in misses))
    sys.stdout.flush()
    urc = subprocess.call([sys.executable, os.path.join(ROOT, "flow", "unmet.py"), "--this-run", run, "--misses",
                           miss_file], cwd=ROOT)
    if urc != 0:   # a list that could not be made is a failure, not an empty list
        results.append(("unmet", "unmet_list", False, f"flow/unmet.py exit {urc}"))
        print(f"FAIL unmet_list: flow/unmet.py exit {urc}")
    passed = sum(1 for r in results if r[2])
    failed = len(results) - passed
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
