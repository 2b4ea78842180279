v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
ring_band.sch  band switch capacitors on one ring node
--------------------------------------------------------} -40 -330 0 0 0.3 0.3 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=BAND0}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=BAND1}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=N}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 -80 0 0 {name=C0
model=cap_cmim
w=2.6e-6
l=2.6e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -110 0 0 {name=l5 sig_type=std_logic lab=N}
C {lab_pin.sym} 100 -50 0 0 {name=l6 sig_type=std_logic lab=X0}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MS0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
}
C {lab_pin.sym} 120 30 0 0 {name=l7 sig_type=std_logic lab=X0}
C {lab_pin.sym} 80 60 0 0 {name=l8 sig_type=std_logic lab=BAND0}
C {lab_pin.sym} 120 90 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 -80 0 0 {name=C1
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 -110 0 0 {name=l11 sig_type=std_logic lab=N}
C {lab_pin.sym} 320 -50 0 0 {name=l12 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MS1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p
as=0.204p
pd=1.88u
ps=1.88u
}
C {lab_pin.sym} 340 30 0 0 {name=l13 sig_type=std_logic lab=X1}
C {lab_pin.sym} 300 60 0 0 {name=l14 sig_type=std_logic lab=BAND1}
C {lab_pin.sym} 340 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Sizes
C0 (10 fF) and C1 (23 fF) give bands of about 1, 1.3, 1.65 and 2
times the band 0 delay. A MIM capacitor left floating adds less
to band 0 than an off MOS capacitor, which is why the switch sits
at the ground end.
MS0, MS1: narrow, because their drains are what band 0 sees through
the floating capacitors. Their resistance leaves part of each
capacitor unused, which the larger capacitors make up.} -40 160 0 0 0.25 0.25 {}
