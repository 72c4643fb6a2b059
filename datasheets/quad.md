# quad

Written by avidcells from a run's results; the specification is spec/quad.yaml (the library's primitive; the requirements give no figures for primitives).

- Made: 2026-12-17T13:52:21Z
- Commit: 0aeff20
- Command: `python -m avidcells run --mode full --out build/full --jobs 8 --datasheets datasheets --figures figures`
- Tools: magic 8.3.629, netgen 1.5.321, ngspice 45, klayout 0.30.8, xschem 3.4.7, klayout.db (python) 0.30.12
- Kit: sky130A at /opt/pdk/sky130A (Magic tech 1.0.493, sky130_fd_pr afc63d29f811b65b9888b2133fd3348eefc92046)

## quad_cc_pmos

quad_cc_pmos: four matched pfet A B C D in two cross-coupled rows, 2 units each of W 2 um (nf 1) L 4 um.

Parameters: kind = pfet, w = 2.0, l = 4.0, nf = 1, units = 2, arrangement = cc, ga = GA, gb = GB, gc = GC, gd = GD, da = DA, db = DB, dc = DC, dd = DD, sab = S, scd = S (lengths in um); asked for in spec/quad.yaml.
- Hand analysis (Pelgrom, A_VT 12 mV um, tt 27 C): offset sigma of each pair (A-B, C-D) 4.24 mV = sqrt(2) A_VT / sqrt(units W L) with 2 units of W 2 um, L 4 um per device.

![quad_cc_pmos layout](quad_cc_pmos.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of quad_cc_pmos: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of quad_cc_pmos: clean |
| LVS (netgen, kit setup) | PASS | LVS quad_cc_pmos (layout) vs quad_cc_pmos (schematic): clean, 5 devices, 10 nets |
| geometry (ring, dummies, unit count) | PASS | geometry quad_cc_pmos: rows xABCDx / xDCBAx, ring closed, farthest diffusion 3.07 um from a tap -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | matching quad_cc_pmos: quad: 4 devices, centroid error 0.0000 um, 1 orientation(s), 2 pair(s) -- PASS |
| R+C extraction (Magic) | PASS | R+C netlists (resistance on the signal nets; rails VDD with capacitance only): ngspice(), ngspice(hrhc), ngspice(lrlc) |

### Matching

Read from the GDS alone (signoff/matching.py): each device's centroid is that of its channel area, its distance taken from the group's; orientation is the gate's axis and the side of its source; well is the nearest well edge to a gate; SA and SB are the outer gate edges to the ends of the diffusion; routing is the li1, met1 and met2 of a net (the length of its skeleton) and its mcon and via cuts.

Group quad (centroid: common): common centroid (14.7400, -6.5525) um, centroid error 0.0000 um; rows: dummy A B C D dummy / dummy D C B A dummy; pairs: A-B, C-D. PASS

| device | units | centroid x (um) | centroid y (um) | from common (um) | orientation | well (um) | SA (um) | SB (um) | gate net | gate routing (um) | gate vias | drain net | drain routing (um) | drain vias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 2 | 14.7400 | -6.5525 | 0.0000 | gate along y, source right | 1.630 | 0.290 | 0.290 | GA | 101.025 | 28 | DA | 92.485 | 16 |
| B | 2 | 14.7400 | -6.5525 | 0.0000 | gate along y, source right | 1.630 | 0.290 | 0.290 | GB | 101.025 | 28 | DB | 92.485 | 16 |
| C | 2 | 14.7400 | -6.5525 | 0.0000 | gate along y, source right | 1.630 | 0.290 | 0.290 | GC | 101.025 | 28 | DC | 92.485 | 16 |
| D | 2 | 14.7400 | -6.5525 | 0.0000 | gate along y, source right | 1.630 | 0.290 | 0.290 | GD | 101.025 | 28 | DD | 92.485 | 16 |

### Figures

Conditions: supply 3.3 V, id 250 nA; run: full.

**offset_sigma_ab** - input-referred offset sigma of pair A-B (gate-voltage difference at equal drain currents; sample standard deviation), 40 fixed-seed runs. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (mV) | post (mV) | RC style |
|---|---|---|---|---|
| tt | -40 | 3.872 | 4.227 | ngspice() |
| tt | 27 | 3.88 | 4.232 | ngspice() |
| tt | 100 | 3.887 | 4.238 | ngspice() |
| ss | -40 | 3.872 | 4.227 | ngspice(hrhc) |
| ss | 27 | 3.879 | 4.231 | ngspice(hrhc) |
| ss | 100 | 3.886 | 4.236 | ngspice(hrhc) |
| ff | -40 | 3.872 | 4.228 | ngspice(lrlc) |
| ff | 27 | 3.88 | 4.233 | ngspice(lrlc) |
| ff | 100 | 3.888 | 4.239 | ngspice(lrlc) |
| sf | -40 | 3.871 | 4.226 | ngspice() |
| sf | 27 | 3.878 | 4.23 | ngspice() |
| sf | 100 | 3.885 | 4.235 | ngspice() |
| fs | -40 | 3.873 | 4.229 | ngspice() |
| fs | 27 | 3.881 | 4.234 | ngspice() |
| fs | 100 | 3.89 | 4.241 | ngspice() |

Worst case (the highest: higher is worse): pre 3.89, post 4.241 mV.

**offset_sigma_cd** - input-referred offset sigma of pair C-D (gate-voltage difference at equal drain currents; sample standard deviation), 40 fixed-seed runs. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (mV) | post (mV) | RC style |
|---|---|---|---|---|
| tt | -40 | 4.275 | 4.113 | ngspice() |
| tt | 27 | 4.283 | 4.121 | ngspice() |
| tt | 100 | 4.292 | 4.13 | ngspice() |
| ss | -40 | 4.275 | 4.113 | ngspice(hrhc) |
| ss | 27 | 4.283 | 4.121 | ngspice(hrhc) |
| ss | 100 | 4.291 | 4.129 | ngspice(hrhc) |
| ff | -40 | 4.275 | 4.113 | ngspice(lrlc) |
| ff | 27 | 4.284 | 4.121 | ngspice(lrlc) |
| ff | 100 | 4.293 | 4.131 | ngspice(lrlc) |
| sf | -40 | 4.274 | 4.112 | ngspice() |
| sf | 27 | 4.282 | 4.119 | ngspice() |
| sf | 100 | 4.289 | 4.127 | ngspice() |
| fs | -40 | 4.276 | 4.114 | ngspice() |
| fs | 27 | 4.285 | 4.123 | ngspice() |
| fs | 100 | 4.295 | 4.132 | ngspice() |

Worst case (the highest: higher is worse): pre 4.295, post 4.132 mV.

## quad_row_pmos

quad_row_pmos: four matched pfet A B C D in one interdigitated row, 2 units each of W 2 um (nf 1) L 4 um.

Parameters: kind = pfet, w = 2.0, l = 4.0, nf = 1, units = 2, arrangement = row, ga = GA, gb = GB, gc = GC, gd = GD, da = DA, db = DB, dc = DC, dd = DD, sab = S, scd = S (lengths in um); asked for in spec/quad.yaml.
- Hand analysis (Pelgrom, A_VT 12 mV um, tt 27 C): offset sigma of each pair (A-B, C-D) 4.24 mV = sqrt(2) A_VT / sqrt(units W L) with 2 units of W 2 um, L 4 um per device.

![quad_row_pmos layout](quad_row_pmos.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of quad_row_pmos: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of quad_row_pmos: clean |
| LVS (netgen, kit setup) | PASS | LVS quad_row_pmos (layout) vs quad_row_pmos (schematic): clean, 5 devices, 10 nets |
| geometry (ring, dummies, unit count) | PASS | geometry quad_row_pmos: rows xABCDDCBAx, ring closed, farthest diffusion 3.07 um from a tap -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | matching quad_row_pmos: quad: 4 devices, centroid error 0.0000 um, 1 orientation(s), 2 pair(s) -- PASS |
| R+C extraction (Magic) | PASS | R+C netlists (resistance on the signal nets; rails VDD with capacitance only): ngspice(), ngspice(hrhc), ngspice(lrlc) |

### Matching

Read from the GDS alone (signoff/matching.py): each device's centroid is that of its channel area, its distance taken from the group's; orientation is the gate's axis and the side of its source; well is the nearest well edge to a gate; SA and SB are the outer gate edges to the ends of the diffusion; routing is the li1, met1 and met2 of a net (the length of its skeleton) and its mcon and via cuts.

Group quad (centroid: common): common centroid (24.7000, -1.0000) um, centroid error 0.0000 um; rows: dummy A B C D D C B A dummy; pairs: A-B, C-D. PASS

| device | units | centroid x (um) | centroid y (um) | from common (um) | orientation | well (um) | SA (um) | SB (um) | gate net | gate routing (um) | gate vias | drain net | drain routing (um) | drain vias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 2 | 24.7000 | -1.0000 | 0.0000 | gate along y, source right | 1.630 | 0.290 | 0.290 | GA | 80.750 | 26 | DA | 67.250 | 14 |
| B | 2 | 24.7000 | -1.0000 | 0.0000 | gate along y, source right | 1.630 | 0.290 | 0.290 | GB | 80.750 | 26 | DB | 67.250 | 14 |
| C | 2 | 24.7000 | -1.0000 | 0.0000 | gate along y, source right | 1.630 | 0.290 | 0.290 | GC | 80.750 | 26 | DC | 67.250 | 14 |
| D | 2 | 24.7000 | -1.0000 | 0.0000 | gate along y, source right | 1.630 | 0.290 | 0.290 | GD | 80.750 | 26 | DD | 67.250 | 14 |

### Figures

Conditions: supply 3.3 V, id 250 nA; run: full.

**offset_sigma_ab** - input-referred offset sigma of pair A-B (gate-voltage difference at equal drain currents; sample standard deviation), 40 fixed-seed runs. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (mV) | post (mV) | RC style |
|---|---|---|---|---|
| tt | -40 | 3.872 | 3.641 | ngspice() |
| tt | 27 | 3.88 | 3.646 | ngspice() |
| tt | 100 | 3.887 | 3.652 | ngspice() |
| ss | -40 | 3.872 | 3.641 | ngspice(hrhc) |
| ss | 27 | 3.879 | 3.645 | ngspice(hrhc) |
| ss | 100 | 3.886 | 3.651 | ngspice(hrhc) |
| ff | -40 | 3.872 | 3.641 | ngspice(lrlc) |
| ff | 27 | 3.88 | 3.647 | ngspice(lrlc) |
| ff | 100 | 3.888 | 3.653 | ngspice(lrlc) |
| sf | -40 | 3.871 | 3.64 | ngspice() |
| sf | 27 | 3.878 | 3.644 | ngspice() |
| sf | 100 | 3.885 | 3.649 | ngspice() |
| fs | -40 | 3.873 | 3.642 | ngspice() |
| fs | 27 | 3.881 | 3.648 | ngspice() |
| fs | 100 | 3.89 | 3.654 | ngspice() |

Worst case (the highest: higher is worse): pre 3.89, post 3.654 mV.

**offset_sigma_cd** - input-referred offset sigma of pair C-D (gate-voltage difference at equal drain currents; sample standard deviation), 40 fixed-seed runs. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (mV) | post (mV) | RC style |
|---|---|---|---|---|
| tt | -40 | 4.275 | 3.96 | ngspice() |
| tt | 27 | 4.283 | 3.969 | ngspice() |
| tt | 100 | 4.292 | 3.978 | ngspice() |
| ss | -40 | 4.275 | 3.96 | ngspice(hrhc) |
| ss | 27 | 4.283 | 3.969 | ngspice(hrhc) |
| ss | 100 | 4.291 | 3.978 | ngspice(hrhc) |
| ff | -40 | 4.275 | 3.959 | ngspice(lrlc) |
| ff | 27 | 4.284 | 3.969 | ngspice(lrlc) |
| ff | 100 | 4.293 | 3.979 | ngspice(lrlc) |
| sf | -40 | 4.274 | 3.959 | ngspice() |
| sf | 27 | 4.282 | 3.968 | ngspice() |
| sf | 100 | 4.289 | 3.976 | ngspice() |
| fs | -40 | 4.276 | 3.96 | ngspice() |
| fs | 27 | 4.285 | 3.97 | ngspice() |
| fs | 100 | 4.295 | 3.981 | ngspice() |

Worst case (the highest: higher is worse): pre 4.295, post 3.981 mV.

## quad_cc_nmos

quad_cc_nmos: four matched nfet A B C D in two cross-coupled rows, 2 units each of W 2 um (nf 1) L 4 um.

Parameters: kind = nfet, w = 2.0, l = 4.0, nf = 1, units = 2, arrangement = cc, ga = GA, gb = GB, gc = GC, gd = GD, da = DA, db = DB, dc = DC, dd = DD, sab = S, scd = S (lengths in um); asked for in spec/quad.yaml.
- Hand analysis (Pelgrom, A_VT 8.2 mV um, tt 27 C): offset sigma of each pair (A-B, C-D) 2.90 mV = sqrt(2) A_VT / sqrt(units W L) with 2 units of W 2 um, L 4 um per device.

![quad_cc_nmos layout](quad_cc_nmos.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of quad_cc_nmos: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of quad_cc_nmos: clean |
| LVS (netgen, kit setup) | PASS | LVS quad_cc_nmos (layout) vs quad_cc_nmos (schematic): clean, 5 devices, 10 nets |
| geometry (ring, dummies, unit count) | PASS | geometry quad_cc_nmos: rows xABCDx / xDCBAx, ring closed, farthest diffusion 3.07 um from a tap -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | matching quad_cc_nmos: quad: 4 devices, centroid error 0.0000 um, 1 orientation(s), 2 pair(s) -- PASS |
| R+C extraction (Magic) | PASS | R+C netlists (resistance on the signal nets; rails VSS with capacitance only): ngspice(), ngspice(hrhc), ngspice(lrlc) |

### Matching

Read from the GDS alone (signoff/matching.py): each device's centroid is that of its channel area, its distance taken from the group's; orientation is the gate's axis and the side of its source; well is the nearest well edge to a gate; SA and SB are the outer gate edges to the ends of the diffusion; routing is the li1, met1 and met2 of a net (the length of its skeleton) and its mcon and via cuts.

Group quad (centroid: common): common centroid (14.7400, -6.5525) um, centroid error 0.0000 um; rows: dummy A B C D dummy / dummy D C B A dummy; pairs: A-B, C-D. PASS

| device | units | centroid x (um) | centroid y (um) | from common (um) | orientation | well (um) | SA (um) | SB (um) | gate net | gate routing (um) | gate vias | drain net | drain routing (um) | drain vias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 2 | 14.7400 | -6.5525 | 0.0000 | gate along y, source right | - | 0.290 | 0.290 | GA | 101.025 | 28 | DA | 92.485 | 16 |
| B | 2 | 14.7400 | -6.5525 | 0.0000 | gate along y, source right | - | 0.290 | 0.290 | GB | 101.025 | 28 | DB | 92.485 | 16 |
| C | 2 | 14.7400 | -6.5525 | 0.0000 | gate along y, source right | - | 0.290 | 0.290 | GC | 101.025 | 28 | DC | 92.485 | 16 |
| D | 2 | 14.7400 | -6.5525 | 0.0000 | gate along y, source right | - | 0.290 | 0.290 | GD | 101.025 | 28 | DD | 92.485 | 16 |

### Figures

Conditions: supply 3.3 V, id 250 nA; run: full.

**offset_sigma_ab** - input-referred offset sigma of pair A-B (gate-voltage difference at equal drain currents; sample standard deviation), 40 fixed-seed runs. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (mV) | post (mV) | RC style |
|---|---|---|---|---|
| tt | -40 | 2.628 | 2.418 | ngspice() |
| tt | 27 | 2.636 | 2.426 | ngspice() |
| tt | 100 | 2.65 | 2.439 | ngspice() |
| ss | -40 | 2.628 | 2.419 | ngspice(hrhc) |
| ss | 27 | 2.637 | 2.427 | ngspice(hrhc) |
| ss | 100 | 2.65 | 2.439 | ngspice(hrhc) |
| ff | -40 | 2.627 | 2.418 | ngspice(lrlc) |
| ff | 27 | 2.636 | 2.426 | ngspice(lrlc) |
| ff | 100 | 2.649 | 2.438 | ngspice(lrlc) |
| sf | -40 | 2.626 | 2.417 | ngspice() |
| sf | 27 | 2.635 | 2.425 | ngspice() |
| sf | 100 | 2.649 | 2.438 | ngspice() |
| fs | -40 | 2.629 | 2.419 | ngspice() |
| fs | 27 | 2.637 | 2.427 | ngspice() |
| fs | 100 | 2.65 | 2.439 | ngspice() |

Worst case (the highest: higher is worse): pre 2.65, post 2.439 mV.

**offset_sigma_cd** - input-referred offset sigma of pair C-D (gate-voltage difference at equal drain currents; sample standard deviation), 40 fixed-seed runs. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (mV) | post (mV) | RC style |
|---|---|---|---|---|
| tt | -40 | 2.487 | 3.012 | ngspice() |
| tt | 27 | 2.495 | 3.021 | ngspice() |
| tt | 100 | 2.508 | 3.036 | ngspice() |
| ss | -40 | 2.487 | 3.013 | ngspice(hrhc) |
| ss | 27 | 2.495 | 3.022 | ngspice(hrhc) |
| ss | 100 | 2.508 | 3.037 | ngspice(hrhc) |
| ff | -40 | 2.486 | 3.012 | ngspice(lrlc) |
| ff | 27 | 2.494 | 3.021 | ngspice(lrlc) |
| ff | 100 | 2.507 | 3.035 | ngspice(lrlc) |
| sf | -40 | 2.485 | 3.011 | ngspice() |
| sf | 27 | 2.494 | 3.02 | ngspice() |
| sf | 100 | 2.507 | 3.035 | ngspice() |
| fs | -40 | 2.488 | 3.014 | ngspice() |
| fs | 27 | 2.496 | 3.023 | ngspice() |
| fs | 100 | 2.508 | 3.037 | ngspice() |

Worst case (the highest: higher is worse): pre 2.508, post 3.037 mV.

## quad_row_nmos

quad_row_nmos: four matched nfet A B C D in one interdigitated row, 2 units each of W 2 um (nf 1) L 4 um.

Parameters: kind = nfet, w = 2.0, l = 4.0, nf = 1, units = 2, arrangement = row, ga = GA, gb = GB, gc = GC, gd = GD, da = DA, db = DB, dc = DC, dd = DD, sab = S, scd = S (lengths in um); asked for in spec/quad.yaml.
- Hand analysis (Pelgrom, A_VT 8.2 mV um, tt 27 C): offset sigma of each pair (A-B, C-D) 2.90 mV = sqrt(2) A_VT / sqrt(units W L) with 2 units of W 2 um, L 4 um per device.

![quad_row_nmos layout](quad_row_nmos.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of quad_row_nmos: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of quad_row_nmos: clean |
| LVS (netgen, kit setup) | PASS | LVS quad_row_nmos (layout) vs quad_row_nmos (schematic): clean, 5 devices, 10 nets |
| geometry (ring, dummies, unit count) | PASS | geometry quad_row_nmos: rows xABCDDCBAx, ring closed, farthest diffusion 3.07 um from a tap -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | matching quad_row_nmos: quad: 4 devices, centroid error 0.0000 um, 1 orientation(s), 2 pair(s) -- PASS |
| R+C extraction (Magic) | PASS | R+C netlists (resistance on the signal nets; rails VSS with capacitance only): ngspice(), ngspice(hrhc), ngspice(lrlc) |

### Matching

Read from the GDS alone (signoff/matching.py): each device's centroid is that of its channel area, its distance taken from the group's; orientation is the gate's axis and the side of its source; well is the nearest well edge to a gate; SA and SB are the outer gate edges to the ends of the diffusion; routing is the li1, met1 and met2 of a net (the length of its skeleton) and its mcon and via cuts.

Group quad (centroid: common): common centroid (24.7000, -1.0000) um, centroid error 0.0000 um; rows: dummy A B C D D C B A dummy; pairs: A-B, C-D. PASS

| device | units | centroid x (um) | centroid y (um) | from common (um) | orientation | well (um) | SA (um) | SB (um) | gate net | gate routing (um) | gate vias | drain net | drain routing (um) | drain vias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 2 | 24.7000 | -1.0000 | 0.0000 | gate along y, source right | - | 0.290 | 0.290 | GA | 80.660 | 26 | DA | 67.250 | 14 |
| B | 2 | 24.7000 | -1.0000 | 0.0000 | gate along y, source right | - | 0.290 | 0.290 | GB | 80.660 | 26 | DB | 67.250 | 14 |
| C | 2 | 24.7000 | -1.0000 | 0.0000 | gate along y, source right | - | 0.290 | 0.290 | GC | 80.660 | 26 | DC | 67.250 | 14 |
| D | 2 | 24.7000 | -1.0000 | 0.0000 | gate along y, source right | - | 0.290 | 0.290 | GD | 80.660 | 26 | DD | 67.250 | 14 |

### Figures

Conditions: supply 3.3 V, id 250 nA; run: full.

**offset_sigma_ab** - input-referred offset sigma of pair A-B (gate-voltage difference at equal drain currents; sample standard deviation), 40 fixed-seed runs. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (mV) | post (mV) | RC style |
|---|---|---|---|---|
| tt | -40 | 2.628 | 3.027 | ngspice() |
| tt | 27 | 2.636 | 3.036 | ngspice() |
| tt | 100 | 2.65 | 3.051 | ngspice() |
| ss | -40 | 2.628 | 3.028 | ngspice(hrhc) |
| ss | 27 | 2.637 | 3.037 | ngspice(hrhc) |
| ss | 100 | 2.65 | 3.052 | ngspice(hrhc) |
| ff | -40 | 2.627 | 3.026 | ngspice(lrlc) |
| ff | 27 | 2.636 | 3.035 | ngspice(lrlc) |
| ff | 100 | 2.649 | 3.05 | ngspice(lrlc) |
| sf | -40 | 2.626 | 3.025 | ngspice() |
| sf | 27 | 2.635 | 3.035 | ngspice() |
| sf | 100 | 2.649 | 3.05 | ngspice() |
| fs | -40 | 2.629 | 3.028 | ngspice() |
| fs | 27 | 2.637 | 3.037 | ngspice() |
| fs | 100 | 2.65 | 3.052 | ngspice() |

Worst case (the highest: higher is worse): pre 2.65, post 3.052 mV.

**offset_sigma_cd** - input-referred offset sigma of pair C-D (gate-voltage difference at equal drain currents; sample standard deviation), 40 fixed-seed runs. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (mV) | post (mV) | RC style |
|---|---|---|---|---|
| tt | -40 | 2.487 | 2.327 | ngspice() |
| tt | 27 | 2.495 | 2.334 | ngspice() |
| tt | 100 | 2.508 | 2.345 | ngspice() |
| ss | -40 | 2.487 | 2.328 | ngspice(hrhc) |
| ss | 27 | 2.495 | 2.334 | ngspice(hrhc) |
| ss | 100 | 2.508 | 2.346 | ngspice(hrhc) |
| ff | -40 | 2.486 | 2.327 | ngspice(lrlc) |
| ff | 27 | 2.494 | 2.333 | ngspice(lrlc) |
| ff | 100 | 2.507 | 2.345 | ngspice(lrlc) |
| sf | -40 | 2.485 | 2.326 | ngspice() |
| sf | 27 | 2.494 | 2.333 | ngspice() |
| sf | 100 | 2.507 | 2.344 | ngspice() |
| fs | -40 | 2.488 | 2.329 | ngspice() |
| fs | 27 | 2.496 | 2.335 | ngspice() |
| fs | 100 | 2.508 | 2.346 | ngspice() |

Worst case (the highest: higher is worse): pre 2.508, post 2.346 mV.
