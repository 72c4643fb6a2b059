v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=20
W=24
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 2 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M2
L=20
W=24
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l4 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 0 2 0 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M3
L=20
W=24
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
C {lab_pin.sym} 420 30 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=IREF}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 20 0 0 {name=p3 lab=VDD}
