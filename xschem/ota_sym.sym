v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 4 -60 -60 -60 60 60 0 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -30 0 -60 {}
L 4 0 30 0 60 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=IBIAS dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {+} -55 -40 0 0 0.2 0.2 {}
T {-} -55 20 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.25 0.25 {}
T {gate-gate compensated} -45 -8 0 0 0.12 0.12 {}
