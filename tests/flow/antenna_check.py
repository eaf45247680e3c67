#!/usr/bin/env python3
"""The LEF's antenna data against Magic's extraction of the same layout (no code shared with the LEF writer):
every INPUT pin's ANTENNAGATEAREA equals the summed W x L of the extracted transistors whose gate is that pin, every
OUTPUT pin's ANTENNADIFFAREA the summed AD/AS of the diffusions on it, each within TOL_REL; an input or output that
drives or connects devices and has no entry fails, and so does an entry on a pin of the other direction.

  antenna_check.py LEF CELL=EXTRACTED.spice ...     PASS/FAIL per cell; exit 1 on any failure
  antenna_check.py planted LEF CELL=EXTRACTED.spice WORKDIR
      planted copies of the LEF, each must fail except the one inside: one pin's gate area TOL_REL x 1.5 too large
      and too small while every other pin is right, the same just inside (x 0.5, passes), the output's diffusion
      area too large, an input's entry removed, an output given an ANTENNAGATEAREA instead.
Exit 2 with FILE:LINE on a file it cannot read."""
import os
import re
import sys

TOL_REL = 0.01   # Magic and the LEF writer measure the same drawn rectangles: only rounding (4 decimals) may differ


def read_lef(path):
    """{macro: {pin: {"dir": .., "gate": float|None, "diff": float|None, "line": n}}}"""
    out, macro, pin = {}, None, None
    for n, line in enumerate(open(path), 1):
        p = line.split()
        if not p:
            continue
        if p[0] == "MACRO":
            macro = out.setdefault(p[1], {})
        elif p[0] == "PIN" and macro is not None:
            pin = macro.setdefault(p[1], {"dir": None, "gate": None, "diff": None, "line": n})
        elif p[0] == "DIRECTION" and pin is not None:
            pin["dir"] = p[1]
        elif p[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin is not None:
            try:
                pin["gate" if p[0] == "ANTENNAGATEAREA" else "diff"] = float(p[1])
            except (IndexError, ValueError):
                sys.exit(f"{path}:{n}: {p[0]} without a number")
        elif p[0] == "END" and len(p) > 1 and pin is not None and p[1] in macro:
            pin = None
    return out


def lef_name(spice_pin):
    """TL_0 (the bench subcircuit's port) is TL[0] in LEF."""
    m = re.fullmatch(r"(\w+?)_(\d+)", spice_pin)
    return f"{m.group(1)}[{m.group(2)}]" if m else spice_pin


def read_extracted(path):
    """(gate area by net, diffusion area by net) in um2 from ngspice-style device lines of Magic's ext2spice."""
    gate, diff = {}, {}
    # lengths to um, areas to um2, from SPICE values in m and m2 with their scale suffixes
    length = {"u": 1.0, "n": 1e-3, "": 1e6}
    area = {"p": 1.0, "f": 1e-3, "": 1e12}

    def val(s, n, scale):
        m = re.fullmatch(r"([-0-9.eE+]+)([a-z]?)", s)
        if not m or m.group(2) not in scale:
            sys.exit(f"{path}:{n}: cannot read '{s}'")
        return float(m.group(1)) * scale[m.group(2)]

    seen = False
    for n, line in enumerate(open(path), 1):
        p = line.split()
        if not p or not p[0].upper().startswith("X") or not any("sg13_lv_" in x for x in p):
            continue
        seen = True
        d, g, s = p[1], p[2], p[3]
        kv = dict(x.split("=", 1) for x in p if "=" in x)
        for k in ("w", "l", "ad", "as"):
            if k not in kv:
                sys.exit(f"{path}:{n}: device without {k}=")
        gate[g] = gate.get(g, 0.0) + val(kv["w"], n, length) * val(kv["l"], n, length)
        diff[d] = diff.get(d, 0.0) + val(kv["ad"], n, area)
        diff[s] = diff.get(s, 0.0) + val(kv["as"], n, area)
    if not seen:
        sys.exit(f"{path}:1: no sg13_lv transistors")
    return gate, diff


def check_cell(lef, cell, spice):
    """Reasons the cell's LEF antenna data disagree with the extraction (empty: agree)."""
    if cell not in lef:
        return [f"no MACRO {cell}"]
    gate, diff = read_extracted(spice)
    gate = {lef_name(k): v for k, v in gate.items()}
    diff = {lef_name(k): v for k, v in diff.items()}
    bad = []

    def near(a, b):
        return abs(a - b) <= TOL_REL * max(abs(b), 1e-9)

    # an input carries the gate area it drives, an output the diffusion area it connects, and neither the other
    kinds = {"INPUT": ("gate", "diff", gate, "drives {:.4f} um2 of gate"),
             "OUTPUT": ("diff", "gate", diff, "connects {:.4f} um2 of diffusion")}
    for name, pin in lef[cell].items():
        if pin["dir"] not in kinds:
            continue
        key, other, extracted, what = kinds[pin["dir"]]
        want = extracted.get(name, 0.0)
        kw = {"gate": "ANTENNAGATEAREA", "diff": "ANTENNADIFFAREA"}
        if pin[other] is not None:
            bad.append(f"{name}: an {pin['dir'].lower()} with {kw[other]}")
        if want > 0 and pin[key] is None:
            bad.append(f"{name}: {what.format(want)}, no {kw[key]}")
        elif pin[key] is not None and not near(pin[key], want):
            bad.append(f"{name}: {kw[key]} {pin[key]} vs {want:.4f} um2 extracted")
    return bad


def run(lef_path, pairs, quiet=False):
    lef = read_lef(lef_path)
    ok = True
    for cell, spice in pairs:
        bad = check_cell(lef, cell, spice)
        if not quiet:
            print(f"{'PASS' if not bad else 'FAIL'} antenna_{cell}" + ("" if not bad else ": " + "; ".join(bad[:4])))
        ok &= not bad
    return ok


def planted(lef_path, pairs, work):
    os.makedirs(work, exist_ok=True)
    text = open(lef_path).read()
    cell = pairs[0][0]
    a, b = text.index(f"MACRO {cell}\n"), text.index(f"END {cell}\n")
    body = text[a:b]

    def variant(name, new_body):
        p = os.path.join(work, name + ".lef")
        open(p, "w").write(text[:a] + new_body + text[b:])
        return run(p, pairs, quiet=True)

    def scale(kind, pin, f):
        m = re.search(rf"  PIN {re.escape(pin)}\n(?:(?!  END).*\n)*?\s+{kind} ([0-9.]+)", body)
        assert m, f"{pin} has no {kind} in {lef_path}"
        return body[:m.start(1)] + f"{float(m.group(1)) * f:.6f}" + body[m.end(1):]

    ok = True
    cases = [("gate area just past the tolerance, larger (pin B only)", scale("ANTENNAGATEAREA", "B", 1 + 1.5 * TOL_REL), False),
             ("gate area just past the tolerance, smaller (pin B only)", scale("ANTENNAGATEAREA", "B", 1 - 1.5 * TOL_REL), False),
             ("gate area just inside the tolerance (pin B only)", scale("ANTENNAGATEAREA", "B", 1 + 0.5 * TOL_REL), True),
             ("diffusion area twice (Y)", scale("ANTENNADIFFAREA", "Y", 2.0), False),
             ("input entry removed (CLK)", re.sub(r"(  PIN CLK\n(?:(?!  END).*\n)*?)    ANTENNAMODEL OXIDE1 ;\n\s+ANTENNAGATEAREA [0-9.]+ LAYER \w+ ;\n",
                                                 r"\1", body, count=1), False),
             ("output given a gate area instead (Y)", re.sub(r"ANTENNADIFFAREA", "ANTENNAGATEAREA", body), False)]
    for name, new_body, passes in cases:
        if new_body == body:
            print(f"FAIL planted {name}: the planted copy is unchanged")
            ok = False
            continue
        got = variant(re.sub(r"\W+", "_", name), new_body)
        good = got == passes
        print(f"{'PASS' if good else 'FAIL'} planted {name} {'passes' if passes else 'caught'}")
        ok &= good
    return ok


def main(argv):
    if argv[:1] == ["planted"] and len(argv) >= 4:
        pairs = [x.split("=", 1) for x in argv[2:-1]]
        return 0 if planted(argv[1], pairs, argv[-1]) else 1
    if len(argv) < 2 or any("=" not in x for x in argv[1:]):
        sys.exit(__doc__)
    return 0 if run(argv[0], [x.split("=", 1) for x in argv[1:]]) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
