v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ring_inv_odd.sch  ring stage inverter, odd stages
--------------------------------------------------------} -40 -330 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {opin.sym} -200 -170 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VRING}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MP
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
C {lab_pin.sym} 120 -50 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 -80 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -110 0 0 {name=l7 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 120 -80 0 0 {name=l8 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MN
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
C {lab_pin.sym} 120 30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 60 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 90 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Sizes
MP carries the main edge (output rises), MN the reset edge.
MP is wider than in ring_inv_even for the same reason, and its width
sets the odd steps equal to the even ones in band 0.
Every stage is 1.5 times the width of the first ring's, so the tap,
band and wire loads take a smaller share of the band 0 delay.} -40 160 0 0 0.25 0.25 {}
