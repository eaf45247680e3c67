corners:
  typ: {model: mos_tt, vdd: 1.20, temp: 25, liberty: typ_1p20V_25C}
  slow: {model: mos_ss, vdd: 1.08, temp: 125, liberty: slow_1p08V_125C}
rc_corners: {nominal: setRC.tcl}
corner_rc:
  typ: nominal
  slow: worst
block_sdc: {corner: typ, clock_period_ns: 5.0}
transient: {method: trap, maxstep_ps: 10, options: "vntol=1e-5 abstol=1e-10"}
transient_check: {method: gear, maxstep_ps: 5, delay_tolerance_ps: 2.0}
derates: {late: 1.0, early: 1.0}
limits: {}
liberty: {independently_checked: [typ]}
owed_cells: []
owed_blocks: []
sweep: {functions: 117, report: reports/sweep.md}
planted: []
targets: []
compact_owed: {setup_hold: [typ]}
