v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -100 60 100 {}
L 4 -80 -60 -60 -60 {}
T {GA} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {GB} -55 -26 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {GC} -55 14 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {GD} -55 54 0 0 0.15 0.15 {}
L 4 60 -60 80 -60 {}
T {DA} 55 -66 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {DB} 55 -26 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {DC} 55 14 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
T {DD} 55 54 0 1 0.15 0.15 {}
L 4 -20 100 -20 120 {}
T {S} -17 84 0 0 0.12 0.12 {}
L 4 20 100 20 120 {}
T {VSS} 23 84 0 0 0.12 0.12 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=GA dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=GC dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=GD dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=DA dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=DB dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=DC dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=DD dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=S dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=VSS dir=inout}
T {@symname} -60 -125 0 0 0.25 0.25 {}
T {@name} -60 105 0 0 0.25 0.25 {}
T {quad cc nfet 2x W=2 L=4} -55 -6 0 0 0.12 0.12 {}
