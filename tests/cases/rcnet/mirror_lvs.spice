* Test input for tests/test_extract.py, written by hand in the form of Magic's LVS
* extraction (ext2spice lvs) of a 1:1 NMOS mirror with one dummy: one unit cell,
* instantiated three times, pins given by position.
.subckt unit a_200_n531# a_n200_n557# a_n258_n531# a_n392_n691#
X0 a_200_n531# a_n200_n557# a_n258_n531# a_n392_n691# sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
.ends

.subckt rcmirror IREF OUT VSS
Xunit_0 VSS VSS VSS VSS unit
Xunit_1 IREF IREF VSS VSS unit
Xunit_2 OUT IREF VSS VSS unit
.ends
