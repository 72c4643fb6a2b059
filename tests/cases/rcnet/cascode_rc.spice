* Test input for tests/test_extract.py: R+C netlist of cascode_lvs.spice in Magic's form.
* Its internal nets carry other names (a_50#, a_60#) and are split by resistors.
.subckt cascode IN OUT VSS BIAS
X0 a_50#.t0 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X1 OUT BIAS a_50#.t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X2 a_60#.t0 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X3 VSS BIAS a_60#.t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
R0 a_50#.t0 a_50#.n0 4.0
R1 a_50#.n0 a_50#.t1 4.0
R2 a_60#.t0 a_60#.t1 8.0
C0 a_50#.n0 VSS 0.3f
C1 a_60#.t0 VSS 0.4f
.ends
