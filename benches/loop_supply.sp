*============================================================================
* loop_supply.sp         Kit, cells and supplies of the loop decks
*============================================================================

.include corner_header.sp
.include stdcells.sp
.include corner_netlist.sp

.options method=trap
.option klu

* ---- Supplies ----------------------------------------------------------------

* The logic supplies ramp from vdd_start, which a powered-up run sets to
* zero while the regulator holds its operating point from VDDA.
vdd   VDD   0  PWL(0 {vdd_start} {t_up} {vsup})
vdda  VDDA  0  {vsup}
vddb  VDDB  0  PWL(0 {vdd_start} {t_up} {vsup})
vss   VSS   0  0
