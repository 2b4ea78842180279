* Orgat band 0 count under mismatch
* ============================================================================
* band.sp                Band 0 count of the regulator and ring, one sample
* ============================================================================

* The regulator, its start load and the ring as orgat_top places them, in
* band 0. Signoff runs the deck once for each fixed-seed mismatch sample,
* so VRING carries the regulator's own offset. The count C = T_ref / t_d
* must lie in the band window, 544 to 900, or the band search ends in
* CAL_FAIL with band 0 too slow and no band to step to.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include $ROOT/spice/ldo.sp
.include $ROOT/spice/ring.sp

* ---- Time base -------------------------------------------------------------

* t_d is taken from P0's laps 7 to 17 ns after START, once the swap of the
* start load for the ring has settled on VRING.
.param t_start = 1n
.param t_from  = {t_start + 7n}
.param t_to    = {t_start + 17n}
.csparam t_stop = {t_to + 0.5n}
.csparam t_from = {t_from}
.csparam t_to   = {t_to}
.csparam vdd    = {vdd}

* ---- Supplies and drivers --------------------------------------------------

vdda   VDDA  0  {vdd}
vddd   VDD   0  {vdd}
vss    VSS   0  0

ven    LDO_EN 0  {vdd}
vst    STI   0  PWL(0 0 {t_start} 0 {t_start + 60p} {vdd})
vb0    BAND0 0  0
vb1    BAND1 0  0

* START through a cell, with the ring's and the start load's gates on it
xdst   START  STI  VDD VSS  sg13g2_buf_1

* ---- Device under test -----------------------------------------------------

xldo   LDO_EN VDDA VRING VSS  ldo
xpre   START VRING VSS  ldo_preload
xring  START BAND0 BAND1
+      P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+      CA CB VRING VDD VSS  ring

* ---- Loads -----------------------------------------------------------------

* Two capture inputs, a DCO gate and wire on each tap, the lap counter and
* the DCO's lap clock on each copy. Without mismatch these give the blocks
* bench's band 0 count within 2 counts.
cp0    P0   VSS  10f
cp1    P1   VSS  10f
cp2    P2   VSS  10f
cp3    P3   VSS  10f
cp4    P4   VSS  10f
cp5    P5   VSS  10f
cp6    P6   VSS  10f
cp7    P7   VSS  10f
cp8    P8   VSS  10f
cp9    P9   VSS  10f
cp10   P10  VSS  10f
cp11   P11  VSS  10f
cp12   P12  VSS  10f
cp13   P13  VSS  10f
cp14   P14  VSS  10f
cp15   P15  VSS  10f
cca    CA   VSS  20f
ccb    CB   VSS  20f

* ---- Operating point -------------------------------------------------------

* The regulator's levels and the held ring's rest state as hints only, so
* the operating point is the sample's own. At ss, -40 C, 1.14 V the search
* fails without the regulator's. START low holds nodes 0 and 9 high and
* leaves 9 to 15 flipped.
.nodeset v(VRING)=0.9 v(xldo.PG)=0.6 v(xldo.VF)=0.4 v(xldo.FB)=0.4
.nodeset v(xring.N0)=0.85 v(xring.N1)=0 v(xring.N2)=0.85 v(xring.N3)=0 v(xring.N4)=0.85 v(xring.N5)=0 v(xring.N6)=0.85 v(xring.N7)=0
+ v(xring.N8)=0.85 v(xring.N9)=0.85 v(xring.N10)=0 v(xring.N11)=0.85 v(xring.N12)=0 v(xring.N13)=0.85 v(xring.N14)=0 v(xring.N15)=0.85

.option method=trap

* The sparse solver, not KLU: with KLU one mismatch sample at ff_cold found
* no operating point. band.py measures the laps after the run.
.control
set num_threads=1
option sparse
save v(p0) v(vring)
tran 5p $&t_stop 0 10p

* A failed meas keeps its old value, so it is cleared first and checked.
let vrop = -1
meas tran vrop find v(vring) at=0.5n
if vrop <= 0
  echo "ERROR VRING has no operating point"
  quit 1
end
echo "vring_op_v = $&vrop"

* P0's laps and VRING go to band.py, with the window and supply
echo "band_from_s = $&t_from"
echo "band_to_s = $&t_to"
echo "band_vdd_v = $&vdd"
wrdata band.txt v(p0) v(vring)
quit 0
.endc

.end
