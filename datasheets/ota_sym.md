# ota_sym

Written by avidcells from a run's results; the specification is spec/ota_sym.yaml (the customer requirements' OTA table (Customer requirements for avid-cells, the OTA's binding and stretch rows); the milestone report spec/ota_sym.md).

- Made: 2026-12-17T15:45:54Z
- Commit: a43b0a2
- Command: `python -m avidcells run --mode full --out build/full --jobs 6 --datasheets datasheets --figures figures`
- Tools: magic 8.3.629, netgen 1.5.321, ngspice 45, klayout 0.30.8, xschem 3.4.7, klayout.db (python) 0.30.12
- Kit: sky130A at /opt/pdk/sky130A (Magic tech 1.0.493, sky130_fd_pr afc63d29f811b65b9888b2133fd3348eefc92046)

## ota_sym

ota_sym: symmetric OTA with gate-gate common-mode compensation (split tails), PMOS input quad 2x W 1 L 20 um, B = 3, and its twin ota_twin.

Parameters: in_w = 1.0, in_l = 20.0, in_units = 2, load_w = 2.0, load_l = 20.0, out_ratio = 3, bleed_ratio = 3, tail_w = 24.0, tail_l = 20.0, tail_ratio = 6, nb_ratio = 3, pout_w = 1.0, pout_l = 20.0, ext_w = 0.5, ext_l = 20.0, in_arrangement = cc, twin = ota_twin (lengths in um); asked for in spec/ota_sym.yaml.
- input quad, 2 units of W 1 L 20 per device (W/L 0.1) at Iref = 150 nA each: gm/Id 6.3 /V at tt 27 C, inversion coefficient 17 (13 .. 22 over every corner and temperature, from the simulated gm/Id: strong inversion, IC >= 10); L at the models' 20 um for matching and output conductance
- Gm = B gm1: B = 3 puts Gm at ~2.7 uS, the geometric middle of the 1.3 .. 5 uS window, so the -13 %/+20 % spread over corners and temperature keeps 1.5x margin on both sides
- T1b/T2b double the DC current into each load node, which halves the gain (the dissertation's remark); bleeders (NB 1:3 = Iref, two 1:3 mirrors = 1.5 Iref each) take that DC current out of X and Y, so the loads and output branches run at a quarter of the node current: the gain is (gm/Id)(I_node/I_load)/(lambda_n + lambda_p), 59.5 .. 61.5 dB against the 50 dB row, and the supply current falls
- three PMOS diodes on IBIAS carry Iref/3 each; two tails 1:6 give 2 Iref each (Iref per input device).  W 24 L 20 puts the tails in weak inversion (Vdsat ~0.1 V, under the ~0.2 V the input pair leaves them at sf -40 C), where their output conductance hardly moves with Vds: the two tails then match when the input common mode leaves mid-supply (TAIL_AB and TAIL_CD move apart by twice the shift), and the compensated CMRR stays above 110 dB 0.2 V off mid-supply; at W 4 (moderate inversion) it fell under 100 dB there.  Fingers 24 um tall stay inside the mirror's latch-up reach (13.3 um)
- NMOS loads, outputs and bleeders W 2 L 20: long for low output conductance (the gain's lambda_n) and matching of the bleeders, which set the offset
- PMOS output mirror W 1 L 20: the narrow device runs at a higher overdrive, where the PMOS output conductance per amp is lowest (lambda_p ~0.009 /V against ~0.018 at W 4)
- extractor T13/T14 W 0.5 L 20 from VDD to VC and T15 two such units as a diode from VC to VSS, well on VC: like devices at the same overdrive give vc = VDD - vcm and a gain of -1 (Eext ~0.01) at every corner; the narrowest long device keeps its ~0.4 uA of supply current inside the budget
- Hand analysis (square law from the kit constants, tt 27 C): supply 1.68 uA, Gm 2.69 uS, DC gain 56.9 dB, UGF 42.8 kHz at 10 pF, phase margin 82 deg; the milestone report spec/ota_sym.md gives the reasons for each size and row.

### Figures

Conditions: supply 3.3 V, iref 150 nA, load_buffer 10 pF, cmrr_frequency 50 Hz; run: full.

**supply_current** - supply current. Limit <= 3 uA (binding; origin: Customer requirements for avid-cells, the OTA's binding rows: supply current at most 3 uA). Verdict: **INCOMPLETE** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 1.681 uA met; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (uA) | post (uA) | RC style |
|---|---|---|---|---|
| tt | -40 | 1.457 | - | ngspice() |
| tt | 27 | 1.528 | - | ngspice() |
| tt | 100 | 1.592 | - | ngspice() |
| ss | -40 | 1.381 | - | ngspice(hrhc) |
| ss | 27 | 1.457 | - | ngspice(hrhc) |
| ss | 100 | 1.524 | - | ngspice(hrhc) |
| ff | -40 | 1.543 | - | ngspice(lrlc) |
| ff | 27 | 1.607 | - | ngspice(lrlc) |
| ff | 100 | 1.667 | - | ngspice(lrlc) |
| sf | -40 | 1.348 | - | ngspice() |
| sf | 27 | 1.435 | - | ngspice() |
| sf | 100 | 1.51 | - | ngspice() |
| fs | -40 | 1.577 | - | ngspice() |
| fs | 27 | 1.629 | - | ngspice() |
| fs | 100 | 1.681 | - | ngspice() |

Worst case: pre 1.681 uA.

**dc_gain** - DC differential gain. Limit >= 50 dB (binding; origin: Customer requirements for avid-cells, the OTA's binding rows: DC differential gain at least 50 dB). Verdict: **INCOMPLETE** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 59.46 dB met; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 61.18 | - | ngspice() |
| tt | 27 | 60.2 | - | ngspice() |
| tt | 100 | 59.61 | - | ngspice() |
| ss | -40 | 61.11 | - | ngspice(hrhc) |
| ss | 27 | 60.09 | - | ngspice(hrhc) |
| ss | 100 | 59.48 | - | ngspice(hrhc) |
| ff | -40 | 61.26 | - | ngspice(lrlc) |
| ff | 27 | 60.3 | - | ngspice(lrlc) |
| ff | 100 | 59.73 | - | ngspice(lrlc) |
| sf | -40 | 61.55 | - | ngspice() |
| sf | 27 | 60.43 | - | ngspice() |
| sf | 100 | 59.77 | - | ngspice() |
| fs | -40 | 60.88 | - | ngspice() |
| fs | 27 | 60 | - | ngspice() |
| fs | 100 | 59.46 | - | ngspice() |

Worst case: pre 59.46 dB.

**gm** - transconductance Gm. Limit 1.3 .. 5 uS (binding; origin: Customer requirements for avid-cells, the OTA's binding rows: Gm between 1.3 and 5 uS). Verdict: **INCOMPLETE** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 2.324 uS met; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (uS) | post (uS) | RC style |
|---|---|---|---|---|
| tt | -40 | 3.099 | - | ngspice() |
| tt | 27 | 2.686 | - | ngspice() |
| tt | 100 | 2.399 | - | ngspice() |
| ss | -40 | 3.005 | - | ngspice(hrhc) |
| ss | 27 | 2.604 | - | ngspice(hrhc) |
| ss | 100 | 2.324 | - | ngspice(hrhc) |
| ff | -40 | 3.194 | - | ngspice(lrlc) |
| ff | 27 | 2.769 | - | ngspice(lrlc) |
| ff | 100 | 2.473 | - | ngspice(lrlc) |
| sf | -40 | 3.045 | - | ngspice() |
| sf | 27 | 2.648 | - | ngspice() |
| sf | 100 | 2.37 | - | ngspice() |
| fs | -40 | 3.153 | - | ngspice() |
| fs | 27 | 2.725 | - | ngspice() |
| fs | 100 | 2.428 | - | ngspice() |

Worst case: pre 2.324 uS.

**cmrr_50hz_margin** - CMRR at 50 Hz above the uncompensated twin, tt. Limit >= 20 dB (binding; origin: Customer requirements for avid-cells, the OTA's binding rows: CMRR at 50 Hz at least 20 dB above the twin at typical). Verdict: **INCOMPLETE** Conditions: frequency 50. Held at one point (tt 27 C).

Status: pre: 40.16 dB met; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | 27 | 40.16 | - | ngspice() |

Worst case: pre 40.16 dB.

**cmrr_median_mc** - median CMRR at 50 Hz over 40 fixed-seed mismatch runs, at every corner and temperature. Limit >= 70 dB (binding; origin: Customer requirements for avid-cells, the OTA's binding rows: median CMRR at least 70 dB over 40 fixed-seed mismatch runs). Verdict: **INCOMPLETE** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures, 40 seeds each).

Status: pre: 77.47 dB met; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 79.29 | - | ngspice() |
| tt | 27 | 87.33 | - | ngspice() |
| tt | 100 | 105 | - | ngspice() |
| ss | -40 | 78.47 | - | ngspice(hrhc) |
| ss | 27 | 86.13 | - | ngspice(hrhc) |
| ss | 100 | 108.8 | - | ngspice(hrhc) |
| ff | -40 | 79.87 | - | ngspice(lrlc) |
| ff | 27 | 88.21 | - | ngspice(lrlc) |
| ff | 100 | 102.8 | - | ngspice(lrlc) |
| sf | -40 | 77.47 | - | ngspice() |
| sf | 27 | 85.45 | - | ngspice() |
| sf | 100 | 115.4 | - | ngspice() |
| fs | -40 | 80.28 | - | ngspice() |
| fs | 27 | 88.33 | - | ngspice() |
| fs | 100 | 102.8 | - | ngspice() |

Worst case: pre 77.47 dB.

**ugf_buffer** - unity-gain frequency, buffer connection, 10 pF. Limit >= 10 kHz (binding; origin: Customer requirements for avid-cells, the OTA's binding rows: unity-gain frequency at least 10 kHz in buffer connection). Verdict: **INCOMPLETE** Conditions: connection buffer, load 1e-11. Held at 15 points (5 corners x 3 temperatures).

Status: pre: 36.36 kHz met; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (kHz) | post (kHz) | RC style |
|---|---|---|---|---|
| tt | -40 | 48.33 | - | ngspice() |
| tt | 27 | 41.99 | - | ngspice() |
| tt | 100 | 37.52 | - | ngspice() |
| ss | -40 | 46.86 | - | ngspice(hrhc) |
| ss | 27 | 40.7 | - | ngspice(hrhc) |
| ss | 100 | 36.36 | - | ngspice(hrhc) |
| ff | -40 | 49.79 | - | ngspice(lrlc) |
| ff | 27 | 43.27 | - | ngspice(lrlc) |
| ff | 100 | 38.67 | - | ngspice(lrlc) |
| sf | -40 | 47.43 | - | ngspice() |
| sf | 27 | 41.37 | - | ngspice() |
| sf | 100 | 37.06 | - | ngspice() |
| fs | -40 | 49.21 | - | ngspice() |
| fs | 27 | 42.61 | - | ngspice() |
| fs | 100 | 37.98 | - | ngspice() |

Worst case: pre 36.36 kHz.

**phase_margin_buffer** - phase margin, buffer connection, 10 pF. Limit >= 60 deg (binding; origin: Customer requirements for avid-cells, the OTA's binding rows: at least 60 degrees of phase margin in buffer connection). Verdict: **INCOMPLETE** Conditions: connection buffer, load 1e-11. Held at 15 points (5 corners x 3 temperatures).

Status: pre: 78.22 deg met; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (deg) | post (deg) | RC style |
|---|---|---|---|---|
| tt | -40 | 78.73 | - | ngspice() |
| tt | 27 | 79.73 | - | ngspice() |
| tt | 100 | 80.15 | - | ngspice() |
| ss | -40 | 78.83 | - | ngspice(hrhc) |
| ss | 27 | 79.86 | - | ngspice(hrhc) |
| ss | 100 | 80.29 | - | ngspice(hrhc) |
| ff | -40 | 78.62 | - | ngspice(lrlc) |
| ff | 27 | 79.61 | - | ngspice(lrlc) |
| ff | 100 | 80.02 | - | ngspice(lrlc) |
| sf | -40 | 78.22 | - | ngspice() |
| sf | 27 | 79.49 | - | ngspice() |
| sf | 100 | 80.01 | - | ngspice() |
| fs | -40 | 79.12 | - | ngspice() |
| fs | 27 | 79.94 | - | ngspice() |
| fs | 100 | 80.27 | - | ngspice() |

Worst case: pre 78.22 deg.

**single_operating_point** - stable states in buffer connection (transients from five output voltages across the supply and a supply ramp; a second state fails the block). Limit <= 1 count (binding; origin: design decision single_operating_point). Verdict: **INCOMPLETE** Conditions: connection buffer, load 1e-11. Held at 15 points (5 corners x 3 temperatures).

Status: pre: 1.000 count met; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (count) | post (count) | RC style |
|---|---|---|---|---|
| tt | -40 | 1 | - | ngspice() |
| tt | 27 | 1 | - | ngspice() |
| tt | 100 | 1 | - | ngspice() |
| ss | -40 | 1 | - | ngspice(hrhc) |
| ss | 27 | 1 | - | ngspice(hrhc) |
| ss | 100 | 1 | - | ngspice(hrhc) |
| ff | -40 | 1 | - | ngspice(lrlc) |
| ff | 27 | 1 | - | ngspice(lrlc) |
| ff | 100 | 1 | - | ngspice(lrlc) |
| sf | -40 | 1 | - | ngspice() |
| sf | 27 | 1 | - | ngspice() |
| sf | 100 | 1 | - | ngspice() |
| fs | -40 | 1 | - | ngspice() |
| fs | 27 | 1 | - | ngspice() |
| fs | 100 | 1 | - | ngspice() |

Worst case: pre 1 count.

**cmrr_50hz** - CMRR at 50 Hz, output held at mid-supply (two-source method). No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 136.9 dB reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 144.7 | - | ngspice() |
| tt | 27 | 152.2 | - | ngspice() |
| tt | 100 | 146.3 | - | ngspice() |
| ss | -40 | 151.7 | - | ngspice(hrhc) |
| ss | 27 | 139.3 | - | ngspice(hrhc) |
| ss | 100 | 138.2 | - | ngspice(hrhc) |
| ff | -40 | 138.5 | - | ngspice(lrlc) |
| ff | 27 | 148.9 | - | ngspice(lrlc) |
| ff | 100 | 161.9 | - | ngspice(lrlc) |
| sf | -40 | 146.8 | - | ngspice() |
| sf | 27 | 138.9 | - | ngspice() |
| sf | 100 | 138.4 | - | ngspice() |
| fs | -40 | 136.9 | - | ngspice() |
| fs | 27 | 145.8 | - | ngspice() |
| fs | 100 | 155.4 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 136.9 dB.

**twin_cmrr_50hz** - the twin's CMRR at 50 Hz, output held at mid-supply. No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 96.78 dB reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 104.5 | - | ngspice() |
| tt | 27 | 112.1 | - | ngspice() |
| tt | 100 | 106.2 | - | ngspice() |
| ss | -40 | 112.9 | - | ngspice(hrhc) |
| ss | 27 | 100.3 | - | ngspice(hrhc) |
| ss | 100 | 99.04 | - | ngspice(hrhc) |
| ff | -40 | 97.72 | - | ngspice(lrlc) |
| ff | 27 | 108.2 | - | ngspice(lrlc) |
| ff | 100 | 121.4 | - | ngspice(lrlc) |
| sf | -40 | 106.4 | - | ngspice() |
| sf | 27 | 98.61 | - | ngspice() |
| sf | 100 | 98.21 | - | ngspice() |
| fs | -40 | 96.78 | - | ngspice() |
| fs | 27 | 105.8 | - | ngspice() |
| fs | 100 | 115.6 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 96.78 dB.

**cmrr_50hz_min_mc** - lowest CMRR at 50 Hz of the 40 fixed-seed mismatch runs. No limit (report). Verdict: **reported in part** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures, 40 seeds each).

Status: pre: 65.33 dB reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 67.41 | - | ngspice() |
| tt | 27 | 75.49 | - | ngspice() |
| tt | 100 | 93.41 | - | ngspice() |
| ss | -40 | 66.52 | - | ngspice(hrhc) |
| ss | 27 | 74.29 | - | ngspice(hrhc) |
| ss | 100 | 99.28 | - | ngspice(hrhc) |
| ff | -40 | 68.01 | - | ngspice(lrlc) |
| ff | 27 | 76.38 | - | ngspice(lrlc) |
| ff | 100 | 91.28 | - | ngspice(lrlc) |
| sf | -40 | 65.33 | - | ngspice() |
| sf | 27 | 73.4 | - | ngspice() |
| sf | 100 | 99.43 | - | ngspice() |
| fs | -40 | 68.42 | - | ngspice() |
| fs | 27 | 76.56 | - | ngspice() |
| fs | 100 | 91.05 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 65.33 dB.

**cmrr_50hz_p10_mc** - 10th percentile of the CMRR at 50 Hz over the 40 mismatch runs. No limit (report). Verdict: **reported in part** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures, 40 seeds each).

Status: pre: 68.63 dB reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 70.73 | - | ngspice() |
| tt | 27 | 78.79 | - | ngspice() |
| tt | 100 | 97.91 | - | ngspice() |
| ss | -40 | 69.81 | - | ngspice(hrhc) |
| ss | 27 | 77.54 | - | ngspice(hrhc) |
| ss | 100 | 102.4 | - | ngspice(hrhc) |
| ff | -40 | 71.35 | - | ngspice(lrlc) |
| ff | 27 | 79.71 | - | ngspice(lrlc) |
| ff | 100 | 95.11 | - | ngspice(lrlc) |
| sf | -40 | 68.63 | - | ngspice() |
| sf | 27 | 76.66 | - | ngspice() |
| sf | 100 | 107 | - | ngspice() |
| fs | -40 | 71.76 | - | ngspice() |
| fs | 27 | 79.87 | - | ngspice() |
| fs | 100 | 94.9 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 68.63 dB.

**twin_cmrr_median_mc** - the twin's median CMRR at 50 Hz over the same 40 seeds. No limit (report). Verdict: **reported in part** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures, 40 seeds each).

Status: pre: 68.14 dB reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 69.92 | - | ngspice() |
| tt | 27 | 73.8 | - | ngspice() |
| tt | 100 | 77.53 | - | ngspice() |
| ss | -40 | 69.24 | - | ngspice(hrhc) |
| ss | 27 | 73.16 | - | ngspice(hrhc) |
| ss | 100 | 76.93 | - | ngspice(hrhc) |
| ff | -40 | 70.57 | - | ngspice(lrlc) |
| ff | 27 | 74.3 | - | ngspice(lrlc) |
| ff | 100 | 77.54 | - | ngspice(lrlc) |
| sf | -40 | 68.14 | - | ngspice() |
| sf | 27 | 72.56 | - | ngspice() |
| sf | 100 | 76.55 | - | ngspice() |
| fs | -40 | 71 | - | ngspice() |
| fs | 27 | 74.55 | - | ngspice() |
| fs | 100 | 77.61 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 68.14 dB.

**cmrr_margin_mc** - median CMRR of the compensated OTA above the twin's, 40 mismatch runs. No limit (report). Verdict: **reported in part** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures).

Status: pre: 9.233 dB reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 9.371 | - | ngspice() |
| tt | 27 | 13.53 | - | ngspice() |
| tt | 100 | 27.51 | - | ngspice() |
| ss | -40 | 9.233 | - | ngspice(hrhc) |
| ss | 27 | 12.97 | - | ngspice(hrhc) |
| ss | 100 | 31.84 | - | ngspice(hrhc) |
| ff | -40 | 9.296 | - | ngspice(lrlc) |
| ff | 27 | 13.91 | - | ngspice(lrlc) |
| ff | 100 | 25.26 | - | ngspice(lrlc) |
| sf | -40 | 9.336 | - | ngspice() |
| sf | 27 | 12.89 | - | ngspice() |
| sf | 100 | 38.87 | - | ngspice() |
| fs | -40 | 9.284 | - | ngspice() |
| fs | 27 | 13.79 | - | ngspice() |
| fs | 100 | 25.14 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 9.233 dB.

**psrr_50hz** - PSRR at 50 Hz (VDD), output held at mid-supply. No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 59.67 dB reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 61.37 | - | ngspice() |
| tt | 27 | 60.39 | - | ngspice() |
| tt | 100 | 59.86 | - | ngspice() |
| ss | -40 | 61.24 | - | ngspice(hrhc) |
| ss | 27 | 60.23 | - | ngspice(hrhc) |
| ss | 100 | 59.67 | - | ngspice(hrhc) |
| ff | -40 | 61.52 | - | ngspice(lrlc) |
| ff | 27 | 60.55 | - | ngspice(lrlc) |
| ff | 100 | 60.03 | - | ngspice(lrlc) |
| sf | -40 | 61.66 | - | ngspice() |
| sf | 27 | 60.55 | - | ngspice() |
| sf | 100 | 59.94 | - | ngspice() |
| fs | -40 | 61.16 | - | ngspice() |
| fs | 27 | 60.27 | - | ngspice() |
| fs | 100 | 59.78 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 59.67 dB.

**input_inversion** - inversion coefficient of the input device (from its gm/Id, EKV); strong inversion is 10 or more. No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 13.44 1 reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (1) | post (1) | RC style |
|---|---|---|---|---|
| tt | -40 | 20.96 | - | ngspice() |
| tt | 27 | 17.35 | - | ngspice() |
| tt | 100 | 14.26 | - | ngspice() |
| ss | -40 | 22.13 | - | ngspice(hrhc) |
| ss | 27 | 18.39 | - | ngspice(hrhc) |
| ss | 100 | 15.17 | - | ngspice(hrhc) |
| ff | -40 | 19.89 | - | ngspice(lrlc) |
| ff | 27 | 16.4 | - | ngspice(lrlc) |
| ff | 100 | 13.44 | - | ngspice(lrlc) |
| sf | -40 | 21.15 | - | ngspice() |
| sf | 27 | 17.48 | - | ngspice() |
| sf | 100 | 14.35 | - | ngspice() |
| fs | -40 | 20.76 | - | ngspice() |
| fs | 27 | 17.2 | - | ngspice() |
| fs | 100 | 14.16 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 13.44 1.

**twin_supply_current** - the twin's supply current. No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 1.188 uA reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (uA) | post (uA) | RC style |
|---|---|---|---|---|
| tt | -40 | 1.064 | - | ngspice() |
| tt | 27 | 1.126 | - | ngspice() |
| tt | 100 | 1.172 | - | ngspice() |
| ss | -40 | 1.056 | - | ngspice(hrhc) |
| ss | 27 | 1.119 | - | ngspice(hrhc) |
| ss | 100 | 1.166 | - | ngspice(hrhc) |
| ff | -40 | 1.071 | - | ngspice(lrlc) |
| ff | 27 | 1.132 | - | ngspice(lrlc) |
| ff | 100 | 1.178 | - | ngspice(lrlc) |
| sf | -40 | 1.04 | - | ngspice() |
| sf | 27 | 1.106 | - | ngspice() |
| sf | 100 | 1.156 | - | ngspice() |
| fs | -40 | 1.087 | - | ngspice() |
| fs | 27 | 1.145 | - | ngspice() |
| fs | 100 | 1.188 | - | ngspice() |

Worst case (the highest: higher is worse): pre 1.188 uA.

**twin_gm** - the twin's transconductance Gm (twice the compensated OTA's by design). No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 4.647 .. 6.387 uS reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (uS) | post (uS) | RC style |
|---|---|---|---|---|
| tt | -40 | 6.199 | - | ngspice() |
| tt | 27 | 5.373 | - | ngspice() |
| tt | 100 | 4.797 | - | ngspice() |
| ss | -40 | 6.009 | - | ngspice(hrhc) |
| ss | 27 | 5.207 | - | ngspice(hrhc) |
| ss | 100 | 4.647 | - | ngspice(hrhc) |
| ff | -40 | 6.387 | - | ngspice(lrlc) |
| ff | 27 | 5.538 | - | ngspice(lrlc) |
| ff | 100 | 4.946 | - | ngspice(lrlc) |
| sf | -40 | 6.091 | - | ngspice() |
| sf | 27 | 5.296 | - | ngspice() |
| sf | 100 | 4.74 | - | ngspice() |
| fs | -40 | 6.306 | - | ngspice() |
| fs | 27 | 5.45 | - | ngspice() |
| fs | 100 | 4.855 | - | ngspice() |

Range (both ends matter): pre 4.647 .. 6.387 uS.

**twin_dc_gain** - the twin's DC differential gain. No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 65.48 dB reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 67.2 | - | ngspice() |
| tt | 27 | 66.22 | - | ngspice() |
| tt | 100 | 65.63 | - | ngspice() |
| ss | -40 | 67.13 | - | ngspice(hrhc) |
| ss | 27 | 66.12 | - | ngspice(hrhc) |
| ss | 100 | 65.51 | - | ngspice(hrhc) |
| ff | -40 | 67.28 | - | ngspice(lrlc) |
| ff | 27 | 66.32 | - | ngspice(lrlc) |
| ff | 100 | 65.75 | - | ngspice(lrlc) |
| sf | -40 | 67.57 | - | ngspice() |
| sf | 27 | 66.45 | - | ngspice() |
| sf | 100 | 65.79 | - | ngspice() |
| fs | -40 | 66.9 | - | ngspice() |
| fs | 27 | 66.02 | - | ngspice() |
| fs | 100 | 65.48 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 65.48 dB.

**twin_ugf_buffer** - the twin's unity-gain frequency, buffer connection, 10 pF. No limit (report). Verdict: **reported in part** Conditions: connection buffer, load 1e-11. Held at 15 points (5 corners x 3 temperatures).

Status: pre: 70.78 kHz reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (kHz) | post (kHz) | RC style |
|---|---|---|---|---|
| tt | -40 | 93.33 | - | ngspice() |
| tt | 27 | 81.51 | - | ngspice() |
| tt | 100 | 72.99 | - | ngspice() |
| ss | -40 | 90.57 | - | ngspice(hrhc) |
| ss | 27 | 79.08 | - | ngspice(hrhc) |
| ss | 100 | 70.78 | - | ngspice(hrhc) |
| ff | -40 | 96.08 | - | ngspice(lrlc) |
| ff | 27 | 83.93 | - | ngspice(lrlc) |
| ff | 100 | 75.17 | - | ngspice(lrlc) |
| sf | -40 | 91.34 | - | ngspice() |
| sf | 27 | 80.22 | - | ngspice() |
| sf | 100 | 72.05 | - | ngspice() |
| fs | -40 | 95.23 | - | ngspice() |
| fs | 27 | 82.8 | - | ngspice() |
| fs | 100 | 73.93 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 70.78 kHz.

**twin_phase_margin_buffer** - the twin's phase margin, buffer connection, 10 pF. No limit (report). Verdict: **reported in part** Conditions: connection buffer, load 1e-11. Held at 15 points (5 corners x 3 temperatures).

Status: pre: 67.62 deg reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (deg) | post (deg) | RC style |
|---|---|---|---|---|
| tt | -40 | 68.5 | - | ngspice() |
| tt | 27 | 70.25 | - | ngspice() |
| tt | 100 | 70.98 | - | ngspice() |
| ss | -40 | 68.66 | - | ngspice(hrhc) |
| ss | 27 | 70.46 | - | ngspice(hrhc) |
| ss | 100 | 71.22 | - | ngspice(hrhc) |
| ff | -40 | 68.32 | - | ngspice(lrlc) |
| ff | 27 | 70.03 | - | ngspice(lrlc) |
| ff | 100 | 70.75 | - | ngspice(lrlc) |
| sf | -40 | 67.62 | - | ngspice() |
| sf | 27 | 69.81 | - | ngspice() |
| sf | 100 | 70.73 | - | ngspice() |
| fs | -40 | 69.18 | - | ngspice() |
| fs | 27 | 70.61 | - | ngspice() |
| fs | 100 | 71.2 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 67.62 deg.

**input_noise** - input-referred noise, 0.5 Hz to 500 Hz (.noise, open loop with the output at mid-supply). No limit (stretch; origin: Customer requirements for avid-cells, stretch rows: input noise over 0.5 Hz to 500 Hz). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 30.99 uVrms reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (uVrms) | post (uVrms) | RC style |
|---|---|---|---|---|
| tt | -40 | 25.86 | - | ngspice() |
| tt | 27 | 28.15 | - | ngspice() |
| tt | 100 | 30.03 | - | ngspice() |
| ss | -40 | 26.64 | - | ngspice(hrhc) |
| ss | 27 | 29.02 | - | ngspice(hrhc) |
| ss | 100 | 30.99 | - | ngspice(hrhc) |
| ff | -40 | 25.13 | - | ngspice(lrlc) |
| ff | 27 | 27.33 | - | ngspice(lrlc) |
| ff | 100 | 29.14 | - | ngspice(lrlc) |
| sf | -40 | 26 | - | ngspice() |
| sf | 27 | 28.27 | - | ngspice() |
| sf | 100 | 30.14 | - | ngspice() |
| fs | -40 | 25.71 | - | ngspice() |
| fs | 27 | 28.01 | - | ngspice() |
| fs | 100 | 29.91 | - | ngspice() |

Worst case (the highest: higher is worse): pre 30.99 uVrms.

**thd** - THD of a buffered 50 Hz sine of 0.5 Vpp around mid-supply, 10 pF, by FFT (harmonics 2 to 9). No limit (stretch; origin: Customer requirements for avid-cells, stretch rows: THD of a buffered sine by FFT). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 0.02531 % reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (%) | post (%) | RC style |
|---|---|---|---|---|
| tt | -40 | 0.002845 | - | ngspice() |
| tt | 27 | 0.0008295 | - | ngspice() |
| tt | 100 | 0.000721 | - | ngspice() |
| ss | -40 | 0.008179 | - | ngspice(hrhc) |
| ss | 27 | 0.001971 | - | ngspice(hrhc) |
| ss | 100 | 0.001025 | - | ngspice(hrhc) |
| ff | -40 | 0.001202 | - | ngspice(lrlc) |
| ff | 27 | 0.0004653 | - | ngspice(lrlc) |
| ff | 100 | 0.000612 | - | ngspice(lrlc) |
| sf | -40 | 0.02531 | - | ngspice() |
| sf | 27 | 0.004175 | - | ngspice() |
| sf | 100 | 0.001416 | - | ngspice() |
| fs | -40 | 0.0006953 | - | ngspice() |
| fs | 27 | 0.0004085 | - | ngspice() |
| fs | 100 | 0.0006211 | - | ngspice() |

Worst case (the highest: higher is worse): pre 0.02531 %.

**linear_output_range** - linear output range, buffer connection (the output span where the gain error stays within 1 %). No limit (stretch; origin: Customer requirements for avid-cells, stretch rows: linear output range). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 0.4907 V reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (V) | post (V) | RC style |
|---|---|---|---|---|
| tt | -40 | 0.6474 | - | ngspice() |
| tt | 27 | 0.8302 | - | ngspice() |
| tt | 100 | 1.019 | - | ngspice() |
| ss | -40 | 0.5702 | - | ngspice(hrhc) |
| ss | 27 | 0.7501 | - | ngspice(hrhc) |
| ss | 100 | 0.9347 | - | ngspice(hrhc) |
| ff | -40 | 0.726 | - | ngspice(lrlc) |
| ff | 27 | 0.9021 | - | ngspice(lrlc) |
| ff | 100 | 1.12 | - | ngspice(lrlc) |
| sf | -40 | 0.4907 | - | ngspice() |
| sf | 27 | 0.6716 | - | ngspice() |
| sf | 100 | 0.8668 | - | ngspice() |
| fs | -40 | 0.8033 | - | ngspice() |
| fs | 27 | 0.9786 | - | ngspice() |
| fs | 100 | 1.209 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 0.4907 V.

**twin_input_noise** - the twin's input-referred noise, 0.5 Hz to 500 Hz. No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 15.49 uVrms reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (uVrms) | post (uVrms) | RC style |
|---|---|---|---|---|
| tt | -40 | 12.93 | - | ngspice() |
| tt | 27 | 14.07 | - | ngspice() |
| tt | 100 | 15.02 | - | ngspice() |
| ss | -40 | 13.32 | - | ngspice(hrhc) |
| ss | 27 | 14.51 | - | ngspice(hrhc) |
| ss | 100 | 15.49 | - | ngspice(hrhc) |
| ff | -40 | 12.56 | - | ngspice(lrlc) |
| ff | 27 | 13.66 | - | ngspice(lrlc) |
| ff | 100 | 14.57 | - | ngspice(lrlc) |
| sf | -40 | 13 | - | ngspice() |
| sf | 27 | 14.14 | - | ngspice() |
| sf | 100 | 15.07 | - | ngspice() |
| fs | -40 | 12.85 | - | ngspice() |
| fs | 27 | 14 | - | ngspice() |
| fs | 100 | 14.96 | - | ngspice() |

Worst case (the highest: higher is worse): pre 15.49 uVrms.

**thd_100mvpp** - THD of a buffered 50 Hz sine of 0.1 Vpp, by FFT. No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 0.0001656 % reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (%) | post (%) | RC style |
|---|---|---|---|---|
| tt | -40 | 9.995e-05 | - | ngspice() |
| tt | 27 | 9.003e-05 | - | ngspice() |
| tt | 100 | 0.0001314 | - | ngspice() |
| ss | -40 | 0.0001197 | - | ngspice(hrhc) |
| ss | 27 | 0.0001245 | - | ngspice(hrhc) |
| ss | 100 | 0.0001531 | - | ngspice(hrhc) |
| ff | -40 | 9.312e-05 | - | ngspice(lrlc) |
| ff | 27 | 7.547e-05 | - | ngspice(lrlc) |
| ff | 100 | 0.0001205 | - | ngspice(lrlc) |
| sf | -40 | 0.0001567 | - | ngspice() |
| sf | 27 | 0.0001556 | - | ngspice() |
| sf | 100 | 0.0001656 | - | ngspice() |
| fs | -40 | 8.877e-05 | - | ngspice() |
| fs | 27 | 7.769e-05 | - | ngspice() |
| fs | 100 | 0.0001233 | - | ngspice() |

Worst case (the highest: higher is worse): pre 0.0001656 %.

**thd_1vpp** - THD of a buffered 50 Hz sine of 1 Vpp, by FFT. No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 17.25 % reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (%) | post (%) | RC style |
|---|---|---|---|---|
| tt | -40 | 11.19 | - | ngspice() |
| tt | 27 | 4.706 | - | ngspice() |
| tt | 100 | 0.02578 | - | ngspice() |
| ss | -40 | 14.28 | - | ngspice(hrhc) |
| ss | 27 | 7.871 | - | ngspice(hrhc) |
| ss | 100 | 0.8645 | - | ngspice(hrhc) |
| ff | -40 | 8.118 | - | ngspice(lrlc) |
| ff | 27 | 1.737 | - | ngspice(lrlc) |
| ff | 100 | 0.01211 | - | ngspice(lrlc) |
| sf | -40 | 17.25 | - | ngspice() |
| sf | 27 | 10.69 | - | ngspice() |
| sf | 100 | 3.194 | - | ngspice() |
| fs | -40 | 5.185 | - | ngspice() |
| fs | 27 | 0.03239 | - | ngspice() |
| fs | 100 | 0.006081 | - | ngspice() |

Worst case (the highest: higher is worse): pre 17.25 %.

**twin_thd** - the twin's THD of a buffered 50 Hz sine of 0.5 Vpp, by FFT. No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 2.685 % reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (%) | post (%) | RC style |
|---|---|---|---|---|
| tt | -40 | 0.003142 | - | ngspice() |
| tt | 27 | 0.00212 | - | ngspice() |
| tt | 100 | 0.001672 | - | ngspice() |
| ss | -40 | 0.003744 | - | ngspice(hrhc) |
| ss | 27 | 0.003143 | - | ngspice(hrhc) |
| ss | 100 | 0.001999 | - | ngspice(hrhc) |
| ff | -40 | 0.002231 | - | ngspice(lrlc) |
| ff | 27 | 0.00175 | - | ngspice(lrlc) |
| ff | 100 | 0.00152 | - | ngspice(lrlc) |
| sf | -40 | 2.685 | - | ngspice() |
| sf | 27 | 0.004711 | - | ngspice() |
| sf | 100 | 0.002395 | - | ngspice() |
| fs | -40 | 0.00198 | - | ngspice() |
| fs | 27 | 0.001658 | - | ngspice() |
| fs | 100 | 0.001499 | - | ngspice() |

Worst case (the highest: higher is worse): pre 2.685 %.

**gm_linear_range** - input linear range of Gm (the differential span where Gm stays within 10 % of its peak). No limit (report). Verdict: **reported in part** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 0.1096 V reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (V) | post (V) | RC style |
|---|---|---|---|---|
| tt | -40 | 0.1176 | - | ngspice() |
| tt | 27 | 0.1702 | - | ngspice() |
| tt | 100 | 0.217 | - | ngspice() |
| ss | -40 | 0.1198 | - | ngspice(hrhc) |
| ss | 27 | 0.1739 | - | ngspice(hrhc) |
| ss | 100 | 0.2227 | - | ngspice(hrhc) |
| ff | -40 | 0.1159 | - | ngspice(lrlc) |
| ff | 27 | 0.1665 | - | ngspice(lrlc) |
| ff | 100 | 0.2115 | - | ngspice(lrlc) |
| sf | -40 | 0.1096 | - | ngspice() |
| sf | 27 | 0.1626 | - | ngspice() |
| sf | 100 | 0.2095 | - | ngspice() |
| fs | -40 | 0.1254 | - | ngspice() |
| fs | 27 | 0.177 | - | ngspice() |
| fs | 100 | 0.2239 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 0.1096 V.

**cmrr_against_temperature** - CMRR at 50 Hz against temperature, -40 to 100 C in steps of 10 C, output held. No limit (report). Verdict: **reported in part** Held at 75 points (5 corners x 15 temperatures).

Status: pre: 136.9 dB reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 144.7 | - | ngspice() |
| tt | -30 | 148.2 | - | ngspice() |
| tt | -20 | 152.7 | - | ngspice() |
| tt | -10 | 159.6 | - | ngspice() |
| tt | 0 | 166.3 | - | ngspice() |
| tt | 10 | 158.3 | - | ngspice() |
| tt | 20 | 154.1 | - | ngspice() |
| tt | 30 | 151.6 | - | ngspice() |
| tt | 40 | 150 | - | ngspice() |
| tt | 50 | 148.8 | - | ngspice() |
| tt | 60 | 148 | - | ngspice() |
| tt | 70 | 147.3 | - | ngspice() |
| tt | 80 | 146.9 | - | ngspice() |
| tt | 90 | 146.5 | - | ngspice() |
| tt | 100 | 146.3 | - | ngspice() |
| ss | -40 | 151.7 | - | ngspice(hrhc) |
| ss | -30 | 146.6 | - | ngspice(hrhc) |
| ss | -20 | 143.9 | - | ngspice(hrhc) |
| ss | -10 | 142.2 | - | ngspice(hrhc) |
| ss | 0 | 141 | - | ngspice(hrhc) |
| ss | 10 | 140.2 | - | ngspice(hrhc) |
| ss | 20 | 139.6 | - | ngspice(hrhc) |
| ss | 30 | 139.1 | - | ngspice(hrhc) |
| ss | 40 | 138.8 | - | ngspice(hrhc) |
| ss | 50 | 138.6 | - | ngspice(hrhc) |
| ss | 60 | 138.4 | - | ngspice(hrhc) |
| ss | 70 | 138.3 | - | ngspice(hrhc) |
| ss | 80 | 138.2 | - | ngspice(hrhc) |
| ss | 90 | 138.2 | - | ngspice(hrhc) |
| ss | 100 | 138.2 | - | ngspice(hrhc) |
| ff | -40 | 138.5 | - | ngspice(lrlc) |
| ff | -30 | 140 | - | ngspice(lrlc) |
| ff | -20 | 141.5 | - | ngspice(lrlc) |
| ff | -10 | 143 | - | ngspice(lrlc) |
| ff | 0 | 144.6 | - | ngspice(lrlc) |
| ff | 10 | 146.2 | - | ngspice(lrlc) |
| ff | 20 | 147.8 | - | ngspice(lrlc) |
| ff | 30 | 149.4 | - | ngspice(lrlc) |
| ff | 40 | 151.2 | - | ngspice(lrlc) |
| ff | 50 | 152.9 | - | ngspice(lrlc) |
| ff | 60 | 154.7 | - | ngspice(lrlc) |
| ff | 70 | 156.6 | - | ngspice(lrlc) |
| ff | 80 | 158.4 | - | ngspice(lrlc) |
| ff | 90 | 160.2 | - | ngspice(lrlc) |
| ff | 100 | 161.9 | - | ngspice(lrlc) |
| sf | -40 | 146.8 | - | ngspice() |
| sf | -30 | 143.8 | - | ngspice() |
| sf | -20 | 142.1 | - | ngspice() |
| sf | -10 | 140.9 | - | ngspice() |
| sf | 0 | 140.1 | - | ngspice() |
| sf | 10 | 139.5 | - | ngspice() |
| sf | 20 | 139.1 | - | ngspice() |
| sf | 30 | 138.8 | - | ngspice() |
| sf | 40 | 138.6 | - | ngspice() |
| sf | 50 | 138.5 | - | ngspice() |
| sf | 60 | 138.4 | - | ngspice() |
| sf | 70 | 138.3 | - | ngspice() |
| sf | 80 | 138.3 | - | ngspice() |
| sf | 90 | 138.3 | - | ngspice() |
| sf | 100 | 138.4 | - | ngspice() |
| fs | -40 | 136.9 | - | ngspice() |
| fs | -30 | 138.2 | - | ngspice() |
| fs | -20 | 139.6 | - | ngspice() |
| fs | -10 | 140.9 | - | ngspice() |
| fs | 0 | 142.2 | - | ngspice() |
| fs | 10 | 143.5 | - | ngspice() |
| fs | 20 | 144.9 | - | ngspice() |
| fs | 30 | 146.3 | - | ngspice() |
| fs | 40 | 147.6 | - | ngspice() |
| fs | 50 | 149 | - | ngspice() |
| fs | 60 | 150.4 | - | ngspice() |
| fs | 70 | 151.7 | - | ngspice() |
| fs | 80 | 153 | - | ngspice() |
| fs | 90 | 154.3 | - | ngspice() |
| fs | 100 | 155.4 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 136.9 dB.

**twin_cmrr_against_temperature** - the twin's CMRR at 50 Hz against temperature, -40 to 100 C in steps of 10 C. No limit (report). Verdict: **reported in part** Held at 75 points (5 corners x 15 temperatures).

Status: pre: 96.78 dB reported; post: not measured in this run (no layout yet).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 104.5 | - | ngspice() |
| tt | -30 | 107.9 | - | ngspice() |
| tt | -20 | 112.4 | - | ngspice() |
| tt | -10 | 119.4 | - | ngspice() |
| tt | 0 | 126.1 | - | ngspice() |
| tt | 10 | 118.1 | - | ngspice() |
| tt | 20 | 113.9 | - | ngspice() |
| tt | 30 | 111.5 | - | ngspice() |
| tt | 40 | 109.8 | - | ngspice() |
| tt | 50 | 108.7 | - | ngspice() |
| tt | 60 | 107.8 | - | ngspice() |
| tt | 70 | 107.2 | - | ngspice() |
| tt | 80 | 106.8 | - | ngspice() |
| tt | 90 | 106.5 | - | ngspice() |
| tt | 100 | 106.2 | - | ngspice() |
| ss | -40 | 112.9 | - | ngspice(hrhc) |
| ss | -30 | 107.8 | - | ngspice(hrhc) |
| ss | -20 | 105 | - | ngspice(hrhc) |
| ss | -10 | 103.3 | - | ngspice(hrhc) |
| ss | 0 | 102.1 | - | ngspice(hrhc) |
| ss | 10 | 101.2 | - | ngspice(hrhc) |
| ss | 20 | 100.6 | - | ngspice(hrhc) |
| ss | 30 | 100.1 | - | ngspice(hrhc) |
| ss | 40 | 99.78 | - | ngspice(hrhc) |
| ss | 50 | 99.51 | - | ngspice(hrhc) |
| ss | 60 | 99.32 | - | ngspice(hrhc) |
| ss | 70 | 99.18 | - | ngspice(hrhc) |
| ss | 80 | 99.1 | - | ngspice(hrhc) |
| ss | 90 | 99.05 | - | ngspice(hrhc) |
| ss | 100 | 99.04 | - | ngspice(hrhc) |
| ff | -40 | 97.72 | - | ngspice(lrlc) |
| ff | -30 | 99.22 | - | ngspice(lrlc) |
| ff | -20 | 100.7 | - | ngspice(lrlc) |
| ff | -10 | 102.3 | - | ngspice(lrlc) |
| ff | 0 | 103.8 | - | ngspice(lrlc) |
| ff | 10 | 105.4 | - | ngspice(lrlc) |
| ff | 20 | 107 | - | ngspice(lrlc) |
| ff | 30 | 108.7 | - | ngspice(lrlc) |
| ff | 40 | 110.5 | - | ngspice(lrlc) |
| ff | 50 | 112.2 | - | ngspice(lrlc) |
| ff | 60 | 114.1 | - | ngspice(lrlc) |
| ff | 70 | 116 | - | ngspice(lrlc) |
| ff | 80 | 117.8 | - | ngspice(lrlc) |
| ff | 90 | 119.7 | - | ngspice(lrlc) |
| ff | 100 | 121.4 | - | ngspice(lrlc) |
| sf | -40 | 106.4 | - | ngspice() |
| sf | -30 | 103.5 | - | ngspice() |
| sf | -20 | 101.8 | - | ngspice() |
| sf | -10 | 100.6 | - | ngspice() |
| sf | 0 | 99.8 | - | ngspice() |
| sf | 10 | 99.23 | - | ngspice() |
| sf | 20 | 98.83 | - | ngspice() |
| sf | 30 | 98.54 | - | ngspice() |
| sf | 40 | 98.34 | - | ngspice() |
| sf | 50 | 98.21 | - | ngspice() |
| sf | 60 | 98.13 | - | ngspice() |
| sf | 70 | 98.1 | - | ngspice() |
| sf | 80 | 98.11 | - | ngspice() |
| sf | 90 | 98.14 | - | ngspice() |
| sf | 100 | 98.21 | - | ngspice() |
| fs | -40 | 96.78 | - | ngspice() |
| fs | -30 | 98.12 | - | ngspice() |
| fs | -20 | 99.45 | - | ngspice() |
| fs | -10 | 100.8 | - | ngspice() |
| fs | 0 | 102.1 | - | ngspice() |
| fs | 10 | 103.5 | - | ngspice() |
| fs | 20 | 104.8 | - | ngspice() |
| fs | 30 | 106.2 | - | ngspice() |
| fs | 40 | 107.6 | - | ngspice() |
| fs | 50 | 109 | - | ngspice() |
| fs | 60 | 110.4 | - | ngspice() |
| fs | 70 | 111.8 | - | ngspice() |
| fs | 80 | 113.1 | - | ngspice() |
| fs | 90 | 114.4 | - | ngspice() |
| fs | 100 | 115.6 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 96.78 dB.

**offset_sigma_mc** - input offset sigma over the 40 mismatch runs, buffer connection (sample standard deviation, divisor runs - 1). No limit (report). Verdict: **reported** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (mV) | post (mV) | RC style |
|---|---|---|---|---|
| tt | -40 | 4.715 | - | ngspice() |
| tt | 27 | 4.618 | - | ngspice() |
| tt | 100 | 4.533 | - | ngspice() |
| ss | -40 | 4.754 | - | ngspice(hrhc) |
| ss | 27 | 4.654 | - | ngspice(hrhc) |
| ss | 100 | 4.566 | - | ngspice(hrhc) |
| ff | -40 | 4.679 | - | ngspice(lrlc) |
| ff | 27 | 4.584 | - | ngspice(lrlc) |
| ff | 100 | 4.503 | - | ngspice(lrlc) |
| sf | -40 | 4.731 | - | ngspice() |
| sf | 27 | 4.627 | - | ngspice() |
| sf | 100 | 4.538 | - | ngspice() |
| fs | -40 | 4.7 | - | ngspice() |
| fs | 27 | 4.609 | - | ngspice() |
| fs | 100 | 4.528 | - | ngspice() |

Worst case (the highest: higher is worse): pre 4.754 mV.

**twin_offset_sigma_mc** - the twin's input offset sigma over the same 40 seeds. No limit (report). Verdict: **reported** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (mV) | post (mV) | RC style |
|---|---|---|---|---|
| tt | -40 | 2.358 | - | ngspice() |
| tt | 27 | 2.309 | - | ngspice() |
| tt | 100 | 2.267 | - | ngspice() |
| ss | -40 | 2.377 | - | ngspice(hrhc) |
| ss | 27 | 2.328 | - | ngspice(hrhc) |
| ss | 100 | 2.284 | - | ngspice(hrhc) |
| ff | -40 | 2.339 | - | ngspice(lrlc) |
| ff | 27 | 2.292 | - | ngspice(lrlc) |
| ff | 100 | 2.252 | - | ngspice(lrlc) |
| sf | -40 | 2.366 | - | ngspice() |
| sf | 27 | 2.314 | - | ngspice() |
| sf | 100 | 2.269 | - | ngspice() |
| fs | -40 | 2.35 | - | ngspice() |
| fs | 27 | 2.305 | - | ngspice() |
| fs | 100 | 2.265 | - | ngspice() |

Worst case (the highest: higher is worse): pre 2.377 mV.

**cmrr_median_cm02** - lowest median CMRR at 50 Hz (40 seeds) with the input common mode within 0.2 V of mid-supply, the output held at it. No limit (report). Verdict: **reported** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 60.02 | - | ngspice() |
| tt | 27 | 71.2 | - | ngspice() |
| tt | 100 | 80.75 | - | ngspice() |
| ss | -40 | 50.3 | - | ngspice(hrhc) |
| ss | 27 | 64.1 | - | ngspice(hrhc) |
| ss | 100 | 75.55 | - | ngspice(hrhc) |
| ff | -40 | 66.72 | - | ngspice(lrlc) |
| ff | 27 | 76.36 | - | ngspice(lrlc) |
| ff | 100 | 86.12 | - | ngspice(lrlc) |
| sf | -40 | 41.48 | - | ngspice() |
| sf | 27 | 57.58 | - | ngspice() |
| sf | 100 | 70.73 | - | ngspice() |
| fs | -40 | 72.17 | - | ngspice() |
| fs | 27 | 80.58 | - | ngspice() |
| fs | 100 | 89.77 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 41.48 dB.

**twin_cmrr_median_cm02** - the twin's lowest median CMRR at 50 Hz with the input common mode within 0.2 V of mid-supply. No limit (report). Verdict: **reported** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures).

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 56.93 | - | ngspice() |
| tt | 27 | 66.51 | - | ngspice() |
| tt | 100 | 73.39 | - | ngspice() |
| ss | -40 | 48.1 | - | ngspice(hrhc) |
| ss | 27 | 61.19 | - | ngspice(hrhc) |
| ss | 100 | 70.45 | - | ngspice(hrhc) |
| ff | -40 | 62.71 | - | ngspice(lrlc) |
| ff | 27 | 69.66 | - | ngspice(lrlc) |
| ff | 100 | 75.06 | - | ngspice(lrlc) |
| sf | -40 | 36.15 | - | ngspice() |
| sf | 27 | 55.3 | - | ngspice() |
| sf | 100 | 67.15 | - | ngspice() |
| fs | -40 | 65.98 | - | ngspice() |
| fs | 27 | 71.48 | - | ngspice() |
| fs | 100 | 76.02 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 36.15 dB.

**area_estimate** - area estimated from the primitives' measured layouts (avidcells/estimate.py), before the block's own layout. No limit (report). Verdict: **reported** Held at one point (tt 27 C).

| corner | temp (C) | pre (mm2) | post (mm2) | RC style |
|---|---|---|---|---|
| tt | 27 | 0.02521 | - | ngspice() |

Worst case (the highest: higher is worse): pre 0.02521 mm2.

**cmrr_median_target** - design target, median CMRR at 50 Hz over 40 mismatch runs, at every corner and temperature. Limit >= 100 dB (target; origin: design decision ota_revision_targets). Verdict: **NOT MET** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures, 40 seeds each).

Status: pre: 77.47 dB MISSED at 10 of 15 points.

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 79.29 | - | ngspice() |
| tt | 27 | 87.33 | - | ngspice() |
| tt | 100 | 105 | - | ngspice() |
| ss | -40 | 78.47 | - | ngspice(hrhc) |
| ss | 27 | 86.13 | - | ngspice(hrhc) |
| ss | 100 | 108.8 | - | ngspice(hrhc) |
| ff | -40 | 79.87 | - | ngspice(lrlc) |
| ff | 27 | 88.21 | - | ngspice(lrlc) |
| ff | 100 | 102.8 | - | ngspice(lrlc) |
| sf | -40 | 77.47 | - | ngspice() |
| sf | 27 | 85.45 | - | ngspice() |
| sf | 100 | 115.4 | - | ngspice() |
| fs | -40 | 80.28 | - | ngspice() |
| fs | 27 | 88.33 | - | ngspice() |
| fs | 100 | 102.8 | - | ngspice() |

Worst case: pre 77.47 dB.

**cmrr_p10_target** - design target, 10th percentile of the CMRR at 50 Hz over 40 mismatch runs. Limit >= 95 dB (target; origin: design decision ota_revision_targets). Verdict: **NOT MET** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures, 40 seeds each).

Status: pre: 68.63 dB MISSED at 11 of 15 points.

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 70.73 | - | ngspice() |
| tt | 27 | 78.79 | - | ngspice() |
| tt | 100 | 97.91 | - | ngspice() |
| ss | -40 | 69.81 | - | ngspice(hrhc) |
| ss | 27 | 77.54 | - | ngspice(hrhc) |
| ss | 100 | 102.4 | - | ngspice(hrhc) |
| ff | -40 | 71.35 | - | ngspice(lrlc) |
| ff | 27 | 79.71 | - | ngspice(lrlc) |
| ff | 100 | 95.11 | - | ngspice(lrlc) |
| sf | -40 | 68.63 | - | ngspice() |
| sf | 27 | 76.66 | - | ngspice() |
| sf | 100 | 107 | - | ngspice() |
| fs | -40 | 71.76 | - | ngspice() |
| fs | 27 | 79.87 | - | ngspice() |
| fs | 100 | 94.9 | - | ngspice() |

Worst case: pre 68.63 dB.

**cmrr_cm_range_target** - design target, median CMRR at 50 Hz within 0.2 V of mid-supply (the lowest over the swept common modes). Limit >= 70 dB (target; origin: design decision ota_revision_targets). Verdict: **NOT MET** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures).

Status: pre: 41.48 dB MISSED at 6 of 15 points.

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | -40 | 60.02 | - | ngspice() |
| tt | 27 | 71.2 | - | ngspice() |
| tt | 100 | 80.75 | - | ngspice() |
| ss | -40 | 50.3 | - | ngspice(hrhc) |
| ss | 27 | 64.1 | - | ngspice(hrhc) |
| ss | 100 | 75.55 | - | ngspice(hrhc) |
| ff | -40 | 66.72 | - | ngspice(lrlc) |
| ff | 27 | 76.36 | - | ngspice(lrlc) |
| ff | 100 | 86.12 | - | ngspice(lrlc) |
| sf | -40 | 41.48 | - | ngspice() |
| sf | 27 | 57.58 | - | ngspice() |
| sf | 100 | 70.73 | - | ngspice() |
| fs | -40 | 72.17 | - | ngspice() |
| fs | 27 | 80.58 | - | ngspice() |
| fs | 100 | 89.77 | - | ngspice() |

Worst case: pre 41.48 dB.

**noise_target** - design target, input-referred noise 0.5 Hz to 500 Hz. Limit <= 12 uVrms (target; origin: design decision ota_revision_targets). Verdict: **NOT MET** Held at 15 points (5 corners x 3 temperatures).

Status: pre: 30.99 uVrms MISSED at 15 of 15 points.

| corner | temp (C) | pre (uVrms) | post (uVrms) | RC style |
|---|---|---|---|---|
| tt | -40 | 25.86 | - | ngspice() |
| tt | 27 | 28.15 | - | ngspice() |
| tt | 100 | 30.03 | - | ngspice() |
| ss | -40 | 26.64 | - | ngspice(hrhc) |
| ss | 27 | 29.02 | - | ngspice(hrhc) |
| ss | 100 | 30.99 | - | ngspice(hrhc) |
| ff | -40 | 25.13 | - | ngspice(lrlc) |
| ff | 27 | 27.33 | - | ngspice(lrlc) |
| ff | 100 | 29.14 | - | ngspice(lrlc) |
| sf | -40 | 26 | - | ngspice() |
| sf | 27 | 28.27 | - | ngspice() |
| sf | 100 | 30.14 | - | ngspice() |
| fs | -40 | 25.71 | - | ngspice() |
| fs | 27 | 28.01 | - | ngspice() |
| fs | 100 | 29.91 | - | ngspice() |

Worst case: pre 30.99 uVrms.

**offset_target** - design target, input offset sigma over 40 mismatch runs. Limit <= 2.5 mV (target; origin: design decision ota_revision_targets). Verdict: **NOT MET** Conditions: frequency 50, runs 40. Held at 15 points (5 corners x 3 temperatures).

Status: pre: 4.754 mV MISSED at 15 of 15 points.

| corner | temp (C) | pre (mV) | post (mV) | RC style |
|---|---|---|---|---|
| tt | -40 | 4.715 | - | ngspice() |
| tt | 27 | 4.618 | - | ngspice() |
| tt | 100 | 4.533 | - | ngspice() |
| ss | -40 | 4.754 | - | ngspice(hrhc) |
| ss | 27 | 4.654 | - | ngspice(hrhc) |
| ss | 100 | 4.566 | - | ngspice(hrhc) |
| ff | -40 | 4.679 | - | ngspice(lrlc) |
| ff | 27 | 4.584 | - | ngspice(lrlc) |
| ff | 100 | 4.503 | - | ngspice(lrlc) |
| sf | -40 | 4.731 | - | ngspice() |
| sf | 27 | 4.627 | - | ngspice() |
| sf | 100 | 4.538 | - | ngspice() |
| fs | -40 | 4.7 | - | ngspice() |
| fs | 27 | 4.609 | - | ngspice() |
| fs | 100 | 4.528 | - | ngspice() |

Worst case: pre 4.754 mV.

**area_target** - design target, area estimated from the primitives' measured layouts. Limit <= 0.018 mm2 (target; origin: design decision ota_revision_targets). Verdict: **NOT MET** Held at one point (tt 27 C).

Status: pre: 0.02521 mm2 MISSED at 1 of 1 points.

| corner | temp (C) | pre (mm2) | post (mm2) | RC style |
|---|---|---|---|---|
| tt | 27 | 0.02521 | - | ngspice() |

Worst case: pre 0.02521 mm2.

**area** - layout area. Limit <= 0.036 mm2 (stretch; origin: Customer requirements for avid-cells, stretch rows: area at most 0.036 mm2). Verdict: **not measured** Held at one point (tt 27 C).

Status: post: not measured in this run (no layout yet).

(not measured)

### Both OTAs, each figure beside its independent check

ota_sym (compensated) and ota_twin (twin: the same primitives, C and D on the inputs, no extractor); output held at mid-supply for Gm, CMRR and PSRR; buffer connection with the load for the UGF, the phase margin and the operating-point search (stable states found by transients from five output voltages and a supply ramp; more than one fails the block).

| view | corner | temp (C) | OTA | Idd (uA) | sum of branches (uA) | Gm DC sweep (uS) | Gm AC 50 Hz (uS) | DC gain (dB) | Gm x Rout (dB) | CMRR two-source (dB) | CMRR Ad/Acm runs (dB) | PSRR (dB) | UGF probe (kHz) | Gm/(2 pi CL) (kHz) | phase margin (deg) | states | IC input |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pre | tt | -40 | ota_sym | 1.457 | 1.457 | 3.099 | 3.099 | 61.2 | 61.2 | 144.7 | 144.7 | 61.4 | 48.3 | 49.3 | 78.7 | 1 | 21.0 |
| pre | tt | -40 | ota_twin | 1.064 | 1.064 | 6.199 | 6.199 | 67.2 | 67.2 | 104.5 | 104.5 | 67.3 | 93.3 | 98.7 | 68.5 | 1 | 21.0 |
| pre | tt | 27 | ota_sym | 1.528 | 1.528 | 2.686 | 2.686 | 60.2 | 60.2 | 152.2 | 152.2 | 60.4 | 42.0 | 42.8 | 79.7 | 1 | 17.3 |
| pre | tt | 27 | ota_twin | 1.126 | 1.126 | 5.373 | 5.373 | 66.2 | 66.2 | 112.1 | 112.1 | 66.4 | 81.5 | 85.5 | 70.2 | 1 | 17.3 |
| pre | tt | 100 | ota_sym | 1.592 | 1.592 | 2.399 | 2.399 | 59.6 | 59.6 | 146.3 | 146.3 | 59.9 | 37.5 | 38.2 | 80.1 | 1 | 14.3 |
| pre | tt | 100 | ota_twin | 1.172 | 1.172 | 4.797 | 4.797 | 65.6 | 65.6 | 106.2 | 106.2 | 65.9 | 73.0 | 76.3 | 71.0 | 1 | 14.3 |
| pre | ss | -40 | ota_sym | 1.381 | 1.381 | 3.005 | 3.005 | 61.1 | 61.1 | 151.7 | 151.7 | 61.2 | 46.9 | 47.8 | 78.8 | 1 | 22.1 |
| pre | ss | -40 | ota_twin | 1.056 | 1.056 | 6.009 | 6.009 | 67.1 | 67.1 | 112.9 | 112.9 | 67.3 | 90.6 | 95.6 | 68.7 | 1 | 22.1 |
| pre | ss | 27 | ota_sym | 1.457 | 1.457 | 2.604 | 2.604 | 60.1 | 60.1 | 139.3 | 139.3 | 60.2 | 40.7 | 41.4 | 79.9 | 1 | 18.4 |
| pre | ss | 27 | ota_twin | 1.119 | 1.119 | 5.207 | 5.207 | 66.1 | 66.1 | 100.3 | 100.3 | 66.3 | 79.1 | 82.9 | 70.5 | 1 | 18.4 |
| pre | ss | 100 | ota_sym | 1.524 | 1.524 | 2.324 | 2.324 | 59.5 | 59.5 | 138.2 | 138.2 | 59.7 | 36.4 | 37.0 | 80.3 | 1 | 15.2 |
| pre | ss | 100 | ota_twin | 1.166 | 1.166 | 4.647 | 4.647 | 65.5 | 65.5 | 99.0 | 99.0 | 65.8 | 70.8 | 74.0 | 71.2 | 1 | 15.2 |
| pre | ff | -40 | ota_sym | 1.543 | 1.543 | 3.194 | 3.194 | 61.3 | 61.3 | 138.5 | 138.5 | 61.5 | 49.8 | 50.8 | 78.6 | 1 | 19.9 |
| pre | ff | -40 | ota_twin | 1.071 | 1.071 | 6.387 | 6.387 | 67.3 | 67.3 | 97.7 | 97.7 | 67.4 | 96.1 | 101.7 | 68.3 | 1 | 19.9 |
| pre | ff | 27 | ota_sym | 1.607 | 1.606 | 2.769 | 2.769 | 60.3 | 60.3 | 148.9 | 148.9 | 60.6 | 43.3 | 44.1 | 79.6 | 1 | 16.4 |
| pre | ff | 27 | ota_twin | 1.132 | 1.132 | 5.538 | 5.538 | 66.3 | 66.3 | 108.2 | 108.2 | 66.5 | 83.9 | 88.1 | 70.0 | 1 | 16.4 |
| pre | ff | 100 | ota_sym | 1.667 | 1.667 | 2.473 | 2.473 | 59.7 | 59.7 | 161.9 | 161.9 | 60.0 | 38.7 | 39.4 | 80.0 | 1 | 13.4 |
| pre | ff | 100 | ota_twin | 1.178 | 1.178 | 4.946 | 4.946 | 65.7 | 65.8 | 121.4 | 121.4 | 66.0 | 75.2 | 78.7 | 70.8 | 1 | 13.4 |
| pre | sf | -40 | ota_sym | 1.348 | 1.348 | 3.045 | 3.045 | 61.5 | 61.6 | 146.8 | 146.8 | 61.7 | 47.4 | 48.5 | 78.2 | 1 | 21.1 |
| pre | sf | -40 | ota_twin | 1.040 | 1.040 | 6.091 | 6.091 | 67.6 | 67.6 | 106.4 | 106.4 | 67.7 | 91.3 | 96.9 | 67.6 | 1 | 21.1 |
| pre | sf | 27 | ota_sym | 1.435 | 1.435 | 2.648 | 2.648 | 60.4 | 60.4 | 138.9 | 138.9 | 60.5 | 41.4 | 42.1 | 79.5 | 1 | 17.5 |
| pre | sf | 27 | ota_twin | 1.106 | 1.106 | 5.296 | 5.296 | 66.4 | 66.5 | 98.6 | 98.6 | 66.7 | 80.2 | 84.3 | 69.8 | 1 | 17.5 |
| pre | sf | 100 | ota_sym | 1.510 | 1.510 | 2.370 | 2.370 | 59.8 | 59.8 | 138.4 | 138.4 | 59.9 | 37.1 | 37.7 | 80.0 | 1 | 14.4 |
| pre | sf | 100 | ota_twin | 1.156 | 1.156 | 4.740 | 4.740 | 65.8 | 65.8 | 98.2 | 98.2 | 66.1 | 72.1 | 75.4 | 70.7 | 1 | 14.4 |
| pre | fs | -40 | ota_sym | 1.577 | 1.576 | 3.153 | 3.153 | 60.9 | 60.9 | 136.9 | 136.9 | 61.2 | 49.2 | 50.2 | 79.1 | 1 | 20.8 |
| pre | fs | -40 | ota_twin | 1.087 | 1.087 | 6.306 | 6.306 | 66.9 | 66.9 | 96.8 | 96.8 | 67.0 | 95.2 | 100.4 | 69.2 | 1 | 20.8 |
| pre | fs | 27 | ota_sym | 1.629 | 1.629 | 2.725 | 2.725 | 60.0 | 60.0 | 145.8 | 145.8 | 60.3 | 42.6 | 43.4 | 79.9 | 1 | 17.2 |
| pre | fs | 27 | ota_twin | 1.145 | 1.144 | 5.450 | 5.450 | 66.0 | 66.0 | 105.8 | 105.8 | 66.2 | 82.8 | 86.7 | 70.6 | 1 | 17.2 |
| pre | fs | 100 | ota_sym | 1.681 | 1.681 | 2.428 | 2.428 | 59.5 | 59.5 | 155.4 | 155.4 | 59.8 | 38.0 | 38.6 | 80.3 | 1 | 14.2 |
| pre | fs | 100 | ota_twin | 1.188 | 1.188 | 4.855 | 4.855 | 65.5 | 65.5 | 115.6 | 115.6 | 65.8 | 73.9 | 77.3 | 71.2 | 1 | 14.2 |

CMRR at 50 Hz of the compensated OTA above its twin (dB), nominal devices: tt -40 C 40.2, tt 27 C 40.2, tt 100 C 40.0, ss -40 C 38.8, ss 27 C 39.0, ss 100 C 39.2, ff -40 C 40.8, ff 27 C 40.7, ff 100 C 40.5, sf -40 C 40.4, sf 27 C 40.3, sf 100 C 40.2, fs -40 C 40.1, fs 27 C 40.0, fs 100 C 39.9.

### Stretch rows, each beside its independent check

Noise: ngspice's input-referred integral over 0.5 .. 500 Hz, the output noise divided by the gain point by point, and the hand estimate (typical constants, at the run's temperature). THD of a buffered 50 Hz sine around mid-supply with 10 pF, one whole period after two (rectangular window), harmonics 2 to 9: the project's FFT, ngspice's fourier on the same period, and the static transfer curve (valid while the distortion is static; not at 1 Vpp, where the buffer clips). Output range: the span where the buffer's gain error stays within 1 %, against the output devices' and input pairs' headroom at the operating point. Gm range: where Gm stays within 10 % of its peak, against the load starving or the square law, whichever comes first.

| view | corner | temp (C) | OTA | noise 0.5-500 Hz (uVrms) | output noise / gain (uVrms) | hand, tt (uVrms) | THD 0.1 Vpp (%) | THD 0.5 Vpp (%) | fourier 0.5 Vpp (%) | static 0.5 Vpp (%) | THD 1 Vpp (%) | fourier 1 Vpp (%) | output range (V) | its estimate (V) | from (V) | to (V) | Gm range (V) | its estimate (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pre | tt | -40 | ota_sym | 25.86 | 25.86 | 23.96 | 9.99e-05 | 2.84e-03 | 2.84e-03 | 2.78e-03 | 11.192 | 11.203 | 0.647 | 0.551 | 1.323 | 1.971 | 0.118 | 0.124 |
| pre | tt | -40 | ota_twin | 12.93 | 12.93 | 11.98 | 3.99e-04 | 3.14e-03 | 3.14e-03 | 3.12e-03 | 11.991 | 12.007 | 1.727 | 1.859 | 0.203 | 1.930 | 0.057 | 0.062 |
| pre | tt | 27 | ota_sym | 28.15 | 28.15 | 27.05 | 9.00e-05 | 8.29e-04 | 8.30e-04 | 7.85e-04 | 4.706 | 4.713 | 0.830 | 0.661 | 1.230 | 2.060 | 0.170 | 0.178 |
| pre | tt | 27 | ota_twin | 14.07 | 14.07 | 13.52 | 3.37e-04 | 2.12e-03 | 2.12e-03 | 2.11e-03 | 6.943 | 6.948 | 1.768 | 1.892 | 0.233 | 2.001 | 0.085 | 0.089 |
| pre | tt | 100 | ota_sym | 30.03 | 30.04 | 30.09 | 1.31e-04 | 7.21e-04 | 7.21e-04 | 7.25e-04 | 0.026 | 0.026 | 1.019 | 0.787 | 1.143 | 2.161 | 0.217 | 0.229 |
| pre | tt | 100 | ota_twin | 15.02 | 15.02 | 15.04 | 3.04e-04 | 1.67e-03 | 1.67e-03 | 1.67e-03 | 2.029 | 2.030 | 1.828 | 1.931 | 0.262 | 2.091 | 0.109 | 0.115 |
| pre | ss | -40 | ota_sym | 26.64 | 26.64 | 23.96 | 1.20e-04 | 8.18e-03 | 8.18e-03 | 8.12e-03 | 14.282 | 14.284 | 0.570 | 0.472 | 1.360 | 1.930 | 0.120 | 0.126 |
| pre | ss | -40 | ota_twin | 13.32 | 13.32 | 11.98 | 4.64e-04 | 3.74e-03 | 3.75e-03 | 3.68e-03 | 15.069 | 15.084 | 1.685 | 1.820 | 0.205 | 1.890 | 0.058 | 0.063 |
| pre | ss | 27 | ota_sym | 29.02 | 29.02 | 27.05 | 1.25e-04 | 1.97e-03 | 1.97e-03 | 1.93e-03 | 7.871 | 7.872 | 0.750 | 0.579 | 1.270 | 2.020 | 0.174 | 0.182 |
| pre | ss | 27 | ota_twin | 14.51 | 14.51 | 13.52 | 3.78e-04 | 3.14e-03 | 3.14e-03 | 3.13e-03 | 9.783 | 9.768 | 1.725 | 1.850 | 0.235 | 1.960 | 0.086 | 0.091 |
| pre | ss | 100 | ota_sym | 30.99 | 30.99 | 30.09 | 1.53e-04 | 1.03e-03 | 1.03e-03 | 1.03e-03 | 0.865 | 0.863 | 0.935 | 0.702 | 1.185 | 2.120 | 0.223 | 0.235 |
| pre | ss | 100 | ota_twin | 15.49 | 15.50 | 15.04 | 3.27e-04 | 2.00e-03 | 2.00e-03 | 2.00e-03 | 4.476 | 4.478 | 1.784 | 1.887 | 0.265 | 2.049 | 0.112 | 0.117 |
| pre | ff | -40 | ota_sym | 25.13 | 25.13 | 23.96 | 9.31e-05 | 1.20e-03 | 1.20e-03 | 1.09e-03 | 8.118 | 8.108 | 0.726 | 0.630 | 1.285 | 2.011 | 0.116 | 0.122 |
| pre | ff | -40 | ota_twin | 12.56 | 12.56 | 11.98 | 3.66e-04 | 2.23e-03 | 2.23e-03 | 2.21e-03 | 9.101 | 9.098 | 1.769 | 1.899 | 0.202 | 1.970 | 0.056 | 0.061 |
| pre | ff | 27 | ota_sym | 27.33 | 27.33 | 27.05 | 7.55e-05 | 4.65e-04 | 4.65e-04 | 4.07e-04 | 1.737 | 1.736 | 0.902 | 0.743 | 1.200 | 2.102 | 0.167 | 0.175 |
| pre | ff | 27 | ota_twin | 13.66 | 13.67 | 13.52 | 3.15e-04 | 1.75e-03 | 1.75e-03 | 1.75e-03 | 4.315 | 4.316 | 1.813 | 1.933 | 0.231 | 2.045 | 0.082 | 0.087 |
| pre | ff | 100 | ota_sym | 29.14 | 29.14 | 30.09 | 1.20e-04 | 6.12e-04 | 6.12e-04 | 6.12e-04 | 0.012 | 0.012 | 1.120 | 0.872 | 1.083 | 2.203 | 0.212 | 0.224 |
| pre | ff | 100 | ota_twin | 14.57 | 14.57 | 15.04 | 2.89e-04 | 1.52e-03 | 1.52e-03 | 1.52e-03 | 0.101 | 0.101 | 1.872 | 1.974 | 0.260 | 2.133 | 0.106 | 0.112 |
| pre | sf | -40 | ota_sym | 26.00 | 26.00 | 23.96 | 1.57e-04 | 2.53e-02 | 2.53e-02 | 2.52e-02 | 17.249 | 17.259 | 0.491 | 0.403 | 1.400 | 1.891 | 0.110 | 0.116 |
| pre | sf | -40 | ota_twin | 13.00 | 13.00 | 11.98 | 5.49e-04 | 2.69e+00 | 2.69e+00 | 8.89e+00 | 17.992 | 17.988 | 1.650 | 1.787 | 0.200 | 1.850 | 0.053 | 0.058 |
| pre | sf | 27 | ota_sym | 28.27 | 28.28 | 27.05 | 1.56e-04 | 4.17e-03 | 4.17e-03 | 4.15e-03 | 10.694 | 10.698 | 0.672 | 0.512 | 1.310 | 1.981 | 0.163 | 0.171 |
| pre | sf | 27 | ota_twin | 14.14 | 14.14 | 13.52 | 4.16e-04 | 4.71e-03 | 4.71e-03 | 4.70e-03 | 12.274 | 12.269 | 1.700 | 1.819 | 0.230 | 1.930 | 0.081 | 0.086 |
| pre | sf | 100 | ota_sym | 30.14 | 30.14 | 30.09 | 1.66e-04 | 1.42e-03 | 1.42e-03 | 1.41e-03 | 3.194 | 3.188 | 0.867 | 0.638 | 1.216 | 2.083 | 0.210 | 0.223 |
| pre | sf | 100 | ota_twin | 15.07 | 15.07 | 15.04 | 3.41e-04 | 2.40e-03 | 2.40e-03 | 2.40e-03 | 6.471 | 6.466 | 1.755 | 1.858 | 0.260 | 2.015 | 0.106 | 0.112 |
| pre | fs | -40 | ota_sym | 25.71 | 25.71 | 23.96 | 8.88e-05 | 6.95e-04 | 6.95e-04 | 5.17e-04 | 5.185 | 5.182 | 0.803 | 0.699 | 1.247 | 2.050 | 0.125 | 0.131 |
| pre | fs | -40 | ota_twin | 12.85 | 12.85 | 11.98 | 3.56e-04 | 1.98e-03 | 1.98e-03 | 1.96e-03 | 6.632 | 6.627 | 1.795 | 1.932 | 0.206 | 2.001 | 0.061 | 0.066 |
| pre | fs | 27 | ota_sym | 28.01 | 28.01 | 27.05 | 7.77e-05 | 4.08e-04 | 4.08e-04 | 3.37e-04 | 0.032 | 0.032 | 0.979 | 0.810 | 1.162 | 2.140 | 0.177 | 0.185 |
| pre | fs | 27 | ota_twin | 14.00 | 14.00 | 13.52 | 3.11e-04 | 1.66e-03 | 1.66e-03 | 1.65e-03 | 2.334 | 2.326 | 1.844 | 1.964 | 0.236 | 2.080 | 0.088 | 0.092 |
| pre | fs | 100 | ota_sym | 29.91 | 29.91 | 30.09 | 1.23e-04 | 6.21e-04 | 6.21e-04 | 6.21e-04 | 0.006 | 0.006 | 1.209 | 0.936 | 1.031 | 2.240 | 0.224 | 0.235 |
| pre | fs | 100 | ota_twin | 14.96 | 14.96 | 15.04 | 2.89e-04 | 1.50e-03 | 1.50e-03 | 1.50e-03 | 0.006 | 0.006 | 1.899 | 2.003 | 0.265 | 2.165 | 0.112 | 0.118 |

### Monte Carlo of the CMRR at 50 Hz, per corner and temperature

Fixed-seed mismatch runs of both OTAs at each point (the kit's *_mm sections; seeds 2000 .. 2039, the same seeds at every point, sample k the same draw at each; each sample's differential and common-mode responses from one mismatched instance). Each point's median, minimum and 10th percentile are of that point's samples alone, never pooled across points; the median row (cmrr_median_mc) is judged at every point of its set.

| view | corner | temp (C) | runs | ota_sym median (dB) | ota_sym min (dB) | ota_sym P10 (dB) | ota_twin median (dB) | ota_twin min (dB) | ota_twin P10 (dB) | margin of the medians (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| pre | tt | -40 | 40 | 79.3 | 67.4 | 70.7 | 69.9 | 62.0 | 64.0 | 9.4 |
| pre | tt | 27 | 40 | 87.3 | 75.5 | 78.8 | 73.8 | 65.3 | 67.5 | 13.5 |
| pre | tt | 100 | 40 | 105.0 | 93.4 | 97.9 | 77.5 | 68.0 | 70.4 | 27.5 |
| pre | ss | -40 | 40 | 78.5 | 66.5 | 69.8 | 69.2 | 61.1 | 63.2 | 9.2 |
| pre | ss | 27 | 40 | 86.1 | 74.3 | 77.5 | 73.2 | 64.6 | 66.9 | 13.0 |
| pre | ss | 100 | 40 | 108.8 | 99.3 | 102.4 | 76.9 | 67.5 | 69.8 | 31.8 |
| pre | ff | -40 | 40 | 79.9 | 68.0 | 71.4 | 70.6 | 62.7 | 64.6 | 9.3 |
| pre | ff | 27 | 40 | 88.2 | 76.4 | 79.7 | 74.3 | 65.8 | 67.8 | 13.9 |
| pre | ff | 100 | 40 | 102.8 | 91.3 | 95.1 | 77.5 | 68.5 | 70.5 | 25.3 |
| pre | sf | -40 | 40 | 77.5 | 65.3 | 68.6 | 68.1 | 59.9 | 62.0 | 9.3 |
| pre | sf | 27 | 40 | 85.4 | 73.4 | 76.7 | 72.6 | 63.9 | 66.3 | 12.9 |
| pre | sf | 100 | 40 | 115.4 | 99.4 | 107.0 | 76.5 | 67.1 | 69.5 | 38.9 |
| pre | fs | -40 | 40 | 80.3 | 68.4 | 71.8 | 71.0 | 63.1 | 65.0 | 9.3 |
| pre | fs | 27 | 40 | 88.3 | 76.6 | 79.9 | 74.5 | 66.1 | 68.0 | 13.8 |
| pre | fs | 100 | 40 | 102.8 | 91.0 | 94.9 | 77.6 | 68.6 | 70.6 | 25.1 |

Lowest over the 15 point(s): median of ota_sym 77.5 dB (pre sf -40 C); median of ota_twin 68.1 dB (pre sf -40 C); margin of the medians 9.2 dB (pre ss -40 C).

### Which devices set the CMRR under mismatch

The Monte Carlo of the CMRR (the same 40 seeds) with the mismatch on in one device group at a time, every other device at its nominal threshold (avidcells/sim/ota_cm.py: the kit's threshold mismatch, its only mismatch term in these models, scales as 1/sqrt(l w mult); a copy of the netlist with a group's mult raised 1e12-fold, m unchanged, switches that group off and leaves every other draw as it was). Share: the group's part of the mean-square common-mode transconductance above the nominal one; the sum check holds the groups' sum against the whole. `make attribution` prints the same table.

```
OTA          point      mismatch on in  median CMRR (dB)  gcm rms (pS)  share (%)
ota_sym      sf -40 C   all                       77.5       638.898           
ota_sym      sf -40 C   none                     146.8         0.140           
ota_sym      sf -40 C   inputs_ab                 81.4       373.211       34.1
ota_sym      sf -40 C   pair_cd                   79.0       467.824       53.6
ota_sym      sf -40 C   tails                    147.1         0.208        0.0
ota_sym      sf -40 C   loads                    109.3        14.229        0.0
ota_sym      sf -40 C   bleeders                 137.5         0.696        0.0
ota_sym      sf -40 C   extractor                142.5         0.306        0.0
ota_sym      tt 27 C    all                       87.3       173.979           
ota_sym      tt 27 C    none                     152.2         0.066           
ota_sym      tt 27 C    inputs_ab                 91.7       101.659       34.1
ota_sym      tt 27 C    pair_cd                   89.3       127.388       53.6
ota_sym      tt 27 C    tails                    153.2         0.079        0.0
ota_sym      tt 27 C    loads                    114.5         6.929        0.2
ota_sym      tt 27 C    bleeders                 144.7         0.224        0.0
ota_sym      tt 27 C    extractor                151.2         0.078        0.0
ota_twin     sf -40 C   all                       68.1      3045.980           
ota_twin     sf -40 C   none                     106.4        29.144           
ota_twin     sf -40 C   inputs_ab                 86.3       431.924        2.0
ota_twin     sf -40 C   pair_cd                   83.7       546.659        3.2
ota_twin     sf -40 C   tails                    106.7        31.025        0.0
ota_twin     sf -40 C   loads                     69.0      2967.158       94.9
ota_twin     sf -40 C   bleeders                  97.2       145.198        0.2
ota_twin     tt 27 C    all                       73.8      1425.631           
ota_twin     tt 27 C    none                     112.1        13.366           
ota_twin     tt 27 C    inputs_ab                 96.1       121.284        0.7
ota_twin     tt 27 C    pair_cd                   94.1       153.184        1.1
ota_twin     tt 27 C    tails                    112.3        14.194        0.0
ota_twin     tt 27 C    loads                     74.3      1411.601       98.0
ota_twin     tt 27 C    bleeders                 104.5        45.569        0.1
sum check ota_sym sf -40 C: groups' mean squares / all-on = 0.8779 (expected 1 +- 0.1362, less 0.0032 of interactions); cross terms +11.70 %, residual +0.51 %; per seed the groups miss the all-on phasor by 5.7 % of its rms
sum check ota_sym tt 27 C: groups' mean squares / all-on = 0.8791 (expected 1 +- 0.1362, less 0.0014 of interactions); cross terms +11.74 %, residual +0.35 %; per seed the groups miss the all-on phasor by 3.8 % of its rms
sum check ota_twin sf -40 C: groups' mean squares / all-on = 1.0032 (expected 1 +- 0.0822, less 0.0071 of interactions); cross terms -1.76 %, residual +1.43 %; per seed the groups miss the all-on phasor by 8.4 % of its rms
sum check ota_twin tt 27 C: groups' mean squares / all-on = 1.0000 (expected 1 +- 0.0511, less 0.0031 of interactions); cross terms -1.00 %, residual +1.00 %; per seed the groups miss the all-on phasor by 5.6 % of its rms
```

### CMRR against the input common mode

Nominal CMRR (two-source method) and the Monte Carlo median, min over the same seeds, with the input common mode moved from mid-supply and the output held at the same voltage. The range lines say over which swept common modes the median holds the 70 dB row (cmrr_median_mc, whose limit is judged at mid-supply); the design target cmrr_cm_range_target asks it within 0.2 V of mid-supply.

```
OTA          point      vcm - mid (V)  CMRR nominal (dB)  MC median (dB)  MC min (dB)
ota_sym      ff -40 C          -0.300               58.9            47.0         38.6
ota_sym      ff -40 C          -0.200               83.7            67.7         59.0
ota_sym      ff -40 C          -0.100              102.7            76.8         67.0
ota_sym      ff -40 C          +0.000              138.5            79.9         68.0
ota_sym      ff -40 C          +0.100              120.5            77.2         67.4
ota_sym      ff -40 C          +0.200               91.1            66.7         59.4
ota_sym      ff -40 C          +0.300               66.7            46.1         37.9
ota_sym      ff 27 C           -0.300               75.3            62.6         53.3
ota_sym      ff 27 C           -0.200               94.8            77.2         68.6
ota_sym      ff 27 C           -0.100              112.4            84.9         75.3
ota_sym      ff 27 C           +0.000              148.9            88.2         76.4
ota_sym      ff 27 C           +0.100              117.0            84.5         75.5
ota_sym      ff 27 C           +0.200               97.4            76.4         69.0
ota_sym      ff 27 C           +0.300               77.6            62.0         53.0
ota_sym      ff 100 C          -0.300               87.9            74.8         66.1
ota_sym      ff 100 C          -0.200              103.8            86.7         79.0
ota_sym      ff 100 C          -0.100              120.7            96.1         89.8
ota_sym      ff 100 C          +0.000              161.9           102.8         91.3
ota_sym      ff 100 C          +0.100              120.3            95.5         86.4
ota_sym      ff 100 C          +0.200              104.0            86.1         77.3
ota_sym      ff 100 C          +0.300               88.3            74.2         65.3
ota_sym      fs -40 C          -0.300               68.0            56.0         47.2
ota_sym      fs -40 C          -0.200               89.2            72.2         63.8
ota_sym      fs -40 C          -0.100              106.5            78.9         67.8
ota_sym      fs -40 C          +0.000              136.9            80.3         68.4
ota_sym      fs -40 C          +0.100              131.8            79.3         68.3
ota_sym      fs -40 C          +0.200               97.6            72.8         63.4
ota_sym      fs -40 C          +0.300               74.3            55.2         46.6
ota_sym      fs 27 C           -0.300               81.7            69.0         59.6
ota_sym      fs 27 C           -0.200               98.8            80.6         72.2
ota_sym      fs 27 C           -0.100              115.4            86.3         75.9
ota_sym      fs 27 C           +0.000              145.8            88.3         76.6
ota_sym      fs 27 C           +0.100              121.6            87.3         76.4
ota_sym      fs 27 C           +0.200              102.1            80.6         71.8
ota_sym      fs 27 C           +0.300               84.1            68.7         59.6
ota_sym      fs 100 C          -0.300               92.4            79.3         71.1
ota_sym      fs 100 C          -0.200              106.9            90.2         82.7
ota_sym      fs 100 C          -0.100              123.3            98.4         90.8
ota_sym      fs 100 C          +0.000              155.4           102.8         91.0
ota_sym      fs 100 C          +0.100              123.6            97.3         88.5
ota_sym      fs 100 C          +0.200              107.5            89.8         80.3
ota_sym      fs 100 C          +0.300               93.0            78.4         69.8
ota_sym      sf -40 C          -0.300               23.6            16.7          5.1
ota_sym      sf -40 C          -0.200               58.3            42.4         34.4
ota_sym      sf -40 C          -0.100               90.8            63.9         55.6
ota_sym      sf -40 C          +0.000              146.8            77.5         65.3
ota_sym      sf -40 C          +0.100               88.0            64.1         56.6
ota_sym      sf -40 C          +0.200               64.6            41.5         33.7
ota_sym      sf -40 C          +0.300               25.8            14.5          2.7
ota_sym      sf 27 C           -0.300               49.7            38.5         30.5
ota_sym      sf 27 C           -0.200               78.5            57.8         48.9
ota_sym      sf 27 C           -0.100              111.8            74.0         66.1
ota_sym      sf 27 C           +0.000              138.9            85.4         73.4
ota_sym      sf 27 C           +0.100               94.6            73.9         67.0
ota_sym      sf 27 C           +0.200               73.3            57.6         48.8
ota_sym      sf 27 C           +0.300               59.5            38.0         29.0
ota_sym      sf 100 C          -0.300               68.1            52.3         43.7
ota_sym      sf 100 C          -0.200               94.4            71.5         62.3
ota_sym      sf 100 C          -0.100              129.9            85.8         76.5
ota_sym      sf 100 C          +0.000              138.4           115.4         99.4
ota_sym      sf 100 C          +0.100              101.7            83.9         75.9
ota_sym      sf 100 C          +0.200               84.5            70.7         62.0
ota_sym      sf 100 C          +0.300               64.3            51.6         42.8
ota_sym      ss -40 C          -0.300               21.1             7.2         -3.3
ota_sym      ss -40 C          -0.200               68.7            51.3         42.6
ota_sym      ss -40 C          -0.100               96.7            70.0         61.6
ota_sym      ss -40 C          +0.000              151.7            78.5         66.5
ota_sym      ss -40 C          +0.100               94.9            70.4         61.6
ota_sym      ss -40 C          +0.200               70.3            50.3         42.1
ota_sym      ss -40 C          +0.300               24.1             0.9         -4.7
ota_sym      ss 27 C           -0.300               58.0            44.8         36.2
ota_sym      ss 27 C           -0.200               85.6            64.1         55.8
ota_sym      ss 27 C           -0.100              114.2            79.0         70.6
ota_sym      ss 27 C           +0.000              139.3            86.1         74.3
ota_sym      ss 27 C           +0.100               99.6            78.7         70.2
ota_sym      ss 27 C           +0.200               80.1            64.7         55.8
ota_sym      ss 27 C           +0.300               59.6            43.8         35.1
ota_sym      ss 100 C          -0.300               75.5            59.6         50.7
ota_sym      ss 100 C          -0.200               99.0            76.8         67.4
ota_sym      ss 100 C          -0.100              139.1            88.9         80.6
ota_sym      ss 100 C          +0.000              138.2           108.8         99.3
ota_sym      ss 100 C          +0.100              105.3            88.0         79.2
ota_sym      ss 100 C          +0.200               89.5            75.5         66.8
ota_sym      ss 100 C          +0.300               70.5            58.3         49.7
ota_sym      tt -40 C          -0.300               48.8            37.8         30.0
ota_sym      tt -40 C          -0.200               77.1            60.0         51.6
ota_sym      tt -40 C          -0.100               99.6            74.3         65.7
ota_sym      tt -40 C          +0.000              144.7            79.3         67.4
ota_sym      tt -40 C          +0.100              105.5            73.1         65.1
ota_sym      tt -40 C          +0.200               80.8            60.2         51.7
ota_sym      tt -40 C          +0.300               62.9            37.3         28.8
ota_sym      tt 27 C           -0.300               67.0            53.2         44.5
ota_sym      tt 27 C           -0.200               90.6            71.2         63.0
ota_sym      tt 27 C           -0.100              111.7            82.5         73.8
ota_sym      tt 27 C           +0.000              152.2            87.3         75.5
ota_sym      tt 27 C           +0.100              107.8            80.9         73.3
ota_sym      tt 27 C           +0.200               89.1            71.6         63.3
ota_sym      tt 27 C           +0.300               67.6            52.7         43.8
ota_sym      tt 100 C          -0.300               82.4            67.9         59.0
ota_sym      tt 100 C          -0.200              101.2            82.1         73.5
ota_sym      tt 100 C          -0.100              122.4            93.1         85.9
ota_sym      tt 100 C          +0.000              146.3           105.0         93.4
ota_sym      tt 100 C          +0.100              112.5            92.6         83.2
ota_sym      tt 100 C          +0.200               96.9            80.8         72.5
ota_sym      tt 100 C          +0.300               79.9            67.0         58.2
ota_twin     ff -40 C          -0.300               86.5            72.8         64.1
ota_twin     ff -40 C          -0.200               88.9            72.1         64.0
ota_twin     ff -40 C          -0.100               92.2            71.4         63.7
ota_twin     ff -40 C          +0.000               97.7            70.6         62.7
ota_twin     ff -40 C          +0.100              124.2            68.8         60.7
ota_twin     ff -40 C          +0.200               90.5            62.7         54.2
ota_twin     ff -40 C          +0.300               84.4            43.3         34.0
ota_twin     ff 27 C           -0.300               89.7            75.6         66.8
ota_twin     ff 27 C           -0.200               92.7            74.9         66.8
ota_twin     ff 27 C           -0.100               97.3            74.4         66.5
ota_twin     ff 27 C           +0.000              108.2            74.3         65.8
ota_twin     ff 27 C           +0.100              102.7            73.2         64.5
ota_twin     ff 27 C           +0.200               91.4            69.7         61.0
ota_twin     ff 27 C           +0.300               77.9            59.0         50.1
ota_twin     ff 100 C          -0.300               91.9            78.4         68.9
ota_twin     ff 100 C          -0.200               95.3            78.1         68.9
ota_twin     ff 100 C          -0.100              100.8            77.6         68.9
ota_twin     ff 100 C          +0.000              121.4            77.5         68.5
ota_twin     ff 100 C          +0.100              101.6            77.2         67.6
ota_twin     ff 100 C          +0.200               93.6            75.1         65.6
ota_twin     ff 100 C          +0.300               85.0            69.4         60.1
ota_twin     fs -40 C          -0.300               86.3            73.1         64.2
ota_twin     fs -40 C          -0.200               88.6            72.3         64.1
ota_twin     fs -40 C          -0.100               91.7            71.6         63.9
ota_twin     fs -40 C          +0.000               96.8            71.0         63.1
ota_twin     fs -40 C          +0.100              114.6            69.7         61.7
ota_twin     fs -40 C          +0.200               94.4            66.0         57.5
ota_twin     fs -40 C          +0.300               77.5            52.2         43.9
ota_twin     fs 27 C           -0.300               89.4            75.8         66.9
ota_twin     fs 27 C           -0.200               92.3            75.1         66.9
ota_twin     fs 27 C           -0.100               96.6            74.5         66.7
ota_twin     fs 27 C           +0.000              105.8            74.5         66.1
ota_twin     fs 27 C           +0.100              105.1            73.7         65.1
ota_twin     fs 27 C           +0.200               93.6            71.5         62.6
ota_twin     fs 27 C           +0.300               82.6            64.1         55.2
ota_twin     fs 100 C          -0.300               91.5            78.5         68.9
ota_twin     fs 100 C          -0.200               94.8            78.3         68.9
ota_twin     fs 100 C          -0.100              100.1            77.7         68.9
ota_twin     fs 100 C          +0.000              115.6            77.6         68.6
ota_twin     fs 100 C          +0.100              102.8            77.5         67.9
ota_twin     fs 100 C          +0.200               94.7            76.0         66.4
ota_twin     fs 100 C          +0.300               87.5            72.1         62.6
ota_twin     sf -40 C          -0.300               89.4            71.7         63.8
ota_twin     sf -40 C          -0.200               93.1            71.1         63.4
ota_twin     sf -40 C          -0.100              100.0            70.2         62.3
ota_twin     sf -40 C          +0.000              106.4            68.1         59.9
ota_twin     sf -40 C          +0.100               86.7            60.6         51.9
ota_twin     sf -40 C          +0.200               62.9            36.2          3.3
ota_twin     sf -40 C          +0.300               25.7            22.7         11.4
ota_twin     sf 27 C           -0.300               93.6            74.5         66.7
ota_twin     sf 27 C           -0.200               99.2            74.3         66.2
ota_twin     sf 27 C           -0.100              122.3            73.9         65.5
ota_twin     sf 27 C           +0.000               98.6            72.6         63.9
ota_twin     sf 27 C           +0.100               88.6            68.4         59.5
ota_twin     sf 27 C           +0.200               73.9            55.3         46.5
ota_twin     sf 27 C           +0.300               28.0             5.9          0.6
ota_twin     sf 100 C          -0.300               96.6            77.7         68.8
ota_twin     sf 100 C          -0.200              104.0            77.4         68.8
ota_twin     sf 100 C          -0.100              112.1            77.4         68.2
ota_twin     sf 100 C          +0.000               98.2            76.5         67.1
ota_twin     sf 100 C          +0.100               91.2            74.4         64.7
ota_twin     sf 100 C          +0.200               81.9            67.2         57.8
ota_twin     sf 100 C          +0.300               66.3            49.7         41.3
ota_twin     ss -40 C          -0.300               89.1            71.9         64.0
ota_twin     ss -40 C          -0.200               92.6            71.3         63.6
ota_twin     ss -40 C          -0.100               98.8            70.6         62.8
ota_twin     ss -40 C          +0.000              112.9            69.2         61.1
ota_twin     ss -40 C          +0.100               90.8            64.5         55.9
ota_twin     ss -40 C          +0.200               74.7            48.1         40.0
ota_twin     ss -40 C          +0.300               27.0            22.3          9.9
ota_twin     ss 27 C           -0.300               93.2            74.7         66.8
ota_twin     ss 27 C           -0.200               98.4            74.4         66.4
ota_twin     ss 27 C           -0.100              114.5            74.2         65.7
ota_twin     ss 27 C           +0.000              100.3            73.2         64.6
ota_twin     ss 27 C           +0.100               90.9            70.6         61.6
ota_twin     ss 27 C           +0.200               79.1            61.2         52.4
ota_twin     ss 27 C           +0.300               73.6            40.4         32.2
ota_twin     ss 100 C          -0.300               96.1            77.8         68.9
ota_twin     ss 100 C          -0.200              103.0            77.5         68.8
ota_twin     ss 100 C          -0.100              115.2            77.5         68.3
ota_twin     ss 100 C          +0.000               99.0            76.9         67.5
ota_twin     ss 100 C          +0.100               92.4            75.4         65.7
ota_twin     ss 100 C          +0.200               84.9            70.4         60.9
ota_twin     ss 100 C          +0.300               71.0            56.5         47.7
ota_twin     tt -40 C          -0.300               87.7            72.4         64.1
ota_twin     tt -40 C          -0.200               90.5            71.6         63.9
ota_twin     tt -40 C          -0.100               94.8            71.1         63.3
ota_twin     tt -40 C          +0.000              104.5            69.9         62.0
ota_twin     tt -40 C          +0.100               99.2            67.2         58.9
ota_twin     tt -40 C          +0.200               82.1            56.9         48.4
ota_twin     tt -40 C          +0.300               30.0             7.3          0.1
ota_twin     tt 27 C           -0.300               91.2            75.1         66.8
ota_twin     tt 27 C           -0.200               95.0            74.5         66.7
ota_twin     tt 27 C           -0.100              102.0            74.4         66.2
ota_twin     tt 27 C           +0.000              112.1            73.8         65.3
ota_twin     tt 27 C           +0.100               95.9            72.1         63.3
ota_twin     tt 27 C           +0.200               85.8            66.5         57.6
ota_twin     tt 27 C           +0.300               69.9            50.4         41.8
ota_twin     tt 100 C          -0.300               93.7            78.2         68.9
ota_twin     tt 100 C          -0.200               98.2            77.7         68.9
ota_twin     tt 100 C          -0.100              108.1            77.4         68.7
ota_twin     tt 100 C          +0.000              106.2            77.5         68.0
ota_twin     tt 100 C          +0.100               96.4            76.3         66.8
ota_twin     tt 100 C          +0.200               89.5            73.4         63.8
ota_twin     tt 100 C          +0.300               78.8            64.2         55.0
MC median >= 70 dB, ota_sym, tt -40 C: -0.1 V .. +0.1 V; below: -0.2 V: 60.02 dB < 70 dB; above: +0.2 V: 60.15 dB < 70 dB
MC median >= 70 dB, ota_sym, tt 27 C: -0.2 V .. +0.2 V; below: -0.3 V: 53.19 dB < 70 dB; above: +0.3 V: 52.75 dB < 70 dB
MC median >= 70 dB, ota_sym, tt 100 C: -0.2 V .. +0.2 V; below: -0.3 V: 67.86 dB < 70 dB; above: +0.3 V: 66.96 dB < 70 dB
MC median >= 70 dB, ota_sym, ss -40 C: +0 V .. +0.1 V; below: -0.1 V: 69.97 dB < 70 dB; above: +0.2 V: 50.30 dB < 70 dB
MC median >= 70 dB, ota_sym, ss 27 C: -0.1 V .. +0.1 V; below: -0.2 V: 64.10 dB < 70 dB; above: +0.2 V: 64.67 dB < 70 dB
MC median >= 70 dB, ota_sym, ss 100 C: -0.2 V .. +0.2 V; below: -0.3 V: 59.63 dB < 70 dB; above: +0.3 V: 58.35 dB < 70 dB
MC median >= 70 dB, ota_sym, ff -40 C: -0.1 V .. +0.1 V; below: -0.2 V: 67.69 dB < 70 dB; above: +0.2 V: 66.72 dB < 70 dB
MC median >= 70 dB, ota_sym, ff 27 C: -0.2 V .. +0.2 V; below: -0.3 V: 62.58 dB < 70 dB; above: +0.3 V: 62.04 dB < 70 dB
MC median >= 70 dB, ota_sym, ff 100 C: -0.3 V or lower .. +0.3 V or higher; below: the sweep ends; above: the sweep ends
MC median >= 70 dB, ota_sym, sf -40 C: only at mid-supply of the swept points; below: -0.1 V: 63.94 dB < 70 dB; above: +0.1 V: 64.07 dB < 70 dB
MC median >= 70 dB, ota_sym, sf 27 C: -0.1 V .. +0.1 V; below: -0.2 V: 57.83 dB < 70 dB; above: +0.2 V: 57.58 dB < 70 dB
MC median >= 70 dB, ota_sym, sf 100 C: -0.2 V .. +0.2 V; below: -0.3 V: 52.35 dB < 70 dB; above: +0.3 V: 51.62 dB < 70 dB
MC median >= 70 dB, ota_sym, fs -40 C: -0.2 V .. +0.2 V; below: -0.3 V: 56.03 dB < 70 dB; above: +0.3 V: 55.16 dB < 70 dB
MC median >= 70 dB, ota_sym, fs 27 C: -0.2 V .. +0.2 V; below: -0.3 V: 68.95 dB < 70 dB; above: +0.3 V: 68.67 dB < 70 dB
MC median >= 70 dB, ota_sym, fs 100 C: -0.3 V or lower .. +0.3 V or higher; below: the sweep ends; above: the sweep ends
MC median >= 70 dB, ota_sym, ff: -0.1 V .. +0.1 V; below: -0.2 V: 67.69 dB < 70 dB; above: +0.2 V: 66.72 dB < 70 dB
MC median >= 70 dB, ota_sym, fs: -0.2 V .. +0.2 V; below: -0.3 V: 56.03 dB < 70 dB; above: +0.3 V: 55.16 dB < 70 dB
MC median >= 70 dB, ota_sym, sf: only at mid-supply of the swept points; below: -0.1 V: 63.94 dB < 70 dB; above: +0.1 V: 64.07 dB < 70 dB
MC median >= 70 dB, ota_sym, ss: +0 V .. +0.1 V; below: -0.1 V: 69.97 dB < 70 dB; above: +0.2 V: 50.30 dB < 70 dB
MC median >= 70 dB, ota_sym, tt: -0.1 V .. +0.1 V; below: -0.2 V: 60.02 dB < 70 dB; above: +0.2 V: 60.15 dB < 70 dB
MC median >= 70 dB, ota_twin, tt -40 C: not even at mid-supply (+0 V: 69.92 dB < 70 dB)
MC median >= 70 dB, ota_twin, tt 27 C: -0.3 V or lower .. +0.1 V; below: the sweep ends; above: +0.2 V: 66.51 dB < 70 dB
MC median >= 70 dB, ota_twin, tt 100 C: -0.3 V or lower .. +0.2 V; below: the sweep ends; above: +0.3 V: 64.16 dB < 70 dB
MC median >= 70 dB, ota_twin, ss -40 C: not even at mid-supply (+0 V: 69.24 dB < 70 dB)
MC median >= 70 dB, ota_twin, ss 27 C: -0.3 V or lower .. +0.1 V; below: the sweep ends; above: +0.2 V: 61.19 dB < 70 dB
MC median >= 70 dB, ota_twin, ss 100 C: -0.3 V or lower .. +0.2 V; below: the sweep ends; above: +0.3 V: 56.49 dB < 70 dB
MC median >= 70 dB, ota_twin, ff -40 C: -0.3 V or lower .. +0 V; below: the sweep ends; above: +0.1 V: 68.78 dB < 70 dB
MC median >= 70 dB, ota_twin, ff 27 C: -0.3 V or lower .. +0.1 V; below: the sweep ends; above: +0.2 V: 69.66 dB < 70 dB
MC median >= 70 dB, ota_twin, ff 100 C: -0.3 V or lower .. +0.2 V; below: the sweep ends; above: +0.3 V: 69.40 dB < 70 dB
MC median >= 70 dB, ota_twin, sf -40 C: not even at mid-supply (+0 V: 68.14 dB < 70 dB)
MC median >= 70 dB, ota_twin, sf 27 C: -0.3 V or lower .. +0 V; below: the sweep ends; above: +0.1 V: 68.36 dB < 70 dB
MC median >= 70 dB, ota_twin, sf 100 C: -0.3 V or lower .. +0.1 V; below: the sweep ends; above: +0.2 V: 67.15 dB < 70 dB
MC median >= 70 dB, ota_twin, fs -40 C: -0.3 V or lower .. +0 V; below: the sweep ends; above: +0.1 V: 69.68 dB < 70 dB
MC median >= 70 dB, ota_twin, fs 27 C: -0.3 V or lower .. +0.2 V; below: the sweep ends; above: +0.3 V: 64.13 dB < 70 dB
MC median >= 70 dB, ota_twin, fs 100 C: -0.3 V or lower .. +0.3 V or higher; below: the sweep ends; above: the sweep ends
MC median >= 70 dB, ota_twin, ff: -0.3 V or lower .. +0 V; below: the sweep ends; above: +0.1 V: 68.78 dB < 70 dB
MC median >= 70 dB, ota_twin, fs: -0.3 V or lower .. +0 V; below: the sweep ends; above: +0.1 V: 69.68 dB < 70 dB
MC median >= 70 dB, ota_twin, sf: not even at mid-supply (+0 V: 68.14 dB < 70 dB)
MC median >= 70 dB, ota_twin, ss: not even at mid-supply (+0 V: 69.24 dB < 70 dB)
MC median >= 70 dB, ota_twin, tt: not even at mid-supply (+0 V: 69.92 dB < 70 dB)
```

### Input offset under mismatch

The same seeds, buffer connection (OUT on INN, INP at mid-supply): the offset V(out) - V(inp) of each sample; its check is the output current with the output held, over the sample's own Gm (avidcells/sim/ota_offset.py, benches/ota_sym/offset.spice).

```
OTA          point          runs      mean (mV) nominal (mV) sigma (mV) check sigma (mV) worst |check-vos| (uV) worst |linear-vos| (uV)
ota_sym      pre tt -40 C     40 -0.237 +- 0.746       +0.257      4.715            4.721                  22.89                  12.947
ota_sym      pre tt 27 C      40 -0.140 +- 0.730       +0.310      4.618            4.623                  17.42                   6.283
ota_sym      pre tt 100 C     40 -0.050 +- 0.717       +0.370      4.533            4.538                  15.46                   3.099
ota_sym      pre ss -40 C     40 -0.275 +- 0.752       +0.225      4.754            4.760                  23.32                  13.177
ota_sym      pre ss 27 C      40 -0.183 +- 0.736       +0.272      4.654            4.660                  17.77                   6.353
ota_sym      pre ss 100 C     40 -0.097 +- 0.722       +0.328      4.566            4.572                  15.52                   3.072
ota_sym      pre ff -40 C     40 -0.200 +- 0.740       +0.289      4.679            4.684                  22.52                  12.732
ota_sym      pre ff 27 C      40 -0.098 +- 0.725       +0.347      4.584            4.589                  17.12                   6.200
ota_sym      pre ff 100 C     40 -0.005 +- 0.712       +0.411      4.503            4.508                  15.50                   3.281
ota_sym      pre sf -40 C     40 -0.318 +- 0.748       +0.193      4.731            4.737                  24.49                  14.834
ota_sym      pre sf 27 C      40 -0.223 +- 0.732       +0.240      4.627            4.632                  17.97                   7.038
ota_sym      pre sf 100 C     40 -0.136 +- 0.718       +0.294      4.538            4.543                  15.08                   3.336
ota_sym      pre fs -40 C     40 -0.154 +- 0.743       +0.324      4.700            4.705                  21.99                  11.712
ota_sym      pre fs 27 C      40 -0.055 +- 0.729       +0.384      4.609            4.614                  17.15                   5.786
ota_sym      pre fs 100 C     40 +0.037 +- 0.716       +0.449      4.528            4.533                  15.82                   3.086
ota_twin     pre tt -40 C     40 -0.119 +- 0.373       +0.128      2.358            2.359                  10.93                   6.218
ota_twin     pre tt 27 C      40 -0.070 +- 0.365       +0.155      2.309            2.311                   8.18                   3.141
ota_twin     pre tt 100 C     40 -0.026 +- 0.358       +0.185      2.267            2.268                   6.77                   2.300
ota_twin     pre ss -40 C     40 -0.138 +- 0.376       +0.112      2.377            2.379                  11.06                   6.294
ota_twin     pre ss 27 C      40 -0.092 +- 0.368       +0.136      2.328            2.329                   8.18                   3.139
ota_twin     pre ss 100 C     40 -0.049 +- 0.361       +0.164      2.284            2.285                   6.77                   2.194
ota_twin     pre ff -40 C     40 -0.100 +- 0.370       +0.144      2.339            2.341                  10.99                   6.192
ota_twin     pre ff 27 C      40 -0.049 +- 0.362       +0.174      2.292            2.294                   8.21                   3.285
ota_twin     pre ff 100 C     40 -0.003 +- 0.356       +0.206      2.252            2.253                   6.81                   2.878
ota_twin     pre sf -40 C     40 -0.159 +- 0.374       +0.097      2.366            2.368                  11.71                   7.078
ota_twin     pre sf 27 C      40 -0.112 +- 0.366       +0.120      2.314            2.315                   8.37                   3.445
ota_twin     pre sf 100 C     40 -0.068 +- 0.359       +0.147      2.269            2.271                   6.78                   2.286
ota_twin     pre fs -40 C     40 -0.078 +- 0.372       +0.162      2.350            2.352                  10.71                   5.650
ota_twin     pre fs 27 C      40 -0.028 +- 0.364       +0.192      2.305            2.306                   8.14                   3.113
ota_twin     pre fs 100 C     40 +0.018 +- 0.358       +0.225      2.265            2.266                   6.82                   2.309
largest offset sigma of ota_sym: 4.754 mV (pre ss -40 C, of 15 point(s))
largest offset sigma of ota_twin: 2.377 mV (pre ss -40 C, of 15 point(s))
```

### Area estimate

0.0252 mm2: the primitives' own layouts (the OTA's mirrors, its input quad, the extractor's devices priced at the quad's area per um2 of gate) measured box by box, times 1.3 for assembly and routing (avidcells/estimate.py gives the reason); not the block's layout, which does not exist yet (the area row waits for it).

### Plots

Each plot states its conditions (corner, temperature, load, supply).

![loop gain in buffer connection, 10 pF, UGF and phase margin marked](ota_sym_loop_gain.png)

![CMRR and PSRR against frequency, output held](ota_sym_cmrr_psrr_f.png)

![CMRR at 50 Hz against temperature, corner tt, both OTAs](ota_sym_cmrr_temp_tt.png)

![CMRR at 50 Hz against temperature, corner ss, both OTAs](ota_sym_cmrr_temp_ss.png)

![CMRR at 50 Hz against temperature, corner ff, both OTAs](ota_sym_cmrr_temp_ff.png)

![CMRR at 50 Hz against temperature, corner sf, both OTAs](ota_sym_cmrr_temp_sf.png)

![CMRR at 50 Hz against temperature, corner fs, both OTAs](ota_sym_cmrr_temp_fs.png)

![Monte Carlo of the CMRR at 50 Hz at tt 27 C (pre-layout samples), both OTAs, the 70 dB limit and the medians marked](ota_sym_cmrr_mc.png)

![Gm against the differential input, output held](ota_sym_gm_vd.png)

![input-referred noise density](ota_sym_noise.png)

![spectrum of the buffered 0.5 Vpp sine at 50 Hz](ota_sym_fft.png)

## Design decisions

Limits set by the library, not by the customer's requirements (spec/origins.yaml):

- ota_revision_targets: the library's design targets for the revised OTA, set before its layout, beyond the requirements' rows, because the front end must survive mains pickup on real electrodes that do not sit at mid-supply, and an ECG input wants a few uVrms: a Monte Carlo median CMRR at 50 Hz of at least 100 dB with a 10th percentile of at least 95 dB at every corner and temperature; a median of at least the requirements' 70 dB with the input common mode anywhere within 0.2 V of mid-supply (the output held there); input noise at most 12 uVrms over 0.5 Hz to 500 Hz; an input offset sigma of at most 2.5 mV; an area estimated from the primitives' measured layouts of at most 0.018 mm2.  Targets gate no verdict; each stands in the not-yet-met list until met
- single_operating_point: a block in buffer connection must come up in one state: the figures the requirements ask for in buffer connection hold only in the intended state, so a second stable state fails the block whatever its other rows say
