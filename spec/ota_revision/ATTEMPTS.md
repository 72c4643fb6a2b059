# OTA revision attempts (scratch, raw SPICE, ngspice 45, combined sky130A models)

All runs: `taskset -c 4,5`, `set num_threads=1`, kit `.spiceinit`, Iref 150 nA sunk from IBIAS,
VDD 3.3 V, output held at the input CM for the CMRR/MC/offset figures, 40 seeds 2000..2039
(`setseed`, `mc_source`, `*_mm` sections), CMRR at 50 Hz.  Offset sigma = std over the 40 seeds
of (DC output current with the output held) / Gm.  Noise = ngspice `inoise_total` 0.5..500 Hz,
open loop, output biased by the 1 GH / 1 F DC loop (the project's method).

Tools in this folder:
- `run.py` (driver: setup.spice, taskset, parse), `decks/` (`nom.spice`: op, Gm, two-source
  CMRR, PSRR, DC gain, double-injection loop gain, noise in one deck with four DUT copies;
  `mc.spice`: per seed op + diff/CM ac at each temperature and each input CM (output held at
  the same CM); `noisebd.spice`: per-device noise; `startup.spice`: the project's five
  starts x two modes + supply ramp).
- `gen.py` (Rev A-D family: split tails, quad in parallel at X/Y), `gen_e.py` (Rev E family:
  tail-current compensation), `cands.py` (every parameter set), `ev.py`, `full.py`.
- `nets/*.spice`: every netlist (compensated `<name>` and twin `<name>_twin`).
- Mismatch-group decompositions: the kit's mismatch is 1/sqrt(l*w*mult); `mult=1e12` on a
  group's instances (m unchanged) turns that group's mismatch off (the diagnostic scripts that ran
  these are not kept here; avidcells/sim/ota_cm.py does the same in the library).

## Checks of the starting point (nets/ref.spice = tests/cases/ota_sym_ref.spice)

- ref netlist matches the cell docstring/yaml sizes (mirrors with own diodes, 1:6 tails,
  NB 1:3, bleeders 1:3, loads 1:3, P mirror 1:1, extractor W0.5 L20, T15 x2).
- tt 27 nominal: idd 1.528 uA, Gm 2.687 uS, gain 60.2 dB, CMRR 152.3 dB (twin 112.2), UGF 42.0 kHz,
  PM 79.8 deg, noise 28.1 uVrms: identical to the datasheet.
- MC sf -40: median 77.4 dB (P10 69.6); the project's own mc.spice on the same seeds gives 77.37 dB
  (an earlier measurement gave 77.0 / P10 70.2: a 0.4 dB difference of operating-point history, not significant).
  vcm 1.55: 64.1 dB, 1.45: 42.5 dB (an earlier measurement: 65 / 44).  Offset 5.38 mV (twin 2.69).
- Noise breakdown tt 27: bleeders 75 %, loads 10 %, inputs 11 %, output mirrors 4 % (confirmed).
- Mechanism (the two-term reading checked): inputs only mismatched -> 77.2 dB (sf -40); everything
  but the inputs -> 105.7 dB.  With the input wells on their own tails (body effect removed)
  the median got WORSE (76.4 / 79.1 dB at sf -40 / tt 27), so the body-effect term does partly
  cancel the tail-conductance term, as claimed.  With ideal tails (diagnosis only): wells on VDD
  99.3 / 86.6 dB, wells on the tails 111.5 / 109.7 dB.  So: (1) body effect and (2) tail output
  conductance times the gm split of the pair are both first order; removing (1) alone exposes (2).
- Tail output conductance: W24 L20 x6 at 286 nA has gds 23-26 nS (Early voltage ~12 V) flat over
  Vsd 0.3..0.9 V at sf -40; a series stack of two only reaches 15 nS; a cascode reaches 0.2-1 nS
  but needs >= 0.25-0.3 V (sf -40) .. 0.35-0.4 V (100 C).
- Headroom: PMOS input Vsg at sf -40 (IC ~20, wells tied) 1.36-1.39 V, so TAIL sits at 3.03-3.05 V:
  0.25-0.27 V left at vcm 1.65, 0.05-0.07 V at vcm 1.85.

## Attempt A (nets/revA.spice, cands.revA) - kept nothing but the lessons

Change: each input pair in its own n-well tied to its tail (body effect removed); bleeders made
quiet (NMOS W0.5..1 L20 x4 series, strong inversion); loads W1 L20; quad 4p x 2s of W1 L20 (area 160
per device); tails unchanged (W24 L20, 1:6).
Figures (tt 27 / sf -40): idd 1.57 / 1.39 uA, Gm 2.67 / 3.02 uS, gain 59.7 / 60.8 dB, noise 16.3 /
13.6 uVrms, MC median 83.3 / 80.1 dB (P10 76.3 / 73.6), vcm +-0.2 V at sf -40 45.7 / 43.6 dB,
offset 3.0 mV (twin 1.5).
Why it failed: the quad still carries the MC CMRR (quad-only 80.2 dB, everything else 107.6 dB):
tail output conductance (gob ~28 nS) times the random gm split; the body-effect term that used to
partly cancel it is gone.  Loads now dominate the noise (43 %).
Found here: a series-stacked input device is bad for the CM floor.  With ideal tails the stacked
quad gives 97-101 dB where a single W1 L20 x2 device gives 111-113 dB (and W2 L20 x2 125 dB); the
source-side (triode) element's mismatch alone gives 96 dB with only 0.9 mV of offset: it moves the
stack's output conductance, which converts the common mode (the input's Vsd moves with vcm).
Stacks are fine everywhere else (loads, bleeders, mirrors: their Vsd does not move with vcm).
A composite input (stack + wide cascode with the same gate, to freeze the input's Vsd) failed too:
the cascode's Vsg (1.23 V at sf -40) leaves the input device 0.19 V, out of saturation (84-87 dB).

## Attempt B (nets/revB.spice, cands.revB) - cascoded tails

Change from A: single-element inputs again (W1 L20 x2); tails = wide-swing cascoded PMOS (top W20
L4, cascode W40 L2, weak inversion; cascode gate PC from a W0.5 L20 diode fed by 37.5 nA from NB);
reference cascoded the same way (MR/MRC) so the tails copy Iref at the same Vsd.  Tail gob at the
worst headroom (sf -40, 0.26 V) ~1.3 nS, 0.3 nS at tt 27 (from 23-28 nS).  Gate area 2050 um2.
Figures (tt 27 / sf -40): idd 1.79 / 1.70 uA, gain 57.4 dB, MC median 113.7 / 101.8 dB (P10 104.6 /
92.4), vcm +-0.1 V 96.7 / 68 dB, offset 4.9 mV, noise 20.4 / 18.7 uVrms (loads 47 %).
Why it failed: P10 at sf -40, offset and noise (input area 40 um2; NMOS loads).  The cascode needs
0.25-0.3 V at -40 C: at sf -40 it sits at the edge, and +-0.1 V of input CM collapses one tail.

## Attempt C (nets/revC.spice, cands.revC) - more input current, quiet loads

Change from B: each input at 2 Iref (300 nA), W1.2 L20 x4 single element (W/L 0.24, area 96, IC
11.2 at ff 100); tails 1:4 (600 nA); loads/outputs W0.5 L20 x2 series, ratio 1.5; bleeders W0.5 L20
x6 series (strong inversion, 450 nA each); extractor W0.5 L40 (2 in series).  Gate area 3274 um2.
Figures (tt 27 / sf -40 / ff 100): idd 2.18 / 2.13 / 2.22 uA, Gm 3.02 / 3.45 / 2.77 uS, gain 60 dB,
noise 10.3 / 9.3 / 10.9 uV, MC median 116.6 / 114.1 dB (P10 110.9 / 106.2; ss -40 131 dB), offset
3.8 mV (quad 3.25 mV of it), vcm +-0.1 V 108 / 75 dB.
Why it failed: offset.  The compensation pair C, D carries the same current and gm as A, B but
no signal: it doubles the quad's offset power (and its noise power).  Within L <= 20 um, single
element, IC >= 10, the device area is capped at ~0.13 x 400 um2 x (I_in / Iref).

## Attempt D (nets/revD.spice, cands.revD) - reduced-current compensation pair

Change from C: inputs at 2.5 Iref (W1.5 L20 x4, area 120); the CD tail stays a full copy of the AB
tail (same cascoded cell, same current, same output conductance, extractor gain -1), and a cascoded
NMOS sink ("dump", gate NB, cascode gate PC) takes 70 % of it from TAIL_CD, so C, D (W1.8 L20, same
IC as A) carry 0.3 I_in.  Gate area 3990 um2.
Figures (tt 27 / sf -40 / ff 100): idd 2.48 / 2.43 / 2.52 uA, Gm 3.06 / 3.48 / 2.80 uS, gain 65 dB,
noise 8.0 / 7.3 / 8.5 uV, offset 2.34 mV, MC median 119.4 / 101.8 dB (P10 111.4 / 93.4), margin at tt
27 26.0 dB (148.1 vs twin 122.1).
Why it failed: P10 at sf -40.  The CD pair still splits the FULL tail's common-mode current between
X and Y, now with small devices (area 36 um2): the CD split term (CD-only mismatch 103 dB) sets
the figure.  Offset and noise pass.  The dump costs as much current as the bleeders it replaces.

## Attempt E / E2 (nets/revE.spice, nets/revE2.spice; gen_e.py) - tail-current compensation: KEPT

Idea: cancel the input pair's common-mode current at its tail, before the pair can split it.
C and D (gates on VC, own n-well on TAIL_CD) sit on a 1/N copy of the input tail; when vcm rises
TAIL_CD falls and the CD tail current rises by gob1 vcm.  C and D drain into one node Z; an NMOS
1:1 mirror (Z -> W) and a cascoded PMOS 1:N mirror (W -> TAIL_AB) make that current the input
pair's tail current.  The input pair's tail current then moves by N gob1 A_ext vcm - gob_N vcm
= (A_ext - 1) gob_N vcm ~ 0: no common-mode current reaches A and B.  C, D no longer touch X/Y:
their mismatch sets neither offset nor CMRR and they add no signal noise; X/Y carry only A and B.
E2 sizes the tail unit so C, D run at A's current density (TAIL_CD = TAIL_AB to 1 mV at every point).

E (first cut, nets/revE.spice): MC median 117.5 / 115.9 dB (sf -40 / tt 27), P10 111.4 / 108.5, offset
2.07 mV, noise 6.4-7.4 uV, idd 1.9-2.0 uA.  E2 (C, D at A's current density, N = 4): same MC
(116.4 / 115.6), nominal CMRR 153-178 dB; full 15-point MC at vcm 1.65: median 115.2-117.5, P10
108.2-110.3 (runs/revE2_mc.log).
Why E2 failed: one stable state.  Startup (runs/revE2_startup.log) found two extra states:
(1) OUT held at 0 then released: INN = 0 puts vcm at 0.825 V, VC at 2.39 V, the CD tail has no
headroom and carries ~0, the chain then gives the input pair no tail current at all and OUT
stays at 0 V (a latch); (2) from all nodes at 0 (uic) the cascode bias PC sat at VDD: every
cascode off, so the NB branch (cascoded) had no current, so the PC sink had no gate drive (a
zero-current bias loop).

## Attempt E3 (nets/revE3.spice, cands.revE3) and E3f (final, nets/revE3f.spice): KEPT

Fixes to E2: (1) 16 of the input tail's 20 units come straight from PB (always on); the chain
carries only a 4-unit correction: a fixed NMOS sink at Z (2 units of NB, 150 nA) takes the first 150 nA of the 187.5 nA CD tail current, the NMOS 1:1 / PMOS 1:4 chain
mirrors the remaining 37.5 nA into TAIL_AB, and the common-mode gain is unchanged
(4 x 5 units = 16 + 4 units: N gob1 A_ext = gob_20).  If the CD side starves, the OTA keeps 80 %
of its tail current.  (2) PC's NMOS sink is driven from NB2, a plain (uncascoded) PMOS branch on PB
into its own NMOS diode, so the bias cannot rest with PC at VDD.  E3f only shortens NB2's diode and
the PC sink from 12 to 3 series elements (same 1:1 mirror, same 37.5 nA).
Startup: one state at all 15 points (11 runs each, spread <= 10 uV).

### E3f at all 15 points (runs/revE3f_full.log, runs/revE3f_mc2.log, twins runs/revE3f_twin*_full.log)

| corner | T | idd uA | Gm uS | gain dB | CMRR nom dB (twin / twinvss) | UGF kHz | PM deg | noise uV | IC | MC med / P10 / min @1.65 | offset sigma mV | MC med @1.55 / 1.75 | MC med @1.45 / 1.85 | twin MC med/P10 | twinvss MC med/P10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.908 | 3.518 | 66.3 | 171.8 (119.1 / 125.1) | 54.7 | 80.0 | 6.31 | 19.0 | 118.2 / 112.2 / 108.4 | 1.58 | 97.3 / 98.0 | 73.5 / 73.0 | 111.2/102.7 | 115.0/109.4 |
| tt | 27 | 1.912 | 3.061 | 66.4 | 172.2 (121.4 / 127.4) | 47.6 | 79.7 | 7.00 | 14.7 | 116.2 / 110.8 / 106.8 | 1.57 | 106.6 / 109.7 | 82.6 / 82.5 | 113.4/107.6 | 116.9/109.6 |
| tt | 100 | 1.921 | 2.746 | 66.5 | 171.3 (122.4 / 128.4) | 42.7 | 79.2 | 7.60 | 11.5 | 116.2 / 110.9 / 106.9 | 1.55 | 113.3 / 114.2 | 90.0 / 89.4 | 114.1/109.0 | 117.2/110.9 |
| ss | -40 | 1.826 | 3.406 | 66.6 | 146.7 (114.6 / 119.7) | 52.9 | 79.4 | 6.30 | 19.5 | 117.4 / 111.1 / 106.9 | 1.55 | 83.3 / 83.5 | 64.5 / 64.8 | 107.3/97.7 | 113.1/104.8 |
| ss | 27 | 1.843 | 2.970 | 66.6 | 154.1 (118.1 / 123.2) | 46.1 | 79.1 | 7.03 | 15.2 | 116.4 / 110.5 / 106.6 | 1.55 | 93.8 / 95.0 | 77.7 / 77.5 | 111.5/103.8 | 114.0/108.8 |
| ss | 100 | 1.861 | 2.669 | 66.6 | 160.9 (119.9 / 125.1) | 41.4 | 78.8 | 7.67 | 11.9 | 116.1 / 110.6 / 106.6 | 1.54 | 103.7 / 107.3 | 84.6 / 84.4 | 113.3/107.6 | 116.1/109.6 |
| ff | -40 | 1.947 | 3.592 | 66.4 | 173.6 (122.0 / 128.0) | 55.9 | 80.2 | 6.16 | 18.2 | 118.1 / 112.5 / 108.7 | 1.58 | 110.5 / 112.7 | 79.6 / 79.3 | 111.7/104.8 | 116.1/110.5 |
| ff | 27 | 1.948 | 3.127 | 66.5 | 174.2 (123.8 / 129.8) | 48.6 | 79.8 | 6.83 | 14.0 | 116.4 / 111.0 / 107.1 | 1.57 | 114.4 / 116.4 | 89.6 / 90.2 | 113.5/108.6 | 117.4/110.8 |
| ff | 100 | 1.955 | 2.805 | 66.6 | 173.3 (124.6 / 130.6) | 43.6 | 79.4 | 7.42 | 10.9 | 116.6 / 111.3 / 107.3 | 1.56 | 115.0 / 118.3 | 99.8 / 101.6 | 114.6/109.7 | 117.8/111.4 |
| sf | -40 | 1.865 | 3.478 | 66.3 | 160.1 (106.7 / 112.7) | 54.1 | 80.1 | 6.36 | 19.5 | 115.5 / 108.1 / 101.6 | 1.58 | 77.1 / 76.7 | 54.7 / 53.8 | 100.3/89.6 | 106.2/95.9 |
| sf | 27 | 1.875 | 3.028 | 66.4 | 176.5 (113.2 / 119.2) | 47.1 | 79.7 | 7.06 | 15.1 | 116.8 / 110.6 / 106.5 | 1.57 | 86.3 / 86.7 | 72.4 / 72.2 | 107.5/98.3 | 113.0/105.7 |
| sf | 100 | 1.888 | 2.718 | 66.5 | 168.5 (117.0 / 123.0) | 42.2 | 79.3 | 7.66 | 11.7 | 116.5 / 110.9 / 107.0 | 1.56 | 96.5 / 96.3 | 81.7 / 81.3 | 112.8/104.1 | 114.7/109.2 |
| fs | -40 | 1.956 | 3.558 | 66.4 | 173.7 (123.5 / 129.5) | 55.3 | 79.9 | 6.25 | 18.6 | 117.8 / 112.4 / 108.4 | 1.57 | 115.5 / 116.3 | 87.3 / 87.4 | 113.0/106.7 | 116.9/110.2 |
| fs | 27 | 1.952 | 3.094 | 66.4 | 174.4 (124.9 / 130.9) | 48.1 | 79.6 | 6.93 | 14.4 | 116.1 / 110.7 / 106.7 | 1.56 | 114.6 / 117.8 | 98.7 / 100.4 | 114.1/109.0 | 117.2/110.9 |
| fs | 100 | 1.956 | 2.773 | 66.5 | 173.9 (125.3 / 131.3) | 43.1 | 79.2 | 7.53 | 11.2 | 116.1 / 110.8 / 106.7 | 1.55 | 115.4 / 119.1 | 107.6 / 110.6 | 115.6/108.9 | 117.6/111.2 |

Startup: one state at every point (11 runs each: five starts x two modes + supply ramp; spread <= 10 uV).
Worst cases: idd 1.956 uA (fs 100); Gm 2.669 (ss 100) .. 3.592 uS (ff -40); gain 66.3 dB; UGF 41.4 kHz
(ss 100); PM 78.8 deg (ss 100); noise 7.67 uVrms (ss 100); IC 10.9 (ff 100); MC median 115.5 dB,
P10 108.1 dB (sf -40); margin over the twin at tt 27 nominal 50.8 dB (172.2 vs 121.4; 44.8 dB over
the C,D-on-VSS twin).  Saturation: every device not inside a series stack has |Vds| - |Vdsat| >= 41
mV (MCCD, the CD cascode, at sf -40).
Offset: 1.54-1.58 mV on seeds 2000..2039.  The number depends on the draw order: E3 (same circuit,
12 more instances in the PC bias) gives 1.83-1.88 mV on the same seeds, and E3 on 200 other seeds
(3000..3199) gives 1.91 (tt 27) / 1.93 mV (sf -40), with median 115.8 / 116.5 dB and P10 109.0 /
107.9 dB.  Take ~1.9 mV as the offset sigma.
Gate area (sum W L m): 4396 um2 (bias 876, tails 2000, input pair 240, C/D 60, chain 260, bleeders
360, loads 200, output NMOS 240, output PMOS 80, extractor 80).  Assumed layout = 1.4 x gate area
+ 20 % for rings = 7400 um2 = 0.0074 mm2 (target 0.018).
Noise tt 27 (7.00 uV): loads L3/L4 32 %, inputs A/B 28 %, output NMOS 27 %, bleeders 9 %, P mirror 5 %.

Mismatch decomposition (E3, one group mismatched at a time, sf -40 / tt 27): input pair A/B alone
118.7 / 117.8 dB; every other group >= 137 dB (C/D 142.6 / 172.1, chain 152 / 163, tails 142 / 167,
loads 149 / 148).  What is left is the input pair's own term: with the tail current frozen, A's
and B's currents still move with vcm through their output conductance (source follows vcm, drain
held by X/Y) and the Vth mismatch makes that unequal.  The compensation cannot reach it; the twins
(every change but the compensation) get 100.3-115.6 dB (C,D on the inputs) and 106.2-117.8 dB (C,D
gates on VSS): the compensation buys 15 / 9 dB at sf -40 and ~0-3 dB where the tails have headroom.

### Input common mode +-0.1 / +-0.2 V (output held at the same CM)
+-0.1 V: median >= 76.7 dB everywhere (worst sf -40; P10 66.6 there).  +-0.2 V: >= 72.2 dB at 13
points, FAILS at sf -40 (53.8 / 54.7 dB) and ss -40 (64.5 / 64.8 dB); marginal sf 27 (72.2) and
tt -40 (73.0).  Reference design: 42-44 dB at sf -40.
Why: at vcm 1.85 V the input tail has VDD - vcm - Vsg(in) = 3.3 - 1.85 - 1.39 = 0.06 V at sf -40
(Vsg of a strong-inversion PMOS, IC 19.5, |Vth| 1.14 V with the well tied); at vcm 1.45 V the
extractor puts VC at 1.85 V and the CD tail is in the same place.  A current source needs 0.15-0.2 V
(plain, 23-57 nS) or 0.25 V (cascode, ~1 nS) at -40 C, and its output conductance goes to ~1 uS at
0.06 V: the common-mode current is then 1000x the design value whatever is compensated.  Raising W/L
to IC = 10 at ff 100 buys ~10 mV; IC ~4 at sf -40 (moderate inversion, against "inputs in strong
inversion") would buy ~0.1 V; only a complementary (rail-to-rail) input or a 5 V supply moves the
wall.  A DC shift of VC (extractor) would free the CD side at -0.2 V but breaks the tail matching
the margin row needs at tt 27 (cascode gout 0.30 vs 0.22 nS at +0.1 V of Vsd -> Eext' ~0.27).

## Things tried and dropped along the way (short)
- Series-stacked inputs (any W/L, any area): CM floor 97-101 dB from the source-side element's
  mismatch (ideal tails).  Not usable for the input pair; fine elsewhere.
- Composite input (stack + same-gate wide cascode): the cascode's Vsg leaves the input 0.19 V of Vsd
  at sf -40 (out of saturation), 84-87 dB.
- Cascode bias diode variants (W0.42..2 L20 on 25..50 nA, cascode W16..80 L2..20): best gout at the
  sf -40 headroom (0.26 V) is ~1 nS; the top device's Vsd is 0.12-0.18 V at -40 C, 0.19-0.29 V at 100 C.
- Removing the bleeders for cascoded output branches: not done.  With r = 1.2 and 375 nA per side
  the output branches would carry 450 nA each (900 nA total, ~2.5 uA supply); strong-inversion
  L = 120 um bleeders already cut their noise share from 75 % to 9 % and their offset to 0.27 mV.
