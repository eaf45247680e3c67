#!/usr/bin/env python3
"""The kit reference of a threshold flip-flop: the threshold function of A..E as a combinational cone registered in
sg13g2_dfrbp_1 (RESET_B tied high), and its mapping onto the kit cells by Yosys (`synth -flatten; abc -liberty`, the
default ABC script for Liberty mapping). flow/ppa/ppa.py (area, STA) and flow/ppa/energy_bench.py (one ngspice bench)
both take the kit side from here.
usage: kit_cone.py CELL OUT.v   (the function comes from cells/CELL/fingers.txt, 'function' line)"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow", "liberty"))
from cellinfo import INPUTS, read_fingers  # noqa: E402  (cells/CELL/fingers.txt)


def write(cell, out):
    w, t = read_fingers(os.path.join(ROOT, "cells"), cell)[:2]
    expr = " + ".join(f"{w[x]}*{x}" for x in INPUTS)
    with open(out, "w") as o:
        o.write(f"""// Kit reference for {cell}: Y <= ({expr} >= {t}) as a cone of kit gates plus sg13g2_dfrbp_1.
module kit_{cell} (input A, B, C, D, E, CLK, output Y);
  wire [4:0] sum = {expr};
  wire f = (sum >= {t});
  wire qn;
  sg13g2_dfrbp_1 ff (.CLK(CLK), .D(f), .RESET_B(1'b1), .Q(Y), .Q_N(qn));
endmodule
""")


def synthesize(cell, work, liberty):
    """Writes WORK/kit_CELL.v and its mapping WORK/kit_CELL_syn.v on the kit Liberty file given; returns the mapped
    netlist's path and Yosys' log (its `stat -liberty` holds the chip area)."""
    v, syn = os.path.join(work, f"kit_{cell}.v"), os.path.join(work, f"kit_{cell}_syn.v")
    write(cell, v)
    p = subprocess.run(["yosys", "-p", f"read_liberty -lib {liberty}; read_verilog {v}; synth -top kit_{cell} -flatten; "
                        f"abc -liberty {liberty}; opt_clean; stat -liberty {liberty}; write_verilog -noattr {syn}"],
                       capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"yosys failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    return syn, p.stdout


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    write(*sys.argv[1:3])
