#!/usr/bin/env python3
"""The project's specification (spec/scint.yaml): the one reader.

Python:  import spec; S = spec.load(); S["corners"]["typ"]["vdd"]; spec.where(("targets", 3)) -> "spec/scint.yaml:71"
Make:    $(shell $(PYTHON_EXE) flow/spec.py get block_sdc.clock_period_ns)
Tcl:     set period [exec $::env(PYTHON_EXE) flow/spec.py get block_sdc.clock_period_ns]
usage: spec.py get KEY [--spec FILE]     KEY dotted (list items by index); a list prints space-separated
       spec.py keys KEY [--spec FILE]    the keys of a mapping, space-separated (e.g. keys corners)
       spec.py target CELL FIGURE FIELD   the FIELD (max, min) of the one target of FIGURE for CELL (no corner)
       spec.py check [--spec FILE]       validate; errors as FILE:LINE: why
A bad file or key is an error naming FILE:LINE (exit 2), never a partial value."""
import os
import sys

import yaml

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = os.path.join(ROOT, "spec", "scint.yaml")


class SpecError(Exception):
    pass


class Spec(dict):
    """The parsed file as plain dicts/lists, with the line of every node (where())."""

    def __init__(self, data, lines, path):
        super().__init__(data)
        self.lines, self.path = lines, path

    def where(self, keypath=()):
        k = tuple(keypath)
        while k not in self.lines and k:
            k = k[:-1]
        return f"{os.path.relpath(self.path, ROOT)}:{self.lines.get(k, 1)}"


def _convert(node, path, lines, fname):
    lines[path] = node.start_mark.line + 1
    if isinstance(node, yaml.MappingNode):
        out = {}
        for kn, vn in node.value:
            key = kn.value
            if key in out:
                raise SpecError(f"{fname}:{kn.start_mark.line + 1}: key '{key}' given twice")
            out[key] = _convert(vn, path + (key,), lines, fname)
        return out
    if isinstance(node, yaml.SequenceNode):
        return [_convert(v, path + (i,), lines, fname) for i, v in enumerate(node.value)]
    return yaml.safe_load(yaml.serialize(node))  # a scalar with YAML's own typing


# what every file must hold (key: type); the targets' and owed items' fields are checked in validate()
REQUIRED = {"corners": dict, "rc_corners": dict, "corner_rc": dict, "block_sdc": dict, "derates": dict,
            "limits": dict, "liberty": dict, "owed_cells": list, "owed_blocks": list, "sweep": dict,
            "planted": list, "targets": list, "transient": dict, "transient_check": dict, "compact_owed": dict}
FIGURES = {"area_ratio", "total_delay_ratio", "energy_ratio_same_bench", "mc_yield_design_code",
           "make_test_s_2core", "make_s_2core", "arch_fingers", "arch_mc_yield", "arch_clk_to_y_load_ps",
           "arch_energy_ratio", "arch_ideal_right"}


def validate(s):
    for k, t in REQUIRED.items():
        if not isinstance(s.get(k), t):
            raise SpecError(f"{s.where()}: '{k}' missing or not a {t.__name__}")
    for name, c in s["corners"].items():
        for f in ("model", "vdd", "temp", "liberty"):
            if f not in c:
                raise SpecError(f"{s.where(('corners', name))}: corner '{name}' lacks '{f}'")
        if s["corner_rc"].get(name) not in s["rc_corners"]:
            raise SpecError(f"{s.where(('corner_rc', name))}: corner '{name}' pairs with no RC corner of rc_corners")
    if s["block_sdc"].get("corner") not in s["corners"]:
        raise SpecError(f"{s.where(('block_sdc', 'corner'))}: the block's corner is not one of corners")
    for i, t in enumerate(s["targets"]):
        if t.get("figure") not in FIGURES:
            raise SpecError(f"{s.where(('targets', i))}: unknown figure '{t.get('figure')}' (known: "
                            f"{', '.join(sorted(FIGURES))})")
        if ("max" in t) == ("min" in t):
            raise SpecError(f"{s.where(('targets', i))}: a target has exactly one of 'max' and 'min'")
        if "corner" in t and t["corner"] not in s["corners"]:
            raise SpecError(f"{s.where(('targets', i, 'corner'))}: unknown corner '{t['corner']}'")
    for block, fields in (("transient", ("method", "maxstep_ps")),
                          ("transient_check", ("method", "maxstep_ps", "delay_tolerance_ps"))):
        for f in fields:
            if f not in s[block]:
                raise SpecError(f"{s.where((block,))}: '{block}' lacks '{f}'")
        if s[block]["method"] not in ("gear", "trap"):
            raise SpecError(f"{s.where((block, 'method'))}: method '{s[block]['method']}' is not gear or trap")
    if not isinstance(s["compact_owed"].get("setup_hold"), list):
        raise SpecError(f"{s.where(('compact_owed',))}: 'compact_owed' lacks the list 'setup_hold'")
    for k in s["compact_owed"]["setup_hold"]:
        if k not in s["corners"]:
            raise SpecError(f"{s.where(('compact_owed', 'setup_hold'))}: unknown corner '{k}'")
    for i, p in enumerate(s["planted"]):
        if "name" not in p or "test" not in p:
            raise SpecError(f"{s.where(('planted', i))}: a planted fault needs 'name' and 'test'")


def load(path=None):
    path = os.path.abspath(path or os.environ.get("SCINT_SPEC", DEFAULT))
    try:
        text = open(path).read()
    except OSError as e:
        raise SpecError(f"{path}:1: {e.strerror}")
    try:
        node = yaml.compose(text)
    except yaml.MarkedYAMLError as e:
        m = e.problem_mark or e.context_mark
        raise SpecError(f"{os.path.relpath(path, ROOT)}:{m.line + 1 if m else 1}: {e.problem or e.context}")
    if not isinstance(node, yaml.MappingNode):
        raise SpecError(f"{os.path.relpath(path, ROOT)}:1: not a mapping")
    lines = {}
    data = _convert(node, (), lines, os.path.relpath(path, ROOT))
    s = Spec(data, lines, path)
    validate(s)
    return s


def get(s, key):
    cur, path = s, ()
    for part in key.split("."):
        if isinstance(cur, list):
            try:
                part = int(part)
                cur = cur[part]
            except (ValueError, IndexError):
                raise SpecError(f"{s.where(path)}: '{key}': no item '{part}' in this list")
        elif isinstance(cur, dict) and part in cur:
            cur = cur[part]
        else:
            raise SpecError(f"{s.where(path)}: '{key}': no key '{part}' here")
        path += (part,)
    return cur


def main(argv):
    args = list(argv)
    spec_file = None
    if "--spec" in args:
        i = args.index("--spec")
        spec_file = args[i + 1]
        del args[i:i + 2]
    try:
        s = load(spec_file)
        if args[:1] == ["check"] and len(args) == 1:
            print(f"{s.where()}: ok")
            return 0
        if args[:1] == ["target"] and len(args) == 4:
            hits = [t for t in s["targets"] if t.get("cell") == args[1] and t["figure"] == args[2]]
            if len(hits) != 1 or args[3] not in hits[0]:
                raise SpecError(f"{s.where(('targets',))}: {len(hits)} targets of {args[2]} for {args[1]}"
                                + ("" if len(hits) != 1 else f", without '{args[3]}'") + " (one expected)")
            print(hits[0][args[3]])
            return 0
        if args[:1] not in (["get"], ["keys"]) or len(args) != 2:
            print(__doc__, file=sys.stderr)
            return 2
        v = get(s, args[1])
        if args[0] == "keys":
            if not isinstance(v, dict):
                raise SpecError(f"{s.where(tuple(args[1].split('.')))}: '{args[1]}' is not a mapping")
            v = list(v)
    except SpecError as e:
        print(f"spec: {e}", file=sys.stderr)
        return 2
    if isinstance(v, (dict,)):
        print(f"spec: {s.where(())}: '{args[1]}' is a mapping, not a value", file=sys.stderr)
        return 2
    print(" ".join(map(str, v)) if isinstance(v, list) else v)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
