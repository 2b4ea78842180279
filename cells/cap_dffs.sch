v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_dffs  Counter flop, set to 1} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=D}
C {ipin.sym} 100 -120 0 0 {name=p2 lab=CK}
C {ipin.sym} 200 -120 0 0 {name=p3 lab=RN}
C {opin.sym} 300 -120 0 0 {name=p4 lab=Q}
C {iopin.sym} 400 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 500 -120 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=MPI
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.153p
as=0.153p
pd=1.58u
ps=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 90 0 0 {name=lMPI_d sig_type=std_logic lab=DB}
C {lab_pin.sym} 120 30 0 0 {name=lMPI_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 60 2 0 {name=lMPI_g sig_type=std_logic lab=D}
C {lab_pin.sym} 120 60 0 0 {name=lMPI_b sig_type=std_logic lab=VDD}
T {input inverter has a lap of slack} 80 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 60 0 0 {name=MNI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 380 30 0 0 {name=lMNI_d sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 90 0 0 {name=lMNI_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 60 2 0 {name=lMNI_g sig_type=std_logic lab=D}
C {lab_pin.sym} 380 60 0 0 {name=lMNI_b sig_type=std_logic lab=VSS}
T {input inverter has a lap of slack} 340 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 640 90 0 0 {name=lMP1_d sig_type=std_logic lab=n1}
C {lab_pin.sym} 640 30 0 0 {name=lMP1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 60 2 0 {name=lMP1_g sig_type=std_logic lab=DB}
C {lab_pin.sym} 640 60 0 0 {name=lMP1_b sig_type=std_logic lab=VDD}
T {series pair lifts X inside one t_d} 600 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 60 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 900 90 0 0 {name=lMP2_d sig_type=std_logic lab=X}
C {lab_pin.sym} 900 30 0 0 {name=lMP2_s sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 60 2 0 {name=lMP2_g sig_type=std_logic lab=CK}
C {lab_pin.sym} 900 60 0 0 {name=lMP2_b sig_type=std_logic lab=VDD}
T {series pair lifts X inside one t_d} 860 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 60 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1160 30 0 0 {name=lMN1_d sig_type=std_logic lab=X}
C {lab_pin.sym} 1160 90 0 0 {name=lMN1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 60 2 0 {name=lMN1_g sig_type=std_logic lab=DB}
C {lab_pin.sym} 1160 60 0 0 {name=lMN1_b sig_type=std_logic lab=VSS}
T {single device pulls X low} 1120 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=MP3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 90 0 0 {name=lMP3_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 1420 30 0 0 {name=lMP3_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 60 2 0 {name=lMP3_g sig_type=std_logic lab=CK}
C {lab_pin.sym} 1420 60 0 0 {name=lMP3_b sig_type=std_logic lab=VDD}
T {precharge has half a lap, small for CK load} 1380 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 280 0 0 {name=MN2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.51p
as=0.51p
pd=3.68u
ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 250 0 0 {name=lMN2_d sig_type=std_logic lab=Y}
C {lab_pin.sym} 120 310 0 0 {name=lMN2_s sig_type=std_logic lab=n2}
C {lab_pin.sym} 80 280 2 0 {name=lMN2_g sig_type=std_logic lab=X}
C {lab_pin.sym} 120 280 0 0 {name=lMN2_b sig_type=std_logic lab=VSS}
T {fast Y discharge sets clock-to-Q} 80 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 280 0 0 {name=MN3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.51p
as=0.51p
pd=3.68u
ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 380 250 0 0 {name=lMN3_d sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 310 0 0 {name=lMN3_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 280 2 0 {name=lMN3_g sig_type=std_logic lab=CK}
C {lab_pin.sym} 380 280 0 0 {name=lMN3_b sig_type=std_logic lab=VSS}
T {fast Y discharge sets clock-to-Q} 340 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 280 0 0 {name=MP4
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.612p
as=0.612p
pd=4.28u
ps=4.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 640 310 0 0 {name=lMP4_d sig_type=std_logic lab=Q}
C {lab_pin.sym} 640 250 0 0 {name=lMP4_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 280 2 0 {name=lMP4_g sig_type=std_logic lab=Y}
C {lab_pin.sym} 640 280 0 0 {name=lMP4_b sig_type=std_logic lab=VDD}
T {drives about 12 fF on Q} 600 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 280 0 0 {name=MN4
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.408p
as=0.408p
pd=3.08u
ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 900 250 0 0 {name=lMN4_d sig_type=std_logic lab=Q}
C {lab_pin.sym} 900 310 0 0 {name=lMN4_s sig_type=std_logic lab=n3}
C {lab_pin.sym} 860 280 2 0 {name=lMN4_g sig_type=std_logic lab=Y}
C {lab_pin.sym} 900 280 0 0 {name=lMN4_b sig_type=std_logic lab=VSS}
T {series pair, fall near MP4 rise} 860 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 280 0 0 {name=MN5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1160 250 0 0 {name=lMN5_d sig_type=std_logic lab=n3}
C {lab_pin.sym} 1160 310 0 0 {name=lMN5_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 280 2 0 {name=lMN5_g sig_type=std_logic lab=CK}
C {lab_pin.sym} 1160 280 0 0 {name=lMN5_b sig_type=std_logic lab=VSS}
T {narrower clock device trims CA load} 1120 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 280 0 0 {name=MP6
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.272p
as=0.272p
pd=2.28u
ps=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 310 0 0 {name=lMP6_d sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 250 0 0 {name=lMP6_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 280 2 0 {name=lMP6_g sig_type=std_logic lab=RN}
C {lab_pin.sym} 1420 280 0 0 {name=lMP6_b sig_type=std_logic lab=VDD}
T {sets Q while CK is low, no contention} 1380 325 0 0 0.2 0.2 {}
