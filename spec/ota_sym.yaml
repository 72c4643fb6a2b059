# Block `ota_sym`: symmetric OTA with gate-gate common-mode compensation, 3.3 V,
# inputs in strong inversion, and its uncompensated twin from the same primitives.
# The brief's table, every row as the brief gives it; the hand-analysis milestone
# may revise a limit once (factor 2, 6 dB, 10 degrees), with its reason written here;
# each limit is held against the brief's figure in spec/origins.yaml.
# Not yet designed: every row is unmeasured.
cell: ota_sym
source: the brief's OTA table

conditions:
  supply: 3.3
  corners: [tt, ss, ff, sf, fs]
  temps: [-40, 27, 100]
  short: [[tt, 27], [ss, -40], [ff, 100]]
  load_buffer: 1.0e-11   # F, the buffer-connection rows
  cmrr_frequency: 50     # Hz
  rc:
    tt: ngspice()
    ss: ngspice(hrhc)
    ff: ngspice(lrlc)
    sf: ngspice()
    fs: ngspice()
  monte_carlo: {corner: tt, temp: 27, runs: 40, seed_base: 2000}
  sets:
    typical: {corners: [tt], temps: [27]}
    corners: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    cmrr_typical: {corners: [tt], temps: [27], frequency: 50}
    monte_carlo: {corners: [tt], temps: [27], frequency: 50}
    buffer: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], connection: buffer, load: 1.0e-11}

variants:
  ota_sym: {compensated: true}

rows:
  - id: supply_current
    title: supply current
    figure: idd
    max: 3.0
    unit: uA
    kind: binding
    where: corners
    brief: "<= 3 uA"
    brief_value: 3.0
  - id: dc_gain
    title: DC differential gain
    figure: adm_dc
    min: 50
    unit: dB
    kind: binding
    where: corners
    brief: ">= 50 dB"
    brief_value: 50
  - id: gm
    title: transconductance Gm
    figure: gm
    min: 1.3
    max: 5.0
    unit: uS
    kind: binding
    where: corners
    brief: "1.3 .. 5 uS"
  - id: cmrr_50hz_margin
    title: CMRR at 50 Hz above the uncompensated twin, tt
    figure: cmrr_50hz_margin
    min: 20
    unit: dB
    kind: binding
    where: cmrr_typical
    brief: ">= twin + 20 dB at typical"
    brief_value: 20
  - id: cmrr_median_mc
    title: median CMRR over 40 fixed-seed mismatch runs
    figure: cmrr_50hz_median
    min: 70
    unit: dB
    kind: binding
    where: monte_carlo
    brief: ">= 70 dB (median of 40 runs)"
    brief_value: 70
  - id: ugf_buffer
    title: unity-gain frequency, buffer connection, 10 pF
    figure: ugf
    min: 10
    unit: kHz
    kind: binding
    where: buffer
    brief: ">= 10 kHz"
    brief_value: 10
  - id: phase_margin_buffer
    title: phase margin, buffer connection, 10 pF
    figure: phase_margin
    min: 60
    unit: deg
    kind: binding
    where: buffer
    brief: ">= 60 deg"
    brief_value: 60
  - id: input_noise
    title: input-referred noise, 0.5 Hz to 500 Hz
    figure: vn_in_rms
    unit: uVrms
    kind: stretch
    where: typical
    worse: high        # more noise is worse
    brief: "stretch, measured"
  - id: thd
    title: THD of a buffered sine, by FFT
    figure: thd
    unit: "%"
    kind: stretch
    where: typical
    worse: high        # more distortion is worse
    brief: "stretch, measured"
  - id: linear_output_range
    title: linear output range
    figure: output_range
    unit: V
    kind: stretch
    where: typical
    worse: low        # a narrower range is worse
    brief: "stretch, measured"
  - id: area
    title: layout area
    figure: area
    max: 0.036
    unit: mm2
    kind: stretch
    where: typical
    views: [post]
    brief: "<= 0.036 mm2"
    brief_value: 0.036
