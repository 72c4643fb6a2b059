* Reference PMOS quad for the quad bench tests (hand-written, plain SPICE), until the quad
* cell's own netlists exist.  Four matched devices A, B, C, D of
* sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4, two units each (mult=2 m=2, as xschem's simulation
* netlist writes a device of mult 2: m makes the second unit, mult scales the kit's mismatch
* by 1/sqrt(mult) as two independent units would), and two dummies with every terminal on VDD.
* Pairs A-B and C-D; one common source S; the n-well is VDD.
* The pins are NOT in the bench's order: the bench must map them by name.
.subckt quad_pmos_ref DA GA DB GB S GC DC GD DD VDD
XA DA GA S VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 mult=2 m=2
XB DB GB S VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 mult=2 m=2
XC DC GC S VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 mult=2 m=2
XD DD GD S VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 mult=2 m=2
XDUM1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 mult=1 m=1
XDUM2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 mult=1 m=1
.ends quad_pmos_ref
