* Orgat loop bench: ten-cycle transistor run

*============================================================================
* ten.sp                 Ten-cycle run with every block on transistors
*============================================================================

.include loop_param.sp
.include loop_supply.sp
.include spice/ldo.sp
.include spice/ring.sp
.include spice/lapcount.sp
.include spice/capture.sp
.include spice/dco.sp
.include spice/fbdiv.sp
.include spice/iobuf.sp
.include spice/orgat_top.sp
.include loop_reference.sp

* ---- Orgat -------------------------------------------------------------------

* The run starts from the regulator's operating point, so its EN is held
* high and the controller's LDO_EN only drives its own load.
xtop  REF_CLK  CLK_OUT  VDDA
+ START BAND0 BAND1 DRSTN HI0 HI1 HI2 HI3
+ HI4 HI5 HI6 HI7 HF0 HF1 HF2 HF3
+ HF4 HF5 HF6 REQ N0 N1 N2 N3
+ M0 M1 M2
+ CKI RTG FTG
+ RQ0 RQ1 RQ2 RQ3 RQ4 RQ5 RQ6 RQ7
+ RQ8 RQ9 RQ10 RQ11 RQ12 RQ13 RQ14 RQ15
+ RQ16 RQ17 RQ18 RQ19 RQ20 RQ21 RQ22 RQ23
+ RQ24 RQ25 RQ26 RQ27 RQ28 RQ29
+ FQ0 FQ1 FQ2 FQ3 FQ4 FQ5 FQ6 FQ7
+ FQ8 FQ9 FQ10 FQ11 FQ12 FQ13 FQ14 FQ15
+ FQ16 FQ17 FQ18 FQ19 FQ20 FQ21 FQ22 FQ23
+ FQ24 FQ25 FQ26 FQ27 FQ28 FQ29
+ VDDA VDD VSS  orgat_top
.include ldo_state.sp
xtree  TREE  CLK_OUT  VDDB  VSS  sg13g2_buf_8
cout   CLK_OUT  VSS  100f
ctree  TREE     VSS  20f

* wire estimate
cw_ldo_en   LDO_EN   VSS  {wire}
cw_start    START    VSS  {wire}
cw_band1    BAND1    VSS  {wire}
cw_band0    BAND0    VSS  {wire}
cw_drstn    DRSTN    VSS  {wire}
cw_req      REQ      VSS  {wire}
cw_n3       N3       VSS  {wire}
cw_n2       N2       VSS  {wire}
cw_n1       N1       VSS  {wire}
cw_n0       N0       VSS  {wire}
cw_m2       M2       VSS  {wire}
cw_m1       M1       VSS  {wire}
cw_m0       M0       VSS  {wire}
cw_hi7      HI7      VSS  {wire}
cw_hi6      HI6      VSS  {wire}
cw_hi5      HI5      VSS  {wire}
cw_hi4      HI4      VSS  {wire}
cw_hi3      HI3      VSS  {wire}
cw_hi2      HI2      VSS  {wire}
cw_hi1      HI1      VSS  {wire}
cw_hi0      HI0      VSS  {wire}
cw_hf6      HF6      VSS  {wire}
cw_hf5      HF5      VSS  {wire}
cw_hf4      HF4      VSS  {wire}
cw_hf3      HF3      VSS  {wire}
cw_hf2      HF2      VSS  {wire}
cw_hf1      HF1      VSS  {wire}
cw_hf0      HF0      VSS  {wire}
cw_lock     LOCK     VSS  {wire}
cw_cal_fail CAL_FAIL VSS  {wire}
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
cg_rst_n    RST_N    VSS  {pin_load + 5f}
* kit gate input
ck_ldo_en   LDO_EN   VSS  {pin_load}
ck_lock     LOCK     VSS  {pin_load}
ck_cal_fail CAL_FAIL VSS  {pin_load}

* ---- Controller --------------------------------------------------------------

.model to_logic   adc_bridge  in_low={vsup / 2} in_high={vsup / 2} rise_delay={bridge} fall_delay={bridge}
.model ctrl_edge  dac_bridge  out_low=0 out_high={vsup} out_undef={vsup / 2} t_rise={ctrl_edge} t_fall={ctrl_edge}
.model loop_logic d_cosim     simulation="ivlng" sim_args=["loop.vvp"] delay={cosim_delay}

ain  [RST_N CKI RTG FTG RQ29 RQ28 RQ27 RQ26
+ RQ25 RQ24 RQ23 RQ22 RQ21 RQ20 RQ19 RQ18 RQ17 RQ16
+ RQ15 RQ14 RQ13 RQ12 RQ11 RQ10 RQ9 RQ8 RQ7 RQ6
+ RQ5 RQ4 RQ3 RQ2 RQ1 RQ0 FQ29 FQ28
+ FQ27 FQ26 FQ25 FQ24 FQ23 FQ22 FQ21 FQ20 FQ19 FQ18
+ FQ17 FQ16 FQ15 FQ14 FQ13 FQ12 FQ11 FQ10 FQ9 FQ8
+ FQ7 FQ6 FQ5 FQ4 FQ3 FQ2 FQ1 FQ0]
+ [d_rst_n d_cki d_rtg d_ftg d_rq29 d_rq28 d_rq27 d_rq26
+ d_rq25 d_rq24 d_rq23 d_rq22 d_rq21 d_rq20 d_rq19 d_rq18 d_rq17 d_rq16
+ d_rq15 d_rq14 d_rq13 d_rq12 d_rq11 d_rq10 d_rq9 d_rq8 d_rq7 d_rq6
+ d_rq5 d_rq4 d_rq3 d_rq2 d_rq1 d_rq0 d_fq29 d_fq28
+ d_fq27 d_fq26 d_fq25 d_fq24 d_fq23 d_fq22 d_fq21 d_fq20 d_fq19 d_fq18
+ d_fq17 d_fq16 d_fq15 d_fq14 d_fq13 d_fq12 d_fq11 d_fq10 d_fq9 d_fq8
+ d_fq7 d_fq6 d_fq5 d_fq4 d_fq3 d_fq2 d_fq1 d_fq0]  to_logic
alogic  [d_rst_n d_cki d_rtg d_ftg d_rq29 d_rq28 d_rq27 d_rq26
+ d_rq25 d_rq24 d_rq23 d_rq22 d_rq21 d_rq20 d_rq19 d_rq18 d_rq17 d_rq16
+ d_rq15 d_rq14 d_rq13 d_rq12 d_rq11 d_rq10 d_rq9 d_rq8 d_rq7 d_rq6
+ d_rq5 d_rq4 d_rq3 d_rq2 d_rq1 d_rq0 d_fq29 d_fq28
+ d_fq27 d_fq26 d_fq25 d_fq24 d_fq23 d_fq22 d_fq21 d_fq20 d_fq19 d_fq18
+ d_fq17 d_fq16 d_fq15 d_fq14 d_fq13 d_fq12 d_fq11 d_fq10 d_fq9 d_fq8
+ d_fq7 d_fq6 d_fq5 d_fq4 d_fq3 d_fq2 d_fq1 d_fq0]
+ [d_ldo_en_b d_start_b d_band1_b d_band0_b d_drstn_b d_req_b d_n3_b d_n2_b
+ d_n1_b d_n0_b d_m2_b d_m1_b d_m0_b d_hi7_b d_hi6_b d_hi5_b
+ d_hi4_b d_hi3_b d_hi2_b d_hi1_b d_hi0_b d_hf6_b d_hf5_b d_hf4_b
+ d_hf3_b d_hf2_b d_hf1_b d_hf0_b d_lock_b d_cal_fail_b]  loop_logic
actl  [d_ldo_en_b d_start_b d_band1_b d_band0_b d_drstn_b d_req_b d_n3_b d_n2_b
+ d_n1_b d_n0_b d_m2_b d_m1_b d_m0_b d_hi7_b d_hi6_b d_hi5_b
+ d_hi4_b d_hi3_b d_hi2_b d_hi1_b d_hi0_b d_hf6_b d_hf5_b d_hf4_b
+ d_hf3_b d_hf2_b d_hf1_b d_hf0_b d_lock_b d_cal_fail_b]
+ [ldo_en_b start_b band1_b band0_b drstn_b req_b n3_b n2_b
+ n1_b n0_b m2_b m1_b m0_b hi7_b hi6_b hi5_b
+ hi4_b hi3_b hi2_b hi1_b hi0_b hf6_b hf5_b hf4_b
+ hf3_b hf2_b hf1_b hf0_b lock_b cal_fail_b]  ctrl_edge

* controller outputs through kit inverters
xinv_ldo_en    LDO_EN    ldo_en_b  VDDB  VSS  sg13g2_inv_1
xinv_start     START     start_b  VDDB  VSS  sg13g2_inv_1
xinv_band1     BAND1     band1_b  VDDB  VSS  sg13g2_inv_1
xinv_band0     BAND0     band0_b  VDDB  VSS  sg13g2_inv_1
xinv_drstn     DRSTN     drstn_b  VDDB  VSS  sg13g2_inv_1
xinv_req       REQ       req_b  VDDB  VSS  sg13g2_inv_1
xinv_n3        N3        n3_b  VDDB  VSS  sg13g2_inv_1
xinv_n2        N2        n2_b  VDDB  VSS  sg13g2_inv_1
xinv_n1        N1        n1_b  VDDB  VSS  sg13g2_inv_1
xinv_n0        N0        n0_b  VDDB  VSS  sg13g2_inv_1
xinv_m2        M2        m2_b  VDDB  VSS  sg13g2_inv_1
xinv_m1        M1        m1_b  VDDB  VSS  sg13g2_inv_1
xinv_m0        M0        m0_b  VDDB  VSS  sg13g2_inv_1
xinv_hi7       HI7       hi7_b  VDDB  VSS  sg13g2_inv_1
xinv_hi6       HI6       hi6_b  VDDB  VSS  sg13g2_inv_1
xinv_hi5       HI5       hi5_b  VDDB  VSS  sg13g2_inv_1
xinv_hi4       HI4       hi4_b  VDDB  VSS  sg13g2_inv_1
xinv_hi3       HI3       hi3_b  VDDB  VSS  sg13g2_inv_1
xinv_hi2       HI2       hi2_b  VDDB  VSS  sg13g2_inv_1
xinv_hi1       HI1       hi1_b  VDDB  VSS  sg13g2_inv_1
xinv_hi0       HI0       hi0_b  VDDB  VSS  sg13g2_inv_1
xinv_hf6       HF6       hf6_b  VDDB  VSS  sg13g2_inv_1
xinv_hf5       HF5       hf5_b  VDDB  VSS  sg13g2_inv_1
xinv_hf4       HF4       hf4_b  VDDB  VSS  sg13g2_inv_1
xinv_hf3       HF3       hf3_b  VDDB  VSS  sg13g2_inv_1
xinv_hf2       HF2       hf2_b  VDDB  VSS  sg13g2_inv_1
xinv_hf1       HF1       hf1_b  VDDB  VSS  sg13g2_inv_1
xinv_hf0       HF0       hf0_b  VDDB  VSS  sg13g2_inv_1
xinv_lock      LOCK      lock_b  VDDB  VSS  sg13g2_inv_1
xinv_cal_fail  CAL_FAIL  cal_fail_b  VDDB  VSS  sg13g2_inv_1

.control
set num_threads=1
set rndseed=1
save v(REF_CLK) v(CKI) v(xtop.CKR) v(xtop.CKO) v(CLK_OUT) v(LOCK) v(xtop.VRING) v(DRSTN)
save v(xtop.P0) i(vdd) i(vdda)
save v(HI0) v(HI1) v(HI2) v(HI3) v(HI4) v(HI5) v(HI6) v(HI7)
save v(HF0) v(HF1) v(HF2) v(HF3) v(HF4) v(HF5) v(HF6)
tran $&t_step $&t_stop 0 $&t_step
write ten.raw
quit
.endc
.end
