#!/usr/bin/env python3
"""The routed block's constraints from spec/scint.yaml: OUT.sdc (clock, I/O delays, uncertainty, driving cell,
load, derates) and OUT.corner (the sign-off corner's Liberty name and its RC file, then every corner's RC pair),
read by flow/openroad/sta.tcl and block.tcl.   usage: block_sdc.py OUT.sdc OUT.corner [--spec FILE]"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import spec  # noqa: E402


def main(argv):
    if len(argv) not in (2, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        S = spec.load(argv[3] if len(argv) == 4 else None)
    except spec.SpecError as e:
        print(f"block_sdc: {e}", file=sys.stderr)
        return 2
    b, d = S["block_sdc"], S["derates"]
    p = b["clock_period_ns"]
    sdc = [f"# the pixel block's constraints, written from {S.where(('block_sdc',))} by flow/openroad/block_sdc.py",
           f"create_clock -name clk -period {p} [get_ports clk]",
           "set_propagated_clock [all_clocks]",
           f"set_clock_uncertainty {b['clock_uncertainty_ns']} [all_clocks]",
           f"set_input_delay {round(b['input_delay_frac'] * p, 9)} -clock clk "
           "[delete_from_list [all_inputs] [get_ports clk]]",
           f"set_output_delay {round(b['output_delay_frac'] * p, 9)} -clock clk [all_outputs]",
           f"set_driving_cell -lib_cell {b['driving_cell']} -pin {b['driving_pin']} "
           "[delete_from_list [all_inputs] [get_ports clk]]",
           f"set_load {b['output_load_pf']} [all_outputs]",
           f"set_timing_derate -late {d['late']}",
           f"set_timing_derate -early {d['early']}"]
    k = b["corner"]
    rc = S["corner_rc"][k]
    corner = [f"corner {k}", f"liberty {S['corners'][k]['liberty']}", f"rc {rc}", f"rc_file {S['rc_corners'][rc]}"]
    # every corner's RC pair, for the spec-values test (tests/flow/t_spec_values.sh)
    corner += [f"pair {c} {S['corner_rc'][c]} {S['rc_corners'][S['corner_rc'][c]]}" for c in S["corners"]]
    for path, lines in ((argv[0], sdc), (argv[1], corner)):
        tmp = path + ".tmp"
        with open(tmp, "w") as f:
            f.write("\n".join(lines) + "\n")
        os.replace(tmp, path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
