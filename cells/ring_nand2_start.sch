v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ring_nand2_start.sch  stage 9 start gate
--------------------------------------------------------} -40 -330 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=B}
C {opin.sym} -200 -140 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VRING}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MPA
l=0.13u
w=5.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.836p
as=1.836p
pd=11.48u
ps=11.48u
}
C {lab_pin.sym} 120 -50 0 0 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 -80 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -110 0 0 {name=l8 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 120 -80 0 0 {name=l9 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=MPB
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.153p
as=0.153p
pd=1.58u
ps=1.58u
}
C {lab_pin.sym} 340 -50 0 0 {name=l10 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 -80 0 0 {name=l11 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 -110 0 0 {name=l12 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 340 -80 0 0 {name=l13 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNA
l=0.13u
w=3.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.122p
as=1.122p
pd=7.28u
ps=7.28u
}
C {lab_pin.sym} 120 30 0 0 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 60 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 90 0 0 {name=l16 sig_type=std_logic lab=X1}
C {lab_pin.sym} 120 60 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MNB
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.02p
as=1.02p
pd=6.68u
ps=6.68u
}
C {lab_pin.sym} 340 30 0 0 {name=l18 sig_type=std_logic lab=X1}
C {lab_pin.sym} 300 60 0 0 {name=l19 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 90 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 60 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {Sizes
A is the ring input (stage 8), B is START.
MPA and MNA match ring_inv_odd so node 8 sees the same load as
every other node. The main edge rises through MPA alone.
MPB is small because it only pulls node 9 high while START is low.} -40 160 0 0 0.25 0.25 {}
