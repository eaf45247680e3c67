corners:
  typ: {model: mos_tt, vdd: 1.20
targets: []
