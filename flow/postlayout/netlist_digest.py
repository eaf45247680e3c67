#!/usr/bin/env python3
"""The digest of an extracted netlist that names it in a report: SHA-256 of its canonical form. Magic writes the
parasitic capacitors in another order (and so numbers them differently) on every extraction of the same layout, so
the capacitors count as a sorted set of (node pair, value) and their names are left out; every other line counts as
it stands, in its order.

usage: netlist_digest.py NETLIST [N]   prints the first N (default 16) hex digits; exit 1 on an unreadable file
"""
import hashlib
import sys


def digest(path):
    other, caps = [], []
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) == 4 and t[0][:1] in "Cc":
                caps.append(" ".join(sorted(t[1:3]) + [t[3]]))
            else:
                other.append(line.rstrip("\n"))
    return hashlib.sha256("\n".join(other + sorted(caps)).encode()).hexdigest()


if __name__ == "__main__":
    try:
        print(digest(sys.argv[1])[:int(sys.argv[2]) if len(sys.argv) > 2 else 16])
    except (OSError, IndexError, ValueError) as e:
        sys.exit(f"netlist_digest.py: {e}")
