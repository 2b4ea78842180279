* Orgat loop bench: DCO code taken after DRSTN

*============================================================================
* loop_dco_check.sp      DCO code change at DRSTN against the model
*============================================================================

.include loop_param.sp
.include loop_supply.sp
.include spice/ldo.sp
.include spice/ring.sp
.include spice/lapcount.sp
.include spice/dco.sp

* ---- Stimulus ----------------------------------------------------------------

vstart  start_src  0  PWL(0 0 {t_start} 0 {t_start + t_ramp} {vsup})
xstartbuf  START  start_src  VDDB  VSS  sg13g2_buf_1
vdrstn  drstn_src  0  PWL(0 0 {t_drstn} 0 {t_drstn + t_ramp} {vsup})
xdrstnbuf  DRSTN  drstn_src  VDDB  VSS  sg13g2_buf_1

* static band and divider, a code that changes with DRSTN as the
* controller's does
vband0  BS0  0  {band0 * vsup}
vband1  BS1  0  {band1 * vsup}
vhi0  hi0_src  0  PWL(0 {hi0a * vsup} {t_drstn} {hi0a * vsup} {t_drstn + t_ramp} {hi0b * vsup})
xhi0buf  HI0  hi0_src  VDDB  VSS  sg13g2_buf_1
vhi1  hi1_src  0  PWL(0 {hi1a * vsup} {t_drstn} {hi1a * vsup} {t_drstn + t_ramp} {hi1b * vsup})
xhi1buf  HI1  hi1_src  VDDB  VSS  sg13g2_buf_1
vhi2  hi2_src  0  PWL(0 {hi2a * vsup} {t_drstn} {hi2a * vsup} {t_drstn + t_ramp} {hi2b * vsup})
xhi2buf  HI2  hi2_src  VDDB  VSS  sg13g2_buf_1
vhi3  hi3_src  0  PWL(0 {hi3a * vsup} {t_drstn} {hi3a * vsup} {t_drstn + t_ramp} {hi3b * vsup})
xhi3buf  HI3  hi3_src  VDDB  VSS  sg13g2_buf_1
vhi4  hi4_src  0  PWL(0 {hi4a * vsup} {t_drstn} {hi4a * vsup} {t_drstn + t_ramp} {hi4b * vsup})
xhi4buf  HI4  hi4_src  VDDB  VSS  sg13g2_buf_1
vhi5  hi5_src  0  PWL(0 {hi5a * vsup} {t_drstn} {hi5a * vsup} {t_drstn + t_ramp} {hi5b * vsup})
xhi5buf  HI5  hi5_src  VDDB  VSS  sg13g2_buf_1
vhi6  hi6_src  0  PWL(0 {hi6a * vsup} {t_drstn} {hi6a * vsup} {t_drstn + t_ramp} {hi6b * vsup})
xhi6buf  HI6  hi6_src  VDDB  VSS  sg13g2_buf_1
vhi7  hi7_src  0  PWL(0 {hi7a * vsup} {t_drstn} {hi7a * vsup} {t_drstn + t_ramp} {hi7b * vsup})
xhi7buf  HI7  hi7_src  VDDB  VSS  sg13g2_buf_1
vhf0  hf0_src  0  PWL(0 {hf0a * vsup} {t_drstn} {hf0a * vsup} {t_drstn + t_ramp} {hf0b * vsup})
xhf0buf  HF0  hf0_src  VDDB  VSS  sg13g2_buf_1
vhf1  hf1_src  0  PWL(0 {hf1a * vsup} {t_drstn} {hf1a * vsup} {t_drstn + t_ramp} {hf1b * vsup})
xhf1buf  HF1  hf1_src  VDDB  VSS  sg13g2_buf_1
vhf2  hf2_src  0  PWL(0 {hf2a * vsup} {t_drstn} {hf2a * vsup} {t_drstn + t_ramp} {hf2b * vsup})
xhf2buf  HF2  hf2_src  VDDB  VSS  sg13g2_buf_1
vhf3  hf3_src  0  PWL(0 {hf3a * vsup} {t_drstn} {hf3a * vsup} {t_drstn + t_ramp} {hf3b * vsup})
xhf3buf  HF3  hf3_src  VDDB  VSS  sg13g2_buf_1
vhf4  hf4_src  0  PWL(0 {hf4a * vsup} {t_drstn} {hf4a * vsup} {t_drstn + t_ramp} {hf4b * vsup})
xhf4buf  HF4  hf4_src  VDDB  VSS  sg13g2_buf_1
vhf5  hf5_src  0  PWL(0 {hf5a * vsup} {t_drstn} {hf5a * vsup} {t_drstn + t_ramp} {hf5b * vsup})
xhf5buf  HF5  hf5_src  VDDB  VSS  sg13g2_buf_1
vhf6  hf6_src  0  PWL(0 {hf6a * vsup} {t_drstn} {hf6a * vsup} {t_drstn + t_ramp} {hf6b * vsup})
xhf6buf  HF6  hf6_src  VDDB  VSS  sg13g2_buf_1

* ---- Blocks ------------------------------------------------------------------

xldo  VDDA  VDDA  VRING  VSS  ldo
.include ldo_state.sp
xring  START  BS0  BS1
+ P0 P1 P2 P3 P4 P5 P6 P7
+ P8 P9 P10 P11 P12 P13 P14 P15
+ CA CB VRING VDD VSS  ring
xlap  CA  CB  START
+ A0 A1 A2 A3 A4 A5 A6
+ B0 B1 B2 B3 B4 B5 B6
+ VDD VSS  lapcount
xdco  P0 P1 P2 P3 P4 P5 P6 P7
+ P8 P9 P10 P11 P12 P13 P14 P15
+ CA CB
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7
+ HF0 HF1 HF2 HF3 HF4 HF5 HF6
+ VSS DRSTN CKO VDD VSS  dco

* ---- Loads -------------------------------------------------------------------

* iobuf input and wire
cw_cko      CKO      VSS  5f
* two capture inputs and wire
cw_p0       P0       VSS  {tap_load - 1f}
cw_p1       P1       VSS  {tap_load - 1f}
cw_p2       P2       VSS  {tap_load - 1f}
cw_p3       P3       VSS  {tap_load - 1f}
cw_p4       P4       VSS  {tap_load - 1f}
cw_p5       P5       VSS  {tap_load - 1f}
cw_p6       P6       VSS  {tap_load - 1f}
cw_p7       P7       VSS  {tap_load - 1f}
cw_p8       P8       VSS  {tap_load - 1f}
cw_p9       P9       VSS  {tap_load - 1f}
cw_p10      P10      VSS  {tap_load - 1f}
cw_p11      P11      VSS  {tap_load - 1f}
cw_p12      P12      VSS  {tap_load - 1f}
cw_p13      P13      VSS  {tap_load - 1f}
cw_p14      P14      VSS  {tap_load - 1f}
cw_p15      P15      VSS  {tap_load - 1f}
cw_a0       A0       VSS  {tap_load - 1f}
cw_a1       A1       VSS  {tap_load - 1f}
cw_a2       A2       VSS  {tap_load - 1f}
cw_a3       A3       VSS  {tap_load - 1f}
cw_a4       A4       VSS  {tap_load - 1f}
cw_a5       A5       VSS  {tap_load - 1f}
cw_a6       A6       VSS  {tap_load - 1f}
cw_b0       B0       VSS  {tap_load - 1f}
cw_b1       B1       VSS  {tap_load - 1f}
cw_b2       B2       VSS  {tap_load - 1f}
cw_b3       B3       VSS  {tap_load - 1f}
cw_b4       B4       VSS  {tap_load - 1f}
cw_b5       B5       VSS  {tap_load - 1f}
cw_b6       B6       VSS  {tap_load - 1f}

.control
set num_threads=1
set rndseed=1
save v(START) v(DRSTN) v(HI0) v(HI3) v(P0) v(P8) v(CA) v(CKO)
tran $&t_step $&t_stop 0 $&t_step
write dco_check.raw
quit
.endc
.end
