ring_dco testbench, DCO half periods on the transistor ring at H = 41.875
* ============================================================================
* ring_dco.sp            DCO half periods on the ring's own taps
* ============================================================================

* The ss_hot and ff_cold runs swap the three .lib sections, .temp, vdd and
* vringpre (1.02 V at ss_hot, 0.88 V at ff_cold).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.include ../spice/ldo.sp
.include ../spice/ring.sp
.include ../spice/dco.sp

.temp 25
.param vdd      = 1.2
.param vringpre = 0.951
.param vfpre    = 0.598
.param vpgpre   = 0.645
.param hi_code  = 41
.param hf_code  = 112

* ---- Supplies --------------------------------------------------------------

vddl   VDDL  0  {vdd}
vddr   VDDR  0  {vdd}
vddk   VDDK  0  {vdd}
vddd   VDDD  0  {vdd}
vss    VSS   0  0

* ---- Ring drivers ----------------------------------------------------------

ven    ENI   0  {vdd}
vst    STI   0  PWL(0 0 1.5n 0 1.56n {vdd})
vb0    BI0   0  0
vb1    BI1   0  0

xden   EN     ENI  VDDK VSS  sg13g2_buf_1
xdst   START  STI  VDDK VSS  sg13g2_buf_1
xdb0   BAND0  BI0  VDDK VSS  sg13g2_buf_1
xdb1   BAND1  BI1  VDDK VSS  sg13g2_buf_1

* ---- Regulator and ring ----------------------------------------------------

xldo   EN VDDL VRING VSS  ldo
xring  START BAND0 BAND1
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ CA CB VRING VDDR VSS  ring

* ---- Tap loads -------------------------------------------------------------

.subckt tapload P VDD VSS
xn1    VSS P VSS VSS  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1    VDD P VDD VDD  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnt    P   VSS VSS VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpt    P   VDD VDD VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire  P   VSS 3f
.ends tapload

xlp0   P0  VDDK VSS  tapload
xlp1   P1  VDDK VSS  tapload
xlp2   P2  VDDK VSS  tapload
xlp3   P3  VDDK VSS  tapload
xlp4   P4  VDDK VSS  tapload
xlp5   P5  VDDK VSS  tapload
xlp6   P6  VDDK VSS  tapload
xlp7   P7  VDDK VSS  tapload
xlp8   P8  VDDK VSS  tapload
xlp9   P9  VDDK VSS  tapload
xlp10  P10 VDDK VSS  tapload
xlp11  P11 VDDK VSS  tapload
xlp12  P12 VDDK VSS  tapload
xlp13  P13 VDDK VSS  tapload
xlp14  P14 VDDK VSS  tapload
xlp15  P15 VDDK VSS  tapload
cca    CA  VSS 25f
ccb    CB  VSS 25f

* ---- Controller outputs ----------------------------------------------------

* Kit inverters, so a source at 0 gives a 1
.func bit(value, weight) = {floor(value / weight) - 2 * floor(value / (2 * weight))}
.func line(value, weight) = {vdd * (1 - bit(value, weight))}

vrstn  rstn_src  0  PWL(0 {vdd} 4n {vdd} 4.05n 0)
vreq   req_src   0  PWL(0 {vdd} 10n {vdd} 10.05n 0)
vhi0   hi0_src   0  {line(hi_code,   1)}
vhi1   hi1_src   0  {line(hi_code,   2)}
vhi2   hi2_src   0  {line(hi_code,   4)}
vhi3   hi3_src   0  {line(hi_code,   8)}
vhi4   hi4_src   0  {line(hi_code,  16)}
vhi5   hi5_src   0  {line(hi_code,  32)}
vhi6   hi6_src   0  {line(hi_code,  64)}
vhi7   hi7_src   0  {line(hi_code, 128)}
vhf0   hf0_src   0  {line(hf_code,   1)}
vhf1   hf1_src   0  {line(hf_code,   2)}
vhf2   hf2_src   0  {line(hf_code,   4)}
vhf3   hf3_src   0  {line(hf_code,   8)}
vhf4   hf4_src   0  {line(hf_code,  16)}
vhf5   hf5_src   0  {line(hf_code,  32)}
vhf6   hf6_src   0  {line(hf_code,  64)}

xrstn  RSTN  rstn_src  VDDK VSS  sg13g2_inv_1
xreq   REQ   req_src   VDDK VSS  sg13g2_inv_1
xhi0   HI0   hi0_src   VDDK VSS  sg13g2_inv_1
xhi1   HI1   hi1_src   VDDK VSS  sg13g2_inv_1
xhi2   HI2   hi2_src   VDDK VSS  sg13g2_inv_1
xhi3   HI3   hi3_src   VDDK VSS  sg13g2_inv_1
xhi4   HI4   hi4_src   VDDK VSS  sg13g2_inv_1
xhi5   HI5   hi5_src   VDDK VSS  sg13g2_inv_1
xhi6   HI6   hi6_src   VDDK VSS  sg13g2_inv_1
xhi7   HI7   hi7_src   VDDK VSS  sg13g2_inv_1
xhf0   HF0   hf0_src   VDDK VSS  sg13g2_inv_1
xhf1   HF1   hf1_src   VDDK VSS  sg13g2_inv_1
xhf2   HF2   hf2_src   VDDK VSS  sg13g2_inv_1
xhf3   HF3   hf3_src   VDDK VSS  sg13g2_inv_1
xhf4   HF4   hf4_src   VDDK VSS  sg13g2_inv_1
xhf5   HF5   hf5_src   VDDK VSS  sg13g2_inv_1
xhf6   HF6   hf6_src   VDDK VSS  sg13g2_inv_1

* ---- DCO -------------------------------------------------------------------

xdco   P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 CA CB
+      HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HF0 HF1 HF2 HF3 HF4 HF5 HF6
+      REQ RSTN CKO VDDD VSS  dco
xckol  CKO  cko_load  VDDK VSS  inv4

* ---- Start state -----------------------------------------------------------

* The operating point of the whole deck does not converge, so the run starts
* from these values with uic. The regulator nodes besides the three presets
* come from its own operating point under the ring load. Every other node
* starts at 0 and settles while START and RSTN are held low. The kit MIM
* capacitor has an inner node behind its series resistor, which needs its own
* initial value.
.ic v(VRING)={vringpre} v(xldo.VF)={vfpre} v(xldo.PG)={vpgpre}
+ v(xldo.NB)=0.412 v(xldo.NBF)=0.412 v(xldo.PB)=0.397 v(xldo.RS)=0.118
+ v(xldo.SU)=0.024 v(xldo.VR)=0.598 v(xldo.VX)=0.272 v(xldo.TAIL)=0.252
+ v(xldo.PD1)=0.491 v(xldo.FB)=0.634
+ v(xldo.xcd.1)={vringpre} v(xldo.xcf.1)={vfpre} v(xldo.xct.1)=0.412
.option klu method=trap

.control
set num_threads=1
save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(ca) v(cb) v(cko) v(vring) v(rstn) v(req) v(xdco.CAF) v(xdco.CAS) v(xdco.CAB) v(xdco.ARM) v(xdco.ARMQ) v(xdco.ARM_A) v(xdco.ARM_B) v(xdco.ARMSEL) v(xdco.MUXO) v(xdco.CKP) v(xdco.CKPB) v(xdco.CKOQ) v(xdco.TOGGLE) v(xdco.TOGGLED) v(xdco.TOGGLEM) v(xdco.RN) v(xdco.HIEN) v(xdco.DITHER) v(xdco.CARRY4) v(xdco.SEL0) v(xdco.SEL1) v(xdco.SEL2) v(xdco.SEL3) v(xdco.SELP0) v(xdco.SELP1) v(xdco.SELP2) v(xdco.SELP3) v(xdco.T0) v(xdco.T1) v(xdco.T2) v(xdco.T3) v(xdco.LAP0) v(xdco.LAP1) v(xdco.LAP2) v(xdco.LAP3) v(xdco.MX10) v(xdco.MX11) v(xdco.MX20) v(xdco.MX21) v(xdco.MX22) v(xdco.MX23) v(xdco.MX30) v(xdco.MX31) v(xdco.TD0) v(xdco.TD1) v(xdco.TB0) v(xdco.MD20) v(xdco.MD21)
tran 5p 75n 0 10p uic
write ring_dco.raw
quit 0
.endc

.end
