#!/usr/bin/env python3
"""Nothing the specification holds is typed a second time: no source file outside spec/ and the technology file
holds a corner voltage or temperature, a kit model section of a corner, a Liberty corner name, a value of the Liberty
index sets, or a clock period. Comments may name them (they explain; the flow does not read them). Scanned: flow/,
src/, mk/, Makefile, .ci/, tests/ (not tests/cases/ and tests/fixtures/, which are test inputs, nor this file).
Planted: a copy of a scanned file with one literal put back into code must be caught, and the same literal in a
comment must not.   Prints PASS/FAIL lines; exit 1 on any failure."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCAN = ["flow", "src", "mk", "Makefile", ".ci", "tests"]
SKIP = [os.path.join("tests", "cases"), os.path.join("tests", "fixtures"),
        os.path.join("tests", "flow", "spec_literals_check.py")]
EXT = (".py", ".sh", ".tcl", ".mk", ".cpp", ".h", ".rb", ".lym", "Makefile", "run")
PATTERNS = {
    "corner voltage": r"(?<![\w.])(1\.08|1\.32)(?![\w.])|\b1\.2\s*V\b|\b([Vv][Dd][Dd]|[Vv])\s*=\s*1\.20?\b",
    "corner temperature": r"(?<![\w.])(125|-40)\s*C\b",
    "model section of a corner": r"\bmos_(ss|ff)\b",
    "Liberty corner name": r"\b(typ|slow|fast)_1p\d+V_m?\d+C\b",
    "index set value": r"(?<![\w.])(0\.0186|0\.0966|0\.3294|0\.6408|1\.263|2\.5074|0\.51636|0\.0648)(?![\w.])",
    "clock period": r"-period\s+[0-9]|\bPERIOD\s*=\s*[0-9]|\bperiod\s+[0-9]",
}


def code_part(line, path):
    """The line without its comment (#, //, and Python docstring lines are treated as comments)."""
    if path.endswith((".cpp", ".h")):
        return line.split("//")[0]
    s = line.lstrip()
    if s.startswith("#"):
        return ""
    return re.sub(r"\s#\s.*$", "", line)


def scan_file(path, text):
    hits = []
    in_doc = False
    for n, line in enumerate(text.splitlines(), 1):
        if path.endswith(".py") and line.strip().startswith(('"""', "'''")):
            q = line.strip()[:3]
            closes = line.strip().count(q) >= 2 and len(line.strip()) > 3
            if not in_doc and not closes:
                in_doc = True
                continue
            if in_doc:
                in_doc = False
                continue
            continue
        if in_doc:
            if '"""' in line or "'''" in line:
                in_doc = False
            continue
        code = code_part(line, path)
        for what, p in PATTERNS.items():
            if re.search(p, code):
                hits.append(f"{path}:{n}: {what}: {line.strip()[:100]}")
    return hits


def files():
    for top in SCAN:
        p = os.path.join(ROOT, top)
        if os.path.isfile(p):
            yield top
            continue
        for d, _, fs in os.walk(p):
            rel = os.path.relpath(d, ROOT)
            if any(rel == s or rel.startswith(s + os.sep) for s in SKIP) or "__pycache__" in rel:
                continue
            for f in fs:
                r = os.path.join(rel, f)
                if r in SKIP or not f.endswith(EXT):
                    continue
                yield r


def main():
    fails = 0
    hits = []
    for r in sorted(files()):
        try:
            hits += scan_file(r, open(os.path.join(ROOT, r), errors="replace").read())
        except OSError:
            continue
    for h in hits:
        print(f"  {h}")
    print(f"{'PASS' if not hits else 'FAIL'} spec_no_literal_outside_spec" +
          ("" if not hits else f": {len(hits)} literal(s) the specification holds"))
    fails += bool(hits)
    # planted: a literal in code is caught, the same in a comment is not
    caught = scan_file("flow/x.py", "PERIOD = 5.0\nvdd = 1.08\n")
    ok = len(caught) == 2
    print(f"{'PASS' if ok else 'FAIL'} planted_literal_in_code_caught" + ("" if ok else f": {caught}"))
    fails += not ok
    quiet = scan_file("flow/x.py", "# the slow corner is 1.08 V 125 C\nx = 1  # period 5 ns\n")
    ok = not quiet
    print(f"{'PASS' if ok else 'FAIL'} planted_literal_in_comment_not_caught" + ("" if ok else f": {quiet}"))
    fails += not ok
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
