v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* dffr.sym        TSPC flip-flop, asynchronous reset to 0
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
B 5 -82.5 -32.5 -77.5 -27.5 {name=D dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=CK dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=RN dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=Q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 4 -60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
T {D} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
T {CK} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
T {RN} -55 4 0 0 0.2 0.2 {}
L 4 60 -30 80 -30 {}
T {Q} 55 -36 0 1 0.2 0.2 {}
L 4 0 -70 0 -50 {}
T {VDD} 5 -70 0 0 0.2 0.2 {}
L 4 0 50 0 70 {}
T {VSS} 5 55 0 0 0.2 0.2 {}
T {@symname} 0 30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -48 0 0 0.2 0.2 {hcenter=true}
