# ota_sym

Written by avidcells from a run's results; the specification is spec/ota_sym.yaml (the brief's OTA table; the milestone report spec/ota_sym.md).

- Made: 2026-12-17T04:08:03Z
- Commit: 77700c1 (with uncommitted changes)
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

**supply_current** - supply current. Limit <= 3 uA (binding; brief: <= 3 uA). Verdict: **met**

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

**dc_gain** - DC differential gain. Limit >= 50 dB (binding; brief: >= 50 dB). Verdict: **met**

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

**gm** - transconductance Gm. Limit 1.3 .. 5 uS (binding; brief: 1.3 .. 5 uS). Verdict: **met**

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

**cmrr_50hz_margin** - CMRR at 50 Hz above the uncompensated twin, tt. Limit >= 20 dB (binding; brief: >= twin + 20 dB at typical). Verdict: **met** Conditions: frequency 50.

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | 27 | 40.16 | - | ngspice() |

Worst case: pre 40.16 dB.

**cmrr_median_mc** - median CMRR over 40 fixed-seed mismatch runs. Limit >= 70 dB (binding; brief: >= 70 dB (median of 40 runs)). Verdict: **met** Conditions: frequency 50.

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | 27 | 87.33 | - | ngspice() |

Worst case: pre 87.33 dB.

**ugf_buffer** - unity-gain frequency, buffer connection, 10 pF. Limit >= 10 kHz (binding; brief: >= 10 kHz). Verdict: **met** Conditions: connection buffer, load 1e-11.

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

**phase_margin_buffer** - phase margin, buffer connection, 10 pF. Limit >= 60 deg (binding; brief: >= 60 deg). Verdict: **met** Conditions: connection buffer, load 1e-11.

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

**single_operating_point** - stable states in buffer connection (transients from five output voltages across the supply and a supply ramp; a second state fails the block). Limit <= 1 count (binding; origin: issue 8: one operating point; a second stable state fails the block whatever its other rows say). Verdict: **met** Conditions: connection buffer, load 1e-11.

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

**cmrr_50hz** - CMRR at 50 Hz, output held at mid-supply (two-source method). No limit (report). Verdict: **reported**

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

**twin_cmrr_50hz** - the twin's CMRR at 50 Hz, output held at mid-supply. No limit (report). Verdict: **reported**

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

**cmrr_50hz_min_mc** - lowest CMRR at 50 Hz of the 40 fixed-seed mismatch runs. No limit (report). Verdict: **reported** Conditions: frequency 50.

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | 27 | 75.49 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 75.49 dB.

**cmrr_50hz_p10_mc** - 10th percentile of the CMRR at 50 Hz over the 40 mismatch runs. No limit (report). Verdict: **reported** Conditions: frequency 50.

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | 27 | 78.79 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 78.79 dB.

**twin_cmrr_median_mc** - the twin's median CMRR at 50 Hz over the same 40 seeds. No limit (report). Verdict: **reported** Conditions: frequency 50.

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | 27 | 73.8 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 73.8 dB.

**cmrr_margin_mc** - median CMRR of the compensated OTA above the twin's, 40 mismatch runs. No limit (report). Verdict: **reported** Conditions: frequency 50.

| corner | temp (C) | pre (dB) | post (dB) | RC style |
|---|---|---|---|---|
| tt | 27 | 13.53 | - | ngspice() |

Worst case (the lowest: lower is worse): pre 13.53 dB.

**psrr_50hz** - PSRR at 50 Hz (VDD), output held at mid-supply. No limit (report). Verdict: **reported**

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

**input_inversion** - inversion coefficient of the input device (from its gm/Id, EKV); strong inversion is 10 or more. No limit (report). Verdict: **reported**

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

**twin_supply_current** - the twin's supply current. No limit (report). Verdict: **reported**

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

**twin_gm** - the twin's transconductance Gm (twice the compensated OTA's by design). No limit (report). Verdict: **reported**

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

**twin_dc_gain** - the twin's DC differential gain. No limit (report). Verdict: **reported**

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

**twin_ugf_buffer** - the twin's unity-gain frequency, buffer connection, 10 pF. No limit (report). Verdict: **reported** Conditions: connection buffer, load 1e-11.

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

**twin_phase_margin_buffer** - the twin's phase margin, buffer connection, 10 pF. No limit (report). Verdict: **reported** Conditions: connection buffer, load 1e-11.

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

**input_noise** - input-referred noise, 0.5 Hz to 500 Hz. No limit (stretch; brief: stretch, measured). Verdict: **not measured**

(not measured)

**thd** - THD of a buffered sine, by FFT. No limit (stretch; brief: stretch, measured). Verdict: **not measured**

(not measured)

**linear_output_range** - linear output range. No limit (stretch; brief: stretch, measured). Verdict: **not measured**

(not measured)

**area** - layout area. Limit <= 0.036 mm2 (stretch; brief: <= 0.036 mm2). Verdict: **not measured**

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

### Monte Carlo of the CMRR at 50 Hz

| OTA | runs | median (dB) | 10th percentile (dB) | minimum (dB) |
|---|---|---|---|---|
| ota_sym | 40 | 87.3 | 78.8 | 75.5 |
| ota_twin | 40 | 73.8 | 67.5 | 65.3 |

Median of the compensated OTA above the twin's: 13.5 dB (the same 40 seeds; each sample's differential and common-mode responses from one mismatched instance).
