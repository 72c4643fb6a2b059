* Reference 1:4 PMOS current mirror for the bench tests (hand-written, plain SPICE).
* Unit device: sky130_fd_pr__pfet_g5v0d10v5 W=6 L=20 (um), one unit per X line.
* 1 reference unit (diode-connected on IREF), 4 output units in parallel on OUT,
* 2 dummies with gate, drain, source and bulk on VDD.
* The pins are deliberately NOT in the order IREF OUT rail: the bench must map them by name.
.subckt mirror_pmos_ref VDD OUT IREF
XREF IREF IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=20
XO1  OUT  IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=20
XO2  OUT  IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=20
XO3  OUT  IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=20
XO4  OUT  IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=20
XD1  VDD  VDD  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=20
XD2  VDD  VDD  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=20
.ends mirror_pmos_ref
