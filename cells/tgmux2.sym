v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* tgmux2.sym      bare pass-gate 2:1 multiplexer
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
B 5 -82.5 -42.5 -77.5 -37.5 {name=A0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=S dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=SB dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=Y dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 4 -60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
T {A0} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
T {A1} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {S} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {SB} -55 14 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
T {Y} 55 -46 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {VDD} 5 -80 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {VSS} 5 65 0 0 0.2 0.2 {}
T {@symname} 0 40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -58 0 0 0.2 0.2 {hcenter=true}
