corners:
  typ: {model: mos_tt, vdd: 1.20, temp: 25, liberty: typ_1p20V_25C}
rc_corners: {nominal: setRC.tcl}
corner_rc: {typ: nominal}
block_sdc: {corner: typ, clock_period_ns: 5.0}
derates: {late: 1.0, early: 1.0}
limits: {}
liberty: {independently_checked: [typ]}
owed_cells: []
owed_blocks: []
sweep: {functions: 117, report: reports/sweep.md}
planted: []
targets:
  - {cell: c, figure: area_ratio, corner: typ, max: 0.45}
  - {cell: c, figure: speed_ratio, corner: typ, max: 0.45}
transient: {method: trap, maxstep_ps: 10, options: "vntol=1e-5 abstol=1e-10"}
transient_check: {method: gear, maxstep_ps: 5, delay_tolerance_ps: 2.0}
compact_owed: {setup_hold: [typ]}
