v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MA
L=20
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 0 2 0 {name=l1 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=TAIL_AB}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MB
L=20
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l4 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 2 0 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=TAIL_AB}
C {lab_pin.sym} 220 0 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MC
L=20
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l8 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 0 2 0 {name=l9 sig_type=std_logic lab=VC}
C {lab_pin.sym} 420 -30 0 0 {name=l10 sig_type=std_logic lab=TAIL_CD}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MD
L=20
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l12 sig_type=std_logic lab=Y}
C {lab_pin.sym} 580 0 2 0 {name=l13 sig_type=std_logic lab=VC}
C {lab_pin.sym} 620 -30 0 0 {name=l14 sig_type=std_logic lab=TAIL_CD}
C {lab_pin.sym} 620 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MDUM
L=20
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=INN}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=INP}
C {iopin.sym} -200 20 0 0 {name=p3 lab=VC}
C {iopin.sym} -200 60 0 0 {name=p4 lab=X}
C {iopin.sym} -200 100 0 0 {name=p5 lab=Y}
C {iopin.sym} -200 140 0 0 {name=p6 lab=TAIL_AB}
C {iopin.sym} -200 180 0 0 {name=p7 lab=TAIL_CD}
C {iopin.sym} -200 220 0 0 {name=p8 lab=VDD}
