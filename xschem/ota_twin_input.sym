v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
T {INN} -75 -26 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {INP} -75 14 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {X} 75 -26 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {Y} 75 14 0 1 0.15 0.15 {}
L 4 -40 -60 -40 -80 {}
T {TAIL_AB} -37 -56 0 0 0.12 0.12 {}
L 4 0 -60 0 -80 {}
T {TAIL_CD} 3 -56 0 0 0.12 0.12 {}
L 4 40 -60 40 -80 {}
T {VDD} 43 -56 0 0 0.12 0.12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=INP dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=X dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=Y dir=inout}
B 5 -42.5 -82.5 -37.5 -77.5 {name=TAIL_AB dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=TAIL_CD dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=VDD dir=inout}
T {@symname} -80 -85 0 0 0.25 0.25 {}
T {@name} -80 65 0 0 0.25 0.25 {}
T {quad cc pfet 2x W=1 L=20} -75 -6 0 0 0.12 0.12 {}
