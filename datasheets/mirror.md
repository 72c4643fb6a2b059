# mirror

Written by avidcells from a run's results; the specification is spec/mirror.yaml (the library's own limits (design decision mirror_accuracy); the requirements give no figures for primitives).

- Made: 2026-12-17T15:45:54Z
- Commit: a43b0a2
- Command: `python -m avidcells run --mode full --out build/full --jobs 6 --datasheets datasheets --figures figures`
- Tools: magic 8.3.629, netgen 1.5.321, ngspice 45, klayout 0.30.8, xschem 3.4.7, klayout.db (python) 0.30.12
- Kit: sky130A at /opt/pdk/sky130A (Magic tech 1.0.493, sky130_fd_pr afc63d29f811b65b9888b2133fd3348eefc92046)

## mirror_nmos

mirror_nmos: 1:4 nfet mirror, unit W 2.3 um (nf 1) L 20 um.

Parameters: kind = nfet, w = 2.3, l = 20.0, nf = 1, n = 4 (lengths in um); asked for in spec/mirror.yaml.
- L >= 21.7 um puts the Pelgrom sigma of the 1:4 ratio at 1.0% (half the 2% limit; A_VT 8.2 mV um); the models end at L = 20 um, so L = 20 um and sigma 1.08%, still 1.8x under the limit
- W = 2.29 um gives Vov = 250 mV at 250 nA (half the 0.5 V compliance limit; KP 70.0 uA/V2); rounded up to 2.3 um
- Hand analysis (square law, Pelgrom; tt 27 C): Vov 249 mV, Vgs 1.019 V, gm/Id 8.0 /V, mismatch sigma of the ratio 1.08%, ratio error +0.28%, compliance 0.214 V, rout 222 Mohm.

![mirror_nmos layout](mirror_nmos.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of mirror_nmos: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of mirror_nmos: clean |
| LVS (netgen, kit setup) | PASS | LVS mirror_nmos (layout) vs mirror_nmos (schematic): clean, 3 devices, 3 nets |
| geometry (ring, dummies, unit count) | PASS | geometry mirror_nmos: row DOOROOD, ring closed, farthest diffusion 2.43 um from a tap -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | matching mirror_nmos: mirror: 2 devices, centroid error 0.0000 um, 1 orientation(s), 0 pair(s) -- PASS |
| R+C extraction (Magic) | PASS | R+C netlists (resistance on the signal nets; rails VSS with capacitance only): ngspice(), ngspice(hrhc), ngspice(lrlc) |

### Matching

Read from the GDS alone (signoff/matching.py): each device's centroid is that of its channel area, its distance taken from the group's; orientation is the gate's axis and the side of its source; well is the nearest well edge to a gate; SA and SB are the outer gate edges to the ends of the diffusion; routing is the li1, met1 and met2 of a net (the length of its skeleton) and its mcon and via cuts.

Group mirror (centroid: common): common centroid (62.9400, -0.1550) um, centroid error 0.0000 um; rows: dummy out out ref out out dummy; pairs: none. PASS

| device | units | centroid x (um) | centroid y (um) | from common (um) | orientation | well (um) | SA (um) | SB (um) | gate net | gate routing (um) | gate vias | drain net | drain routing (um) | drain vias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref | 1 | 62.9400 | -0.1550 | 0.0000 | gate along y, source right | - | 0.290 | 0.290 | IREF | 359.550 | 283 | IREF | 359.550 | 283 |
| out | 4 | 62.9400 | -0.1550 | 0.0000 | gate along y, source right | - | 0.290 | 0.290 | IREF | 359.550 | 283 | OUT | 170.150 | 28 |

### Figures

Conditions: supply 3.3 V, iref 250 nA, vout 1.65 V, compliance_drop 0.02, sweep_step 10 mV; run: full.

**ratio_error_typ** - systematic ratio error, tt 27 C. Limit |x| <= 2 % (binding; origin: design decision mirror_accuracy). Verdict: **met** Held at one point (tt 27 C).

| corner | temp (C) | pre (%) | post (%) | RC style |
|---|---|---|---|---|
| tt | 27 | 0.3588 | 0.3587 | ngspice() |

Worst case (largest magnitude): pre 0.3588, post 0.3587 %.

**ratio_error_corners** - systematic ratio error over corners and temperature. Limit |x| <= 5 % (binding; origin: design decision mirror_accuracy). Verdict: **met** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (%) | post (%) | RC style |
|---|---|---|---|---|
| tt | -40 | 0.3414 | 0.3414 | ngspice() |
| tt | 27 | 0.3588 | 0.3587 | ngspice() |
| tt | 100 | 0.3989 | 0.3989 | ngspice() |
| ss | -40 | 0.324 | 0.3241 | ngspice(hrhc) |
| ss | 27 | 0.3406 | 0.3407 | ngspice(hrhc) |
| ss | 100 | 0.3784 | 0.3785 | ngspice(hrhc) |
| ff | -40 | 0.3593 | 0.3595 | ngspice(lrlc) |
| ff | 27 | 0.3775 | 0.3777 | ngspice(lrlc) |
| ff | 100 | 0.4202 | 0.4204 | ngspice(lrlc) |
| sf | -40 | 0.3763 | 0.3762 | ngspice() |
| sf | 27 | 0.3957 | 0.3956 | ngspice() |
| sf | 100 | 0.4413 | 0.4412 | ngspice() |
| fs | -40 | 0.3084 | 0.3083 | ngspice() |
| fs | 27 | 0.3244 | 0.3243 | ngspice() |
| fs | 100 | 0.3601 | 0.36 | ngspice() |

Worst case (largest magnitude): pre 0.4413, post 0.4412 %.

**mismatch_sigma** - mismatch sigma of the ratio: sample standard deviation (divisor runs - 1) of Iout/Iref over 40 fixed-seed runs, divided by N. Limit <= 2 % (binding; origin: design decision mirror_accuracy). Verdict: **met** Conditions: runs 40. Held at one point (tt 27 C).

| corner | temp (C) | pre (%) | post (%) | RC style |
|---|---|---|---|---|
| tt | 27 | 1.143 | 1.127 | ngspice() |

Worst case: pre 1.143, post 1.127 %.

**compliance** - compliance (output 2 % under its saturation line), distance from the rail. Limit <= 0.5 V (binding; origin: design decision mirror_accuracy). Verdict: **met** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (V) | post (V) | RC style |
|---|---|---|---|---|
| tt | -40 | 0.2925 | 0.2925 | ngspice() |
| tt | 27 | 0.3202 | 0.3202 | ngspice() |
| tt | 100 | 0.3513 | 0.3514 | ngspice() |
| ss | -40 | 0.2936 | 0.2937 | ngspice(hrhc) |
| ss | 27 | 0.3217 | 0.3217 | ngspice(hrhc) |
| ss | 100 | 0.3532 | 0.3533 | ngspice(hrhc) |
| ff | -40 | 0.2914 | 0.2914 | ngspice(lrlc) |
| ff | 27 | 0.3188 | 0.3189 | ngspice(lrlc) |
| ff | 100 | 0.3495 | 0.3496 | ngspice(lrlc) |
| sf | -40 | 0.2925 | 0.2925 | ngspice() |
| sf | 27 | 0.32 | 0.3201 | ngspice() |
| sf | 100 | 0.3509 | 0.351 | ngspice() |
| fs | -40 | 0.2925 | 0.2925 | ngspice() |
| fs | 27 | 0.3204 | 0.3204 | ngspice() |
| fs | 100 | 0.3518 | 0.3518 | ngspice() |

Worst case: pre 0.3532, post 0.3533 V.

**iout** - output current at 1.65 V. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (uA) | post (uA) | RC style |
|---|---|---|---|---|
| tt | -40 | 1.003 | 1.003 | ngspice() |
| tt | 27 | 1.004 | 1.004 | ngspice() |
| tt | 100 | 1.004 | 1.004 | ngspice() |
| ss | -40 | 1.003 | 1.003 | ngspice(hrhc) |
| ss | 27 | 1.003 | 1.003 | ngspice(hrhc) |
| ss | 100 | 1.004 | 1.004 | ngspice(hrhc) |
| ff | -40 | 1.004 | 1.004 | ngspice(lrlc) |
| ff | 27 | 1.004 | 1.004 | ngspice(lrlc) |
| ff | 100 | 1.004 | 1.004 | ngspice(lrlc) |
| sf | -40 | 1.004 | 1.004 | ngspice() |
| sf | 27 | 1.004 | 1.004 | ngspice() |
| sf | 100 | 1.004 | 1.004 | ngspice() |
| fs | -40 | 1.003 | 1.003 | ngspice() |
| fs | 27 | 1.003 | 1.003 | ngspice() |
| fs | 100 | 1.004 | 1.004 | ngspice() |

Range (both ends matter): pre 1.003 .. 1.004, post 1.003 .. 1.004 uA.

**rout** - output resistance at 1.65 V. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (Mohm) | post (Mohm) | RC style |
|---|---|---|---|---|
| tt | -40 | 211.3 | 211.2 | ngspice() |
| tt | 27 | 230.2 | 230.1 | ngspice() |
| tt | 100 | 242.1 | 242.1 | ngspice() |
| ss | -40 | 212.1 | 212.1 | ngspice(hrhc) |
| ss | 27 | 231 | 230.9 | ngspice(hrhc) |
| ss | 100 | 242.8 | 242.8 | ngspice(hrhc) |
| ff | -40 | 210.4 | 210.4 | ngspice(lrlc) |
| ff | 27 | 229.4 | 229.3 | ngspice(lrlc) |
| ff | 100 | 241.5 | 241.4 | ngspice(lrlc) |
| sf | -40 | 211.2 | 211.2 | ngspice() |
| sf | 27 | 230 | 229.9 | ngspice() |
| sf | 100 | 241.8 | 241.8 | ngspice() |
| fs | -40 | 211.3 | 211.3 | ngspice() |
| fs | 27 | 230.4 | 230.3 | ngspice() |
| fs | 100 | 242.5 | 242.4 | ngspice() |

Worst case (the lowest: lower is worse): pre 210.4, post 210.4 Mohm.

## mirror_pmos

mirror_pmos: 1:4 pfet mirror, unit W 6 um (nf 1) L 20 um.

Parameters: kind = pfet, w = 6.0, l = 20.0, nf = 1, n = 4 (lengths in um); asked for in spec/mirror.yaml.
- L >= 19.7 um puts the Pelgrom sigma of the 1:4 ratio at 1.0% (half the 2% limit; A_VT 12.0 mV um); rounded up to 20 um
- W = 5.93 um gives Vov = 250 mV at 250 nA (half the 0.5 V compliance limit; KP 27.0 uA/V2); rounded up to 6 um
- Hand analysis (square law, Pelgrom; tt 27 C): Vov 248 mV, Vgs 1.198 V, gm/Id 8.0 /V, mismatch sigma of the ratio 0.99%, ratio error +0.56%, compliance 0.213 V, rout 80 Mohm.

![mirror_pmos layout](mirror_pmos.png)

### Sign-off

| check | result | detail |
|---|---|---|
| KLayout DRC (sky130A_mr.drc: feol, beol, offgrid) | PASS | klayout DRC (sky130A_mr.drc) of mirror_pmos: clean, 236 rule categories checked |
| Magic DRC (drc(full)) | PASS | magic DRC (drc(full)) of mirror_pmos: clean |
| LVS (netgen, kit setup) | PASS | LVS mirror_pmos (layout) vs mirror_pmos (schematic): clean, 3 devices, 3 nets |
| geometry (ring, dummies, unit count) | PASS | geometry mirror_pmos: row DOOROOD, ring closed, farthest diffusion 4.30 um from a tap -- PASS |
| matching (centroids, orientation, dummies, well and diffusion distances, routing) | PASS | matching mirror_pmos: mirror: 2 devices, centroid error 0.0000 um, 1 orientation(s), 0 pair(s) -- PASS |
| R+C extraction (Magic) | PASS | R+C netlists (resistance on the signal nets; rails VDD with capacitance only): ngspice(), ngspice(hrhc), ngspice(lrlc) |

### Matching

Read from the GDS alone (signoff/matching.py): each device's centroid is that of its channel area, its distance taken from the group's; orientation is the gate's axis and the side of its source; well is the nearest well edge to a gate; SA and SB are the outer gate edges to the ends of the diffusion; routing is the li1, met1 and met2 of a net (the length of its skeleton) and its mcon and via cuts.

Group mirror (centroid: common): common centroid (62.9400, -0.1800) um, centroid error 0.0000 um; rows: dummy out out ref out out dummy; pairs: none. PASS

| device | units | centroid x (um) | centroid y (um) | from common (um) | orientation | well (um) | SA (um) | SB (um) | gate net | gate routing (um) | gate vias | drain net | drain routing (um) | drain vias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref | 1 | 62.9400 | -0.1800 | 0.0000 | gate along y, source right | 1.630 | 0.290 | 0.290 | IREF | 370.695 | 293 | IREF | 370.695 | 293 |
| out | 4 | 62.9400 | -0.1800 | 0.0000 | gate along y, source right | 1.630 | 0.290 | 0.290 | IREF | 370.695 | 293 | OUT | 199.750 | 68 |

### Figures

Conditions: supply 3.3 V, iref 250 nA, vout 1.65 V, compliance_drop 0.02, sweep_step 10 mV; run: full.

**ratio_error_typ** - systematic ratio error, tt 27 C. Limit |x| <= 2 % (binding; origin: design decision mirror_accuracy). Verdict: **met** Held at one point (tt 27 C).

| corner | temp (C) | pre (%) | post (%) | RC style |
|---|---|---|---|---|
| tt | 27 | 0.952 | 0.9523 | ngspice() |

Worst case (largest magnitude): pre 0.952, post 0.9523 %.

**ratio_error_corners** - systematic ratio error over corners and temperature. Limit |x| <= 5 % (binding; origin: design decision mirror_accuracy). Verdict: **met** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (%) | post (%) | RC style |
|---|---|---|---|---|
| tt | -40 | 0.8841 | 0.8844 | ngspice() |
| tt | 27 | 0.952 | 0.9523 | ngspice() |
| tt | 100 | 1.02 | 1.02 | ngspice() |
| ss | -40 | 0.7665 | 0.7664 | ngspice(hrhc) |
| ss | 27 | 0.8495 | 0.8494 | ngspice(hrhc) |
| ss | 100 | 0.928 | 0.9279 | ngspice(hrhc) |
| ff | -40 | 1.004 | 1.004 | ngspice(lrlc) |
| ff | 27 | 1.056 | 1.056 | ngspice(lrlc) |
| ff | 100 | 1.114 | 1.113 | ngspice(lrlc) |
| sf | -40 | 0.6598 | 0.6601 | ngspice() |
| sf | 27 | 0.7585 | 0.7587 | ngspice() |
| sf | 100 | 0.8481 | 0.8483 | ngspice() |
| fs | -40 | 1.114 | 1.114 | ngspice() |
| fs | 27 | 1.151 | 1.151 | ngspice() |
| fs | 100 | 1.196 | 1.197 | ngspice() |

Worst case (largest magnitude): pre 1.196, post 1.197 %.

**mismatch_sigma** - mismatch sigma of the ratio: sample standard deviation (divisor runs - 1) of Iout/Iref over 40 fixed-seed runs, divided by N. Limit <= 2 % (binding; origin: design decision mirror_accuracy). Verdict: **met** Conditions: runs 40. Held at one point (tt 27 C).

| corner | temp (C) | pre (%) | post (%) | RC style |
|---|---|---|---|---|
| tt | 27 | 1.188 | 1.234 | ngspice() |

Worst case: pre 1.188, post 1.234 %.

**compliance** - compliance (output 2 % under its saturation line), distance from the rail. Limit <= 0.5 V (binding; origin: design decision mirror_accuracy). Verdict: **met** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (V) | post (V) | RC style |
|---|---|---|---|---|
| tt | -40 | 0.2022 | 0.2022 | ngspice() |
| tt | 27 | 0.2289 | 0.229 | ngspice() |
| tt | 100 | 0.2561 | 0.2561 | ngspice() |
| ss | -40 | 0.2035 | 0.2035 | ngspice(hrhc) |
| ss | 27 | 0.2303 | 0.2303 | ngspice(hrhc) |
| ss | 100 | 0.2577 | 0.2577 | ngspice(hrhc) |
| ff | -40 | 0.2008 | 0.2008 | ngspice(lrlc) |
| ff | 27 | 0.2276 | 0.2276 | ngspice(lrlc) |
| ff | 100 | 0.2544 | 0.2544 | ngspice(lrlc) |
| sf | -40 | 0.2037 | 0.2037 | ngspice() |
| sf | 27 | 0.2305 | 0.2306 | ngspice() |
| sf | 100 | 0.2579 | 0.2579 | ngspice() |
| fs | -40 | 0.2006 | 0.2006 | ngspice() |
| fs | 27 | 0.2274 | 0.2274 | ngspice() |
| fs | 100 | 0.2541 | 0.2541 | ngspice() |

Worst case: pre 0.2579, post 0.2579 V.

**iout** - output current at 1.65 V. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (uA) | post (uA) | RC style |
|---|---|---|---|---|
| tt | -40 | 1.009 | 1.009 | ngspice() |
| tt | 27 | 1.01 | 1.01 | ngspice() |
| tt | 100 | 1.01 | 1.01 | ngspice() |
| ss | -40 | 1.008 | 1.008 | ngspice(hrhc) |
| ss | 27 | 1.008 | 1.008 | ngspice(hrhc) |
| ss | 100 | 1.009 | 1.009 | ngspice(hrhc) |
| ff | -40 | 1.01 | 1.01 | ngspice(lrlc) |
| ff | 27 | 1.011 | 1.011 | ngspice(lrlc) |
| ff | 100 | 1.011 | 1.011 | ngspice(lrlc) |
| sf | -40 | 1.007 | 1.007 | ngspice() |
| sf | 27 | 1.008 | 1.008 | ngspice() |
| sf | 100 | 1.008 | 1.008 | ngspice() |
| fs | -40 | 1.011 | 1.011 | ngspice() |
| fs | 27 | 1.012 | 1.012 | ngspice() |
| fs | 100 | 1.012 | 1.012 | ngspice() |

Range (both ends matter): pre 1.007 .. 1.012, post 1.007 .. 1.012 uA.

**rout** - output resistance at 1.65 V. No limit (report). Verdict: **reported** Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (Mohm) | post (Mohm) | RC style |
|---|---|---|---|---|
| tt | -40 | 37.72 | 37.72 | ngspice() |
| tt | 27 | 44.42 | 44.42 | ngspice() |
| tt | 100 | 51.04 | 51.04 | ngspice() |
| ss | -40 | 38.09 | 38.09 | ngspice(hrhc) |
| ss | 27 | 44.85 | 44.84 | ngspice(hrhc) |
| ss | 100 | 51.52 | 51.52 | ngspice(hrhc) |
| ff | -40 | 37.36 | 37.35 | ngspice(lrlc) |
| ff | 27 | 44 | 43.99 | ngspice(lrlc) |
| ff | 100 | 50.56 | 50.56 | ngspice(lrlc) |
| sf | -40 | 38.17 | 38.16 | ngspice() |
| sf | 27 | 44.92 | 44.92 | ngspice() |
| sf | 100 | 51.6 | 51.6 | ngspice() |
| fs | -40 | 37.28 | 37.27 | ngspice() |
| fs | 27 | 43.91 | 43.91 | ngspice() |
| fs | 100 | 50.47 | 50.47 | ngspice() |

Worst case (the lowest: lower is worse): pre 37.28, post 37.27 Mohm.

## Design decisions

Limits set by the library, not by the customer's requirements (spec/origins.yaml):

- mirror_accuracy: the library's own accuracy for its ratioed mirror, since the requirements give no figure for primitives: ratio error within 2 % at tt 27 C and 5 % over every corner and temperature, a mismatch sigma of the ratio of at most 2 % over 40 fixed-seed runs, and a compliance within 0.5 V of its rail, so that the mirrors that bias a block keep its branch currents within a few percent of design at 3.3 V
