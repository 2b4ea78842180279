v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ring_inv_even.sch  ring stage inverter, even stages
--------------------------------------------------------} -40 -330 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {opin.sym} -200 -170 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VRING}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MP
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.632p
as=1.632p
pd=10.28u
ps=10.28u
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
MN carries the main edge (output falls), MP the reset edge.
Against ring_inv_odd the PMOS is 0.6 um narrower, so the main edge
runs slightly faster than the reset edge and the pulse only grows
between the trims at stage 0.
Minimum length: a 0.26 um channel gave about 1.7 times the delay in
an inverter chain at 0.95 V, and band 0 would miss its target.} -40 160 0 0 0.25 0.25 {}
