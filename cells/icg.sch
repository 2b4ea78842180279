v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* icg.sch         clock gate, enable latched while CK low
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {icg  clock gate, latch open while CK low} -160 -420 0 0 0.4 0.4 {}
T {Each device carries its own format line with ad, as, pd and ps,
because the kit symbols leave the junction areas out.} -160 -380 0 0 0.2 0.2 {}
C {ipin.sym} -160 -300 0 0 {name=p1 lab=CK}
C {ipin.sym} -160 -260 0 0 {name=p2 lab=EN}
C {opin.sym} -160 -220 0 0 {name=p3 lab=GCK}
C {iopin.sym} -160 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -160 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -260 0 0 {name=MP1
l=0.13u
w=0.6u
ng=1
m=1
ad=0.204p as=0.204p pd=1.88u ps=1.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 100 -290 0 1 {name=lMP1S lab=VDD}
C {lab_pin.sym} 100 -230 0 1 {name=lMP1D lab=CKB}
C {lab_pin.sym} 60 -260 0 0 {name=lMP1G lab=CK}
C {lab_pin.sym} 100 -260 0 1 {name=lMP1B lab=VDD}
T {1.5x nmos for equal edges} 40 -215 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 100 30 0 1 {name=lMN1D lab=CKB}
C {lab_pin.sym} 100 90 0 1 {name=lMN1S lab=VSS}
C {lab_pin.sym} 60 60 0 0 {name=lMN1G lab=CK}
C {lab_pin.sym} 100 60 0 1 {name=lMN1B lab=VSS}
T {unit nmos} 40 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -260 0 0 {name=MP2
l=0.13u
w=0.6u
ng=1
m=1
ad=0.204p as=0.204p pd=1.88u ps=1.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 360 -290 0 1 {name=lMP2S lab=EN}
C {lab_pin.sym} 360 -230 0 1 {name=lMP2D lab=M}
C {lab_pin.sym} 320 -260 0 0 {name=lMP2G lab=CK}
C {lab_pin.sym} 360 -260 0 1 {name=lMP2B lab=VDD}
T {unit pass gate} 300 -215 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 360 30 0 1 {name=lMN2D lab=M}
C {lab_pin.sym} 360 90 0 1 {name=lMN2S lab=EN}
C {lab_pin.sym} 320 60 0 0 {name=lMN2G lab=CKB}
C {lab_pin.sym} 360 60 0 1 {name=lMN2B lab=VSS}
T {unit pass gate} 300 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=MP3
l=0.13u
w=0.6u
ng=1
m=1
ad=0.204p as=0.204p pd=1.88u ps=1.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 620 -290 0 1 {name=lMP3S lab=VDD}
C {lab_pin.sym} 620 -230 0 1 {name=lMP3D lab=MB}
C {lab_pin.sym} 580 -260 0 0 {name=lMP3G lab=M}
C {lab_pin.sym} 620 -260 0 1 {name=lMP3B lab=VDD}
T {1.5x nmos for equal edges} 560 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN3
l=0.13u
w=0.4u
ng=1
m=1
ad=0.136p as=0.136p pd=1.48u ps=1.48u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 620 30 0 1 {name=lMN3D lab=MB}
C {lab_pin.sym} 620 90 0 1 {name=lMN3S lab=VSS}
C {lab_pin.sym} 580 60 0 0 {name=lMN3G lab=M}
C {lab_pin.sym} 620 60 0 1 {name=lMN3B lab=VSS}
T {unit nmos} 560 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -260 0 0 {name=MP4
l=0.13u
w=0.2u
ng=1
m=1
ad=0.068p as=0.068p pd=1.08u ps=1.08u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 880 -290 0 1 {name=lMP4S lab=VDD}
C {lab_pin.sym} 880 -230 0 1 {name=lMP4D lab=MF}
C {lab_pin.sym} 840 -260 0 0 {name=lMP4G lab=MB}
C {lab_pin.sym} 880 -260 0 1 {name=lMP4B lab=VDD}
T {weak keeper} 820 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 60 0 0 {name=MN4
l=0.13u
w=0.2u
ng=1
m=1
ad=0.068p as=0.068p pd=1.08u ps=1.08u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 880 30 0 1 {name=lMN4D lab=MF}
C {lab_pin.sym} 880 90 0 1 {name=lMN4S lab=VSS}
C {lab_pin.sym} 840 60 0 0 {name=lMN4G lab=MB}
C {lab_pin.sym} 880 60 0 1 {name=lMN4B lab=VSS}
T {weak keeper} 820 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -260 0 0 {name=MP5
l=0.13u
w=0.2u
ng=1
m=1
ad=0.068p as=0.068p pd=1.08u ps=1.08u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1140 -290 0 1 {name=lMP5S lab=MF}
C {lab_pin.sym} 1140 -230 0 1 {name=lMP5D lab=M}
C {lab_pin.sym} 1100 -260 0 0 {name=lMP5G lab=CKB}
C {lab_pin.sym} 1140 -260 0 1 {name=lMP5B lab=VDD}
T {narrow feedback gate} 1080 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 60 0 0 {name=MN5
l=0.13u
w=0.2u
ng=1
m=1
ad=0.068p as=0.068p pd=1.08u ps=1.08u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1140 30 0 1 {name=lMN5D lab=M}
C {lab_pin.sym} 1140 90 0 1 {name=lMN5S lab=MF}
C {lab_pin.sym} 1100 60 0 0 {name=lMN5G lab=CK}
C {lab_pin.sym} 1140 60 0 1 {name=lMN5B lab=VSS}
T {narrow feedback gate} 1080 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -260 0 0 {name=MP6
l=0.13u
w=0.6u
ng=1
m=1
ad=0.204p as=0.204p pd=1.88u ps=1.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1400 -290 0 1 {name=lMP6S lab=VDD}
C {lab_pin.sym} 1400 -230 0 1 {name=lMP6D lab=GB}
C {lab_pin.sym} 1360 -260 0 0 {name=lMP6G lab=CK}
C {lab_pin.sym} 1400 -260 0 1 {name=lMP6B lab=VDD}
T {unit pmos, parallel} 1340 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -260 0 0 {name=MP7
l=0.13u
w=0.6u
ng=1
m=1
ad=0.204p as=0.204p pd=1.88u ps=1.88u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1660 -290 0 1 {name=lMP7S lab=VDD}
C {lab_pin.sym} 1660 -230 0 1 {name=lMP7D lab=GB}
C {lab_pin.sym} 1620 -260 0 0 {name=lMP7G lab=M}
C {lab_pin.sym} 1660 -260 0 1 {name=lMP7B lab=VDD}
T {unit pmos, parallel} 1600 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 60 0 0 {name=MN6
l=0.13u
w=0.8u
ng=1
m=1
ad=0.272p as=0.272p pd=2.28u ps=2.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1400 30 0 1 {name=lMN6D lab=GB}
C {lab_pin.sym} 1400 90 0 1 {name=lMN6S lab=stack}
C {lab_pin.sym} 1360 60 0 0 {name=lMN6G lab=CK}
C {lab_pin.sym} 1400 60 0 1 {name=lMN6B lab=VSS}
T {2x for the two-high stack} 1340 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 60 0 0 {name=MN7
l=0.13u
w=0.8u
ng=1
m=1
ad=0.272p as=0.272p pd=2.28u ps=2.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1660 30 0 1 {name=lMN7D lab=stack}
C {lab_pin.sym} 1660 90 0 1 {name=lMN7S lab=VSS}
C {lab_pin.sym} 1620 60 0 0 {name=lMN7G lab=M}
C {lab_pin.sym} 1660 60 0 1 {name=lMN7B lab=VSS}
T {2x for the two-high stack} 1600 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -260 0 0 {name=MP8
l=0.13u
w=1.2u
ng=1
m=1
ad=0.408p as=0.408p pd=3.08u ps=3.08u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1920 -290 0 1 {name=lMP8S lab=VDD}
C {lab_pin.sym} 1920 -230 0 1 {name=lMP8D lab=GCK}
C {lab_pin.sym} 1880 -260 0 0 {name=lMP8G lab=GB}
C {lab_pin.sym} 1920 -260 0 1 {name=lMP8B lab=VDD}
T {2x drive for flop clocks} 1860 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 60 0 0 {name=MN8
l=0.13u
w=0.8u
ng=1
m=1
ad=0.272p as=0.272p pd=2.28u ps=2.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1920 30 0 1 {name=lMN8D lab=GCK}
C {lab_pin.sym} 1920 90 0 1 {name=lMN8S lab=VSS}
C {lab_pin.sym} 1880 60 0 0 {name=lMN8G lab=GB}
C {lab_pin.sym} 1920 60 0 1 {name=lMN8B lab=VSS}
T {2x drive for flop clocks} 1860 105 0 0 0.2 0.2 {}
