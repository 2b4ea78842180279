v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -75 0 -60 -8 {}
L 4 -75 0 -60 8 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=D dir=in}
T {D} -55 -36 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CK dir=in}
T {CK} -55 -6 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=RST dir=in}
T {RST} -55 24 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=Q dir=out}
T {Q} 55 -36 0 1 0.15 0.15 {}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
T {VDD} 5 -64 0 0 0.15 0.15 {}
L 4 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VSS} 5 52 0 0 0.15 0.15 {}
T {@symname} -40 10 0 0 0.2 0.2 {}
T {@name} 20 -70 0 0 0.2 0.2 {}
