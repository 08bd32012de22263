v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=TP dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=TN dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=E dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VB dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {TP} -55 -46 0 0 0.2 0.2 {}
T {TN} -55 -26 0 0 0.2 0.2 {}
T {E} -55 -6 0 0 0.2 0.2 {}
T {VB} -55 14 0 0 0.2 0.2 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
