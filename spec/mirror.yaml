# Primitive `mirror`: ratioed 1:N current mirror, NMOS and PMOS.
# Figures arrive from the benches in SI units; limits are in each row's unit.
# Each limit is held against its entry in spec/origins.yaml and never changes.  The
# customer's requirements set no figure for the primitives: these rows are the library's
# own (design decision mirror_accuracy, spec/origins.yaml), sized for by
# avidcells/hand/mirror.py.
cell: mirror
source: the library's own limits (design decision mirror_accuracy); the requirements give no figures for primitives

conditions:
  supply: 3.3            # V
  iref: 2.5e-7           # A, into (NMOS) or out of (PMOS) the reference
  vout: 1.65             # V, output held at mid-supply
  compliance_drop: 0.02  # compliance: where Iout falls this fraction under its saturation line
  sweep_step: 0.01       # V, output sweep; the compliance is interpolated well inside it
  corners: [tt, ss, ff, sf, fs]
  temps: [-40, 27, 100]
  short: [[tt, 27], [ss, -40], [ff, 100]]     # CI's short form
  # Post-layout: each process corner with Magic's matching extraction style.  The
  # cross corners sf/fs skew the devices, not the interconnect: nominal RC.
  rc:
    tt: ngspice()
    ss: ngspice(hrhc)
    ff: ngspice(lrlc)
    sf: ngspice()
    fs: ngspice()
  monte_carlo: {corners: [tt], temps: [27], runs: 40, seed_base: 1000}
  sets:
    typical: {corners: [tt], temps: [27]}
    corners: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    monte_carlo: {corners: [tt], temps: [27], runs: 40}

# Unit device of each default cell, from the hand analysis (size_mirror with the
# limits below: sigma 2 %, compliance 0.5 V).  A test holds these against the code.
variants:
  mirror_nmos:
    kind: nfet
    n: 4
    nf: 1
    w: 2.3
    l: 20.0
    why_l: "L >= 21.7 um puts the Pelgrom sigma of the 1:4 ratio at 1.0% (half the 2% limit; A_VT 8.2 mV um); the models end at L = 20 um, so L = 20 um and sigma 1.08%, still 1.8x under the limit"
    why_w: "W = 2.29 um gives Vov = 250 mV at 250 nA (half the 0.5 V compliance limit; KP 70.0 uA/V2); rounded up to 2.3 um"
  mirror_pmos:
    kind: pfet
    n: 4
    nf: 1
    w: 6.0
    l: 20.0
    why_l: "L >= 19.7 um puts the Pelgrom sigma of the 1:4 ratio at 1.0% (half the 2% limit; A_VT 12.0 mV um); rounded up to 20 um"
    why_w: "W = 5.93 um gives Vov = 250 mV at 250 nA (half the 0.5 V compliance limit; KP 27.0 uA/V2); rounded up to 6 um"

rows:
  - id: ratio_error_typ
    title: systematic ratio error, tt 27 C
    figure: ratio_error
    abs: true
    max: 2.0
    unit: "%"
    kind: binding
    where: typical
    origin: decision mirror_accuracy
  - id: ratio_error_corners
    title: systematic ratio error over corners and temperature
    figure: ratio_error
    abs: true
    max: 5.0
    unit: "%"
    kind: binding
    where: corners
    origin: decision mirror_accuracy
  - id: mismatch_sigma
    title: "mismatch sigma of the ratio: sample standard deviation (divisor runs - 1) of Iout/Iref over 40 fixed-seed runs, divided by N"
    figure: mc_ratio_sigma
    samples: mc_sample
    max: 2.0
    unit: "%"
    kind: binding
    where: monte_carlo
    origin: decision mirror_accuracy
  - id: compliance
    title: compliance (output 2 % under its saturation line), distance from the rail
    figure: compliance
    max: 0.5
    unit: V
    kind: binding
    where: corners
    origin: decision mirror_accuracy
  - id: iout
    title: output current at 1.65 V
    figure: iout
    unit: uA
    kind: report
    where: corners
    worse: both        # too much and too little are both wrong: the datasheet shows the range
  - id: rout
    title: output resistance at 1.65 V
    figure: rout_ac
    unit: Mohm
    kind: report
    where: corners
    worse: low         # a lower output resistance is a worse current source
