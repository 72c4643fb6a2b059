# Block `ota_sym`: symmetric OTA with gate-gate common-mode compensation, 3.3 V,
# inputs in strong inversion, and its uncompensated twin from the same primitives.
# The customer's requirements' OTA table, every row as the requirements give it; each
# limit is held against its entry in spec/origins.yaml and never changes (the
# hand-analysis milestone, spec/ota_sym.md, found no reason to revise one).  Figures
# arrive from the benches in SI units.  A binding row holds at every point of its set
# and leaves the not-yet-met list only when it is met after extraction; until then it
# stands there with its pre-layout value.
cell: ota_sym
source: the customer requirements' OTA table (Customer requirements for avid-cells, the OTA's binding and stretch rows); the milestone report spec/ota_sym.md

conditions:
  supply: 3.3
  iref: 1.5e-7           # A, sunk from IBIAS by the bench (the only ideal element)
  load_buffer: 1.0e-11   # F, the buffer-connection rows
  cmrr_frequency: 50     # Hz, the CMRR and PSRR rows
  corners: [tt, ss, ff, sf, fs]
  temps: [-40, 27, 100]
  short: [[tt, 27], [ss, -40], [ff, 100]]
  rc:
    tt: ngspice()
    ss: ngspice(hrhc)
    ff: ngspice(lrlc)
    sf: ngspice()
    fs: ngspice()
  # 40 fixed seeds at every corner and temperature (the kit's *_mm sections), the same
  # seeds at each point
  monte_carlo: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], runs: 40, seed_base: 2000}
  # the CMRR (nominal and the Monte Carlo median, the same seeds) against the input common
  # mode, the output held at it, at every Monte Carlo point: offsets in V from mid-supply;
  # `range` is the reach of the design target cmrr_cm_range_target (decision
  # ota_revision_targets)
  cm_sweep: {offsets: [-0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3], range: 0.2}
  # the Monte Carlo with mismatch on one device group at a time (avidcells/sim/ota_cm.py):
  # at the typical point and the point where the median CMRR is lowest (sf -40 C in the
  # full run of f999106)
  attribution: {points: [[tt, 27], [sf, -40]]}
  sets:
    typical: {corners: [tt], temps: [27]}
    corners: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    # "at typical" for the margin row: tt, 27 C, nominal devices (no mismatch), both
    # OTAs with the output held at mid-supply; the Monte Carlo medians of both are
    # reported beside it (cmrr_50hz_margin_mc)
    cmrr_typical: {corners: [tt], temps: [27], frequency: 50}
    monte_carlo: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], frequency: 50, runs: 40}
    buffer: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], connection: buffer, load: 1.0e-11}
    # the CMRR against temperature, run once per corner over its own temperatures
    temperature_sweep: {corners: [tt, ss, ff, sf, fs], temps: [-40, -30, -20, -10, 0, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100]}

# The default OTA and its twin (ota_twin), sized by avidcells/hand/ota_sym.py and
# checked against ngspice operating points (tests/test_ota_sym.py); why each size:
variants:
  ota_sym:
    twin: ota_twin
    in_w: 1.0
    in_l: 20.0
    in_units: 2
    in_arrangement: cc
    why_in: "input quad, 2 units of W 1 L 20 per device (W/L 0.1) at Iref = 150 nA each: gm/Id 6.3 /V at tt 27 C, inversion coefficient 17 (13 .. 22 over every corner and temperature, from the simulated gm/Id: strong inversion, IC >= 10); L at the models' 20 um for matching and output conductance"
    out_ratio: 3
    why_out_ratio: "Gm = B gm1: B = 3 puts Gm at ~2.7 uS, the geometric middle of the 1.3 .. 5 uS window, so the -13 %/+20 % spread over corners and temperature keeps 1.5x margin on both sides"
    bleed_ratio: 3
    nb_ratio: 3
    why_bleed: "T1b/T2b double the DC current into each load node, which halves the gain (the dissertation's remark); bleeders (NB 1:3 = Iref, two 1:3 mirrors = 1.5 Iref each) take that DC current out of X and Y, so the loads and output branches run at a quarter of the node current: the gain is (gm/Id)(I_node/I_load)/(lambda_n + lambda_p), 59.5 .. 61.5 dB against the 50 dB row, and the supply current falls"
    tail_ratio: 6
    tail_w: 24.0
    tail_l: 20.0
    why_tail: "three PMOS diodes on IBIAS carry Iref/3 each; two tails 1:6 give 2 Iref each (Iref per input device).  W 24 L 20 puts the tails in weak inversion (Vdsat ~0.1 V, under the ~0.2 V the input pair leaves them at sf -40 C), where their output conductance hardly moves with Vds: the two tails then match when the input common mode leaves mid-supply (TAIL_AB and TAIL_CD move apart by twice the shift), and the compensated CMRR stays above 110 dB 0.2 V off mid-supply; at W 4 (moderate inversion) it fell under 100 dB there.  Fingers 24 um tall stay inside the mirror's latch-up reach (13.3 um)"
    load_w: 2.0
    load_l: 20.0
    why_load: "NMOS loads, outputs and bleeders W 2 L 20: long for low output conductance (the gain's lambda_n) and matching of the bleeders, which set the offset"
    pout_w: 1.0
    pout_l: 20.0
    why_pout: "PMOS output mirror W 1 L 20: the narrow device runs at a higher overdrive, where the PMOS output conductance per amp is lowest (lambda_p ~0.009 /V against ~0.018 at W 4)"
    ext_w: 0.5
    ext_l: 20.0
    why_ext: "extractor T13/T14 W 0.5 L 20 from VDD to VC and T15 two such units as a diode from VC to VSS, well on VC: like devices at the same overdrive give vc = VDD - vcm and a gain of -1 (Eext ~0.01) at every corner; the narrowest long device keeps its ~0.4 uA of supply current inside the budget"

rows:
  - id: supply_current
    title: supply current
    figure: idd
    max: 3.0
    unit: uA
    kind: binding
    where: corners
    origin: requirements
  - id: dc_gain
    title: DC differential gain
    figure: adm_dc
    min: 50
    unit: dB
    kind: binding
    where: corners
    origin: requirements
  - id: gm
    title: transconductance Gm
    figure: gm
    min: 1.3
    max: 5.0
    unit: uS
    kind: binding
    where: corners
    origin: requirements
  - id: cmrr_50hz_margin
    title: CMRR at 50 Hz above the uncompensated twin, tt
    figure: cmrr_50hz_margin
    min: 20
    unit: dB
    kind: binding
    where: cmrr_typical
    origin: requirements
  - id: cmrr_median_mc
    title: median CMRR at 50 Hz over 40 fixed-seed mismatch runs, at every corner and temperature
    figure: cmrr_50hz_median
    samples: cmrr_50hz_mc
    min: 70
    unit: dB
    kind: binding
    where: monte_carlo
    origin: requirements
  - id: ugf_buffer
    title: unity-gain frequency, buffer connection, 10 pF
    figure: ugf
    min: 10
    unit: kHz
    kind: binding
    where: buffer
    origin: requirements
  - id: phase_margin_buffer
    title: phase margin, buffer connection, 10 pF
    figure: phase_margin
    min: 60
    unit: deg
    kind: binding
    where: buffer
    origin: requirements
  - id: single_operating_point
    title: stable states in buffer connection (transients from five output voltages across the supply and a supply ramp; a second state fails the block)
    figure: op_states
    max: 1
    unit: count
    kind: binding
    where: buffer
    origin: decision single_operating_point
  - id: cmrr_50hz
    title: CMRR at 50 Hz, output held at mid-supply (two-source method)
    figure: cmrr_50hz
    unit: dB
    kind: report
    worse: low
    where: corners
  - id: twin_cmrr_50hz
    title: the twin's CMRR at 50 Hz, output held at mid-supply
    figure: twin_cmrr_50hz
    unit: dB
    kind: report
    worse: low
    where: corners
  - id: cmrr_50hz_min_mc
    title: lowest CMRR at 50 Hz of the 40 fixed-seed mismatch runs
    figure: cmrr_50hz_min
    samples: cmrr_50hz_mc
    unit: dB
    kind: report
    worse: low
    where: monte_carlo
  - id: cmrr_50hz_p10_mc
    title: 10th percentile of the CMRR at 50 Hz over the 40 mismatch runs
    figure: cmrr_50hz_p10
    samples: cmrr_50hz_mc
    unit: dB
    kind: report
    worse: low
    where: monte_carlo
  - id: twin_cmrr_median_mc
    title: the twin's median CMRR at 50 Hz over the same 40 seeds
    figure: twin_cmrr_50hz_median
    samples: twin_cmrr_50hz_mc
    unit: dB
    kind: report
    worse: low
    where: monte_carlo
  - id: cmrr_margin_mc
    title: median CMRR of the compensated OTA above the twin's, 40 mismatch runs
    figure: cmrr_50hz_margin_mc_median
    unit: dB
    kind: report
    worse: low
    where: monte_carlo
  - id: psrr_50hz
    title: PSRR at 50 Hz (VDD), output held at mid-supply
    figure: psrr_50hz
    unit: dB
    kind: report
    worse: low
    where: corners
  - id: input_inversion
    title: inversion coefficient of the input device (from its gm/Id, EKV); strong inversion is 10 or more
    figure: ic_in
    unit: "1"
    kind: report
    worse: low
    where: corners
  - id: twin_supply_current
    title: the twin's supply current
    figure: twin_idd
    unit: uA
    kind: report
    worse: high
    where: corners
  - id: twin_gm
    title: the twin's transconductance Gm (twice the compensated OTA's by design)
    figure: twin_gm
    unit: uS
    kind: report
    worse: both
    where: corners
  - id: twin_dc_gain
    title: the twin's DC differential gain
    figure: twin_adm_dc
    unit: dB
    kind: report
    worse: low
    where: corners
  - id: twin_ugf_buffer
    title: the twin's unity-gain frequency, buffer connection, 10 pF
    figure: twin_ugf
    unit: kHz
    kind: report
    worse: low
    where: buffer
  - id: twin_phase_margin_buffer
    title: the twin's phase margin, buffer connection, 10 pF
    figure: twin_phase_margin
    unit: deg
    kind: report
    worse: low
    where: buffer
  - id: input_noise
    title: input-referred noise, 0.5 Hz to 500 Hz (.noise, open loop with the output at mid-supply)
    figure: vn_in_rms
    unit: uVrms
    kind: stretch
    where: corners
    worse: high        # more noise is worse
    origin: requirements
  - id: thd
    title: THD of a buffered 50 Hz sine of 0.5 Vpp around mid-supply, 10 pF, by FFT (harmonics 2 to 9)
    figure: thd
    unit: "%"
    kind: stretch
    where: corners
    worse: high        # more distortion is worse
    origin: requirements
  - id: linear_output_range
    title: linear output range, buffer connection (the output span where the gain error stays within 1 %)
    figure: output_range
    unit: V
    kind: stretch
    where: corners
    worse: low        # a narrower range is worse
    origin: requirements
  - id: twin_input_noise
    title: the twin's input-referred noise, 0.5 Hz to 500 Hz
    figure: twin_vn_in_rms
    unit: uVrms
    kind: report
    where: corners
    worse: high
  - id: thd_100mvpp
    title: THD of a buffered 50 Hz sine of 0.1 Vpp, by FFT
    figure: thd_100mvpp
    unit: "%"
    kind: report
    where: corners
    worse: high
  - id: thd_1vpp
    title: THD of a buffered 50 Hz sine of 1 Vpp, by FFT
    figure: thd_1vpp
    unit: "%"
    kind: report
    where: corners
    worse: high
  - id: twin_thd
    title: the twin's THD of a buffered 50 Hz sine of 0.5 Vpp, by FFT
    figure: twin_thd
    unit: "%"
    kind: report
    where: corners
    worse: high
  - id: gm_linear_range
    title: input linear range of Gm (the differential span where Gm stays within 10 % of its peak)
    figure: gm_linear_range
    unit: V
    kind: report
    where: corners
    worse: low
  - id: cmrr_against_temperature
    title: CMRR at 50 Hz against temperature, -40 to 100 C in steps of 10 C, output held
    figure: cmrr_50hz_tsweep
    unit: dB
    kind: report
    where: temperature_sweep
    worse: low
  - id: twin_cmrr_against_temperature
    title: the twin's CMRR at 50 Hz against temperature, -40 to 100 C in steps of 10 C
    figure: twin_cmrr_50hz_tsweep
    unit: dB
    kind: report
    where: temperature_sweep
    worse: low
  - id: offset_sigma_mc
    title: input offset sigma over the 40 mismatch runs, buffer connection (sample standard deviation, divisor runs - 1)
    figure: offset_sigma
    unit: mV
    kind: report
    worse: high
    where: monte_carlo
    views: [pre]
  - id: twin_offset_sigma_mc
    title: the twin's input offset sigma over the same 40 seeds
    figure: twin_offset_sigma
    unit: mV
    kind: report
    worse: high
    where: monte_carlo
    views: [pre]
  - id: cmrr_median_cm02
    title: lowest median CMRR at 50 Hz (40 seeds) with the input common mode within 0.2 V of mid-supply, the output held at it
    figure: cmrr_50hz_median_cm02
    unit: dB
    kind: report
    worse: low
    where: monte_carlo
    views: [pre]
  - id: twin_cmrr_median_cm02
    title: the twin's lowest median CMRR at 50 Hz with the input common mode within 0.2 V of mid-supply
    figure: twin_cmrr_50hz_median_cm02
    unit: dB
    kind: report
    worse: low
    where: monte_carlo
    views: [pre]
  - id: area_estimate
    title: area estimated from the primitives' measured layouts (avidcells/estimate.py), before the block's own layout
    figure: area_estimate
    unit: mm2
    kind: report
    worse: high
    where: typical
    views: [pre]

  # The library's design targets for the revision (spec/origins.yaml, decision
  # ota_revision_targets): judged before layout at every point of their sets, printed
  # beside the rows, gating no verdict; each stands in the not-yet-met list until met.
  - id: cmrr_median_target
    title: design target, median CMRR at 50 Hz over 40 mismatch runs, at every corner and temperature
    figure: cmrr_50hz_median
    samples: cmrr_50hz_mc
    min: 100
    unit: dB
    kind: target
    where: monte_carlo
    views: [pre]
    origin: decision ota_revision_targets
  - id: cmrr_p10_target
    title: design target, 10th percentile of the CMRR at 50 Hz over 40 mismatch runs
    figure: cmrr_50hz_p10
    samples: cmrr_50hz_mc
    min: 95
    unit: dB
    kind: target
    where: monte_carlo
    views: [pre]
    origin: decision ota_revision_targets
  - id: cmrr_cm_range_target
    title: design target, median CMRR at 50 Hz within 0.2 V of mid-supply (the lowest over the swept common modes)
    figure: cmrr_50hz_median_cm02
    min: 70
    unit: dB
    kind: target
    where: monte_carlo
    views: [pre]
    origin: decision ota_revision_targets
  - id: noise_target
    title: design target, input-referred noise 0.5 Hz to 500 Hz
    figure: vn_in_rms
    max: 12
    unit: uVrms
    kind: target
    where: corners
    views: [pre]
    origin: decision ota_revision_targets
  - id: offset_target
    title: design target, input offset sigma over 40 mismatch runs
    figure: offset_sigma
    max: 2.5
    unit: mV
    kind: target
    where: monte_carlo
    views: [pre]
    origin: decision ota_revision_targets
  - id: area_target
    title: design target, area estimated from the primitives' measured layouts
    figure: area_estimate
    max: 0.018
    unit: mm2
    kind: target
    where: typical
    views: [pre]
    origin: decision ota_revision_targets
  - id: area
    title: layout area
    figure: area
    max: 0.036
    unit: mm2
    kind: stretch
    where: typical
    views: [post]
    origin: requirements
