v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=TP dir=inout}
B 5 -62.5 -52.5 -57.5 -47.5 {name=TN dir=inout}
B 5 -62.5 -32.5 -57.5 -27.5 {name=NBIAS dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=EN dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=LOP dir=out}
B 5 -62.5 27.5 -57.5 32.5 {name=LON dir=out}
B 5 -62.5 47.5 -57.5 52.5 {name=VDD dir=inout}
B 5 -62.5 67.5 -57.5 72.5 {name=VSS dir=inout}
T {TP} -55 -76 0 0 0.2 0.2 {}
T {TN} -55 -56 0 0 0.2 0.2 {}
T {NBIAS} -55 -36 0 0 0.2 0.2 {}
T {EN} -55 -16 0 0 0.2 0.2 {}
T {LOP} -55 4 0 0 0.2 0.2 {}
T {LON} -55 24 0 0 0.2 0.2 {}
T {VDD} -55 44 0 0 0.2 0.2 {}
T {VSS} -55 64 0 0 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.25 0.25 {}
T {@name} 65 -90 0 0 0.2 0.2 {}
