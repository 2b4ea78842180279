* Orgat loop bench: regulator operating point

*============================================================================
* loop_ldo.sp            Regulator operating point under the ring load
*============================================================================

.include loop_param.sp
.include loop_supply.sp
.include spice/ldo.sp

* ---- Regulator ---------------------------------------------------------------

xldo   VDDA  VDDA  VRING  VSS  ldo
rload  VRING  VSS  {r_ring}
.nodeset v(VRING)={vring_guess}

.control
set num_threads=1
save all
op
write ldo_op.raw
quit
.endc
.end
