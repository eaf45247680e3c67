"""Small CDL helpers: read a .SUBCKT's pin order, tell whether it holds devices, write harness wrappers."""
import re


def subckts(path):
    """{name: (pins, has_devices, text)} for every .SUBCKT in a CDL file."""
    out, cur, lines = {}, None, []
    with open(path) as f:
        for raw in f:
            line = raw.strip()
            up = line.upper()
            if up.startswith(".SUBCKT"):
                parts = line.split()
                cur, pins, dev, lines = parts[1], parts[2:], False, [raw]
            elif cur is not None:
                lines.append(raw)
                if up.startswith(".ENDS"):
                    out[cur] = (pins, dev, "".join(lines))
                    cur = None
                elif line and line[0] in "MmXxRrCc":
                    dev = True
    return out


def harness(top, parts, pins):
    """A wrapper .SUBCKT: parts = [(cell, {cell_pin: net})], pins = the wrapper's pins."""
    s = [f".SUBCKT {top} {' '.join(pins)}"]
    for i, (cell, cell_pins, conn) in enumerate(parts):
        s.append(f"X{i} {' '.join(conn.get(p, p) for p in cell_pins)} {cell}")
    s.append(".ENDS")
    return "\n".join(s) + "\n"


def finger_count(cdl_path, cell):
    """Transistor fingers of a cell's schematic: each device counts its ng= (1 without one)."""
    n = 0
    for line in subckts(cdl_path)[cell][2].splitlines():
        if line[:1] in "Mm":
            ng = [kv.split("=")[1] for kv in line.split() if kv.lower().startswith("ng=")]
            n += int(ng[0]) if ng else 1
    return n
