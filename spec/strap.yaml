# Primitive `strap`: a wire on li1, metal 1 or metal 2 sized for its DC current, with cut
# arrays where its ends change layer.  It holds no device, so no bench measures it and
# the table has no rows: each variant is judged by its sign-off alone (both DRC decks,
# LVS of its one net, and the geometry check: one piece, nowhere narrower than its
# current needs by the kit's electromigration limits, enough cuts at each end).
cell: strap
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
  strap_met1_bus:
    layer: met1
    length: 20.0
    current: 1.0e-6
    why: "a signal bus of the OTA-sized quad: 1 uA needs no more than metal 1's minimum width"
  strap_met2_rail:
    layer: met2
    length: 40.0
    current: 2.0e-3
    end_layer: met1
    why: "a rail carrying 2 mA: 0.72 um of metal 2; 7 vias needed at each end where it drops to metal 1, drawn as 2 across by 4 along"
  strap_li1_to_met2:
    layer: li1
    length: 10.0
    current: 5.0e-4
    end_layer: met2
    why: "li1 at 0.5 mA (0.63 um) rising to metal 2 through stacked mcon and via arrays"

rows: []
