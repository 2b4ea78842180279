* Orgat loop bench: settling run

*============================================================================
* settle.sp              Settling run with behavioural ring and DCO
*============================================================================

.include loop_param.sp
.include loop_supply.sp
.include spice/ldo.sp
.include spice/capture.sp
.include spice/iobuf.sp
.include loop_reference.sp

* ---- Regulator ---------------------------------------------------------------

* The run starts from the regulator's operating point, so EN is held high
* and the controller's LDO_EN only drives its own load.
xldo  VDDA  VDDA  VRING  VSS  ldo
.include ldo_state.sp

* ---- Captures and iobuf ------------------------------------------------------

xcapr  CKI  P0 P1 P2 P3 P4 P5 P6 P7
+ P8 P9 P10 P11 P12 P13 P14 P15
+ A0 A1 A2 A3 A4 A5 A6
+ B0 B1 B2 B3 B4 B5 B6
+ RQ0 RQ1 RQ2 RQ3 RQ4 RQ5 RQ6 RQ7
+ RQ8 RQ9 RQ10 RQ11 RQ12 RQ13 RQ14 RQ15
+ RQ16 RQ17 RQ18 RQ19 RQ20 RQ21 RQ22 RQ23
+ RQ24 RQ25 RQ26 RQ27 RQ28 RQ29
+ RTG VDD VSS  capture
xcapf  CKR  P0 P1 P2 P3 P4 P5 P6 P7
+ P8 P9 P10 P11 P12 P13 P14 P15
+ A0 A1 A2 A3 A4 A5 A6
+ B0 B1 B2 B3 B4 B5 B6
+ FQ0 FQ1 FQ2 FQ3 FQ4 FQ5 FQ6 FQ7
+ FQ8 FQ9 FQ10 FQ11 FQ12 FQ13 FQ14 FQ15
+ FQ16 FQ17 FQ18 FQ19 FQ20 FQ21 FQ22 FQ23
+ FQ24 FQ25 FQ26 FQ27 FQ28 FQ29
+ FTG VDD VSS  capture
xio  REF_CLK  CKO  CKI  CLK_OUT  CKF  VDD  VSS  iobuf
xtree  TREE  CLK_OUT  VDDB  VSS  sg13g2_buf_8
cout   CLK_OUT  VSS  100f
ctree  TREE     VSS  20f

* wire estimate
cw_p0       P0       VSS  {wire}
cw_p1       P1       VSS  {wire}
cw_p2       P2       VSS  {wire}
cw_p3       P3       VSS  {wire}
cw_p4       P4       VSS  {wire}
cw_p5       P5       VSS  {wire}
cw_p6       P6       VSS  {wire}
cw_p7       P7       VSS  {wire}
cw_p8       P8       VSS  {wire}
cw_p9       P9       VSS  {wire}
cw_p10      P10      VSS  {wire}
cw_p11      P11      VSS  {wire}
cw_p12      P12      VSS  {wire}
cw_p13      P13      VSS  {wire}
cw_p14      P14      VSS  {wire}
cw_p15      P15      VSS  {wire}
cw_a0       A0       VSS  {wire}
cw_a1       A1       VSS  {wire}
cw_a2       A2       VSS  {wire}
cw_a3       A3       VSS  {wire}
cw_a4       A4       VSS  {wire}
cw_a5       A5       VSS  {wire}
cw_a6       A6       VSS  {wire}
cw_b0       B0       VSS  {wire}
cw_b1       B1       VSS  {wire}
cw_b2       B2       VSS  {wire}
cw_b3       B3       VSS  {wire}
cw_b4       B4       VSS  {wire}
cw_b5       B5       VSS  {wire}
cw_b6       B6       VSS  {wire}
cw_cko      CKO      VSS  {wire}
cw_ckr      CKR      VSS  {wire}
cw_cki      CKI      VSS  {wire}
cw_ckf      CKF      VSS  {wire}
* controller input gate and wire
cg_rq0      RQ0      VSS  {pin_load + 5f}
cg_rq1      RQ1      VSS  {pin_load + 5f}
cg_rq2      RQ2      VSS  {pin_load + 5f}
cg_rq3      RQ3      VSS  {pin_load + 5f}
cg_rq4      RQ4      VSS  {pin_load + 5f}
cg_rq5      RQ5      VSS  {pin_load + 5f}
cg_rq6      RQ6      VSS  {pin_load + 5f}
cg_rq7      RQ7      VSS  {pin_load + 5f}
cg_rq8      RQ8      VSS  {pin_load + 5f}
cg_rq9      RQ9      VSS  {pin_load + 5f}
cg_rq10     RQ10     VSS  {pin_load + 5f}
cg_rq11     RQ11     VSS  {pin_load + 5f}
cg_rq12     RQ12     VSS  {pin_load + 5f}
cg_rq13     RQ13     VSS  {pin_load + 5f}
cg_rq14     RQ14     VSS  {pin_load + 5f}
cg_rq15     RQ15     VSS  {pin_load + 5f}
cg_rq16     RQ16     VSS  {pin_load + 5f}
cg_rq17     RQ17     VSS  {pin_load + 5f}
cg_rq18     RQ18     VSS  {pin_load + 5f}
cg_rq19     RQ19     VSS  {pin_load + 5f}
cg_rq20     RQ20     VSS  {pin_load + 5f}
cg_rq21     RQ21     VSS  {pin_load + 5f}
cg_rq22     RQ22     VSS  {pin_load + 5f}
cg_rq23     RQ23     VSS  {pin_load + 5f}
cg_rq24     RQ24     VSS  {pin_load + 5f}
cg_rq25     RQ25     VSS  {pin_load + 5f}
cg_rq26     RQ26     VSS  {pin_load + 5f}
cg_rq27     RQ27     VSS  {pin_load + 5f}
cg_rq28     RQ28     VSS  {pin_load + 5f}
cg_rq29     RQ29     VSS  {pin_load + 5f}
cg_fq0      FQ0      VSS  {pin_load + 5f}
cg_fq1      FQ1      VSS  {pin_load + 5f}
cg_fq2      FQ2      VSS  {pin_load + 5f}
cg_fq3      FQ3      VSS  {pin_load + 5f}
cg_fq4      FQ4      VSS  {pin_load + 5f}
cg_fq5      FQ5      VSS  {pin_load + 5f}
cg_fq6      FQ6      VSS  {pin_load + 5f}
cg_fq7      FQ7      VSS  {pin_load + 5f}
cg_fq8      FQ8      VSS  {pin_load + 5f}
cg_fq9      FQ9      VSS  {pin_load + 5f}
cg_fq10     FQ10     VSS  {pin_load + 5f}
cg_fq11     FQ11     VSS  {pin_load + 5f}
cg_fq12     FQ12     VSS  {pin_load + 5f}
cg_fq13     FQ13     VSS  {pin_load + 5f}
cg_fq14     FQ14     VSS  {pin_load + 5f}
cg_fq15     FQ15     VSS  {pin_load + 5f}
cg_fq16     FQ16     VSS  {pin_load + 5f}
cg_fq17     FQ17     VSS  {pin_load + 5f}
cg_fq18     FQ18     VSS  {pin_load + 5f}
cg_fq19     FQ19     VSS  {pin_load + 5f}
cg_fq20     FQ20     VSS  {pin_load + 5f}
cg_fq21     FQ21     VSS  {pin_load + 5f}
cg_fq22     FQ22     VSS  {pin_load + 5f}
cg_fq23     FQ23     VSS  {pin_load + 5f}
cg_fq24     FQ24     VSS  {pin_load + 5f}
cg_fq25     FQ25     VSS  {pin_load + 5f}
cg_fq26     FQ26     VSS  {pin_load + 5f}
cg_fq27     FQ27     VSS  {pin_load + 5f}
cg_fq28     FQ28     VSS  {pin_load + 5f}
cg_fq29     FQ29     VSS  {pin_load + 5f}
cg_rtg      RTG      VSS  {pin_load + 5f}
cg_ftg      FTG      VSS  {pin_load + 5f}
cg_cki      CKI      VSS  {pin_load + 5f}
cg_ckf      CKF      VSS  {pin_load + 5f}
cg_rst_n    RST_N    VSS  {pin_load + 5f}

* ---- Ring ---------------------------------------------------------------------

* Phase of the ring's main edge in stages (1 V a stage). It advances at 1/t_d
* once RUN rises, with t_d following VRING by the sensitivity of the ring fit.
* The exponential keeps t_d positive at every VRING the operating point may
* try. The integrator takes RUN's ramp, so the phase starts at its midpoint.
* RUN is 0 V while the logic has not yet driven it (run_edge below): at the
* bridge's usual half supply the phase crept for 3 ns before START rose.
bphase  0      phase  I = {phase_cap / td_ring} * v(RUN) / {vsup}
+ * exp({-ring_k} * (v(VRING) - {vring_fit}))
cphase  phase  0      {phase_cap}
rphase  phase  0      1e15

* Tap k rises where the phase passes k + 0.5 and falls eight stages later.
* At zero phase the taps hold the parked state, P8 to P15 high.
bp0   P0   VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 0.5))))
bp1   P1   VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 1.5))))
bp2   P2   VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 2.5))))
bp3   P3   VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 3.5))))
bp4   P4   VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 4.5))))
bp5   P5   VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 5.5))))
bp6   P6   VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 6.5))))
bp7   P7   VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 7.5))))
bp8   P8   VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 8.5))))
bp9   P9   VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 9.5))))
bp10  P10  VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 10.5))))
bp11  P11  VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 11.5))))
bp12  P12  VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 12.5))))
bp13  P13  VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 13.5))))
bp14  P14  VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 14.5))))
bp15  P15  VSS  V = {vsup / 2} * (1 + tanh({tap_gain} * sin({pi / 8} * (v(phase) - 15.5))))

* The ring's mean current follows its stage delay.
bring   VRING  VSS    I = {i_ring} * exp({-ring_k} * (v(VRING) - {vring_fit}))

* ---- Lap counters ---------------------------------------------------------------

* Two 7-bit LFSR counters in XSPICE logic, clocked by P0 and P8 through the
* same bridges that feed the DCO. Both hold 0x01 while RUN is low. The hold
* is taken from the RUN node that starts the phase, so the counters and the
* ring start on the same crossing; from the logic's own RUN, counter A missed
* the first P0 edge at ss_hot.
.model lap_flop   d_dff       clk_delay={t_cq_gate} set_delay={gate_delay} reset_delay={gate_delay}
+ rise_delay={gate_delay} fall_delay={gate_delay} ic=0
.model lap_first  d_dff       clk_delay={t_cq_gate} set_delay={gate_delay} reset_delay={gate_delay}
+ rise_delay={gate_delay} fall_delay={gate_delay} ic=1
.model lap_xor    d_xor       rise_delay={gate_delay} fall_delay={gate_delay}
.model lap_inv    d_inverter  rise_delay={gate_delay} fall_delay={gate_delay}

arun_d  [RUN]  [d_run_ring]  to_logic
ahold   d_run_ring  d_hold  lap_inv

axa  [d_a6 d_a5]  d_a_in  lap_xor
aa0   d_a_in  d_p0  d_hold  NULL    d_a0  NULL  lap_first
aa1   d_a0     d_p0  NULL    d_hold  d_a1  NULL  lap_flop
aa2   d_a1     d_p0  NULL    d_hold  d_a2  NULL  lap_flop
aa3   d_a2     d_p0  NULL    d_hold  d_a3  NULL  lap_flop
aa4   d_a3     d_p0  NULL    d_hold  d_a4  NULL  lap_flop
aa5   d_a4     d_p0  NULL    d_hold  d_a5  NULL  lap_flop
aa6   d_a5     d_p0  NULL    d_hold  d_a6  NULL  lap_flop

axb  [d_b6 d_b5]  d_b_in  lap_xor
ab0   d_b_in  d_p8  d_hold  NULL    d_b0  NULL  lap_first
ab1   d_b0     d_p8  NULL    d_hold  d_b1  NULL  lap_flop
ab2   d_b1     d_p8  NULL    d_hold  d_b2  NULL  lap_flop
ab3   d_b2     d_p8  NULL    d_hold  d_b3  NULL  lap_flop
ab4   d_b3     d_p8  NULL    d_hold  d_b4  NULL  lap_flop
ab5   d_b4     d_p8  NULL    d_hold  d_b5  NULL  lap_flop
ab6   d_b5     d_p8  NULL    d_hold  d_b6  NULL  lap_flop

* ---- Controller, DCO and fbdiv ------------------------------------------------

.model to_logic   adc_bridge  in_low={vsup / 2} in_high={vsup / 2} rise_delay={bridge} fall_delay={bridge}
.model tap_edge   dac_bridge  out_low=0 out_high={vsup} out_undef={vsup / 2} t_rise={tap_ramp} t_fall={tap_ramp}
.model cko_edge   dac_bridge  out_low=0 out_high={vsup} out_undef={vsup / 2} t_rise={cko_ramp} t_fall={cko_ramp}
.model ckr_edge   dac_bridge  out_low=0 out_high={vsup} out_undef={vsup / 2} t_rise={ckr_ramp} t_fall={ckr_ramp}
.model ctrl_edge  dac_bridge  out_low=0 out_high={vsup} out_undef={vsup / 2} t_rise={ctrl_edge} t_fall={ctrl_edge}
.model run_edge   dac_bridge  out_low=0 out_high={vsup} out_undef=0 t_rise={ctrl_edge} t_fall={ctrl_edge}
.model loop_logic d_cosim     simulation="ivlng" sim_args=["loop.vvp"] delay={cosim_delay}

ain  [RST_N CKI CKF RTG FTG RQ29 RQ28 RQ27
+ RQ26 RQ25 RQ24 RQ23 RQ22 RQ21 RQ20 RQ19 RQ18 RQ17
+ RQ16 RQ15 RQ14 RQ13 RQ12 RQ11 RQ10 RQ9 RQ8 RQ7
+ RQ6 RQ5 RQ4 RQ3 RQ2 RQ1 RQ0 FQ29
+ FQ28 FQ27 FQ26 FQ25 FQ24 FQ23 FQ22 FQ21 FQ20 FQ19
+ FQ18 FQ17 FQ16 FQ15 FQ14 FQ13 FQ12 FQ11 FQ10 FQ9
+ FQ8 FQ7 FQ6 FQ5 FQ4 FQ3 FQ2 FQ1 FQ0]
+ [d_rst_n d_cki d_ckf d_rtg d_ftg d_rq29 d_rq28 d_rq27
+ d_rq26 d_rq25 d_rq24 d_rq23 d_rq22 d_rq21 d_rq20 d_rq19 d_rq18 d_rq17
+ d_rq16 d_rq15 d_rq14 d_rq13 d_rq12 d_rq11 d_rq10 d_rq9 d_rq8 d_rq7
+ d_rq6 d_rq5 d_rq4 d_rq3 d_rq2 d_rq1 d_rq0 d_fq29
+ d_fq28 d_fq27 d_fq26 d_fq25 d_fq24 d_fq23 d_fq22 d_fq21 d_fq20 d_fq19
+ d_fq18 d_fq17 d_fq16 d_fq15 d_fq14 d_fq13 d_fq12 d_fq11 d_fq10 d_fq9
+ d_fq8 d_fq7 d_fq6 d_fq5 d_fq4 d_fq3 d_fq2 d_fq1 d_fq0]  to_logic
atap [P15 P14 P13 P12 P11 P10 P9 P8 P7 P6 P5 P4 P3 P2 P1 P0]
+ [d_p15 d_p14 d_p13 d_p12 d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0]  to_logic
alogic  [d_rst_n d_cki d_ckf d_rtg d_ftg d_rq29 d_rq28 d_rq27
+ d_rq26 d_rq25 d_rq24 d_rq23 d_rq22 d_rq21 d_rq20 d_rq19 d_rq18 d_rq17
+ d_rq16 d_rq15 d_rq14 d_rq13 d_rq12 d_rq11 d_rq10 d_rq9 d_rq8 d_rq7
+ d_rq6 d_rq5 d_rq4 d_rq3 d_rq2 d_rq1 d_rq0 d_fq29
+ d_fq28 d_fq27 d_fq26 d_fq25 d_fq24 d_fq23 d_fq22 d_fq21 d_fq20 d_fq19
+ d_fq18 d_fq17 d_fq16 d_fq15 d_fq14 d_fq13 d_fq12 d_fq11 d_fq10 d_fq9
+ d_fq8 d_fq7 d_fq6 d_fq5 d_fq4 d_fq3 d_fq2 d_fq1 d_fq0 d_p15
+ d_p14 d_p13 d_p12 d_p11 d_p10 d_p9 d_p8 d_p7 d_p6 d_p5
+ d_p4 d_p3 d_p2 d_p1 d_p0]
+ [d_cko d_ckr d_ldo_en_b d_lock_b d_cal_fail_b d_run]  loop_logic
alap  [d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0]
+ [B6 B5 B4 B3 B2 B1 B0
+ A6 A5 A4 A3 A2 A1 A0]  tap_edge
acko  [d_cko]  [CKO]  cko_edge
ackr  [d_ckr]  [CKR]  ckr_edge
actl  [d_ldo_en_b d_lock_b d_cal_fail_b]  [ldo_en_b lock_b cal_fail_b]  ctrl_edge
arun  [d_run]  [RUN]  run_edge

* controller outputs through kit inverters
xinv_ldo_en    LDO_EN    ldo_en_b    VDDB  VSS  sg13g2_inv_1
xinv_lock      LOCK      lock_b      VDDB  VSS  sg13g2_inv_1
xinv_cal_fail  CAL_FAIL  cal_fail_b  VDDB  VSS  sg13g2_inv_1
* kit gate input
ck_ldo_en   LDO_EN   VSS  {pin_load}
ck_lock     LOCK     VSS  {pin_load}
ck_cal_fail CAL_FAIL VSS  {pin_load}

.control
set num_threads=1
set rndseed=1
save v(REF_CLK) v(CKI) v(CKR) v(CKO) v(CKF) v(CLK_OUT) v(LOCK) v(CAL_FAIL) v(VRING)
save v(LDO_EN) v(RUN) v(phase)
save v(P0) v(P1) v(P2) v(P3) v(P4) v(P5) v(P6) v(P7)
save v(P8) v(P9) v(P10) v(P11) v(P12) v(P13) v(P14) v(P15)
save v(A0) v(A1) v(A2) v(A3) v(A4) v(A5) v(A6)
save v(B0) v(B1) v(B2) v(B3) v(B4) v(B5) v(B6)
tran $&t_step $&t_stop 0 $&t_step
write settle.raw
quit
.endc
.end
