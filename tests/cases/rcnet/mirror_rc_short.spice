* Test input for tests/test_extract.py: mirror_rc.spice with a planted fault: a
* resistor (R16) joins the IREF and OUT networks.
.subckt rcmirror IREF OUT VSS
X0 VSS.t0 VSS.t1 VSS.t2 VSS.t3 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1 VSS.t4 IREF.t0 IREF.t1 VSS.t5 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X2 OUT.t0 IREF.t2 VSS.t6 VSS.t7 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
R0 VSS VSS.n0 12.5
R1 VSS.n0 VSS.t0 3.1
R2 VSS.n0 VSS.t1 8.0
R3 VSS.t1 VSS.t2 3.1
R4 VSS.t2 VSS.t3 40.2
R5 VSS.n0 VSS.n1 25.0
R6 VSS.n1 VSS.t4 3.1
R7 VSS.n1 VSS.t5 40.2
R8 VSS.n1 VSS.n2 25.0
R9 VSS.n2 VSS.t6 3.1
R10 VSS.n2 VSS.t7 40.2
R11 IREF IREF.n0 1.5
R12 IREF.n0 IREF.t0 60.0
R13 IREF.n0 IREF.t1 2.2
R14 IREF.n0 IREF.t2 75.0
R15 OUT OUT.t0 2.2
R16 IREF.n0 OUT.t0 0.5
C0 IREF OUT 1.2f
C1 IREF VSS 3.4f
C2 OUT VSS 2.1f
.ends
