* ============================================================================
* orgat_top.sp           Orgat analog top with the controller's ports as nets
* ============================================================================

.subckt orgat_top REF_CLK CLK_OUT
+ LDO_EN START BAND0 BAND1 DRSTN
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7
+ HF0 HF1 HF2 HF3 HF4 HF5 HF6
+ REQ N0 N1 N2 N3 M0 M1 M2
+ CKI RTG FTG
+ RQ0 RQ1 RQ2 RQ3 RQ4 RQ5 RQ6 RQ7 RQ8 RQ9 RQ10 RQ11 RQ12 RQ13 RQ14 RQ15
+ RQ16 RQ17 RQ18 RQ19 RQ20 RQ21 RQ22 RQ23 RQ24 RQ25 RQ26 RQ27 RQ28 RQ29
+ FQ0 FQ1 FQ2 FQ3 FQ4 FQ5 FQ6 FQ7 FQ8 FQ9 FQ10 FQ11 FQ12 FQ13 FQ14 FQ15
+ FQ16 FQ17 FQ18 FQ19 FQ20 FQ21 FQ22 FQ23 FQ24 FQ25 FQ26 FQ27 FQ28 FQ29
+ VDDA VDD VSS

* VDDA is the regulator's supply pin, tied to VDD at the tile.

* ---- Regulator and ring ----------------------------------------------------

xldo   LDO_EN VDDA VRING VSS  ldo
xpre   START VRING VSS  ldo_preload
xring  START BAND0 BAND1
+      P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+      CA CB VRING VDD VSS  ring

* ---- Lap counters ----------------------------------------------------------

xlap   CA CB START
+      A0 A1 A2 A3 A4 A5 A6 B0 B1 B2 B3 B4 B5 B6
+      VDD VSS  lapcount

* ---- Capture banks ---------------------------------------------------------

xcapr  CKI
+      P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+      A0 A1 A2 A3 A4 A5 A6 B0 B1 B2 B3 B4 B5 B6
+      RQ0 RQ1 RQ2 RQ3 RQ4 RQ5 RQ6 RQ7 RQ8 RQ9 RQ10 RQ11 RQ12 RQ13 RQ14 RQ15
+      RQ16 RQ17 RQ18 RQ19 RQ20 RQ21 RQ22 RQ23 RQ24 RQ25 RQ26 RQ27 RQ28 RQ29
+      RTG VDD VSS  capture
xcapf  CKR
+      P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+      A0 A1 A2 A3 A4 A5 A6 B0 B1 B2 B3 B4 B5 B6
+      FQ0 FQ1 FQ2 FQ3 FQ4 FQ5 FQ6 FQ7 FQ8 FQ9 FQ10 FQ11 FQ12 FQ13 FQ14 FQ15
+      FQ16 FQ17 FQ18 FQ19 FQ20 FQ21 FQ22 FQ23 FQ24 FQ25 FQ26 FQ27 FQ28 FQ29
+      FTG VDD VSS  capture

* ---- DCO, divider and clock buffers ------------------------------------------

xdco   P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+      CA CB HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HF0 HF1 HF2 HF3 HF4 HF5 HF6
+      REQ DRSTN CKO VDD VSS  dco
xfb    CKF N0 N1 N2 N3 M0 M1 M2 REQ DRSTN CKR VDD VSS  fbdiv
xio    REF_CLK CKO CKI CLK_OUT CKF VDD VSS  iobuf

* ---- Wire estimates ----------------------------------------------------------

* taps and counters run to both banks and the DCO, about 30 um each
cwp0   P0   VSS  3f
cwp1   P1   VSS  3f
cwp2   P2   VSS  3f
cwp3   P3   VSS  3f
cwp4   P4   VSS  3f
cwp5   P5   VSS  3f
cwp6   P6   VSS  3f
cwp7   P7   VSS  3f
cwp8   P8   VSS  3f
cwp9   P9   VSS  3f
cwp10  P10  VSS  3f
cwp11  P11  VSS  3f
cwp12  P12  VSS  3f
cwp13  P13  VSS  3f
cwp14  P14  VSS  3f
cwp15  P15  VSS  3f
cwa0   A0   VSS  3f
cwa1   A1   VSS  3f
cwa2   A2   VSS  3f
cwa3   A3   VSS  3f
cwa4   A4   VSS  3f
cwa5   A5   VSS  3f
cwa6   A6   VSS  3f
cwb0   B0   VSS  3f
cwb1   B1   VSS  3f
cwb2   B2   VSS  3f
cwb3   B3   VSS  3f
cwb4   B4   VSS  3f
cwb5   B5   VSS  3f
cwb6   B6   VSS  3f
cwca   CA   VSS  3f
cwcb   CB   VSS  3f

* clocks between the ring, DCO, divider, iobuf and banks
cwcko  CKO  VSS  3f
cwckr  CKR  VSS  3f
cwcki  CKI  VSS  3f
cwckf  CKF  VSS  3f

.ends orgat_top
