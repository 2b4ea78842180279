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
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MP
l=0.13u
w=0.47u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.1598p
as=0.1598p
pd=1.62u
ps=1.62u
}
C {lab_pin.sym} 120 -50 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 -80 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -110 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -80 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MN
l=0.13u
w=1.03u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.3502p
as=0.3502p
pd=2.74u
ps=2.74u
}
C {lab_pin.sym} 120 30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 60 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 90 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Sizes
Input on VRING levels, output on VDD. MN is the wider device so the
output low holds while MP sees only VDD - VRING of gate drive.
The total width equals the first stage of ring_tap_buf, so even and
odd ring nodes carry the same load. MP is trimmed so the delay
into the tap load matches the two stages of ring_tap_buf in band 0.
The match moves by about 1.3 ps per 10 nm of MP width.} -40 160 0 0 0.25 0.25 {}
