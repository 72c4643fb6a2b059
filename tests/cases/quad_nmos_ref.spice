* Reference NMOS quad for the quad bench tests (hand-written, plain SPICE), until the quad
* cell's own netlists exist.  Four matched devices A, B, C, D of
* sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4, two units each (mult=2 m=2, as xschem's simulation
* netlist writes a device of mult 2), and two dummies with every terminal on VSS.
* Pairs A-B and C-D with split sources: SAB for A and B, SCD for C and D; the substrate is VSS.
.subckt quad_nmos_ref GA GB GC GD DA DB DC DD SAB SCD VSS
XA DA GA SAB VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 mult=2 m=2
XB DB GB SAB VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 mult=2 m=2
XC DC GC SCD VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 mult=2 m=2
XD DD GD SCD VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 mult=2 m=2
XDUM1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 mult=1 m=1
XDUM2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 mult=1 m=1
.ends quad_nmos_ref
