v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ring_tap_inv.sch  tap buffer, even taps
--------------------------------------------------------} -40 -330 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {opin.sym} -200 -170 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VRING}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
}
C {lab_pin.sym} 120 -50 0 0 {name=l5 sig_type=std_logic lab=R}
C {lab_pin.sym} 80 -80 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -110 0 0 {name=l7 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 120 -80 0 0 {name=l8 sig_type=std_logic lab=VRING}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
}
C {lab_pin.sym} 120 30 0 0 {name=l9 sig_type=std_logic lab=R}
C {lab_pin.sym} 80 60 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 90 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=MP2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.272p
as=0.272p
pd=2.28u
ps=2.28u
}
C {lab_pin.sym} 340 -50 0 0 {name=l13 sig_type=std_logic lab=M}
C {lab_pin.sym} 300 -80 0 0 {name=l14 sig_type=std_logic lab=R}
C {lab_pin.sym} 340 -110 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -80 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MN2
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.374p
as=0.374p
pd=2.88u
ps=2.88u
}
C {lab_pin.sym} 340 30 0 0 {name=l17 sig_type=std_logic lab=M}
C {lab_pin.sym} 300 60 0 0 {name=l18 sig_type=std_logic lab=R}
C {lab_pin.sym} 340 90 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 60 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -80 0 0 {name=MP3
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.85p
as=0.85p
pd=5.68u
ps=5.68u
}
C {lab_pin.sym} 560 -50 0 0 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 -80 0 0 {name=l22 sig_type=std_logic lab=M}
C {lab_pin.sym} 560 -110 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -80 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 60 0 0 {name=MN3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.408p
as=0.408p
pd=3.08u
ps=3.08u
}
C {lab_pin.sym} 560 30 0 0 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 60 0 0 {name=l26 sig_type=std_logic lab=M}
C {lab_pin.sym} 560 90 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 60 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Sizes
Even ring nodes fall with the main edge, so these taps take three stages.
MP1, MN1: on VRING, so the stage switches as a ring stage does and its
delay follows t_d over the corners. The total width equals the input
stage of ring_tap_buf, so even and odd ring nodes carry the same load.
MP1 drives the main edge and is the wider device.
MP2, MN2: MN2 pulls M low on the main edge from a VRING-level input, as
in ring_tap_buf. MP2 is wide enough that the reset edge keeps the tap's
low phase above 5 t_d at ss_hot.
MP3, MN3: the output stage of ring_tap_buf, so both parities drive the
tap with the same edge.} -40 160 0 0 0.25 0.25 {}
