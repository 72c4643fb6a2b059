# ota_sym: the hand-analysis milestone

The milestone at which the hand analysis was set against the OTA table of the customer's
requirements. The table is fixed: every limit is held against the requirements' figure in
spec/origins.yaml (`tests/test_spec.py`; a limit that differs fails the table's load), and
the layout must meet the same table after extraction.

Figures below are ngspice's on the xschem netlists of the committed schematics; hand
figures are `avidcells/hand/ota_sym.py`'s, from the kit constants that `make
characterize` fits. Which run made them:

- the table's "worst pre-layout" column: the full run `make` of f999106 (2026-12-17),
  whose every corner and temperature datasheets/ota_sym.md shows (Gm, gain, UGF, supply
  current and CMRR each beside an independent check; the phase margin, the PSRR and the
  count of stable states have none);
- the other sections: the milestone's runs of 3f574e3 and the stretch rows' full run of
  5180628 (both 2026-12-17), not run again since except where a test named beside a
  figure holds it (those tests run in every `make test`).

## The requirements' table against the hand analysis and the simulation

Every binding row is kept as the requirements give it (a limit is never eased). Each is met before
layout at every corner (tt ss ff sf fs) and temperature (-40, 27, 100 C) with the margin
below, so the layout inherits room for the extraction's parasitics.

| row | requirement | limit kept | worst pre-layout (where) | margin | reason to keep it |
|---|---|---|---|---|---|
| supply current | <= 3 uA | 3 uA | 1.681 uA (fs 100 C) | 1.8x | the currents are set by mirrors from the one reference; the extractor, whose current follows the PMOS threshold, is the only part that moves with the corner |
| DC differential gain | >= 50 dB | 50 dB | 59.5 dB (fs 100 C) | 9.5 dB | bleeders run the loads at a quarter of the node current: gain = (gm/Id)(I_node/I_load)/(lambda_n + lambda_p): 59.5 .. 61.5 dB over every corner and temperature |
| Gm | 1.3 .. 5 uS | 1.3 .. 5 uS | 2.32 (ss 100 C) .. 3.19 uS (ff -40 C) | 1.8x under 1.3 uS, 1.6x over 5 uS | B = 3 centres Gm in the window; mobility over -40..100 C moves it -13/+20 % |
| CMRR at 50 Hz above the twin, typical | >= twin + 20 dB | 20 dB | 40.2 dB (38.8 .. 40.8 dB at every corner and temperature) | 20 dB | set by the extractor's gain error: like devices at equal overdrive, Eext ~0.01 |
| median CMRR, 40 mismatch runs, at every corner and temperature | >= 70 dB | 70 dB | 77.5 dB (sf -40 C; that point's minimum 65.3, 10th percentile 68.6); 87.3 at tt 27 C | 7.5 dB | the mechanism the milestone gave (the mismatch of the two tails' output conductances, below) was not checked device group by device group, and a run with mismatch on one group at a time puts most of it on the input devices: it is being measured again with the OTA's revision |
| UGF, buffer, 10 pF | >= 10 kHz | 10 kHz | 36.4 kHz (ss 100 C) | 3.6x | Gm/(2 pi CL) with Gm >= 2.3 uS |
| phase margin, buffer, 10 pF | >= 60 deg | 60 deg | 78.2 deg (sf -40 C) | 18 deg | the load-mirror pole (~0.34 MHz by hand at tt 27 C: the load's gm over ~0.48 pF of gate) and the output mirror's doublet (~1.1 MHz) lie 8x and more above the UGF |

The library adds one binding gate of its own (the design decision `single_operating_point`
in spec/origins.yaml), not a row of the requirements: one operating point in buffer
connection at every corner and temperature (`single_operating_point`, at most one stable
state). Result: one state at every corner and temperature for both OTAs (five starts across the supply, each with the internal nodes solved and from all nodes at 0 V, and a supply ramp: all settle within 10 mV of each other).

"At typical", for the margin row: the tt corner at 27 C with nominal devices (no
mismatch), both OTAs at 3.3 V with the output held at mid-supply, CMRR at 50 Hz by the
two-source method. The Monte Carlo medians of both OTAs (the same 40 seeds at each of the
15 corner-temperature points) are reported beside it (the row `cmrr_margin_mc`), because
the margin under mismatch is set by another mechanism (below): the margin of the medians
is 9.2 dB (ss -40 C) to 38.9 dB (sf 100 C) in the full run of f999106.

## The circuits, as read from the dissertation

The figures are missing from the text; each connection was reconstructed from the prose
and the equations.

- Sec. 3.2, Fig. 10 (the twin): PMOS input pair T1/T2 (Table 3 gives PMOS) on a tail
  current source T7, NMOS active loads T3/T4 mirrored to the output branches with a
  factor B, and a PMOS mirror that turns one side's current around, so the output is
  B (i1 - i2): the symmetric OTA of Fig. 6. Sure: the text and eqs 3.6-3.9 fix this.
  Not taken: the level-shifted composite loads (T3a/T3b, T9a/T9b ...) that let the
  1.2 V original keep its pair and load biased from one potential: at 3.3 V the
  headroom is there without them, and the library's mirrors are simple ones (the gain the
  composites gave is bought here with bleeders, below). Read with moderate confidence (the
  composite connections are described, not drawn).
- Sec. 3.1, Table 1, Fig. 9: T1b/T2b of the input pair's size, drains on T1's and T2's
  drains, gates on the extractor's output VC, so their currents oppose the input's
  common-mode current (relation -1). Sure: the text says so plainly.
- Sec. 3.3, Fig. 14, the extractor T13-T15: it takes the input common mode and inverts it
  with a gain near -1; T13/T14 take the two inputs, T15 is their load. The dissertation
  has NMOS T13/T14 and a PMOS T15. Sure of the function, not of the exact wiring.

## What was changed for 3.3 V over corners, and why

1. Split tails. With T1b/T2b on the input pair's own tail (the reading of Fig. 14) the
   compensation cancels the common-mode current by holding the tail node still; every
   input device then sees the whole common-mode swing on its Vgs, and the gm mismatch
   of the four devices turns it into a differential current. Simulated on this design with
   one shared tail: the same nominal CMRR (152 dB), but a median of 40.3 dB (minimum 28.5)
   over the 40 seeds against the 70 dB row (`test_one_shared_tail_cannot_meet_the_monte_carlo_row`):
   that topology cannot meet the table. Here the quad's sources are split (SAB, SCD): A-B on
   TAIL_AB, C-D on TAIL_CD, each from its own 1:6 tail. Each tail node now follows its
   own gates' common mode (TAIL_AB with +vcm, TAIL_CD with -vcm), though only by about
   gm/(gm + gmb) ~0.77 with the input wells on VDD (Table 1 against ngspice, below), so
   each device still sees part of the common mode on its Vgs; the two tails'
   output-conductance currents, equal and opposite, cancel at X and Y. The Table 1 form holds with the effective error
   Eext' = |1 - A_ext gob_cd/gob_ab|.
2. An all-PMOS extractor. NMOS T13/T14 into a PMOS T15 give a gain of
   sqrt(2 mu_n (W/L)13 / mu_p (W/L)15) and a DC level that depends on both thresholds:
   both move at the skewed corners (sf, fs). Here T13/T14 are PMOS from VDD (gates on the
   inputs) and T15 two units of the same device as a diode from VC to VSS with its well on
   VC: like devices at equal overdrive give vc = VDD - vcm (1.65 V at mid-supply, the
   input's own DC, at every corner: 1.6497 .. 1.6498 V over the 15 corner-temperature points) and a gain of -(2 gm13)/(gm15 + go15 + 2 go13),
   -0.990 (pair_acm_vc), Eext 0.0098.
3. Bleeders. T1b/T2b double the current into each load, which halves the gain (the
   dissertation's own remark on Table 1). Two NMOS 1:3 mirrors from NB take 1.5 Iref out of
   X and Y, so the loads and output branches run at a quarter of the node current: the
   gain rises by 4 (12 dB) and the supply falls.
4. Strong inversion at 3.3 V: the inputs are 2 units of W 1 L 20 at 150 nA; gm/Id
   5.4 (ss 100 C) .. 7.7 /V (ff -40 C), inversion coefficient 13 (ff 100 C) .. 22 (ss -40 C) over every corner and temperature (EKV,
   from the simulated gm/Id), 10 or more everywhere.

## How T1b/T2b share the tail current with T1/T2

In the dissertation's topology the pair T1/T1b shares one tail, and the split is set by
the DC difference between VC and the input: any shift of VC moves current from T1 to
T1b, and gm1b/gm1 with it (an extractor error at DC becomes a gain error of the
compensation). With split tails the split is set by two matched mirrors (1:6 each from
the same three diodes): T1 and T1b each carry Iref whatever VC does, within the tails'
Vds difference (TAIL_CD follows VC, TAIL_AB the input). At the skewed corners and at
-40/100 C: the two tails are matched devices at the same Vds (VC = VDD - vcm puts TAIL_CD exactly
where TAIL_AB is at mid-supply), so T1 and T1b carry equal currents at every one of the 15
points (138 .. 147 nA each, the tails' own Vds-dependence making the spread) and gm1b/gm1 is
1.0000; the skewed corners move both tails alike. What they move is the tails' headroom:
0.21 V at sf -40 C (the fast NMOS, slow PMOS corner of these devices, whose slow PMOS raises
the inputs' Vsg), 0.44 V at fs 100 C. The 24 um tails run in weak inversion (Vdsat ~0.1 V), so
they stay in saturation there; at 4 um (moderate inversion) they did too, but their output
conductance then varied with Vds so much that the two tails parted as soon as the input
common mode left mid-supply (TAIL_AB and TAIL_CD move apart by twice the shift): the
compensated OTA's CMRR fell under 100 dB 0.2 V off mid-supply. With 24 um tails, the output held at mid-supply, it is 113.6
and 113.3 dB at vcm 1.45 and 1.85 V (124.8 and 124.0 dB at 1.55 and 1.75 V; the twin 104.7,
107.5, 125.1, 101.9 dB); `test_the_compensation_holds_off_mid_supply` holds both sides. Gm follows the
mobility (2.32 uS at 100 C to 3.19 at -40 C), the gain stays within 59.5 .. 61.5 dB, the input
inversion coefficient stays at 13 or more, and the operating-point search finds one state
everywhere. The bleeders leave the loads 29 nA (sf -40 C) to 47 nA (fs 100 C) of the 75 nA an
ideal mirror would: mirror errors reach the load current multiplied by 4, the price of the
12 dB of gain; no corner comes near starving it.

## What the compensation gains, and which mechanism sets it

- At typical (tt 27 C, nominal devices): the twin's CMRR is set by its tails' output
  conductance (the common-mode current gob vcm/2 per side) times the small systematic
  asymmetry of the two output paths; the compensated OTA's by the same, times Eext'.
  Twin 112.2 dB, compensated 152.2 dB: margin 40.2 dB (38.8 .. 40.8 dB at every corner and
  temperature); the extractor's gain error, 0.98 %, is the whole of it: 20 log(1/0.0098) = 40.2.
- Under mismatch: the milestone gave the mismatch of the two tails' output conductances
  as the mechanism. It is not: measured device group by group (next section), the input
  devices' threshold mismatch sets the compensated OTA's median, and the load and output
  mirrors set the twin's. In the shared-tail reading of Fig. 14 the compensated OTA's
  median is 40.3 dB (`test_one_shared_tail_cannot_meet_the_monte_carlo_row`).

## What sets the CMRR under mismatch (measured; replaces the milestone's reading)

Figures of this section: the full run `make` of a43b0a2 (2026-12-17), datasheets/ota_sym.md
("Which devices set the CMRR under mismatch", "CMRR against the input common mode", "Input
offset under mismatch"); `make attribution` prints the attribution alone. The kit's models
carry one mismatch term, a threshold shift of sigma a_vt/sqrt(W L m) per device (no
current-factor mismatch: the Monte Carlo may be optimistic).

Attribution (the same 40 seeds, the mismatch on in one device group at a time; a group is
switched off by raising its instances' `mult`, which only the mismatch term reads, with
`m` unchanged, so every other device draws what it drew: checked draw by draw in
`avidcells/sim/ota_cm.py`):

| OTA, point | every device | input pair A-B alone | compensation pair C-D alone | loads and output mirrors alone | tails, bleeders, extractor alone |
|---|---|---|---|---|---|
| compensated, tt 27 C | 87.3 dB | 91.7 dB (34 % of the mean square) | 89.3 dB (54 %) | 114.5 dB (0.2 %) | 153, 145, 151 dB (0 %) |
| compensated, sf -40 C | 77.5 dB | 81.4 dB (34 %) | 79.0 dB (54 %) | 109.3 dB (0 %) | 147, 138, 143 dB (0 %) |
| twin, tt 27 C | 73.8 dB | 96.1 dB (0.7 %) | 94.1 dB (1.1 %) | 74.3 dB (98 %) | 112, 105 dB (0 %) |
| twin, sf -40 C | 68.1 dB | 86.3 dB (2.0 %) | 83.7 dB (3.2 %) | 69.0 dB (95 %) | 107, 97 dB (0 %) |

The groups' mean squares add up to the whole within the statistical spread of 40 seeds
(0.879 and 0.878 of it for the compensated OTA, whose two input groups share it, against
an expected 1 +- 0.14; 1.000 and 1.003 for the twin).

The mechanism (`avidcells/hand/ota_sym.py`, `mismatch_cmrr`). A threshold difference dV
between a pair's two devices splits its tail current at their shared source, dI = gm dV,
and each conductance follows the current with its own exponent at a fixed source and bulk
(a for gm, a_b for gmb, a_d for gds; `avidcells/sim/exponents.py` measures them on the
kit's models at the device's operating point: a = 0.45 .. 0.56, a_b above it by 0 at
-40 C to 0.02 at 100 C, a_d by 0.01 to 0.09). With a common mode v_c on both gates the
source follows by G/S (G the pair's gm, S = G + Gmb + Gds + g_t: about 0.77 with the
wells on VDD), and three first-order terms of that one mismatch turn it into a
differential current:

    i_d / v_c = (gm^2 dV / I) [2 (a_b - a) gmb + 2 (a_d - a) gds - a g_t] / S

1. the tail's output conductance g_t carries a common-mode current g_t v_s, which the now
   unequal gm of the two devices divide unevenly;
2. the body effect: the part of the common mode the source does not follow reaches each
   device as a source-bulk swing, and gmb, ten times g_t, follows the current a little more
   steeply than gm, so the two devices' gmb differ more than their gm: opposite in sign to
   the first;
3. each device's own output conductance, driven by the source's swing while its drain
   sits on a diode load: the same sign as the second, a twentieth of it.

In the cold the tail's term dominates (sf -40 C: -51 nS against +2.6 nS, per unit of the
bracket); at 27 C the body's takes half of it back; near 100 C the two cancel (tt 100 C:
-19.2 against +20.8 nS), which is why the median runs from 77 dB in the cold to 103 .. 115
dB at 100 C. The tails matter through their conductance, not through their own mismatch.
The compensation pair C-D converts its own threshold mismatch the same way on its own
tail, driven by VC = -v_c, independently of A-B's: the two add in power, which is why the
compensated OTA's median sits only 9 .. 39 dB above the twin's (whose loads convert its
uncancelled common-mode current) rather than the 40 dB of the nominal margin.

Hand against the Monte Carlo (ngspice's operating point and the measured exponents fed to
`mismatch_cmrr`, the full run's operating points; tests in `tests/test_ota_sym.py` hold a
factor of 2, 6 dB, at the short run's three points, and fail a hand analysis without the
tail's term in the cold or without the body's at 100 C): compensated 88.8 / 87.3 dB at
tt 27 C, 78.4 / 77.5 at sf -40 C, 80.7 / 79.3 at tt -40 C, 106.0 / 105.0 at tt 100 C,
79.8 / 78.5 at ss -40 C, 106.4 / 102.8 at ff 100 C; twin 73.6 / 73.8 and 68.5 / 68.1; the
groups at tt 27 C: A-B 91.8 / 91.7, C-D 91.8 / 89.3, the twin's loads 73.6 / 74.3. Outside
the factor of 2: sf 100 C, 130.5 by hand against 115.4 dB, where the three terms cancel
almost exactly and what is left is of second order, which the hand analysis leaves out.

The same lens on the offset (`offset_sigma`): 4.62 mV simulated (5.41 by hand) at tt 27 C
against the twin's 2.31 (2.71). Each of the four input devices gives 12 % of the variance
and the two bleeders 42 %; the compensation devices carry current but no signal, so their
errors count in full against half the twin's Gm: the twin's offset is half, seed by seed
(1.97 .. 2.08 times).

## The input common mode

With the output held at the input's common mode (as a buffer holds it), the compensated
OTA keeps the 70 dB median only near mid-supply (full run of a43b0a2, every corner and
temperature in datasheets/ota_sym.md): at every temperature of a corner, within +-0.2 V at
fs, +-0.1 V at tt and ff, 0 .. +0.1 V at ss and at mid-supply alone at sf (sf -40 C: 64 dB
0.1 V either side); the lowest median within 0.2 V of mid-supply, the design target
cmrr_cm_range_target, is 41.5 dB. Off mid-supply VC = VDD - vcm moves the compensation pair's
tail the other way, its headroom shrinks (0.21 V at sf -40 C at mid-supply) and the two
tails' conductances part: the nominal CMRR falls from 152 dB to 90 dB at 0.2 V off (tt 27
C). The milestone's "above 110 dB 0.2 V off mid-supply" held the output at mid-supply; with
the output at the input's common mode it is 90.6 dB at tt 27 C.

## What the compensation gains, for a designer choosing between the two OTAs

Both medians at every corner and temperature, and their margin, are in the datasheet's
Monte Carlo table (full run of a43b0a2): the compensated OTA's median is 77.5 .. 115 dB,
the twin's 68.1 .. 77.6 dB, the margin of the medians 9.2 dB (ss -40 C) .. 38.9 dB (sf 100 C),
against the nominal margin of 38.8 .. 40.8 dB. At mid-supply the compensation is worth
having: only it meets the 70 dB median row at every point (the twin misses it at tt, ss
and sf -40 C). Off mid-supply it is not: 0.2 V below mid-supply at ss -40 C the
compensated median is 51 dB against the twin's 71 dB (0.2 V above, both fall to about
50 dB). A designer whose electrodes' common mode is held at
mid-supply within 0.1 V takes the compensated OTA; one whose common mode wanders further
takes the twin, or waits for the revision below. The compensated OTA also has twice the
twin's offset and input noise (its compensation devices carry no signal).

## Table 1 against ngspice

At tt 27 C, Table 1 fed by ngspice's own operating point of each device
(`hand.table1_from_op`), against ngspice's pair-level gains at the load node X, output held:

| | Ad (V/V) Table 1 / ngspice | Acm (V/V) | CMRR of the pair | OTA Gm (uS) |
|---|---|---|---|---|
| compensated | 0.754 / 0.754 | 1.88e-4 / 1.46e-4 | 4015 / 5151 | 2.688 / 2.686 |
| twin | 1.508 / 1.507 | 0.0388 / 0.0298 | 38.9 / 50.6 | 5.375 / 5.373 |

Within a factor of 2 for both OTAs (`test_table1_against_ngspice_within_a_factor_of_two`); a
Table 1 with gm and go transposed fails it. Table 1 reads Acm ~30 % high because it leaves
out the input devices' body effect (their wells are on VDD, so a tail follows its gates'
common mode by gm/(gm + gmb) ~0.76, not 1). The hand analysis from the kit constants alone
(square law, tt): supply 1.68 uA, Gm 2.69 uS, gain 56.9 dB, UGF 42.8 kHz, phase margin 82 deg,
margin over the twin 41.3 dB, against ngspice's 1.53 uA, 2.69 uS, 60.2 dB, 42.0 kHz, 80 deg
and 40.2 dB. Its inversion coefficient (Id over 2 n kp UT^2 W/L, 30 at 27 C) is not the
benches' (from the simulated gm/Id by the EKV relation, 17): both say strong inversion; the
row is the benches'.

## Operating-point search

`benches/ota_sym/startup.spice`, buffer connection with 10 pF: from OUT at 0, vdd/4, vdd/2,
3vdd/4 and vdd, each once with the internal nodes solved while OUT is held and once from
every node at 0 V, and once with the supply ramped from 0 V. The slew rate is ~0.1 V/us
(about 1 uA into 10 pF); every run settles within 0.2 ms and the decks run 5 ms. Result: one
state, all runs within 10 mV, at every corner and temperature, for both OTAs (the
`single_operating_point` row). No start-up circuit is needed: every bias branch is a mirror
of the bench's reference current, which has no zero-current state of its own.

## After the milestone: the stretch rows measured

The table above stays as it is; these rows gate nothing. Over the full run (5 corners x 3
temperatures, datasheets/ota_sym.md, each figure beside its independent check):

- Input noise, 0.5-500 Hz: 25.1 (ff -40 C) .. 31.0 uVrms (ss 100 C), the twin half of that
  (it has twice the Gm from the same devices). The NMOS bleeders, which carry three times
  the loads' current, make about three quarters of the noise power at tt 27 C: the 12 dB of
  gain they buy is paid for here; they are the lever if noise comes to matter.
- THD of a buffered 0.5 Vpp sine at 50 Hz: 4e-4 .. 0.025 %; at 1 Vpp the buffer clips
  (up to 17 % at sf -40 C).
- Linear output range in buffer connection (gain error within 1 %): 0.49 V (1.40 .. 1.89 V,
  sf -40 C) .. 1.21 V (fs 100 C), against 1.65 .. 1.90 V for the twin. The compensation
  pair's gate VC sits at vdd - vcm, so when the input moves down its tail (TAIL_CD) moves
  up into VDD and runs out of headroom: the extractor that makes the compensation
  PVT-robust at mid-supply narrows the common-mode range. For an ECG/EMG input biased at
  mid-supply with millivolt signals this is ample; a buffer that must swing a volt needs
  another extractor or the rail-to-rail variant the requirements plan.
- CMRR at 50 Hz against temperature: the compensated OTA stays about 40 dB above the twin
  from -40 to 100 C at every corner (137 .. 166 dB, nominal devices).

## The revision: the library's targets, and the attempts so far

The library's design targets for the revised OTA (spec/origins.yaml, decision
ota_revision_targets; target rows of spec/ota_sym.yaml, printed beside the rows, in the
not-yet-met list until met): a Monte Carlo median CMRR at 50 Hz of at least 100 dB with
a 10th percentile of at least 95 dB at every corner and temperature; at least 70 dB within
0.2 V of mid-supply; input noise at most 12 uVrms over 0.5 .. 500 Hz; an offset sigma of at
most 2.5 mV; an estimated area of at most 0.018 mm2. The committed OTA misses every one
(full run of a43b0a2): 77.5 dB, 68.6 dB, 41.5 dB, 31.0 uVrms, 4.75 mV, 0.0252 mm2.

The revision was explored in raw SPICE, outside the library (spec/ota_revision/: every
netlist, deck and the attempt log, ATTEMPTS.md; 40 seeds 2000 .. 2039, the kit's *_mm
sections, the output held at the input's common mode). Each attempt, the mechanism it
went after and why it was dropped:

| attempt | change | what it removes | result (worst point) | dropped because |
|---|---|---|---|---|
| A | each pair in an n-well of its own tied to its source; quiet bleeders; stacked inputs | the body effect; bleeder noise | median 80 dB, noise 16 uVrms, offset 3.0 mV | the tail term, no longer offset by the body's, is exposed; stacked input devices convert the common mode themselves (97 .. 101 dB even with ideal tails) |
| B | cascoded weak-inversion tails (23 .. 28 nS down to 0.3 .. 1.3 nS) | the tail term | median 101.8, P10 92.4 dB (sf -40 C), offset 4.9 mV, noise 20 uVrms | P10, offset, noise; the cascode needs 0.25 .. 0.3 V at -40 C |
| C | B with inputs at 2 Iref, quiet loads and bleeders | offset and noise of the loads | median >= 114 dB, noise 9 .. 11 uVrms | offset 3.8 mV: C and D carry current but no signal, doubling the quad's offset power |
| D | C with the compensation pair at 0.3 of the input current on a full tail | the compensation pair's offset and noise | offset 2.34 mV, noise 7 .. 8.5 uVrms, median 101.8 dB | P10 93.4 dB at sf -40 C: the small C-D still split the full tail's common-mode current |
| E, E2 | tail-current compensation: C-D's common-mode current, mirrored, holds the input pair's tail current still | the input pair's split of the tail's common-mode current; C-D leave X and Y | median 115 .. 118 dB, P10 >= 108 dB | a second stable state (OUT at 0 latches the tail off; a zero-current cascode bias) |
| E3f (kept) | E2 with an always-on main tail, the chain carrying only a correction, a start branch for the cascode bias | the latch and the zero-current state | every row and target but one at all 15 points: median >= 115.5, P10 >= 108.1 dB, noise <= 7.7 uVrms, offset 1.5 .. 1.9 mV, gate area 4,400 um2, one state | not drawn yet; the common-mode target misses at sf and ss -40 C (53.8 and 64.5 dB 0.2 V off mid-supply) |

The common-mode target at sf and ss -40 C is out of reach for a PMOS input in strong
inversion at 3.3 V (analysis and the attempts above): at 1.85 V input common mode the
input tail has 3.3 - 1.85 - 1.39 = 0.06 V left at sf -40 C, where a current source needs
0.15 .. 0.2 V (0.25 V cascoded); raising W/L to the strong-inversion limit buys about 10 mV.
Only the planned rail-to-rail complementary input or the 5 V option moves it. E3f holds
+-0.1 V everywhere (>= 76.7 dB) and +-0.2 V at 13 of the 15 points.

E3f changes the compensation's form: C and D no longer sit in parallel with the input
pair at X and Y (the dissertation's T1b/T2b) but correct the input pair's tail current.
The gate-gate principle stays (C and D take the extracted common mode on their gates and
cancel its current), Table 1 no longer describes it and a hand relation of its own is
needed for the margin row. Of the attempts that keep the dissertation's form, C misses the
offset target and D the P10 target at sf -40 C. Which form the OTA takes is the
customer's to accept before it is drawn; until then the committed OTA stands, its targets
and "the revised OTA" stay in the not-yet-met list, and E3f needs from the library: a pair
in an n-well of its own tied to its source, a cascoded (wide-swing) PMOS mirror with its
bias and start branch, series-stacked devices (never for the input pair) and unit-count
ratios such as 5:6.
