* Orgat capture bench, two banks from one edge
* ============================================================================
* capture.sp             Capture skew and stamp sweep bench
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include $ROOT/spice/lapcount.sp
.include $ROOT/spice/capture.sp

* ---- Time base -------------------------------------------------------------

* t_d is held at a tt band value at every corner, so the sweep always covers
* the same taps. The CK period is a lap plus 1.25 t_d, which walks the
* sampling point over the whole lap and across the wrap in 14 edges.
.param td     = 56.25p
.param lap    = {16*td}
.param tedge  = 50p
.param trst   = 1n
.param t0     = {trst + 2*td - 25p}
.param tck0   = {t0 + lap + 0.5*td}
.param tckper = {17.25*td}

* The run starts from zero on every node with the supply ramping (uic).
* Some mismatch samples at ss and -40 C leave no DC operating point
* (singular matrix at PSP noise nodes of the lap counters), and ngspice's
* transient fallback then fails at the first time point.
.param tup    = 200p
vdd    VDD  0  pwl(0 0 {tup} {vdd})
vss    VSS  0  0

* ---- Start and reset -------------------------------------------------------

* RSTN rises about 2 t_d ahead of the first CA edge at the pins, the short
* end of the ring's START-to-P0 delay. The 25 ps offset above covers the
* slower CA driver, and the bench prints the gap it got.
vrst   rstin  0  pwl(0 0 {tup} {vdd} {trst-tedge/2} {vdd} {trst+tedge/2} 0)
xrst   RSTN   rstin  VDD VSS  sg13g2_inv_1
crst   RSTN   VSS  3f

* ---- Taps ------------------------------------------------------------------

* Each tap is high for 8 t_d and rises once a lap, as the ring's taps do.
* Loads are both banks and about 60 um of route.
vp0   ps0    0  pulse(0 {vdd} {t0+0*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp1   ps1    0  pulse(0 {vdd} {t0+1*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp2   ps2    0  pulse(0 {vdd} {t0+2*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp3   ps3    0  pulse(0 {vdd} {t0+3*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp4   ps4    0  pulse(0 {vdd} {t0+4*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp5   ps5    0  pulse(0 {vdd} {t0+5*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp6   ps6    0  pulse(0 {vdd} {t0+6*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp7   ps7    0  pulse(0 {vdd} {t0+7*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp8   ps8    0  pulse(0 {vdd} {t0+8*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp9   ps9    0  pulse(0 {vdd} {t0+9*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp10  ps10   0  pulse(0 {vdd} {t0+10*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp11  ps11   0  pulse(0 {vdd} {t0+11*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp12  ps12   0  pulse(0 {vdd} {t0+12*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp13  ps13   0  pulse(0 {vdd} {t0+13*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp14  ps14   0  pulse(0 {vdd} {t0+14*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vp15  ps15   0  pulse(0 {vdd} {t0+15*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})

xp0   P0    ps0    VDD VSS  sg13g2_buf_2
xp1   P1    ps1    VDD VSS  sg13g2_buf_2
xp2   P2    ps2    VDD VSS  sg13g2_buf_2
xp3   P3    ps3    VDD VSS  sg13g2_buf_2
xp4   P4    ps4    VDD VSS  sg13g2_buf_2
xp5   P5    ps5    VDD VSS  sg13g2_buf_2
xp6   P6    ps6    VDD VSS  sg13g2_buf_2
xp7   P7    ps7    VDD VSS  sg13g2_buf_2
xp8   P8    ps8    VDD VSS  sg13g2_buf_2
xp9   P9    ps9    VDD VSS  sg13g2_buf_2
xp10  P10   ps10   VDD VSS  sg13g2_buf_2
xp11  P11   ps11   VDD VSS  sg13g2_buf_2
xp12  P12   ps12   VDD VSS  sg13g2_buf_2
xp13  P13   ps13   VDD VSS  sg13g2_buf_2
xp14  P14   ps14   VDD VSS  sg13g2_buf_2
xp15  P15   ps15   VDD VSS  sg13g2_buf_2

cp0   P0    VSS  6f
cp1   P1    VSS  6f
cp2   P2    VSS  6f
cp3   P3    VSS  6f
cp4   P4    VSS  6f
cp5   P5    VSS  6f
cp6   P6    VSS  6f
cp7   P7    VSS  6f
cp8   P8    VSS  6f
cp9   P9    VSS  6f
cp10  P10   VSS  6f
cp11  P11   VSS  6f
cp12  P12   VSS  6f
cp13  P13   VSS  6f
cp14  P14   VSS  6f
cp15  P15   VSS  6f

* ---- Lap counters ----------------------------------------------------------

* CA and CB are separate copies of P0 and P8, as on the ring. Each carries
* seven counter clock inputs and needs a driver as strong as a buf_8.
vca    cas  0  pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
vcb    cbs  0  pulse(0 {vdd} {t0+8*td-tedge/2} {tedge} {tedge} {8*td-tedge} {lap})
xca    CA   cas  VDD VSS  sg13g2_buf_8
xcb    CB   cbs  VDD VSS  sg13g2_buf_8

xlap   CA CB RSTN
+      A0 A1 A2 A3 A4 A5 A6
+      B0 B1 B2 B3 B4 B5 B6
+      VDD VSS  lapcount

* ---- Clock paths -----------------------------------------------------------

* One source edge splits into two identical kit-buffer paths, one a bank.
vck    cks   0  pulse(0 {vdd} {tck0-tedge/2} {tedge} {tedge} {8*td} {tckper})
xck    ckc   cks  VDD VSS  sg13g2_buf_1
xckr   CKR   ckc  VDD VSS  sg13g2_buf_2
xckf   CKF   ckc  VDD VSS  sg13g2_buf_2
cckr   CKR   VSS  3f
cckf   CKF   VSS  3f

* ---- Banks -----------------------------------------------------------------

xref  CKR
+      P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+      A0 A1 A2 A3 A4 A5 A6
+      B0 B1 B2 B3 B4 B5 B6
+      qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7 qr8 qr9 qr10 qr11 qr12 qr13 qr14 qr15
+      qr16 qr17 qr18 qr19 qr20 qr21 qr22 qr23 qr24 qr25 qr26 qr27 qr28 qr29
+      tgr VDD VSS  capture

xfb  CKF
+      P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+      A0 A1 A2 A3 A4 A5 A6
+      B0 B1 B2 B3 B4 B5 B6
+      qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+      qf16 qf17 qf18 qf19 qf20 qf21 qf22 qf23 qf24 qf25 qf26 qf27 qf28 qf29
+      tgf VDD VSS  capture

* controller input gates, one kit gate each
clqr0   qr0    VSS  3f
clqr1   qr1    VSS  3f
clqr2   qr2    VSS  3f
clqr3   qr3    VSS  3f
clqr4   qr4    VSS  3f
clqr5   qr5    VSS  3f
clqr6   qr6    VSS  3f
clqr7   qr7    VSS  3f
clqr8   qr8    VSS  3f
clqr9   qr9    VSS  3f
clqr10  qr10   VSS  3f
clqr11  qr11   VSS  3f
clqr12  qr12   VSS  3f
clqr13  qr13   VSS  3f
clqr14  qr14   VSS  3f
clqr15  qr15   VSS  3f
clqr16  qr16   VSS  3f
clqr17  qr17   VSS  3f
clqr18  qr18   VSS  3f
clqr19  qr19   VSS  3f
clqr20  qr20   VSS  3f
clqr21  qr21   VSS  3f
clqr22  qr22   VSS  3f
clqr23  qr23   VSS  3f
clqr24  qr24   VSS  3f
clqr25  qr25   VSS  3f
clqr26  qr26   VSS  3f
clqr27  qr27   VSS  3f
clqr28  qr28   VSS  3f
clqr29  qr29   VSS  3f
clqrtg  tgr   VSS  3f

clqf0   qf0    VSS  3f
clqf1   qf1    VSS  3f
clqf2   qf2    VSS  3f
clqf3   qf3    VSS  3f
clqf4   qf4    VSS  3f
clqf5   qf5    VSS  3f
clqf6   qf6    VSS  3f
clqf7   qf7    VSS  3f
clqf8   qf8    VSS  3f
clqf9   qf9    VSS  3f
clqf10  qf10   VSS  3f
clqf11  qf11   VSS  3f
clqf12  qf12   VSS  3f
clqf13  qf13   VSS  3f
clqf14  qf14   VSS  3f
clqf15  qf15   VSS  3f
clqf16  qf16   VSS  3f
clqf17  qf17   VSS  3f
clqf18  qf18   VSS  3f
clqf19  qf19   VSS  3f
clqf20  qf20   VSS  3f
clqf21  qf21   VSS  3f
clqf22  qf22   VSS  3f
clqf23  qf23   VSS  3f
clqf24  qf24   VSS  3f
clqf25  qf25   VSS  3f
clqf26  qf26   VSS  3f
clqf27  qf27   VSS  3f
clqf28  qf28   VSS  3f
clqf29  qf29   VSS  3f
clqftg  tgf   VSS  3f

* ---- Analysis --------------------------------------------------------------

.option klu method=trap
.tran 5p 15.8n 0 20p uic
.csparam vsup = {vdd}

.control
set num_threads=1
run

* Skew is the worst gap between the 50 % crossings of the two banks' CKD
* nets over all edges. Both are timed from the same source edge, so the
* figure holds the kit-buffer paths as well as the banks' own buffers.
let vhalf = 0.5 * vsup
let edges = 14
let k = 1
let worst = -1
let missed = 0
while k le edges
  let tref = -1
  let tfb = -1
  meas tran tref when v(xref.ckd)=$&vhalf rise=$&k
  meas tran tfb when v(xfb.ckd)=$&vhalf rise=$&k
  if tref lt 0 or tfb lt 0
    let missed = missed + 1
  end
  let gap = abs(tref - tfb)
  if gap gt worst
    let worst = gap
  end
  let k = k + 1
end

if missed gt 0
  echo "capture bench: $&missed clock edges not found"
else
  let skew_ps = worst * 1e12
  echo "skew_ps = $&skew_ps"
end

* reset release ahead of the first CA edge
meas tran trstn when v(rstn)=$&vhalf rise=1
meas tran tca when v(ca)=$&vhalf rise=1
let rst_to_ca_ps = (tca - trstn) * 1e12
echo "rst_to_ca_ps = $&rst_to_ca_ps"

* waveforms for the stamp and timing checks
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata capture_words.txt v(xref.ckd) v(xfb.ckd) v(qr0) v(qr1) v(qr2) v(qr3) v(qr4) v(qr5) v(qr6) v(qr7) v(qr8) v(qr9) v(qr10) v(qr11) v(qr12) v(qr13) v(qr14) v(qr15) v(qr16) v(qr17) v(qr18) v(qr19) v(qr20) v(qr21) v(qr22) v(qr23) v(qr24) v(qr25) v(qr26) v(qr27) v(qr28) v(qr29) v(qf0) v(qf1) v(qf2) v(qf3) v(qf4) v(qf5) v(qf6) v(qf7) v(qf8) v(qf9) v(qf10) v(qf11) v(qf12) v(qf13) v(qf14) v(qf15) v(qf16) v(qf17) v(qf18) v(qf19) v(qf20) v(qf21) v(qf22) v(qf23) v(qf24) v(qf25) v(qf26) v(qf27) v(qf28) v(qf29) v(ckr) v(tgr) v(ca) v(cb) v(p0) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6)
.endc

.end
