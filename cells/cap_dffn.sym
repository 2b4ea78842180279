v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* cap_dffn.sym    TSPC flip-flop with inverted dynamic output
* ------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=CK dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=QN dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 4 -60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
T {D} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {CK} -55 -6 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {QN} 55 -26 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VDD} 5 -60 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} 0 20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -38 0 0 0.2 0.2 {hcenter=true}
