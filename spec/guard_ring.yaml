# Primitive `guard_ring`: a closed tap ring alone (p-tap, or n-tap in an n-well), under hvi.
# The ring holds no device, so no bench measures it and the table has no rows: each
# variant is judged by its sign-off alone (both DRC decks, LVS of its one pin, and the
# geometry check: closed, contacted on every side at the pitch, the right tap and well).
cell: guard_ring
source: the library's primitive; the requirements give no figures for primitives

# The project's conditions, as every table holds them (the loader and the tests ask for
# them); no bench of this cell reads them.
conditions:
  supply: 3.3
  corners: [tt, ss, ff, sf, fs]
  temps: [-40, 27, 100]
  short: [[tt, 27], [ss, -40], [ff, 100]]
  rc:
    tt: ngspice()
    ss: ngspice(hrhc)
    ff: ngspice(lrlc)
    sf: ngspice()
    fs: ngspice()
  monte_carlo: {corners: [tt], temps: [27], runs: 40, seed_base: 1}
  sets:
    typical: {corners: [tt], temps: [27]}

variants:
  guard_ring_n_20x12:
    kind: ntap
    width: 20.0
    height: 12.0
    why: "the n-tap ring of the OTA-sized PMOS quad: a 20 x 12 um opening holds its four devices and their buses"
  guard_ring_p_20x12:
    kind: ptap
    width: 20.0
    height: 12.0
    why: "the p-tap ring of the NMOS quad of the same size"
  guard_ring_p_2x2:
    kind: ptap
    width: 2.0
    height: 2.0
    why: "a small ring: a few contacts per side, the corners close together"

rows: []
