v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ring_tap_buf.sch  tap buffer, odd taps
--------------------------------------------------------} -40 -330 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {opin.sym} -200 -170 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MP1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.136p
as=0.136p
pd=1.48u
ps=1.48u
}
C {lab_pin.sym} 120 -50 0 0 {name=l5 sig_type=std_logic lab=M}
C {lab_pin.sym} 80 -80 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -110 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -80 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MN1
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
C {lab_pin.sym} 120 30 0 0 {name=l9 sig_type=std_logic lab=M}
C {lab_pin.sym} 80 60 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 90 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=MP2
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
C {lab_pin.sym} 340 -50 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 -80 0 0 {name=l14 sig_type=std_logic lab=M}
C {lab_pin.sym} 340 -110 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -80 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MN2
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
C {lab_pin.sym} 340 30 0 0 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 60 0 0 {name=l18 sig_type=std_logic lab=M}
C {lab_pin.sym} 340 90 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 60 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {Sizes
Odd ring nodes rise with the main edge, so these taps need two
stages to rise with it as well.
MP1, MN1: same input width as ring_tap_inv, skewed to the NMOS side
so the VRING-level input pulls M low cleanly.
MP2, MN2: sized for the tap load (two flip-flop inputs, one
transmission gate, 3 fF of wire).} -40 160 0 0 0.25 0.25 {}
