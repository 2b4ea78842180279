v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* cap_dffn.sch    TSPC flip-flop with inverted dynamic output
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {cap_dffn  TSPC flip-flop, QN without output inverter} -160 -420 0 0 0.4 0.4 {}
T {Each device carries its own format line with ad, as, pd and ps,
because the kit symbols leave the junction areas out. QN is the third
stage itself and floats while CK is low, held by its route and load.} -160 -380 0 0 0.2 0.2 {}
C {ipin.sym} -160 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -160 -260 0 0 {name=p2 lab=CK}
C {opin.sym} -160 -220 0 0 {name=p3 lab=QN}
C {iopin.sym} -160 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -160 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -260 0 0 {name=MP1
l=0.13u
w=1.2u
ng=1
m=1
ad=0.408p as=0.408p pd=3.08u ps=3.08u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 100 -290 0 1 {name=lMP1S lab=VDD}
C {lab_pin.sym} 100 -230 0 1 {name=lMP1D lab=mid}
C {lab_pin.sym} 60 -260 0 0 {name=lMP1G lab=D}
C {lab_pin.sym} 100 -260 0 1 {name=lMP1B lab=VDD}
T {two-high stack, wide for setup} 40 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -260 0 0 {name=MP2
l=0.13u
w=1.2u
ng=1
m=1
ad=0.408p as=0.408p pd=3.08u ps=3.08u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 360 -290 0 1 {name=lMP2S lab=mid}
C {lab_pin.sym} 360 -230 0 1 {name=lMP2D lab=X}
C {lab_pin.sym} 320 -260 0 0 {name=lMP2G lab=CK}
C {lab_pin.sym} 360 -260 0 1 {name=lMP2B lab=VDD}
T {two-high stack, wide for setup} 300 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
ad=0.102p as=0.102p pd=1.28u ps=1.28u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 100 30 0 1 {name=lMN1D lab=X}
C {lab_pin.sym} 100 90 0 1 {name=lMN1S lab=VSS}
C {lab_pin.sym} 60 60 0 0 {name=lMN1G lab=D}
C {lab_pin.sym} 100 60 0 1 {name=lMN1B lab=VSS}
T {narrow so X falls after Y has evaluated (hold)} 40 105 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 620 -230 0 1 {name=lMP3D lab=Y}
C {lab_pin.sym} 580 -260 0 0 {name=lMP3G lab=CK}
C {lab_pin.sym} 620 -260 0 1 {name=lMP3B lab=VDD}
T {precharge, unit} 560 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
ad=0.34p as=0.34p pd=2.68u ps=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 360 30 0 1 {name=lMN2D lab=Y}
C {lab_pin.sym} 360 90 0 1 {name=lMN2S lab=eval}
C {lab_pin.sym} 320 60 0 0 {name=lMN2G lab=X}
C {lab_pin.sym} 360 60 0 1 {name=lMN2B lab=VSS}
T {fast evaluate for hold and a short QN dip} 300 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN3
l=0.13u
w=1u
ng=1
m=1
ad=0.34p as=0.34p pd=2.68u ps=2.68u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 620 30 0 1 {name=lMN3D lab=eval}
C {lab_pin.sym} 620 90 0 1 {name=lMN3S lab=VSS}
C {lab_pin.sym} 580 60 0 0 {name=lMN3G lab=CK}
C {lab_pin.sym} 620 60 0 1 {name=lMN3B lab=VSS}
T {fast evaluate for hold and a short QN dip} 560 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -260 0 0 {name=MP4
l=0.13u
w=0.9u
ng=1
m=1
ad=0.306p as=0.306p pd=2.48u ps=2.48u
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 880 -290 0 1 {name=lMP4S lab=VDD}
C {lab_pin.sym} 880 -230 0 1 {name=lMP4D lab=QN}
C {lab_pin.sym} 840 -260 0 0 {name=lMP4G lab=Y}
C {lab_pin.sym} 880 -260 0 1 {name=lMP4B lab=VDD}
T {1.5x unit} 820 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 60 0 0 {name=MN4
l=0.13u
w=0.6u
ng=1
m=1
ad=0.204p as=0.204p pd=1.88u ps=1.88u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 880 30 0 1 {name=lMN4D lab=QN}
C {lab_pin.sym} 880 90 0 1 {name=lMN4S lab=hold}
C {lab_pin.sym} 840 60 0 0 {name=lMN4G lab=CK}
C {lab_pin.sym} 880 60 0 1 {name=lMN4B lab=VSS}
T {two-high stack} 820 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 60 0 0 {name=MN5
l=0.13u
w=0.6u
ng=1
m=1
ad=0.204p as=0.204p pd=1.88u ps=1.88u
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1140 30 0 1 {name=lMN5D lab=hold}
C {lab_pin.sym} 1140 90 0 1 {name=lMN5S lab=VSS}
C {lab_pin.sym} 1100 60 0 0 {name=lMN5G lab=Y}
C {lab_pin.sym} 1140 60 0 1 {name=lMN5B lab=VSS}
T {two-high stack} 1080 105 0 0 0.2 0.2 {}
