v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -5 40 5 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=inout}
T {@symname} -35 -25 0 0 0.25 0.25 {}
T {@name} -35 10 0 0 0.25 0.25 {}
