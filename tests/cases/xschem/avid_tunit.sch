v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/iopin.sym} 20 -30 0 0 {name=p1 lab=D}
C {devices/iopin.sym} -20 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 20 30 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 20 0 0 0 {name=p4 lab=B}
