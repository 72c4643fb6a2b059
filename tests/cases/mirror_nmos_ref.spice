* Reference 1:4 NMOS current mirror for the bench tests (hand-written, plain SPICE).
* Unit device: sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20 (um), one unit per X line.
* 1 reference unit (diode-connected on IREF), 4 output units in parallel on OUT,
* 2 dummies with gate, drain, source and bulk on VSS.
* Pins in the bench's natural order: IREF OUT VSS.
.subckt mirror_nmos_ref IREF OUT VSS
XREF IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO1  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO2  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO3  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO4  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XD1  VSS  VSS  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XD2  VSS  VSS  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
.ends mirror_nmos_ref
