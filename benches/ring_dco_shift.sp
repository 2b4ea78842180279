Orgat ring, DCO and fbdiv through a shift and a kick
* ============================================================================
* ring_dco_shift.sp      Shifts and kicks on the DCO and fbdiv
* ============================================================================

* Run from a folder that holds corner.spice (kit models, .temp, vdd, kit
* cells and leaf cells) and ring_dco_shift.param (codes, N, the times of
* every request and the node voltages the run starts from), both written by
* benches/dco_sweep.py.
.include corner.spice
.include ../spice/ldo.sp
.include ../spice/ring.sp
.include ../spice/lapcount.sp
.include ../spice/dco.sp
.include ../spice/fbdiv.sp
.include ../spice/iobuf.sp
.include ring_dco_shift.param

.csparam t_stop = {t_stop}

.func bit(value, weight) = {floor(value / weight) - 2 * floor(value / (2 * weight))}
.func level(value, weight) = {vdd * bit(value, weight)}

* ---- Supplies --------------------------------------------------------------

* The logic supply ramps up from zero, because the DCO's dynamic nodes
* leave no operating point at full supply.
vdda   VDDA  0  {vdd}
vdd    VDD   0  PWL(0 0 {t_ramp} {vdd})
vddb   VDDB  0  PWL(0 0 {t_ramp} {vdd})
vss    VSS   0  0

* ---- Bench sources ---------------------------------------------------------

ven    en_src     0  {vdd}
vref   ref_src    0  0
vst    start_src  0  {vdd}
vb0    band0_src  0  {vdd * bit(band, 1)}
vb1    band1_src  0  {vdd * bit(band, 2)}
vrstn  drstn_src  0  PWL(0 0 {t_drstn} 0 {t_drstn + t_edge} {vdd})
vn0    n0_src     0  {level(n, 1)}
vn1    n1_src     0  {level(n, 2)}
vn2    n2_src     0  {level(n, 4)}
vn3    n3_src     0  {level(n, 8)}

* Four requests, each a toggle of REQ that carries a code word w1 to w4
* (HI times 128 plus HF) and a count of dropped cycles m1 to m4, and a
* second toggle one reference period later that carries the base word wb
* and no drop, as the controller hands them over. Unused requests lie
* beyond t_stop.
vreq   req_src   0  PWL(0 0
+ {t_on1} 0 {t_on1 + t_edge} {vdd}
+ {t_off1} {vdd} {t_off1 + t_edge} 0
+ {t_on2} 0 {t_on2 + t_edge} {vdd}
+ {t_off2} {vdd} {t_off2 + t_edge} 0
+ {t_on3} 0 {t_on3 + t_edge} {vdd}
+ {t_off3} {vdd} {t_off3 + t_edge} 0
+ {t_on4} 0 {t_on4 + t_edge} {vdd}
+ {t_off4} {vdd} {t_off4 + t_edge} 0)

vm0    m0_src    0  PWL(0 0
+ {t_on1} 0 {t_on1 + t_edge} {level(m1, 1)}
+ {t_off1} {level(m1, 1)} {t_off1 + t_edge} 0
+ {t_on2} 0 {t_on2 + t_edge} {level(m2, 1)}
+ {t_off2} {level(m2, 1)} {t_off2 + t_edge} 0
+ {t_on3} 0 {t_on3 + t_edge} {level(m3, 1)}
+ {t_off3} {level(m3, 1)} {t_off3 + t_edge} 0
+ {t_on4} 0 {t_on4 + t_edge} {level(m4, 1)}
+ {t_off4} {level(m4, 1)} {t_off4 + t_edge} 0)
vm1    m1_src    0  PWL(0 0
+ {t_on1} 0 {t_on1 + t_edge} {level(m1, 2)}
+ {t_off1} {level(m1, 2)} {t_off1 + t_edge} 0
+ {t_on2} 0 {t_on2 + t_edge} {level(m2, 2)}
+ {t_off2} {level(m2, 2)} {t_off2 + t_edge} 0
+ {t_on3} 0 {t_on3 + t_edge} {level(m3, 2)}
+ {t_off3} {level(m3, 2)} {t_off3 + t_edge} 0
+ {t_on4} 0 {t_on4 + t_edge} {level(m4, 2)}
+ {t_off4} {level(m4, 2)} {t_off4 + t_edge} 0)
vm2    m2_src    0  PWL(0 0
+ {t_on1} 0 {t_on1 + t_edge} {level(m1, 4)}
+ {t_off1} {level(m1, 4)} {t_off1 + t_edge} 0
+ {t_on2} 0 {t_on2 + t_edge} {level(m2, 4)}
+ {t_off2} {level(m2, 4)} {t_off2 + t_edge} 0
+ {t_on3} 0 {t_on3 + t_edge} {level(m3, 4)}
+ {t_off3} {level(m3, 4)} {t_off3 + t_edge} 0
+ {t_on4} 0 {t_on4 + t_edge} {level(m4, 4)}
+ {t_off4} {level(m4, 4)} {t_off4 + t_edge} 0)

vhi0   hi0_src  0  PWL(0 {level(wb, 128)}
+ {t_on1} {level(wb, 128)} {t_on1 + t_edge} {level(w1, 128)}
+ {t_off1} {level(w1, 128)} {t_off1 + t_edge} {level(wb, 128)}
+ {t_on2} {level(wb, 128)} {t_on2 + t_edge} {level(w2, 128)}
+ {t_off2} {level(w2, 128)} {t_off2 + t_edge} {level(wb, 128)}
+ {t_on3} {level(wb, 128)} {t_on3 + t_edge} {level(w3, 128)}
+ {t_off3} {level(w3, 128)} {t_off3 + t_edge} {level(wb, 128)}
+ {t_on4} {level(wb, 128)} {t_on4 + t_edge} {level(w4, 128)}
+ {t_off4} {level(w4, 128)} {t_off4 + t_edge} {level(wb, 128)})
vhi1   hi1_src  0  PWL(0 {level(wb, 256)}
+ {t_on1} {level(wb, 256)} {t_on1 + t_edge} {level(w1, 256)}
+ {t_off1} {level(w1, 256)} {t_off1 + t_edge} {level(wb, 256)}
+ {t_on2} {level(wb, 256)} {t_on2 + t_edge} {level(w2, 256)}
+ {t_off2} {level(w2, 256)} {t_off2 + t_edge} {level(wb, 256)}
+ {t_on3} {level(wb, 256)} {t_on3 + t_edge} {level(w3, 256)}
+ {t_off3} {level(w3, 256)} {t_off3 + t_edge} {level(wb, 256)}
+ {t_on4} {level(wb, 256)} {t_on4 + t_edge} {level(w4, 256)}
+ {t_off4} {level(w4, 256)} {t_off4 + t_edge} {level(wb, 256)})
vhi2   hi2_src  0  PWL(0 {level(wb, 512)}
+ {t_on1} {level(wb, 512)} {t_on1 + t_edge} {level(w1, 512)}
+ {t_off1} {level(w1, 512)} {t_off1 + t_edge} {level(wb, 512)}
+ {t_on2} {level(wb, 512)} {t_on2 + t_edge} {level(w2, 512)}
+ {t_off2} {level(w2, 512)} {t_off2 + t_edge} {level(wb, 512)}
+ {t_on3} {level(wb, 512)} {t_on3 + t_edge} {level(w3, 512)}
+ {t_off3} {level(w3, 512)} {t_off3 + t_edge} {level(wb, 512)}
+ {t_on4} {level(wb, 512)} {t_on4 + t_edge} {level(w4, 512)}
+ {t_off4} {level(w4, 512)} {t_off4 + t_edge} {level(wb, 512)})
vhi3   hi3_src  0  PWL(0 {level(wb, 1024)}
+ {t_on1} {level(wb, 1024)} {t_on1 + t_edge} {level(w1, 1024)}
+ {t_off1} {level(w1, 1024)} {t_off1 + t_edge} {level(wb, 1024)}
+ {t_on2} {level(wb, 1024)} {t_on2 + t_edge} {level(w2, 1024)}
+ {t_off2} {level(w2, 1024)} {t_off2 + t_edge} {level(wb, 1024)}
+ {t_on3} {level(wb, 1024)} {t_on3 + t_edge} {level(w3, 1024)}
+ {t_off3} {level(w3, 1024)} {t_off3 + t_edge} {level(wb, 1024)}
+ {t_on4} {level(wb, 1024)} {t_on4 + t_edge} {level(w4, 1024)}
+ {t_off4} {level(w4, 1024)} {t_off4 + t_edge} {level(wb, 1024)})
vhi4   hi4_src  0  PWL(0 {level(wb, 2048)}
+ {t_on1} {level(wb, 2048)} {t_on1 + t_edge} {level(w1, 2048)}
+ {t_off1} {level(w1, 2048)} {t_off1 + t_edge} {level(wb, 2048)}
+ {t_on2} {level(wb, 2048)} {t_on2 + t_edge} {level(w2, 2048)}
+ {t_off2} {level(w2, 2048)} {t_off2 + t_edge} {level(wb, 2048)}
+ {t_on3} {level(wb, 2048)} {t_on3 + t_edge} {level(w3, 2048)}
+ {t_off3} {level(w3, 2048)} {t_off3 + t_edge} {level(wb, 2048)}
+ {t_on4} {level(wb, 2048)} {t_on4 + t_edge} {level(w4, 2048)}
+ {t_off4} {level(w4, 2048)} {t_off4 + t_edge} {level(wb, 2048)})
vhi5   hi5_src  0  PWL(0 {level(wb, 4096)}
+ {t_on1} {level(wb, 4096)} {t_on1 + t_edge} {level(w1, 4096)}
+ {t_off1} {level(w1, 4096)} {t_off1 + t_edge} {level(wb, 4096)}
+ {t_on2} {level(wb, 4096)} {t_on2 + t_edge} {level(w2, 4096)}
+ {t_off2} {level(w2, 4096)} {t_off2 + t_edge} {level(wb, 4096)}
+ {t_on3} {level(wb, 4096)} {t_on3 + t_edge} {level(w3, 4096)}
+ {t_off3} {level(w3, 4096)} {t_off3 + t_edge} {level(wb, 4096)}
+ {t_on4} {level(wb, 4096)} {t_on4 + t_edge} {level(w4, 4096)}
+ {t_off4} {level(w4, 4096)} {t_off4 + t_edge} {level(wb, 4096)})
vhi6   hi6_src  0  PWL(0 {level(wb, 8192)}
+ {t_on1} {level(wb, 8192)} {t_on1 + t_edge} {level(w1, 8192)}
+ {t_off1} {level(w1, 8192)} {t_off1 + t_edge} {level(wb, 8192)}
+ {t_on2} {level(wb, 8192)} {t_on2 + t_edge} {level(w2, 8192)}
+ {t_off2} {level(w2, 8192)} {t_off2 + t_edge} {level(wb, 8192)}
+ {t_on3} {level(wb, 8192)} {t_on3 + t_edge} {level(w3, 8192)}
+ {t_off3} {level(w3, 8192)} {t_off3 + t_edge} {level(wb, 8192)}
+ {t_on4} {level(wb, 8192)} {t_on4 + t_edge} {level(w4, 8192)}
+ {t_off4} {level(w4, 8192)} {t_off4 + t_edge} {level(wb, 8192)})
vhi7   hi7_src  0  PWL(0 {level(wb, 16384)}
+ {t_on1} {level(wb, 16384)} {t_on1 + t_edge} {level(w1, 16384)}
+ {t_off1} {level(w1, 16384)} {t_off1 + t_edge} {level(wb, 16384)}
+ {t_on2} {level(wb, 16384)} {t_on2 + t_edge} {level(w2, 16384)}
+ {t_off2} {level(w2, 16384)} {t_off2 + t_edge} {level(wb, 16384)}
+ {t_on3} {level(wb, 16384)} {t_on3 + t_edge} {level(w3, 16384)}
+ {t_off3} {level(w3, 16384)} {t_off3 + t_edge} {level(wb, 16384)}
+ {t_on4} {level(wb, 16384)} {t_on4 + t_edge} {level(w4, 16384)}
+ {t_off4} {level(w4, 16384)} {t_off4 + t_edge} {level(wb, 16384)})
vhf0   hf0_src  0  PWL(0 {level(wb, 1)}
+ {t_on1} {level(wb, 1)} {t_on1 + t_edge} {level(w1, 1)}
+ {t_off1} {level(w1, 1)} {t_off1 + t_edge} {level(wb, 1)}
+ {t_on2} {level(wb, 1)} {t_on2 + t_edge} {level(w2, 1)}
+ {t_off2} {level(w2, 1)} {t_off2 + t_edge} {level(wb, 1)}
+ {t_on3} {level(wb, 1)} {t_on3 + t_edge} {level(w3, 1)}
+ {t_off3} {level(w3, 1)} {t_off3 + t_edge} {level(wb, 1)}
+ {t_on4} {level(wb, 1)} {t_on4 + t_edge} {level(w4, 1)}
+ {t_off4} {level(w4, 1)} {t_off4 + t_edge} {level(wb, 1)})
vhf1   hf1_src  0  PWL(0 {level(wb, 2)}
+ {t_on1} {level(wb, 2)} {t_on1 + t_edge} {level(w1, 2)}
+ {t_off1} {level(w1, 2)} {t_off1 + t_edge} {level(wb, 2)}
+ {t_on2} {level(wb, 2)} {t_on2 + t_edge} {level(w2, 2)}
+ {t_off2} {level(w2, 2)} {t_off2 + t_edge} {level(wb, 2)}
+ {t_on3} {level(wb, 2)} {t_on3 + t_edge} {level(w3, 2)}
+ {t_off3} {level(w3, 2)} {t_off3 + t_edge} {level(wb, 2)}
+ {t_on4} {level(wb, 2)} {t_on4 + t_edge} {level(w4, 2)}
+ {t_off4} {level(w4, 2)} {t_off4 + t_edge} {level(wb, 2)})
vhf2   hf2_src  0  PWL(0 {level(wb, 4)}
+ {t_on1} {level(wb, 4)} {t_on1 + t_edge} {level(w1, 4)}
+ {t_off1} {level(w1, 4)} {t_off1 + t_edge} {level(wb, 4)}
+ {t_on2} {level(wb, 4)} {t_on2 + t_edge} {level(w2, 4)}
+ {t_off2} {level(w2, 4)} {t_off2 + t_edge} {level(wb, 4)}
+ {t_on3} {level(wb, 4)} {t_on3 + t_edge} {level(w3, 4)}
+ {t_off3} {level(w3, 4)} {t_off3 + t_edge} {level(wb, 4)}
+ {t_on4} {level(wb, 4)} {t_on4 + t_edge} {level(w4, 4)}
+ {t_off4} {level(w4, 4)} {t_off4 + t_edge} {level(wb, 4)})
vhf3   hf3_src  0  PWL(0 {level(wb, 8)}
+ {t_on1} {level(wb, 8)} {t_on1 + t_edge} {level(w1, 8)}
+ {t_off1} {level(w1, 8)} {t_off1 + t_edge} {level(wb, 8)}
+ {t_on2} {level(wb, 8)} {t_on2 + t_edge} {level(w2, 8)}
+ {t_off2} {level(w2, 8)} {t_off2 + t_edge} {level(wb, 8)}
+ {t_on3} {level(wb, 8)} {t_on3 + t_edge} {level(w3, 8)}
+ {t_off3} {level(w3, 8)} {t_off3 + t_edge} {level(wb, 8)}
+ {t_on4} {level(wb, 8)} {t_on4 + t_edge} {level(w4, 8)}
+ {t_off4} {level(w4, 8)} {t_off4 + t_edge} {level(wb, 8)})
vhf4   hf4_src  0  PWL(0 {level(wb, 16)}
+ {t_on1} {level(wb, 16)} {t_on1 + t_edge} {level(w1, 16)}
+ {t_off1} {level(w1, 16)} {t_off1 + t_edge} {level(wb, 16)}
+ {t_on2} {level(wb, 16)} {t_on2 + t_edge} {level(w2, 16)}
+ {t_off2} {level(w2, 16)} {t_off2 + t_edge} {level(wb, 16)}
+ {t_on3} {level(wb, 16)} {t_on3 + t_edge} {level(w3, 16)}
+ {t_off3} {level(w3, 16)} {t_off3 + t_edge} {level(wb, 16)}
+ {t_on4} {level(wb, 16)} {t_on4 + t_edge} {level(w4, 16)}
+ {t_off4} {level(w4, 16)} {t_off4 + t_edge} {level(wb, 16)})
vhf5   hf5_src  0  PWL(0 {level(wb, 32)}
+ {t_on1} {level(wb, 32)} {t_on1 + t_edge} {level(w1, 32)}
+ {t_off1} {level(w1, 32)} {t_off1 + t_edge} {level(wb, 32)}
+ {t_on2} {level(wb, 32)} {t_on2 + t_edge} {level(w2, 32)}
+ {t_off2} {level(w2, 32)} {t_off2 + t_edge} {level(wb, 32)}
+ {t_on3} {level(wb, 32)} {t_on3 + t_edge} {level(w3, 32)}
+ {t_off3} {level(w3, 32)} {t_off3 + t_edge} {level(wb, 32)}
+ {t_on4} {level(wb, 32)} {t_on4 + t_edge} {level(w4, 32)}
+ {t_off4} {level(w4, 32)} {t_off4 + t_edge} {level(wb, 32)})
vhf6   hf6_src  0  PWL(0 {level(wb, 64)}
+ {t_on1} {level(wb, 64)} {t_on1 + t_edge} {level(w1, 64)}
+ {t_off1} {level(w1, 64)} {t_off1 + t_edge} {level(wb, 64)}
+ {t_on2} {level(wb, 64)} {t_on2 + t_edge} {level(w2, 64)}
+ {t_off2} {level(w2, 64)} {t_off2 + t_edge} {level(wb, 64)}
+ {t_on3} {level(wb, 64)} {t_on3 + t_edge} {level(w3, 64)}
+ {t_off3} {level(w3, 64)} {t_off3 + t_edge} {level(wb, 64)}
+ {t_on4} {level(wb, 64)} {t_on4 + t_edge} {level(w4, 64)}
+ {t_off4} {level(w4, 64)} {t_off4 + t_edge} {level(wb, 64)})

* ---- Kit buffers -----------------------------------------------------------

* The ring's and the regulator's inputs sit on the regulator's supply,
* which is up at t = 0
xben   EN       en_src     VDDA  VSS  sg13g2_buf_1
xbst   START    start_src  VDDA  VSS  sg13g2_buf_1
xbb0   BAND0    band0_src  VDDA  VSS  sg13g2_buf_1
xbb1   BAND1    band1_src  VDDA  VSS  sg13g2_buf_1
xbref  REF_CLK  ref_src    VDDB  VSS  sg13g2_buf_1
xbrst  DRSTN    drstn_src  VDDB  VSS  sg13g2_buf_1
xbfrst FRSTN    drstn_src  VDDB  VSS  sg13g2_buf_1
xbreq  REQ      req_src    VDDB  VSS  sg13g2_buf_1
xbn0   N0       n0_src     VDDB  VSS  sg13g2_buf_1
xbn1   N1       n1_src     VDDB  VSS  sg13g2_buf_1
xbn2   N2       n2_src     VDDB  VSS  sg13g2_buf_1
xbn3   N3       n3_src     VDDB  VSS  sg13g2_buf_1
xbm0   M0       m0_src     VDDB  VSS  sg13g2_buf_1
xbm1   M1       m1_src     VDDB  VSS  sg13g2_buf_1
xbm2   M2       m2_src     VDDB  VSS  sg13g2_buf_1
xbhi0  HI0      hi0_src    VDDB  VSS  sg13g2_buf_1
xbhi1  HI1      hi1_src    VDDB  VSS  sg13g2_buf_1
xbhi2  HI2      hi2_src    VDDB  VSS  sg13g2_buf_1
xbhi3  HI3      hi3_src    VDDB  VSS  sg13g2_buf_1
xbhi4  HI4      hi4_src    VDDB  VSS  sg13g2_buf_1
xbhi5  HI5      hi5_src    VDDB  VSS  sg13g2_buf_1
xbhi6  HI6      hi6_src    VDDB  VSS  sg13g2_buf_1
xbhi7  HI7      hi7_src    VDDB  VSS  sg13g2_buf_1
xbhf0  HF0      hf0_src    VDDB  VSS  sg13g2_buf_1
xbhf1  HF1      hf1_src    VDDB  VSS  sg13g2_buf_1
xbhf2  HF2      hf2_src    VDDB  VSS  sg13g2_buf_1
xbhf3  HF3      hf3_src    VDDB  VSS  sg13g2_buf_1
xbhf4  HF4      hf4_src    VDDB  VSS  sg13g2_buf_1
xbhf5  HF5      hf5_src    VDDB  VSS  sg13g2_buf_1
xbhf6  HF6      hf6_src    VDDB  VSS  sg13g2_buf_1

* ---- Regulator and ring ----------------------------------------------------

xldo   EN VDDA VRING VSS  ldo
vsense VRING VRINGR  0
xring  START BAND0 BAND1
+      P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+      CA CB VRINGR VDD VSS  ring

* ---- DCO, CLK_OUT driver and fbdiv -----------------------------------------

* fbdiv leaves reset from its own buffer, so DRSTN carries the sweep's load
* and the DCO's first edge comes where the sweep's runs show it. With
* fbdiv's reset inputs on DRSTN it rose 60 ps later at tt and the first
* edge came a lap later.

xdco   P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 CA CB
+      HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HF0 HF1 HF2 HF3 HF4 HF5 HF6
+      REQ DRSTN CKO VDD VSS  dco
xio    REF_CLK CKO CKI CLK_OUT CKF VDD VSS  iobuf
xfb    CKF N0 N1 N2 N3 M0 M1 M2 REQ FRSTN CKR VDD VSS  fbdiv

* ---- Loads -----------------------------------------------------------------

* clock-tree root
xtree  TREE  CLK_OUT  VDDB  VSS  sg13g2_buf_8
cout   CLK_OUT  VSS  100f
ctree  TREE     VSS  20f

* feedback capture bank's clock input and wire
xckr   CKRB  CKR  VDD  VSS  sg13g2_inv_1
cwckr  CKR   VSS  8f

* two capture inputs and wire on every tap
cwp0   P0   VSS  7f
cwp1   P1   VSS  7f
cwp2   P2   VSS  7f
cwp3   P3   VSS  7f
cwp4   P4   VSS  7f
cwp5   P5   VSS  7f
cwp6   P6   VSS  7f
cwp7   P7   VSS  7f
cwp8   P8   VSS  7f
cwp9   P9   VSS  7f
cwp10  P10  VSS  7f
cwp11  P11  VSS  7f
cwp12  P12  VSS  7f
cwp13  P13  VSS  7f
cwp14  P14  VSS  7f
cwp15  P15  VSS  7f

* lap counters on CA and CB, released by START as in orgat_top, with
* their outputs into two capture banks and wire
xlap   CA CB START
+      A0 A1 A2 A3 A4 A5 A6 B0 B1 B2 B3 B4 B5 B6
+      VDD VSS  lapcount
cwca   CA   VSS  3f
cwcb   CB   VSS  3f
cwa0   A0   VSS  5f
cwa1   A1   VSS  5f
cwa2   A2   VSS  5f
cwa3   A3   VSS  5f
cwa4   A4   VSS  5f
cwa5   A5   VSS  5f
cwa6   A6   VSS  5f
cwb0   B0   VSS  5f
cwb1   B1   VSS  5f
cwb2   B2   VSS  5f
cwb3   B3   VSS  5f
cwb4   B4   VSS  5f
cwb5   B5   VSS  5f
cwb6   B6   VSS  5f

* capture clock buffer and wire
cwcki  CKI  VSS  8f
cwcko  CKO  VSS  3f

* controller outputs, wire estimate
cwrst  DRSTN  VSS  3f
cwfrst FRSTN  VSS  3f
cwreq  REQ    VSS  3f
cwn0   N0     VSS  3f
cwn1   N1     VSS  3f
cwn2   N2     VSS  3f
cwn3   N3     VSS  3f
cwm0   M0     VSS  3f
cwm1   M1     VSS  3f
cwm2   M2     VSS  3f
cwhi0  HI0    VSS  3f
cwhi1  HI1    VSS  3f
cwhi2  HI2    VSS  3f
cwhi3  HI3    VSS  3f
cwhi4  HI4    VSS  3f
cwhi5  HI5    VSS  3f
cwhi6  HI6    VSS  3f
cwhi7  HI7    VSS  3f
cwhf0  HF0    VSS  3f
cwhf1  HF1    VSS  3f
cwhf2  HF2    VSS  3f
cwhf3  HF3    VSS  3f
cwhf4  HF4    VSS  3f
cwhf5  HF5    VSS  3f
cwhf6  HF6    VSS  3f

.option klu method=trap

* ---- Run -------------------------------------------------------------------

* The run starts with every node but the sources and the START and band
* inputs held by .ic at the state of a running ring, as the sweep's runs do.
.control
set num_threads=1
save v(VRING) i(vsense) v(DRSTN) v(REQ) v(CA) v(P0) v(CKO) v(CLK_OUT) v(CKR) v(VDD)
save v(xring.N0) v(xring.N1) v(xring.N2) v(xring.N3) v(xring.N4) v(xring.N5)
save v(xring.N6) v(xring.N7) v(xring.N8) v(xring.N9) v(xring.N10) v(xring.N11)
save v(xring.N12) v(xring.N13) v(xring.N14) v(xring.N15)
save v(xdco.CKP) v(xdco.SEL0) v(xdco.SEL1) v(xdco.SEL2) v(xdco.SEL3)
save v(xdco.F0) v(xdco.F1) v(xdco.F2) v(xdco.F3) v(xdco.F4) v(xdco.F5) v(xdco.F6)
tran 20p $&t_stop 0 20p
write ring_dco_shift.raw
quit 0
.endc

.end
