v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=INP dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=INN dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=CLK dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=CMP dir=out}
B 5 -62.5 27.5 -57.5 32.5 {name=VDD dir=inout}
B 5 -62.5 47.5 -57.5 52.5 {name=VSS dir=inout}
T {INP} -55 -56 0 0 0.2 0.2 {}
T {INN} -55 -36 0 0 0.2 0.2 {}
T {CLK} -55 -16 0 0 0.2 0.2 {}
T {CMP} -55 4 0 0 0.2 0.2 {}
T {VDD} -55 24 0 0 0.2 0.2 {}
T {VSS} -55 44 0 0 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
