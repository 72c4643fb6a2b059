v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
B 4 -30 -30 30 30 {}
L 4 0 -40 0 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {@symname} -35 -55 0 0 0.25 0.25 {}
T {@name} -35 45 0 0 0.25 0.25 {}
T {ntap ring 20 x 12} -28 -8 0 0 0.12 0.12 {}
