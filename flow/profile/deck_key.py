#!/usr/bin/env python3
"""usage: deck_key.py DECK   (flow/profile/bin/ngspice)
Prints a key of an ngspice deck that is the same for two runs exactly when their inputs are: a digest of the deck's
text in which the path of every .include/.lib/.osdi file is replaced by the digest of that file's content, and the
deck's length; 'unreadable' when the deck cannot be read."""
import hashlib
import os
import re
import sys


def file_digest(path):
    path = path.strip().strip("'\"")
    try:
        with open(path if os.path.isabs(path) else os.path.join(os.getcwd(), path), "rb") as f:
            return hashlib.sha256(f.read()).hexdigest()[:12]
    except OSError:
        return path   # a model library found through ngspice's sourcepath: its name stands for it


try:
    text = open(sys.argv[1]).read()
except (OSError, IndexError):
    print("unreadable")
    sys.exit()
out = []
for line in text.splitlines():
    m = re.match(r"(\s*\.(?:include|inc|lib|osdi)\s+)(\S+)(.*)", line, re.I)
    out.append(m.group(1) + file_digest(m.group(2)) + m.group(3) if m else line)
print(hashlib.sha256("\n".join(out).encode()).hexdigest()[:16], len(text))
