* Orgat loop bench: counter, DCO, divider and iobuf delays

*============================================================================
* loop_delay.sp          Counter, DCO, divider and iobuf delays
*============================================================================

.include loop_param.sp
.include loop_supply.sp
.include spice/ldo.sp
.include spice/ring.sp
.include spice/lapcount.sp
.include spice/dco.sp
.include spice/fbdiv.sp
.include spice/iobuf.sp

* ---- Stimulus ----------------------------------------------------------------

vstart  start_src  0  PWL(0 0 {t_start} 0 {t_start + t_ramp} {vsup})
xstartbuf  START  start_src  VDDB  VSS  sg13g2_buf_1
vdrstn  drstn_src  0  PWL(0 0 {t_drstn} 0 {t_drstn + t_ramp} {vsup})
xdrstnbuf  DRSTN  drstn_src  VDDB  VSS  sg13g2_buf_1
vref  ref_src  0  PWL(0 0 {t_edge} 0 {t_edge + t_ramp} {vsup} {t_edge + 2n} {vsup} {t_edge + 2n + t_ramp} 0)
xrefbuf  REF_CLK  ref_src  VDDB  VSS  sg13g2_buf_1

* static band, code and divider settings
vband0  BS0  0  {band0 * vsup}
vband1  BS1  0  {band1 * vsup}
vhi0  HI0  0  {hi0 * vsup}
vhi1  HI1  0  {hi1 * vsup}
vhi2  HI2  0  {hi2 * vsup}
vhi3  HI3  0  {hi3 * vsup}
vhi4  HI4  0  {hi4 * vsup}
vhi5  HI5  0  {hi5 * vsup}
vhi6  HI6  0  {hi6 * vsup}
vhi7  HI7  0  {hi7 * vsup}
vhf0  HF0  0  {hf0 * vsup}
vhf1  HF1  0  {hf1 * vsup}
vhf2  HF2  0  {hf2 * vsup}
vhf3  HF3  0  {hf3 * vsup}
vhf4  HF4  0  {hf4 * vsup}
vhf5  HF5  0  {hf5 * vsup}
vhf6  HF6  0  {hf6 * vsup}
vn0  N0  0  {n0 * vsup}
vn1  N1  0  {n1 * vsup}
vn2  N2  0  {n2 * vsup}
vn3  N3  0  {n3 * vsup}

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
xfb  CKF  N0 N1 N2 N3  VSS VSS VSS  VSS  DRSTN  CKR  VDD VSS  fbdiv
xio  REF_CLK  CKO  CKI  CLK_OUT  CKF  VDD  VSS  iobuf

* ---- Loads -------------------------------------------------------------------

xtree  TREE  CLK_OUT  VDDB  VSS  sg13g2_buf_8
cout   CLK_OUT  VSS  100f
ctree  TREE     VSS  20f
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
* capture clock buffer and wire
cw_cki      CKI      VSS  {8f}
cw_ckr      CKR      VSS  {8f}

.csparam op_only = {op_only}

* op_only gives the operating point that the fit starts from, as the first
* point of a 1 ps run with the regulator held by .ic and 1 TOhm from every
* node to ground, so that the unpowered logic leaves no singular matrix.
* The fit holds every node at that point by .ic and has no shunts.
.control
set num_threads=1
set rndseed=1
if op_only = 1
  option rshunt=1e12
  save all
  tran 1p 1p
  write delay_op.raw
  quit
end
save v(START) v(DRSTN) v(REF_CLK) v(CKI) v(P0) v(P8) v(CA) v(A1) v(CKO) v(CLK_OUT) v(CKF) v(CKR)
tran $&t_step $&t_stop 0 $&t_step
write delay_fit.raw
quit
.endc
.end
