#!/usr/bin/env python3
"""reports/ppa.md: each threshold flip-flop beside the kit implementation of the same function.

usage: ppa.py OUT.md BUILD CELL...
Kit side: flow/ppa/kit_cone.py writes the function registered in sg13g2_dfrbp_1; Yosys maps it with the kit's typ
Liberty (`synth -flatten; abc -liberty <kit lib>`: Yosys' default ABC script for Liberty mapping). Our side: one
instance of the cell. Both are timed by OpenSTA at each corner with the same conditions: inputs switch at the
clock edge with a 0.0966 ns transition, Y drives 0.0234 pF, ideal clock of PERIOD ns.
  total delay = logic delay (inputs -> flop D; none in our cell) + setup (library) + clock-to-Q (CLK -> Y),
  the paper's measure; energy per cycle = OpenSTA report_power total at 20 % input activity x PERIOD;
  leakage from the same report. Area: Yosys `stat -liberty` (kit) and our Liberty area.
"""
import json, os, re, subprocess, sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "klayout"))
from cdl import finger_count  # noqa: E402  (fingers of a schematic, as reports/cells.md counts them)
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "liberty"))
from cellinfo import read_fingers  # noqa: E402  (cells/CELL/fingers.txt)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_cone  # noqa: E402  (the kit's cone + flop and its Yosys mapping)

PDK = os.environ["PDK_ROOT"]
KIT = f"{PDK}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_%s.lib"
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402  (spec/scint.yaml: corners, the bench's clock and index points, the targets)
import tech  # noqa: E402  (tech/sg13g2.tech: the site)
from unmet import positive  # noqa: E402  (the one test that a kit or our value may enter a ratio: finite and > 0)
S = spec.load()
# corner -> (the kit's Liberty name, ours): the same corner name in both libraries
CORNERS = {k: (S["corners"][k]["liberty"], S["corners"][k]["liberty"]) for k in S["ppa"]["corners"]}
PERIOD = S["ppa"]["clock_period_ns"]
SLEW, LOAD = S["liberty"]["delay_slew_ns"][1], S["liberty"]["delay_load_pf"][1]   # index_1[1], index_2[1]


# the double-height site: its width, two kit rows; four diffusion rows (two per row) hold the fingers
SITE_W, ROW_PAIR_H, DIFF_ROWS = tech.param("site.width"), 2 * tech.param("site.row"), 4


def sh(cmd, **kw):
    p = subprocess.run(cmd, capture_output=True, text=True, **kw)
    if p.returncode:
        raise RuntimeError(f"{cmd[0]} failed:\n{p.stdout[-2000:]}\n{p.stderr[-2000:]}")
    return p.stdout


def sta(libs, netlist, top, tcl_body):
    tcl = "".join(f"read_liberty {l}\n" for l in libs) + f"read_verilog {netlist}\nlink_design {top}\n" + f"""
create_clock -name clk -period {PERIOD} [get_ports CLK]
set_input_transition {SLEW} [all_inputs]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 0 -clock clk [get_ports Y]
set_load {LOAD} [get_ports Y]
""" + tcl_body
    return sh(["sta", "-no_splash", "-exit"], input=tcl)


def arrival(report):
    m = re.findall(r"^\s*([-0-9.]+)\s+data arrival time", report, re.M)
    return float(m[0]) if m else None


def setup_time(report):
    """The setup the report's check subtracts from the required time (OpenSTA prints it negated). Signed, the kit's
    as ours: a negative setup taken unsigned would lengthen the total delay it enters (the kit's by 2|s|)."""
    m = re.findall(r"^\s*(-?[0-9.]+)\s+[-0-9.]+\s+library setup time", report, re.M)
    if not m:
        return None
    return -float(m[0])


def power(report):
    m = re.search(r"^Total\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)\s+([-0-9.eE+]+)", report, re.M)
    return (float(m.group(4)), float(m.group(3))) if m else (None, None)  # total W, leakage W


def sta_setup(libs, netlist, top, pin):
    """The library setup time OpenSTA applies at data pin PIN of our cell instance u."""
    out = sta(libs, netlist, top, f"report_checks -path_delay max -to u/{pin} -digits 4\n")
    v = setup_time(out)
    if v is None:
        raise RuntimeError(f"OpenSTA reported no setup check at u/{pin}:\n{out[-1500:]}")
    return v


def measure(libs, netlist, top, flop_d):
    act = f"set_power_activity -input -activity {S['ppa']['activity']}\n"
    body = act + f"report_checks -path_delay max -to {flop_d} -digits 4\n" if flop_d else act
    body += "puts CLKQ\nreport_checks -path_delay max -to [get_ports Y] -digits 4\n"
    body += "puts POWER\nreport_power -digits 6\n"
    out = sta(libs, netlist, top, body)
    pre, rest = out.split("CLKQ", 1)
    clkq_rep, pow_rep = rest.split("POWER", 1)
    logic = arrival(pre) if flop_d else 0.0
    setup = setup_time(pre) if flop_d else None
    return logic, setup, arrival(clkq_rep), power(pow_rep), out


def liberty_method(cells):
    """What our Liberty's clock-to-Q and setup are at each corner of the report, from the characterisation records
    (lib/char/<cell>_<corner>.json): a CLK->Y survey makes clock-to-Q the slowest switching minterm; constraint tables
    searched over every case make setup the largest over every sensitising minterm and previous output."""
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    recs = {k: [json.load(open(os.path.join(root, "lib", "char", f"{c}_{k}.json"))) for c in cells] for k in CORNERS}
    arcs = [k for k in CORNERS if all("arc_candidates" in r for r in recs[k])]
    cons = [k for k in CORNERS if all("cons_worst" in r for r in recs[k])]
    old = [k for k in CORNERS if k not in cons]
    text = (f"Clock-to-Q is the slowest switching minterm at {', '.join(arcs) or 'no corner'} (docs/liberty.md); setup "
            f"the largest over every sensitising minterm and previous output (OpenSTA's library setup time at each "
            f"data pin, the largest of the five) at {', '.join(cons) or 'no corner'}.")
    if old:
        text += (f" **At {', '.join(old)} setup is not worst case** (the earlier characteriser: the first sensitising "
                 f"minterm), so those rows' setup and total delay flatter our cells until that corner's setup/hold is "
                 f"characterised again (make char-all).")
    return text


def main():
    out_md, build, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
    wd = os.path.join(build, "ppa")
    os.makedirs(wd, exist_ok=True)
    rows = []
    for cell in cells:
        syn, ys = kit_cone.synthesize(cell, wd, KIT % S["corners"]["typ"]["liberty"])
        kit_area = float(re.findall(r"Chip area for module .*: ([0-9.]+)", ys)[-1])
        ours_v = os.path.join(wd, f"ours_{cell}.v")
        code = read_fingers("cells", cell)[2]  # the trim pins tied to the trained codes, as the cell is used
        with open(ours_v, "w") as f:
            f.write(f"module ours_{cell} (input A, B, C, D, E, CLK, output Y);\n"
                    f"  {cell} u (.A(A), .B(B), .C(C), .D(D), .E(E), .CLK(CLK), .TL(3'd{code['L']}), "
                    f".TR(3'd{code['R']}), .Y(Y));\n"
                    "endmodule\n")
        for corner, (kn, on) in CORNERS.items():
            ours_lib = f"lib/scv_{on}.lib"
            if not os.path.exists(ours_lib):
                continue
            k = measure([KIT % kn], syn, f"kit_{cell}", "ff/D")
            o = measure([KIT % kn, ours_lib], ours_v, f"ours_{cell}", None)
            # our setup: OpenSTA's library setup time at each data pin of the cell (its tables at these slews), the
            # largest of the five
            our_setup = max(sta_setup([KIT % kn, ours_lib], ours_v, f"ours_{cell}", p) for p in "ABCDE")
            our_area = _lib_area(ours_lib, cell)
            kt = k[0] + k[1] + k[2]
            ot = our_setup + o[2]
            rows.append((cell, corner, kit_area, our_area, k, o, kt, ot, our_setup))
    with open(out_md, "w") as f:
        f.write("# PPA: threshold flip-flops against the kit's cone + sg13g2_dfrbp_1\n\n"
                "Regenerated by `make` (flow/ppa/ppa.py; method in its header). Delays in ns, energy per cycle in pJ at\n"
                f"{S['ppa']['activity'] * 100:.0f} % input activity and a {PERIOD} ns clock, leakage in nW, area in um2. Kit: Yosys `synth -flatten;\n"
                "abc -liberty` (the default ABC script) with the kit's typ Liberty; ours: lib/scv_*.lib.\n\n"
                f"{liberty_method(cells)}\n\n"
                "| cell | corner | quantity | kit | ours | ours/kit |\n|---|---|---|---:|---:|---:|\n")
        for cell, corner, ka, oa, k, o, kt, ot, osu in rows:
            def line(q, a, b, fmt="{:.4f}"):
                f.write(f"| `{cell}` | {corner} | {q} | {fmt.format(a)} | {fmt.format(b)} | {b / a:.2f} |\n")
            line("area", ka, oa, "{:.2f}")
            line("logic delay", max(k[0], 1e-9), 0.0)
            line("setup", k[1], osu)
            line("clock-to-Q", k[2], o[2])
            line("total delay", kt, ot)
            line("energy / cycle", k[3][0] * PERIOD * 1e-9 * 1e12, o[3][0] * PERIOD * 1e-9 * 1e12)
            line("leakage", k[3][1] * 1e9, o[3][1] * 1e9, "{:.3f}")
        f.write("\n## Targets (spec/scint.yaml)\n\n"
                "| cell | quantity | corner | ours/kit | target | met |\n|---|---|---|---:|---:|---|\n")
        got = {(cell, corner): {"area_ratio": (ka, oa), "total_delay_ratio": (kt, ot)}
               for cell, corner, ka, oa, k, o, kt, ot, osu in rows}
        for t in S["targets"]:
            kv = got.get((t.get("cell"), t.get("corner")), {}).get(t["figure"])
            if kv is not None:
                f.write(target_line(t, *kv))
        f.write(f"\nArea floor of this architecture: every transistor finger needs its own {SITE_W:g} um gate slot in one of "
                "the four\ndiffusion rows of the double-height site, so a cell of F fingers is at least ceil(F / 4) sites "
                "wide\n(fingers counted in the committed schematic):\n\n"
                "| cell | fingers | floor (sites) | floor area (um2) | floor / kit area | ours (sites) |\n"
                "|---|---:|---:|---:|---:|---:|\n")
        for cell, corner, ka, oa, *_ in rows:
            if corner != "typ":
                continue
            nf = finger_count(os.path.join("cells", cell, cell + ".cdl"), cell)
            sites = -(-nf // DIFF_ROWS)
            fa = sites * SITE_W * ROW_PAIR_H
            f.write(f"| `{cell}` | {nf} | {sites} | {fa:.2f} | {fa / ka:.2f} | {round(oa / ROW_PAIR_H / SITE_W)} |\n")
        f.write("\nNotes, read off the tables above and lib/scv_*.lib: our hold times are positive and our setup "
                "times small (at the smallest slews\nnegative on most pins) because the cell samples its inputs behind its internal clock buffer (docs/train.md, "
                "\"Clock buffer\"): the sampling instant\nlies about 0.1 ns after the CLK pin edge, which the hold "
                "constraint of every data pin carries (largest hold at the smallest slews:\n" +
                ", ".join(f"`{c}` {max(_lib_constraints(f'lib/scv_{CORNERS[k][1]}.lib', c, 'hold')):.4f} ns at {k}"
                          for c in cells for k in CORNERS if os.path.exists(f"lib/scv_{CORNERS[k][1]}.lib")) +
                ").\nThe paper's total delay (logic + setup + clock-to-Q) does not count hold; a negative setup shortens it, as it would\nshorten the cycle. Leakage is the mean of the Liberty's four CLK/Y states, each measured 45-50 us after the last\nclock edge (flow/liberty/char.py, leakage()): earlier, the foot node NT is still charging through the legs.\n")
    # the figures, for flow/unmet.py: per cell and corner, [kit, ours]
    fig = {}
    for cell, corner, ka, oa, k, o, kt, ot, osu in rows:
        fig.setdefault(cell, {})[corner] = {"area": [ka, oa], "total_delay": [kt, ot],
                                            "energy_sta_pj": [k[3][0] * PERIOD * 1e3, o[3][0] * PERIOD * 1e3]}
    with open(os.path.splitext(out_md)[0] + ".json", "w") as f:
        json.dump(fig, f, indent=1, sort_keys=True)
    print(f"PPA report: {out_md}")


def target_line(t, kit, ours):
    """The row of the targets table for target t (an upper bound on ours / kit)."""
    # a ratio of a kit or our value that is not finite and > 0 (our setup + clock-to-Q can be <= 0) meets the upper
    # bound: such a figure is written invalid and not met, as flow/unmet.py lists it
    ok = positive(kit, ours)
    r = f"{ours / kit:.2f}" if ok else f"invalid (kit {kit:.4g}, ours {ours:.4g})"
    return (f"| `{t['cell']}` | {t['figure'].replace('_ratio', '').replace('_', ' ')} | {t['corner']} | "
            f"{r} | <= {t['max']} | {'yes' if ok and ours / kit <= t['max'] else 'no'} |\n")


def _lib_cell_block(lib, cell):
    s = open(lib).read()
    i = s.index(f"cell ({cell})")
    return s[i:s.index("\n  cell (", i + 1) if "\n  cell (" in s[i + 1:] else len(s)]


def _lib_area(lib, cell):
    return float(re.search(r"area : ([0-9.]+);", _lib_cell_block(lib, cell)).group(1))


def _lib_constraints(lib, cell, kind):
    """The rise and fall values of the `kind`_rising (setup or hold) constraints of CELL's data pins: the scalar, or
    a table's first entry (smallest data and CLK slews)."""
    b = _lib_cell_block(lib, cell)
    vals = []
    for m in re.finditer(r"timing_type : " + kind + r"_rising;(.*?)\n      \}", b, re.S):
        for v in re.findall(r"values \(([^;]*)\);", m.group(1), re.S):
            vals.append(float(re.findall(r"-?[0-9]+\.[0-9]+(?:e-?[0-9]+)?", v)[0]))
    return vals


if __name__ == "__main__":
    main()
