v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
L 4 -100 -40 -80 -40 {}
T {INN} -75 -46 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {VC} -75 34 0 0 0.15 0.15 {}
L 4 80 -40 100 -40 {}
T {X} 75 -46 0 1 0.15 0.15 {}
L 4 80 0 100 0 {}
T {Y} 75 -6 0 1 0.15 0.15 {}
L 4 -40 -80 -40 -100 {}
T {TAIL_AB} -37 -76 0 0 0.12 0.12 {}
L 4 0 -80 0 -100 {}
T {TAIL_CD} 3 -76 0 0 0.12 0.12 {}
L 4 40 -80 40 -100 {}
T {VDD} 43 -76 0 0 0.12 0.12 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VC dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=X dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=inout}
B 5 -42.5 -102.5 -37.5 -97.5 {name=TAIL_AB dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=TAIL_CD dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=VDD dir=inout}
T {@symname} -80 -105 0 0 0.25 0.25 {}
T {@name} -80 85 0 0 0.25 0.25 {}
T {quad cc pfet 2x W=1 L=20} -75 -6 0 0 0.12 0.12 {}
