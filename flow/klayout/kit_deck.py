"""Running one of the kit's KLayout scripts (run_drc.py, run_lvs.py) into a log, again if KLayout crashed.

KLayout 0.30.8 sometimes dies by SIGSEGV while freeing its deep shape store after the last rule (seen in CI on the
abutment array: every rule had run, no report was written). Such a run gives no verdict, so the script is run again,
at most CRASH_RETRIES more times, each crash log kept beside the log as LOG.crashN (outside the *.log the callers
read). A run that wrote its result, or ended without a crash, is never repeated: the verdict stays the callers'.
"""
import glob, os, subprocess

CRASH_RETRIES = 2


def klayout_crashed(log):
    """True when the script's KLayout died by a signal (its backtrace, or exit status 11 = SIGSEGV), not by a rule."""
    text = open(log, errors="replace").read()
    return "Backtrace:" in text or any(f"returned non-zero exit status {s}" in text for s in ("11.", "-11."))


def run(cmd, log, result_glob, label):
    """Runs cmd with its output in log; returns its exit code. result_glob: the file the script writes on success."""
    for attempt in range(CRASH_RETRIES + 1):
        with open(log, "w") as f:
            rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT)
        if glob.glob(result_glob) or rc == 0 or not klayout_crashed(log) or attempt == CRASH_RETRIES:
            return rc
        kept = f"{log}.crash{attempt + 1}"
        os.replace(log, kept)
        print(f"{label}: KLayout crashed (exit {rc}, log {kept}); running the kit script again")
