# Where every limit of the project's tables comes from, as it was set: the customer's
# requirements (cited by their title and the row's words), or a named design decision
# of the library with its reason.  A limit never changes: the loader holds each table
# row against its entry `<cell>.<row id>` (the same origin, figure, unit, sense, kind and
# condition set, and exactly the same limit), so a limit moved in a table by any
# amount, in either direction, fails to load, and a row that is renamed or dropped
# fails too.  Not a table: load_all skips this file.
#
# An entry whose cell has no table yet (the class-AB buffer) is a row of the
# requirements not built yet: it stands in the not-yet-met list until its cell exists.
# Conditions the requirements do not fix (which corners and temperatures "over corners
# and temperature" means, the load of the buffer-connection rows) name the decision
# that set them under `decided`.  Figures are in the unit the origin set them in, which
# the row must use.

sources:
  requirements: Customer requirements for avid-cells

decisions:
  mirror_accuracy: >-
    the library's own accuracy for its ratioed mirror, since the requirements give no
    figure for primitives: ratio error within 2 % at tt 27 C and 5 % over every corner
    and temperature, a mismatch sigma of the ratio of at most 2 % over 40 fixed-seed
    runs, and a compliance within 0.5 V of its rail, so that the mirrors that bias a
    block keep its branch currents within a few percent of design at 3.3 V
  single_operating_point: >-
    a block in buffer connection must come up in one state: the figures the
    requirements ask for in buffer connection hold only in the intended state, so a
    second stable state fails the block whatever its other rows say
  buffer_load: >-
    10 pF on the output for the buffer-connection rows: the requirements give no
    load; 10 pF stands for the input of the ADC and its wiring that the OTA drives, and
    it makes the 10 kHz unity-gain row ask Gm/(2 pi CL) of at least 0.63 uS, inside
    the Gm window
  pvt_set: >-
    "over corners and temperature" is read as the kit's five process corners for these
    devices (tt, ss, ff, sf, fs) at -40, 27 and 100 C, at 3.3 V: -40 and 100 C bracket
    a wearable's use and storage, 27 C is the models' nominal
  typical_point: >-
    "at typical", and a figure with no process or temperature dependence (the area),
    is judged at the tt corner, 27 C, nominal devices (no mismatch)

  ota_revision_targets: >-
    the library's design targets for the revised OTA, set before its layout, beyond
    the requirements' rows, because the front end must survive mains pickup on real
    electrodes that do not sit at mid-supply, and an ECG input wants a few uVrms: a
    Monte Carlo median CMRR at 50 Hz of at least 100 dB with a 10th percentile of at
    least 95 dB at every corner and temperature; a median of at least the
    requirements' 70 dB with the input common mode anywhere within 0.2 V of
    mid-supply (the output held there); input noise at most 12 uVrms over 0.5 Hz to
    500 Hz; an input offset sigma of at most 2.5 mV; an area estimated from the
    primitives' measured layouts of at most 0.018 mm2.  Targets gate no verdict; each
    stands in the not-yet-met list until met

limits:
  # --- the mirror primitive: the library's own limits
  mirror.ratio_error_typ:
    origin: decision mirror_accuracy
    figure: ratio_error
    abs: true
    max: 2.0
    unit: "%"
    kind: binding
    conditions: {corners: [tt], temps: [27]}
  mirror.ratio_error_corners:
    origin: decision mirror_accuracy
    figure: ratio_error
    abs: true
    max: 5.0
    unit: "%"
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    decided: {corners: pvt_set, temps: pvt_set}
  mirror.mismatch_sigma:
    origin: decision mirror_accuracy
    figure: mc_ratio_sigma
    max: 2.0
    unit: "%"
    kind: binding
    conditions: {corners: [tt], temps: [27], runs: 40}
  mirror.compliance:
    origin: decision mirror_accuracy
    figure: compliance
    max: 0.5
    unit: V
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    decided: {corners: pvt_set, temps: pvt_set}

  # --- the OTA: the requirements' binding rows, at 3.3 V over corners and temperature
  ota_sym.supply_current:
    origin: requirements
    cite: "the OTA's binding rows: supply current at most 3 uA"
    figure: idd
    max: 3.0
    unit: uA
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.dc_gain:
    origin: requirements
    cite: "the OTA's binding rows: DC differential gain at least 50 dB"
    figure: adm_dc
    min: 50
    unit: dB
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.gm:
    origin: requirements
    cite: "the OTA's binding rows: Gm between 1.3 and 5 uS"
    figure: gm
    min: 1.3
    max: 5.0
    unit: uS
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.cmrr_50hz_margin:
    origin: requirements
    cite: "the OTA's binding rows: CMRR at 50 Hz at least 20 dB above the twin at typical"
    figure: cmrr_50hz_margin
    min: 20
    unit: dB
    kind: binding
    conditions: {corners: [tt], temps: [27], frequency: 50}
    decided: {corners: typical_point, temps: typical_point}
  ota_sym.cmrr_median_mc:
    origin: requirements
    cite: "the OTA's binding rows: median CMRR at least 70 dB over 40 fixed-seed mismatch runs"
    figure: cmrr_50hz_median
    min: 70
    unit: dB
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], frequency: 50, runs: 40}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.ugf_buffer:
    origin: requirements
    cite: "the OTA's binding rows: unity-gain frequency at least 10 kHz in buffer connection"
    figure: ugf
    min: 10
    unit: kHz
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], connection: buffer, load: 1.0e-11}
    decided: {corners: pvt_set, temps: pvt_set, load: buffer_load}
  ota_sym.phase_margin_buffer:
    origin: requirements
    cite: "the OTA's binding rows: at least 60 degrees of phase margin in buffer connection"
    figure: phase_margin
    min: 60
    unit: deg
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], connection: buffer, load: 1.0e-11}
    decided: {corners: pvt_set, temps: pvt_set, load: buffer_load}
  ota_sym.single_operating_point:
    origin: decision single_operating_point
    figure: op_states
    max: 1
    unit: count
    kind: binding
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], connection: buffer, load: 1.0e-11}
    decided: {corners: pvt_set, temps: pvt_set, load: buffer_load}

  # --- the OTA's stretch rows: measured and printed, they gate nothing
  ota_sym.input_noise:
    origin: requirements
    cite: "stretch rows: input noise over 0.5 Hz to 500 Hz"
    figure: vn_in_rms
    unit: uVrms
    kind: stretch
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.thd:
    origin: requirements
    cite: "stretch rows: THD of a buffered sine by FFT"
    figure: thd
    unit: "%"
    kind: stretch
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.linear_output_range:
    origin: requirements
    cite: "stretch rows: linear output range"
    figure: output_range
    unit: V
    kind: stretch
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.area:
    origin: requirements
    cite: "stretch rows: area at most 0.036 mm2"
    figure: area
    max: 0.036
    unit: mm2
    kind: stretch
    conditions: {corners: [tt], temps: [27]}
    decided: {corners: typical_point, temps: typical_point}

  # --- the class-AB output buffer (the next release): its rows are all stretch; no
  # table yet, so both stand in the not-yet-met list as not built
  buffer_ab.quiescent_current:
    origin: requirements
    cite: "the class-AB output buffer's rows: quiescent current at most 1 uA"
    figure: iq
    max: 1.0
    unit: uA
    kind: stretch
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    decided: {corners: pvt_set, temps: pvt_set}
  buffer_ab.output_swing:
    origin: requirements
    cite: "the class-AB output buffer's rows: output within 0.3 V of each rail"
    figure: rail_distance
    max: 0.3
    unit: V
    kind: stretch
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    decided: {corners: pvt_set, temps: pvt_set}

  # --- the OTA: the library's design targets for its revision, before layout
  ota_sym.cmrr_median_target:
    origin: decision ota_revision_targets
    figure: cmrr_50hz_median
    min: 100
    unit: dB
    kind: target
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], frequency: 50, runs: 40}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.cmrr_p10_target:
    origin: decision ota_revision_targets
    figure: cmrr_50hz_p10
    min: 95
    unit: dB
    kind: target
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], frequency: 50, runs: 40}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.cmrr_cm_range_target:
    origin: decision ota_revision_targets
    figure: cmrr_50hz_median_cm02
    min: 70
    unit: dB
    kind: target
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], frequency: 50, runs: 40}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.noise_target:
    origin: decision ota_revision_targets
    figure: vn_in_rms
    max: 12
    unit: uVrms
    kind: target
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.offset_target:
    origin: decision ota_revision_targets
    figure: offset_sigma
    max: 2.5
    unit: mV
    kind: target
    conditions: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], frequency: 50, runs: 40}
    decided: {corners: pvt_set, temps: pvt_set}
  ota_sym.area_target:
    origin: decision ota_revision_targets
    figure: area_estimate
    max: 0.018
    unit: mm2
    kind: target
    conditions: {corners: [tt], temps: [27]}
    decided: {corners: typical_point, temps: typical_point}
