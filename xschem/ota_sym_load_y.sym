v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 30 0 60 {}
B 4 -40 -30 40 30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IREF dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -35 -50 0 0 0.25 0.25 {}
T {@name} -35 35 0 0 0.25 0.25 {}
T {1:3  nfet  W=2 L=20} -35 -8 0 0 0.15 0.15 {}
T {IREF} -55 -15 0 0 0.15 0.15 {}
T {OUT} 35 -15 0 0 0.15 0.15 {}
