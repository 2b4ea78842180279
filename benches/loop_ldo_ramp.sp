* Orgat loop bench: regulator settled from a supply ramp

*============================================================================
* loop_ldo_ramp.sp       Regulator settled from a VDDA ramp
*============================================================================

.include loop_param.sp
.include corner_header.sp
.include stdcells.sp
.include corner_netlist.sp
.include spice/ldo.sp

.options method=trap
.option klu

* ---- Supply and regulator ----------------------------------------------------

* Used when the operating point finds no solution. The run covers more than
* seven time constants of the reference filter, so its last point stands in
* for the operating point.
vdda   VDDA  0  PWL(0 0 {t_ramp_up} {vsup})
vss    VSS   0  0
xldo   VDDA  VDDA  VRING  VSS  ldo
rload  VRING  VSS  {r_ring}

.control
set num_threads=1
save all
tran $&t_step $&t_stop 0 $&t_step
write ldo_ramp.raw
quit
.endc
.end
