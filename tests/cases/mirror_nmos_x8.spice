* Faulty 1:4 NMOS mirror for the bench tests: the output has 8 units instead of 4
* (a doubled multiplicity), so the benches must report a ratio error near +100 %.
* Otherwise as mirror_nmos_ref.spice: nfet_g5v0d10v5 W=2.5 L=20, 2 dummies on VSS.
.subckt mirror_nmos_x8 IREF OUT VSS
XREF IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO1  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO2  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO3  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO4  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO5  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO6  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO7  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XO8  OUT  IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XD1  VSS  VSS  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
XD2  VSS  VSS  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20
.ends mirror_nmos_x8
