* Reference netlists of the two OTAs for the bench tests (hand-written, plain SPICE), the
* same circuit and sizes that the ota_sym cell draws from its primitives (spec/ota_sym.yaml),
* without the primitives' dummies.  Pins are NOT in the benches' order: benches map by name.
*
* ota_sym_ref:  symmetric OTA with gate-gate common-mode compensation, split tails.
*   bias:      IBIAS (the bench sinks Iref from it) feeds three PMOS diodes (W 24 L 20):
*              tail mirrors 1:6 to TAIL_AB and TAIL_CD, and 1:3 to NB
*   bleeders:  NB feeds two NMOS diodes (W 2 L 20); 1:3 mirrors sink 1.5 Iref from X and Y
*   input quad (PMOS, 2 units of W 1 L 20 each): A gate INN drain X, B gate INP drain Y
*              on TAIL_AB; C (T1b) gate VC drain X, D (T2b) gate VC drain Y on TAIL_CD
*   loads:     NMOS 1:3 mirrors (W 2 L 20): X -> X2, Y -> OUT
*   output:    PMOS 1:1 mirror (W 1 L 20): X2 -> OUT
*   extractor: T13 (gate INP) and T14 (gate INN), PMOS W 0.5 L 20 from VDD to VC; T15, two
*              units of the same device, diode from VC to VSS with its n-well on VC:
*              vc = vdd - vcm, gain -1 to the input common mode
* ota_twin_ref: the same, without the extractor: C gate INN, D gate INP.
.subckt ota_sym_ref OUT INN INP VSS IBIAS VDD
XBT1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20
XT7 TAIL_AB IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20 mult=6 m=6
XBT2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20
XT8 TAIL_CD IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20 mult=6 m=6
XBT3 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20
XNB NB IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20 mult=3 m=3
XBN1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20
XBLX X NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 mult=3 m=3
XBN2 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20
XBLY Y NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 mult=3 m=3
XA X INN TAIL_AB VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 mult=2 m=2
XB Y INP TAIL_AB VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 mult=2 m=2
XC X VC TAIL_CD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 mult=2 m=2
XD Y VC TAIL_CD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 mult=2 m=2
XL3 X X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20
XL9 X2 X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 mult=3 m=3
XL4 Y Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20
XL10 OUT Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 mult=3 m=3
XP11 X2 X2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
XP12 OUT X2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
XE13 VC INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20
XE14 VC INN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20
XE15 VSS VSS VC VC sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 mult=2 m=2
.ends ota_sym_ref

.subckt ota_twin_ref OUT INN INP VSS IBIAS VDD
XBT1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20
XT7 TAIL_AB IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20 mult=6 m=6
XBT2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20
XT8 TAIL_CD IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20 mult=6 m=6
XBT3 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20
XNB NB IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=20 mult=3 m=3
XBN1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20
XBLX X NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 mult=3 m=3
XBN2 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20
XBLY Y NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 mult=3 m=3
XA X INN TAIL_AB VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 mult=2 m=2
XB Y INP TAIL_AB VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 mult=2 m=2
XC X INN TAIL_CD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 mult=2 m=2
XD Y INP TAIL_CD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 mult=2 m=2
XL3 X X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20
XL9 X2 X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 mult=3 m=3
XL4 Y Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20
XL10 OUT Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=20 mult=3 m=3
XP11 X2 X2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
XP12 OUT X2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20
.ends ota_twin_ref
