v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ring_nand3_start.sch  stage 0 start and cross gate
--------------------------------------------------------} -40 -330 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=C}
C {opin.sym} -200 -110 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VRING}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MPA
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.255p
as=0.255p
pd=2.18u
ps=2.18u
}
C {lab_pin.sym} 120 -50 0 0 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 -80 0 0 {name=l8 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -110 0 0 {name=l9 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 120 -80 0 0 {name=l10 sig_type=std_logic lab=VRING}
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
C {lab_pin.sym} 340 -50 0 0 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 -80 0 0 {name=l12 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 -110 0 0 {name=l13 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 340 -80 0 0 {name=l14 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -80 0 0 {name=MPC
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.02p
as=1.02p
pd=6.68u
ps=6.68u
}
C {lab_pin.sym} 560 -50 0 0 {name=l15 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 -80 0 0 {name=l16 sig_type=std_logic lab=C}
C {lab_pin.sym} 560 -110 0 0 {name=l17 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 560 -80 0 0 {name=l18 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MNA
l=0.13u
w=9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.06p
as=3.06p
pd=18.68u
ps=18.68u
}
C {lab_pin.sym} 120 30 0 0 {name=l19 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 60 0 0 {name=l20 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 90 0 0 {name=l21 sig_type=std_logic lab=X1}
C {lab_pin.sym} 120 60 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MNB
l=0.13u
w=15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=5.1p
as=5.1p
pd=30.68u
ps=30.68u
}
C {lab_pin.sym} 340 30 0 0 {name=l23 sig_type=std_logic lab=X1}
C {lab_pin.sym} 300 60 0 0 {name=l24 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 90 0 0 {name=l25 sig_type=std_logic lab=X2}
C {lab_pin.sym} 340 60 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 60 0 0 {name=MNC
l=0.13u
w=4.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.53p
as=1.53p
pd=9.68u
ps=9.68u
}
C {lab_pin.sym} 560 30 0 0 {name=l27 sig_type=std_logic lab=X2}
C {lab_pin.sym} 520 60 0 0 {name=l28 sig_type=std_logic lab=C}
C {lab_pin.sym} 560 90 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 60 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {Sizes
A is the ring input (stage 15), B is START, C is the cross input (stage 4).
MNA, MNB, MNC: the three-high stack passes the main edge. MNA sits
next to the output because A arrives last. MNB is wide because START
is static and its load costs nothing. MNC is held to 4.5 um because
every micron of it loads node 4.
MPC pulls the reset edge up when stage 4 falls, which fixes the pulse
width at stage 0. It sets where the reset edge starts each lap.
MPA and MPB are small. The reset from A always comes after the one
from C, and B only holds the rest state while START is low.} -40 160 0 0 0.25 0.25 {}
