v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* inv4.sch        4x inverter for 20 fF loads
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {inv4  4x inverter} -160 -420 0 0 0.4 0.4 {}
T {Each device carries its own format line with ad, as, pd and ps,
because the kit symbols leave the junction areas out.} -160 -380 0 0 0.2 0.2 {}
C {ipin.sym} -160 -300 0 0 {name=p1 lab=A}
C {opin.sym} -160 -260 0 0 {name=p2 lab=Y}
C {iopin.sym} -160 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -160 -180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -260 0 0 {name=MP1
l=0.13u
w=6.4u
ng=4
m=1
ad=1.216p as=1.696p pd=7.92u ps=11.72u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 100 -290 0 1 {name=lMP1S lab=VDD}
C {lab_pin.sym} 100 -230 0 1 {name=lMP1D lab=Y}
C {lab_pin.sym} 60 -260 0 0 {name=lMP1G lab=A}
C {lab_pin.sym} 100 -260 0 1 {name=lMP1B lab=VDD}
T {1.8x nmos for equal edges into 20 fF} 40 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=MN1
l=0.13u
w=3.6u
ng=4
m=1
ad=0.684p as=0.954p pd=5.12u ps=7.52u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 100 30 0 1 {name=lMN1D lab=Y}
C {lab_pin.sym} 100 90 0 1 {name=lMN1S lab=VSS}
C {lab_pin.sym} 60 60 0 0 {name=lMN1G lab=A}
C {lab_pin.sym} 100 60 0 1 {name=lMN1B lab=VSS}
T {sized for 20 fF edges under 40 ps} 40 105 0 0 0.2 0.2 {}
