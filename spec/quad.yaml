# Primitive `quad`: four matched devices A, B, C, D of one type, each made of an even
# number of unit devices, interdigitated in one row or cross-coupled in two rows.
# The OTA's input stage is four matched PMOS (T1/T2 and T1b/T2b); its loads are matched
# NMOS.  Figures arrive from the benches in SI units; rows are in each row's unit.
# The requirements set no figure for the primitives: the rows are reports, each checked
# against the Pelgrom estimate (tests).
cell: quad
source: the library's primitive; the requirements give no figures for primitives

conditions:
  supply: 3.3
  id: 2.5e-7             # A per device: the OTA's expected current per input device
  corners: [tt, ss, ff, sf, fs]
  temps: [-40, 27, 100]
  short: [[tt, 27], [ss, -40], [ff, 100]]
  rc:
    tt: ngspice()
    ss: ngspice(hrhc)
    ff: ngspice(lrlc)
    sf: ngspice()
    fs: ngspice()
  monte_carlo: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100], runs: 40, seed_base: 3000}
  sets:
    typical: {corners: [tt], temps: [27]}
    corners: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 100]}
    monte_carlo: {corners: [tt], temps: [27]}

# The OTA's expected input device (as first estimated for it): 250 nA per device in strong
# inversion with W/L 0.5 (Vov about 0.2 V for the PMOS), two units per device.
variants:
  quad_cc_pmos: {kind: pfet, w: 2.0, l: 4.0, nf: 1, units: 2, arrangement: cc}
  quad_row_pmos: {kind: pfet, w: 2.0, l: 4.0, nf: 1, units: 2, arrangement: row}
  quad_cc_nmos: {kind: nfet, w: 2.0, l: 4.0, nf: 1, units: 2, arrangement: cc}
  quad_row_nmos: {kind: nfet, w: 2.0, l: 4.0, nf: 1, units: 2, arrangement: row}

rows:
  - id: offset_sigma_ab
    title: input-referred offset sigma of pair A-B (gate-voltage difference at equal drain currents; sample standard deviation), 40 fixed-seed runs
    figure: offset_sigma_ab
    unit: mV
    kind: report
    worse: high
    where: corners
  - id: offset_sigma_cd
    title: input-referred offset sigma of pair C-D (gate-voltage difference at equal drain currents; sample standard deviation), 40 fixed-seed runs
    figure: offset_sigma_cd
    unit: mV
    kind: report
    worse: high
    where: corners
