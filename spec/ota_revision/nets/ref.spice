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
