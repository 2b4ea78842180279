* Orgat regulator noise bench
* ============================================================================
* jitter_ldo.sp          VRING noise of the regulator under the ring's load
* ============================================================================

* Included after a header that gives the kit models, the ldo subcircuit,
* .param vdd, .temp, VRING (vring_op) and the ring's mean current (iload).
* The ring's load is a VCCS, so the load itself adds no noise.

vddl   VDDL  0  dc {vdd} ac 1
ven    EN    0  {vdd}
vss    VSS   0  0

xldo   EN VDDL VRING VSS  ldo
gload  VRING VSS  VRING VSS  {iload / vring_op}

.control
set num_threads=1
set filetype=ascii
op
let vring_dc = v(vring)
echo "ldo_noise_vring_v = $&vring_dc"
noise v(VRING) vddl dec 10 1e3 1e9 1
setplot noise1
write ldo_noise.raw frequency onoise_spectrum
.endc
