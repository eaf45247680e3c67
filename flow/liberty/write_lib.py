#!/usr/bin/env python3
"""Write a Liberty library from characterisation results (flow/liberty/char.py JSON files).

usage: write_lib.py CORNER OUT.lib CELLS_DIR GDS_DIR JSON...
Units, thresholds and index sets are the kit's (sg13g2_stdcell_*.lib): ns, pF, uA, pW, kOhm; delay 50/50, slew
20/80; 7x7 delay/power tables over CLK slew x Y load; from a worst-case record (docs/liberty.md) also 4x4 setup/hold
tables (data slew x CLK slew) and 7x1 internal power of the data pins (CLK low / high) and of CLK (per Y state).
Older records (scalar constraints, one CLK energy) are written as they are. Tap and fill cells get their area and no
arcs; having no transistors, they are given zero leakage. Areas come from the cells' prBoundary in GDS_DIR.
"""
import itertools, json, os, sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellinfo import INPUTS, SPEC, read_fingers  # noqa: E402

# corner -> (Liberty name, VDD, temperature)
CORNERS = {k: (c["liberty"], c["vdd"], c["temp"]) for k, c in SPEC["corners"].items()}
TH = SPEC["liberty"]["thresholds_pct"]
LIM = SPEC["limits"]


def area(gds_dir, cell):
    ly = db.Layout()
    ly.read(os.path.join(gds_dir, cell + ".gds"))
    b = ly.top_cell().bbox_per_layer(ly.find_layer(189, 4))
    return b.width() * ly.dbu * b.height() * ly.dbu


def sop(w, t):
    """The threshold function as a sum of its minimal true products (it is positive unate)."""
    terms = []
    for k in range(1, 6):
        for sub in itertools.combinations(INPUTS, k):
            if sum(w[x] for x in sub) >= t and not any(set(p) <= set(sub) for p in terms):
                terms.append(sub)
    return " | ".join("(" + "&".join(p) + ")" for p in terms)


def table(name, tmpl, rows, idx1, idx2, ind=8):
    sp = " " * ind
    vals = ", \\\n".join(f'{sp}  "' + ", ".join(f"{v:.5f}" for v in r) + '"' for r in rows)
    return (f"{sp}{name} ({tmpl}) {{\n{sp}  index_1 (\"{', '.join(map(str, idx1))}\");\n"
            f"{sp}  index_2 (\"{', '.join(map(str, idx2))}\");\n{sp}  values ( \\\n{vals});\n{sp}}}\n")


def table1(name, tmpl, vals, idx1, ind=8):
    sp = " " * ind
    return (f"{sp}{name} ({tmpl}) {{\n{sp}  index_1 (\"{', '.join(map(str, idx1))}\");\n"
            f"{sp}  values (\"{', '.join(f'{v:.5f}' for v in vals)}\");\n{sp}}}")


def how_made(r):
    """The cell's comment lines: what it was simulated on and how each kind of entry was chosen (a user of the file
    sees which tables are a bound over data and history and which are not)."""
    arcs = ("CLK->Y: the slowest switching case at every point (survey of every on-set minterm after Y = 0 and "
            f"off-set minterm after Y = 1; candidates rise {', '.join(r['arc_candidates']['rise'])}, fall "
            f"{', '.join(r['arc_candidates']['fall'])})" if "arc_candidates" in r else
            "CLK->Y: the all-0 / all-1 minterms only, NOT the worst case")
    cons = ("setup/hold: the worst over every sensitising minterm and previous output" if "cons_worst" in r else
            "setup/hold: scalar, the first sensitising minterm only, NOT the worst case")
    return [f"    /* characterised by flow/liberty/char.py on {r['netlist']} (the extracted cell) at {r['lib']}, "
            f"{r['vdd']} V, {r['temp']} C.", f"     * {arcs};", f"     * {cons}. */"]


def main():
    corner, out, cells_dir, gds_dir = sys.argv[1:5]
    res = [json.load(open(f)) for f in sys.argv[5:]]
    name, vdd, temp = CORNERS[corner]
    slew, load = res[0]["slew"], res[0]["load"]
    # the kit's CONSTRAINT_4x4 index, as the records state it (char.py; older records and those whose tables were
    # re-made by --cons-only before it wrote the index do not, and were made on the spec's); one template serves all
    idx = {tuple(r["cons_index"]) for r in res if "cons_index" in r}
    if len(idx) > 1:
        sys.exit(f"write_lib.py: the records state different constraint indexes {sorted(idx)}: one table template "
                 f"cannot serve them")
    cons_idx = list(idx.pop()) if idx else SPEC["liberty"]["constraint_slew_ns"]
    o = [f"/* scint-vote library, corner {corner}: written by flow/liberty/write_lib.py from ngspice runs of",
         " * flow/liberty/char.py on the netlists named per cell below, with how each kind of entry was chosen;",
         " * do not edit. */",
         f"library (scv_{name}) {{",
         '  delay_model : table_lookup;', '  capacitive_load_unit (1,pf);', '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";',
         '  voltage_unit : "1V";', '  default_cell_leakage_power : 0;', '  default_fanout_load : 1;',
         '  default_inout_pin_cap : 0.006;', '  default_input_pin_cap : 0.006;', f'  default_max_transition : {LIM["default_max_transition_ns"]};',
         '  default_output_pin_cap : 0;', f'  input_threshold_pct_fall : {TH["input"]};', f'  input_threshold_pct_rise : {TH["input"]};',
         f'  output_threshold_pct_fall : {TH["output"]};', f'  output_threshold_pct_rise : {TH["output"]};', '  slew_derate_from_library : 1;',
         f'  slew_lower_threshold_pct_fall : {TH["slew_lower"]};', f'  slew_lower_threshold_pct_rise : {TH["slew_lower"]};',
         f'  slew_upper_threshold_pct_fall : {TH["slew_upper"]};', f'  slew_upper_threshold_pct_rise : {TH["slew_upper"]};',
         f'  nom_process : 1;', f'  nom_temperature : {temp};', f'  nom_voltage : {vdd};',
         f'  operating_conditions (scv_{name}) {{', '    process : 1;', f'    temperature : {temp};',
         f'    voltage : {vdd};', '  }', f'  default_operating_conditions : scv_{name};',
         '  lu_table_template (delay_template_7x7) {', '    variable_1 : input_net_transition;',
         '    variable_2 : total_output_net_capacitance;',
         f'    index_1 ("{", ".join(map(str, slew))}");', f'    index_2 ("{", ".join(map(str, load))}");', '  }',
         '  power_lut_template (power_template_7x7) {', '    variable_1 : input_transition_time;',
         '    variable_2 : total_output_net_capacitance;',
         f'    index_1 ("{", ".join(map(str, slew))}");', f'    index_2 ("{", ".join(map(str, load))}");', '  }',
         '  type (bus3) {', '    base_type : array;', '    data_type : bit;', '    bit_width : 3;', '    bit_from : 2;',
         '    bit_to : 0;', '    downto : true;', '  }']
    # the template of the worst-case setup/hold tables (kit conventions), wherever a record holds one: a record whose
    # tables were re-made alone (char.py --cons-only) may lack the index the full characterisation writes
    if any(isinstance(v, list) for r in res for v in r.get("constraints", {}).values()):
        o += ['  lu_table_template (constraint_template_4x4) {', '    variable_1 : constrained_pin_transition;',
              '    variable_2 : related_pin_transition;',
              f'    index_1 ("{", ".join(map(str, cons_idx))}");', f'    index_2 ("{", ".join(map(str, cons_idx))}");',
              '  }']
    if any("clk_power" in r or "pin_power" in r for r in res):  # the template of the 7x1 pin energies
        o += ['  power_lut_template (passive_power_template_7x1) {', '    variable_1 : input_transition_time;',
              f'    index_1 ("{", ".join(map(str, slew))}");', '  }']
    for c in ["scv_tapdbl_1", "scv_filldbl_1", "scv_filldbl_2", "scv_filldbl_4", "scv_filldbl_8"]:
        kind = "is_filler_cell" if "fill" in c else None
        o += [f"  cell ({c}) {{", f"    area : {area(gds_dir, c):.4f};", "    dont_touch : true;", "    dont_use : true;"]
        if kind:
            o.append(f"    {kind} : true;")
        o += ["    cell_leakage_power : 0;", "    pg_pin (VDD) { pg_type : primary_power; voltage_name : \"VDD\"; }",
              "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : \"VSS\"; }", "  }"]
    for r in res:
        c = r["cell"]
        w, t, _, ntrim = read_fingers(cells_dir, c)
        leak = r["leakage"]
        o += [f"  cell ({c}) {{", *how_made(r),
              f"    area : {area(gds_dir, c):.4f};", f"    cell_leakage_power : {sum(leak.values()) / len(leak):.3f};"]
        for when, p in leak.items():
            o += ["    leakage_power () {", f"      value : {p:.3f};", f'      when : "{when}";', "    }"]
        o += ["    pg_pin (VDD) { pg_type : primary_power; voltage_name : \"VDD\"; }",
              "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : \"VSS\"; }",
              "    ff (IQ, IQN) {", '      clocked_on : "CLK";', f'      next_state : "{sop(w, t)}";', "    }"]
        cons = r["constraints"]
        for i in INPUTS:
            cap = r["cap"][i]
            o += [f"    pin ({i}) {{", "      direction : input;", f"      capacitance : {cap:.5f};",
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']
            for kind in ("setup", "hold"):
                rv, fv = cons.get(f"{kind}_{i}_rise"), cons.get(f"{kind}_{i}_fall")
                if rv is None:
                    continue
                o += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind}_rising;"]
                if isinstance(rv, list):  # worst-case tables: index_1 data slew, index_2 CLK slew
                    o += [table("rise_constraint", "constraint_template_4x4", rv, cons_idx, cons_idx).rstrip("\n"),
                          table("fall_constraint", "constraint_template_4x4", fv, cons_idx, cons_idx).rstrip("\n")]
                else:
                    o += [f'        rise_constraint (scalar) {{ values ("{rv:.5f}"); }}',
                          f'        fall_constraint (scalar) {{ values ("{fv:.5f}"); }}']
                o.append("      }")
            for when, e in r.get("pin_power", {}).get(i, {}).items():
                o += ["      internal_power () {", f'        when : "{when}";',
                      table1("rise_power", "passive_power_template_7x1", e["rise"], slew),
                      table1("fall_power", "passive_power_template_7x1", e["fall"], slew), "      }"]
            o.append("    }")
        o += ["    pin (CLK) {", "      direction : input;", "      clock : true;",
              f"      capacitance : {r['cap']['CLK']:.5f};",
              f"      max_transition : {r['clk_max_transition']};  /* largest CLK slew with every minterm right */",
              '      related_power_pin : "VDD";',
              '      related_ground_pin : "VSS";']
        if "clk_power" in r:  # per Y state, over the CLK slew: a cycle in which Y holds
            for when, e in sorted(r["clk_power"].items()):
                o += ["      internal_power () {", f'        when : "{when}";',
                      table1("rise_power", "passive_power_template_7x1", e["rise"], slew),
                      table1("fall_power", "passive_power_template_7x1", e["fall"], slew), "      }"]
        else:
            o += ["      internal_power () {",
                  f'        rise_power (scalar) {{ values ("{r["eclk_rise"]:.5f}"); }}',
                  f'        fall_power (scalar) {{ values ("{r["eclk_fall"]:.5f}"); }}', "      }"]
        o.append("    }")
        for side in "LR":  # trim configuration bits: static inputs (no timing arcs), measured pin capacitance
            o += [f"    bus (T{side}) {{", "      bus_type : bus3;", "      direction : input;",
                  '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']
            for k in range(ntrim[side]):
                o += [f"      pin (T{side}[{k}]) {{", f"        capacitance : {r['cap'][f'T{side}_{k}']:.5f};", "      }"]
            o.append("    }")
        o += ["    pin (Y) {", "      direction : output;", '      function : "IQ";', f"      max_capacitance : {LIM['y_max_capacitance_pf']};",
              '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";', "      timing () {",
              '        related_pin : "CLK";', "        timing_type : rising_edge;", "        timing_sense : non_unate;",
              table("cell_rise", "delay_template_7x7", r["dr"], slew, load),
              table("rise_transition", "delay_template_7x7", r["tr"], slew, load),
              table("cell_fall", "delay_template_7x7", r["df"], slew, load),
              table("fall_transition", "delay_template_7x7", r["tf"], slew, load), "      }",
              "      internal_power () {", '        related_pin : "CLK";',
              table("rise_power", "power_template_7x7", r["er"], slew, load),
              table("fall_power", "power_template_7x7", r["ef"], slew, load), "      }", "    }", "  }"]
    o.append("}")
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(o) + "\n")
    os.replace(tmp, out)
    print(f"Liberty {corner}: {len(res)} characterised cells -> {out}")


if __name__ == "__main__":
    main()
