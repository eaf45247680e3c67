corners:
  typ: {model: mos_tt, vdd: 1.20, temp: 25, liberty: typ_1p20V_25C}
rc_corners: {nominal: setRC.tcl}
corner_rc: {typ: nominal}
block_sdc: {clock_period_ns: 5.0}
block_sdc: {clock_period_ns: 4.0}
