* Test input for tests/test_extract.py: the C-only extraction (ext2spice lvs, cthresh 0)
* of the same mirror, flat.  IREF-OUT is the only coupling capacitor; VSS is the substrate.
.subckt rcmirror IREF OUT VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X2 OUT IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
C0 IREF OUT 1.2f
C1 IREF VSS 3.4f
C2 OUT VSS 2.1f
.ends
