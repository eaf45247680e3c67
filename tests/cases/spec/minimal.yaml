# a small specification for the spec and unmet-list tests: two corners, one cell, one block, one of each target kind
corners:
  typ:  {model: mos_tt, vdd: 1.20, temp: 25,  liberty: typ_1p20V_25C}
  slow: {model: mos_ss, vdd: 1.08, temp: 125, liberty: slow_1p08V_125C}
rc_corners: {nominal: setRC.tcl}
corner_rc: {typ: nominal, slow: nominal}
block_sdc: {corner: typ, clock_period_ns: 5.0, input_delay_frac: 0.2, output_delay_frac: 0.2, clock_uncertainty_ns: 0.0,
            driving_cell: sg13g2_buf_1, driving_pin: X, output_load_pf: 0.01}
transient: {method: trap, maxstep_ps: 10, options: "vntol=1e-5 abstol=1e-10"}
transient_check: {method: gear, maxstep_ps: 5, delay_tolerance_ps: 2.0}
derates: {late: 1.0, early: 1.0}
limits: {default_max_transition_ns: 2.5074, y_max_capacitance_pf: 0.3}
liberty:
  thresholds_pct: {input: 50, output: 50, slew_lower: 20, slew_upper: 80}
  delay_slew_ns: [0.0186, 2.5074]
  delay_load_pf: [0.001, 0.3]
  constraint_slew_ns: [0.0186, 2.5074]
  independently_checked: [typ, slow]
owed_cells:
  - {name: scv_tlff5_a_1, function: "threshold flip-flop"}
  - {name: scv_tlff5_b_1, function: "threshold flip-flop"}
owed_blocks:
  - {name: demo, what: "a demonstrator", report: reports/demo.md}
sweep: {functions: 117, report: reports/sweep.md}
planted:
  - {name: drc_damage, test: tests/flow/t_planted_drc.sh}
targets:
  - {cell: scv_tlff5_a_1, figure: area_ratio, corner: typ, max: 0.45}
  - {cell: scv_tlff5_a_1, figure: total_delay_ratio, corner: slow, max: 0.40}
  - {cell: scv_tlff5_a_1, figure: energy_ratio_same_bench, corner: typ, max: 0.90}
  - {cell: scv_tlff5_a_1, figure: mc_yield_design_code, corner: typ, min: 1.0, min_samples: 1000}
  - {figure: make_test_s_2core, max: 3600}
  - {cell: scv_tlff5_a_1, figure: arch_fingers, max: 48}
  - {cell: scv_tlff5_a_1, figure: arch_mc_yield, corner: slow, min: 0.995, min_samples: 200}
  - {cell: scv_tlff5_a_1, figure: arch_clk_to_y_load_ps, corner: typ, max: 350}
  - {cell: scv_tlff5_a_1, figure: arch_ideal_right, corner: typ, min: 32}
compact_owed: {setup_hold: [typ]}
