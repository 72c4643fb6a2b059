* Test input for tests/test_extract.py: two cascode stacks of different widths, each with
* an internal net (a_1#, a_2#) that no pin names, in the form of Magic's LVS extraction.
.subckt cascode IN OUT VSS BIAS
X0 a_1# IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X1 OUT BIAS a_1# VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X2 a_2# IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X3 VSS BIAS a_2# VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends
