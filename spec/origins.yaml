# Where every limit of the project's tables was set, as it was set: the brief, or the
# issue that set a limit the brief does not give.  Written once, when the brief or the
# issue sets the limit, and changed only when they change.
#
# The loader holds each table row against its entry `<cell>.<row id>`: the same figure,
# unit, sense, kind and conditions, and the same limit unless the row carries a written
# revision that moves it by at most a factor of 2 (6 dB, 10 degrees).  So a limit
# loosened in a table alone fails to load, and a row of the cell that is renamed or
# dropped fails too.  Not a table: load_all skips this file.
#
# Figures are in the unit the origin set them in, which the row must use.

limits:
  # issue 2: the library's own limits for the mirror primitive (the brief gives none
  # for primitives): ratio error 2 % typical and 5 % over corners and temperature,
  # mismatch sigma 2 %, compliance 0.5 V.
  mirror.ratio_error_typ:
    set_by: issue 2
    figure: ratio_error
    abs: true
    max: 2.0
    unit: "%"
    kind: binding
    conditions: {corners: [tt], temps: [27]}
  mirror.ratio_error_corners:
    set_by: issue 2
    figure: ratio_error
    abs: true
    max: 5.0
    unit: "%"
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
  mirror.mismatch_sigma:
    set_by: issue 2
    figure: mc_ratio_sigma
    max: 2.0
    unit: "%"
    kind: binding
    conditions: {corners: [tt], temps: [27]}
  mirror.compliance:
    set_by: issue 2
    figure: compliance
    max: 0.5
    unit: V
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}

  # The brief's OTA table: binding over corners and temperature at 3.3 V, unless the
  # row says otherwise; the area is a stretch row.
  ota_sym.supply_current:
    set_by: brief
    figure: idd
    max: 3.0
    unit: uA
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
  ota_sym.dc_gain:
    set_by: brief
    figure: adm_dc
    min: 50
    unit: dB
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
  ota_sym.gm:
    set_by: brief
    figure: gm
    min: 1.3
    max: 5.0
    unit: uS
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
  ota_sym.cmrr_50hz_margin:
    set_by: brief
    figure: cmrr_50hz_margin
    min: 20
    unit: dB
    kind: binding
    conditions: {corners: [tt], temps: [27], frequency: 50}
  ota_sym.cmrr_median_mc:
    set_by: brief
    figure: cmrr_50hz_median
    min: 70
    unit: dB
    kind: binding
    conditions: {corners: [tt], temps: [27], frequency: 50}
  ota_sym.ugf_buffer:
    set_by: brief
    figure: ugf
    min: 10
    unit: kHz
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], connection: buffer, load: 1.0e-11}
  ota_sym.phase_margin_buffer:
    set_by: brief
    figure: phase_margin
    min: 60
    unit: deg
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], connection: buffer, load: 1.0e-11}
  # issue 8: one operating point in buffer connection, at every corner and temperature
  ota_sym.single_operating_point:
    set_by: issue 8
    figure: op_states
    max: 1
    unit: count
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], connection: buffer, load: 1.0e-11}
  ota_sym.area:
    set_by: brief
    figure: area
    max: 0.036
    unit: mm2
    kind: stretch
    conditions: {corners: [tt], temps: [27]}
