v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* inv4.sym        4x inverter for 20 fF loads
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
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 4 -60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
T {A} -55 -26 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {Y} 55 -26 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {VDD} 5 -60 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} 0 20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -38 0 0 0.2 0.2 {hcenter=true}
