* Orgat loop bench: ring in every band

*============================================================================
* loop_ring.sp           Ring lap, start and supply current by band
*============================================================================

.include loop_param.sp
.include loop_supply.sp
.include spice/ldo.sp
.include spice/ring.sp

* ---- Start -------------------------------------------------------------------

vstart  start_src  0  PWL(0 0 {t_r0} 0 {t_r0 + t_ramp} {vsup})
xstartbuf  START  start_src  VDDB  VSS  sg13g2_buf_1

* one regulator a band, each from its operating point under the ring load
.include ldo_state.sp

* ---- Band 0 ------------------------------------------------------------------

xldo0  VDDA  VDDA  vreg0  VSS  ldo
vring0  vreg0  vr0  0
xring0  START  VSS  VSS
+ p0_0 p0_1 p0_2 p0_3 p0_4 p0_5 p0_6 p0_7
+ p0_8 p0_9 p0_10 p0_11 p0_12 p0_13 p0_14 p0_15
+ ca0 cb0 vr0 VDD VSS  ring

* two capture inputs, the DCO mux and wire
cw_p0_0     p0_0     VSS  {tap_load}
cw_p0_1     p0_1     VSS  {tap_load}
cw_p0_2     p0_2     VSS  {tap_load}
cw_p0_3     p0_3     VSS  {tap_load}
cw_p0_4     p0_4     VSS  {tap_load}
cw_p0_5     p0_5     VSS  {tap_load}
cw_p0_6     p0_6     VSS  {tap_load}
cw_p0_7     p0_7     VSS  {tap_load}
cw_p0_8     p0_8     VSS  {tap_load}
cw_p0_9     p0_9     VSS  {tap_load}
cw_p0_10    p0_10    VSS  {tap_load}
cw_p0_11    p0_11    VSS  {tap_load}
cw_p0_12    p0_12    VSS  {tap_load}
cw_p0_13    p0_13    VSS  {tap_load}
cw_p0_14    p0_14    VSS  {tap_load}
cw_p0_15    p0_15    VSS  {tap_load}
* counter and DCO clock inputs
cw_ca0      ca0      VSS  {clock_load}
cw_cb0      cb0      VSS  {clock_load}

* ---- Band 1 ------------------------------------------------------------------

xldo1  VDDA  VDDA  vreg1  VSS  ldo
vring1  vreg1  vr1  0
xring1  START  VDD  VSS
+ p1_0 p1_1 p1_2 p1_3 p1_4 p1_5 p1_6 p1_7
+ p1_8 p1_9 p1_10 p1_11 p1_12 p1_13 p1_14 p1_15
+ ca1 cb1 vr1 VDD VSS  ring

* two capture inputs, the DCO mux and wire
cw_p1_0     p1_0     VSS  {tap_load}
cw_p1_1     p1_1     VSS  {tap_load}
cw_p1_2     p1_2     VSS  {tap_load}
cw_p1_3     p1_3     VSS  {tap_load}
cw_p1_4     p1_4     VSS  {tap_load}
cw_p1_5     p1_5     VSS  {tap_load}
cw_p1_6     p1_6     VSS  {tap_load}
cw_p1_7     p1_7     VSS  {tap_load}
cw_p1_8     p1_8     VSS  {tap_load}
cw_p1_9     p1_9     VSS  {tap_load}
cw_p1_10    p1_10    VSS  {tap_load}
cw_p1_11    p1_11    VSS  {tap_load}
cw_p1_12    p1_12    VSS  {tap_load}
cw_p1_13    p1_13    VSS  {tap_load}
cw_p1_14    p1_14    VSS  {tap_load}
cw_p1_15    p1_15    VSS  {tap_load}
* counter and DCO clock inputs
cw_ca1      ca1      VSS  {clock_load}
cw_cb1      cb1      VSS  {clock_load}

* ---- Band 2 ------------------------------------------------------------------

xldo2  VDDA  VDDA  vreg2  VSS  ldo
vring2  vreg2  vr2  0
xring2  START  VSS  VDD
+ p2_0 p2_1 p2_2 p2_3 p2_4 p2_5 p2_6 p2_7
+ p2_8 p2_9 p2_10 p2_11 p2_12 p2_13 p2_14 p2_15
+ ca2 cb2 vr2 VDD VSS  ring

* two capture inputs, the DCO mux and wire
cw_p2_0     p2_0     VSS  {tap_load}
cw_p2_1     p2_1     VSS  {tap_load}
cw_p2_2     p2_2     VSS  {tap_load}
cw_p2_3     p2_3     VSS  {tap_load}
cw_p2_4     p2_4     VSS  {tap_load}
cw_p2_5     p2_5     VSS  {tap_load}
cw_p2_6     p2_6     VSS  {tap_load}
cw_p2_7     p2_7     VSS  {tap_load}
cw_p2_8     p2_8     VSS  {tap_load}
cw_p2_9     p2_9     VSS  {tap_load}
cw_p2_10    p2_10    VSS  {tap_load}
cw_p2_11    p2_11    VSS  {tap_load}
cw_p2_12    p2_12    VSS  {tap_load}
cw_p2_13    p2_13    VSS  {tap_load}
cw_p2_14    p2_14    VSS  {tap_load}
cw_p2_15    p2_15    VSS  {tap_load}
* counter and DCO clock inputs
cw_ca2      ca2      VSS  {clock_load}
cw_cb2      cb2      VSS  {clock_load}

* ---- Band 3 ------------------------------------------------------------------

xldo3  VDDA  VDDA  vreg3  VSS  ldo
vring3  vreg3  vr3  0
xring3  START  VDD  VDD
+ p3_0 p3_1 p3_2 p3_3 p3_4 p3_5 p3_6 p3_7
+ p3_8 p3_9 p3_10 p3_11 p3_12 p3_13 p3_14 p3_15
+ ca3 cb3 vr3 VDD VSS  ring

* two capture inputs, the DCO mux and wire
cw_p3_0     p3_0     VSS  {tap_load}
cw_p3_1     p3_1     VSS  {tap_load}
cw_p3_2     p3_2     VSS  {tap_load}
cw_p3_3     p3_3     VSS  {tap_load}
cw_p3_4     p3_4     VSS  {tap_load}
cw_p3_5     p3_5     VSS  {tap_load}
cw_p3_6     p3_6     VSS  {tap_load}
cw_p3_7     p3_7     VSS  {tap_load}
cw_p3_8     p3_8     VSS  {tap_load}
cw_p3_9     p3_9     VSS  {tap_load}
cw_p3_10    p3_10    VSS  {tap_load}
cw_p3_11    p3_11    VSS  {tap_load}
cw_p3_12    p3_12    VSS  {tap_load}
cw_p3_13    p3_13    VSS  {tap_load}
cw_p3_14    p3_14    VSS  {tap_load}
cw_p3_15    p3_15    VSS  {tap_load}
* counter and DCO clock inputs
cw_ca3      ca3      VSS  {clock_load}
cw_cb3      cb3      VSS  {clock_load}

.control
set num_threads=1
set rndseed=1
save v(START) v(p0_0) v(ca0) v(vr0) i(vring0) v(p1_0) v(ca1) v(vr1) i(vring1)
save v(p2_0) v(ca2) v(vr2) i(vring2) v(p3_0) v(ca3) v(vr3) i(vring3)
tran $&t_step $&t_stop 0 $&t_step
write ring_fit.raw
quit
.endc
.end
