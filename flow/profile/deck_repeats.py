#!/usr/bin/env python3
"""usage: deck_repeats.py LOG   (the NGSPICE_LOG of flow/profile/bin/ngspice)
Prints the decks run, their core-seconds, those per test folder, and the decks run again with the same key (the same
inputs: a second run could have been saved), by the folders of the first and the repeated run. A line it cannot read
stops it (exit 1, naming LOG:LINE)."""
import collections
import re
import sys

TIME = re.compile(r"(\d+)m([\d.]+)s")


def seconds(t, where):
    m = TIME.fullmatch(t)
    if not m:
        sys.exit(f"{where}: unreadable time {t!r}")
    return int(m.group(1)) * 60 + float(m.group(2))


rows = []
for n, line in enumerate(open(sys.argv[1]), 1):
    w = line.split()
    if len(w) != 6:
        sys.exit(f"{sys.argv[1]}:{n}: unreadable line")
    key, _, rc, user, system, folder = w
    m = re.search(r"/build/(test[^/]*/[^/]+|char)", folder)
    rows.append((key, seconds(user, f"{sys.argv[1]}:{n}") + seconds(system, f"{sys.argv[1]}:{n}"),
                 m.group(1) if m else folder))
total = sum(c for _, c, _ in rows)
print(f"{len(rows)} decks, {total:.0f} core-seconds")
by = collections.defaultdict(lambda: [0, 0.0])
for _, c, t in rows:
    by[t][0] += 1
    by[t][1] += c
for t, (n, c) in sorted(by.items(), key=lambda x: -x[1][1]):
    print(f"  {t}: {n} decks, {c:.0f} core-s")
first, again = {}, collections.defaultdict(lambda: [0, 0.0])
for k, c, t in rows:
    if k in first:
        again[(first[k], t)][0] += 1
        again[(first[k], t)][1] += c
    else:
        first[k] = t
n = sum(v[0] for v in again.values())
c = sum(v[1] for v in again.values())
print(f"{n} decks run again, {c:.0f} core-seconds ({100 * c / total if total else 0:.1f} %)")
for (a, b), (k, s) in sorted(again.items(), key=lambda x: -x[1][1]):
    print(f"  {a} -> {b}: {k} decks, {s:.0f} core-s")
