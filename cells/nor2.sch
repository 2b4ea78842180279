v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* nor2.sch        two-input NOR
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {nor2} -160 -420 0 0 0.4 0.4 {}
T {Each device carries its own format line with ad, as, pd and ps,
because the kit symbols leave the junction areas out.} -160 -380 0 0 0.2 0.2 {}
C {ipin.sym} -160 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -160 -260 0 0 {name=p2 lab=B}
C {opin.sym} -160 -220 0 0 {name=p3 lab=Y}
C {iopin.sym} -160 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -160 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -260 0 0 {name=MP1
l=0.13u
w=1.2u
ng=1
m=1
ad=0.408p as=0.408p pd=3.08u ps=3.08u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 100 -290 0 1 {name=lMP1S lab=VDD}
C {lab_pin.sym} 100 -230 0 1 {name=lMP1D lab=stack}
C {lab_pin.sym} 60 -260 0 0 {name=lMP1G lab=A}
C {lab_pin.sym} 100 -260 0 1 {name=lMP1B lab=VDD}
T {2x for the two-high stack} 40 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -260 0 0 {name=MP2
l=0.13u
w=1.2u
ng=1
m=1
ad=0.408p as=0.408p pd=3.08u ps=3.08u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 360 -290 0 1 {name=lMP2S lab=stack}
C {lab_pin.sym} 360 -230 0 1 {name=lMP2D lab=Y}
C {lab_pin.sym} 320 -260 0 0 {name=lMP2G lab=B}
C {lab_pin.sym} 360 -260 0 1 {name=lMP2B lab=VDD}
T {2x for the two-high stack} 300 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=MN1
l=0.13u
w=0.4u
ng=1
m=1
ad=0.136p as=0.136p pd=1.48u ps=1.48u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 100 30 0 1 {name=lMN1D lab=Y}
C {lab_pin.sym} 100 90 0 1 {name=lMN1S lab=VSS}
C {lab_pin.sym} 60 60 0 0 {name=lMN1G lab=A}
C {lab_pin.sym} 100 60 0 1 {name=lMN1B lab=VSS}
T {unit nmos, parallel} 40 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=MN2
l=0.13u
w=0.4u
ng=1
m=1
ad=0.136p as=0.136p pd=1.48u ps=1.48u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 360 30 0 1 {name=lMN2D lab=Y}
C {lab_pin.sym} 360 90 0 1 {name=lMN2S lab=VSS}
C {lab_pin.sym} 320 60 0 0 {name=lMN2G lab=B}
C {lab_pin.sym} 360 60 0 1 {name=lMN2B lab=VSS}
T {unit nmos, parallel} 300 105 0 0 0.2 0.2 {}
