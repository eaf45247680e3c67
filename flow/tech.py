#!/usr/bin/env python3
"""The technology file (tech/sg13g2.tech) for Python flow scripts: its `param NAME VALUE` lines, typed there once."""
import os
import sys

TECH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tech", "sg13g2.tech")


def param(name, path=TECH):
    """A `param` of the technology file as a float (um); exits naming the file when it is missing."""
    for line in open(path):
        p = line.split()
        if len(p) >= 3 and p[0] == "param" and p[1] == name:
            return float(p[2])
    sys.exit(f"{os.path.relpath(path)}:1: no param {name}")


def param_nm(name, path=TECH):
    """The same in integer nanometres (the GDS database unit of the flow)."""
    return int(round(param(name, path) * 1000))
