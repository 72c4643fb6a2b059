v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MA
L=4
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 0 2 0 {name=l1 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MB
L=4
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l4 sig_type=std_logic lab=DB}
C {lab_pin.sym} 180 0 2 0 {name=l5 sig_type=std_logic lab=GB}
C {lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MC
L=4
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l8 sig_type=std_logic lab=DC}
C {lab_pin.sym} 380 0 2 0 {name=l9 sig_type=std_logic lab=GC}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MD
L=4
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l12 sig_type=std_logic lab=DD}
C {lab_pin.sym} 580 0 2 0 {name=l13 sig_type=std_logic lab=GD}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=S}
C {lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MDUM
L=4
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=GA}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=GB}
C {iopin.sym} -200 20 0 0 {name=p3 lab=GC}
C {iopin.sym} -200 60 0 0 {name=p4 lab=GD}
C {iopin.sym} -200 100 0 0 {name=p5 lab=DA}
C {iopin.sym} -200 140 0 0 {name=p6 lab=DB}
C {iopin.sym} -200 180 0 0 {name=p7 lab=DC}
C {iopin.sym} -200 220 0 0 {name=p8 lab=DD}
C {iopin.sym} -200 260 0 0 {name=p9 lab=S}
C {iopin.sym} -200 300 0 0 {name=p10 lab=VSS}
