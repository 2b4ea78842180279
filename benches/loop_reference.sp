*============================================================================
* loop_reference.sp      Reference clock and reset of the loop runs
*============================================================================

* ---- Reference and reset -----------------------------------------------------

* R0 and R1 are short set-up cycles. The falling edges F1 and F2 place the
* controller's START and DRSTN, and the 40 ns grid repeats from R3.
vref  ref_src  0  PWL(0 0 {t_r0} 0 {t_r0 + t_ramp} {vsup} {t_f0} {vsup} {t_f0 + t_ramp} 0
+ {t_r1} 0 {t_r1 + t_ramp} {vsup} {t_f1} {vsup} {t_f1 + t_ramp} 0
+ {t_r2} 0 {t_r2 + t_ramp} {vsup} {t_f2} {vsup} {t_f2 + t_ramp} 0
+ {t_r3} 0 {t_r3 + t_ramp} {vsup} {t_r3 + t_ref / 2} {vsup} {t_r3 + t_ref / 2 + t_ramp} 0
+ {t_r3 + t_ref} 0) r={t_r3}
xrefbuf  REF_CLK  ref_src  VDDB  VSS  sg13g2_buf_1

vrst  rst_src  0  PWL(0 0 {t_rst} 0 {t_rst + t_ramp} {vsup})
xrstbuf  RST_N  rst_src  VDDB  VSS  sg13g2_buf_1
