* Orgat regulator bench
* ============================================================================
* ldo_reg.sp             Regulator operating point, loop and supply figures
* ============================================================================

* Included after a header that gives the kit models, the ldo subcircuit,
* .param vdd, .temp and the loads rload (ring in band 0), rload_slow (ring
* in band 3) and full (0 for the operating point alone).
.csparam vdd  = {vdd}
.csparam full = {full}
.csparam rload_slow = {rload_slow}
.csparam rload_band0 = {rload}

* ---- Supply and load -------------------------------------------------------

vdd    VDD  0  PWL(0 {vdd} 1 {vdd})
ven    EN   0  dc {vdd}
vss    VSS  0  0

xldo   EN VDD VRING VSS  ldo

* The ring's mean current as a resistor
rload  VRING VSS {rload}

* Test current for the output impedance, off in every other run
iout   VSS  VRING dc 0

* A hint for the operating point only: at ss, -40 C, 1.14 V the search
* otherwise ends with the pass device off and the amplifier's output high.
.nodeset v(VRING)=0.9

.option method=trap

.control
set num_threads=1
let supply = vdd
let supply_step = vdd + 0.06
set supply = "$&supply"
set supply_step = "$&supply_step"

* ---- Operating point -------------------------------------------------------

op
let vring0 = v(vring)
let vds    = $supply - vring0
let vdss   = @n.xldo.xmpp.nsg13_lv_pmos[vdss]
let margin = (vds - vdss) * 1e3
let ipass  = @n.xldo.xmpp.nsg13_lv_pmos[ids] * 1e6
echo "op_vring_v = $&vring0"
set vring_op = "$&vring0"
echo "op_pass_vds_v = $&vds"
echo "op_pass_vdss_v = $&vdss"
echo "op_pass_margin_mv = $&margin"
echo "op_pass_current_ua = $&ipass"
if full = 0
  quit 0
end

* ---- Load regulation -------------------------------------------------------

alter rload = $&rload_slow
op
let vslow = v(vring)
alter rload = $&rload_band0
let load_mv = ($vring_op - vslow) * 1e3
echo "load_reg_mv = $&load_mv"

* ---- Loop gain -------------------------------------------------------------

* Injected at the zero-volt source in the feedback path. The loop gain is
* the returned signal over the injected one, with the sign of negative
* feedback taken out.
alter @v.xldo.vloop[acmag] = 1
ac dec 40 100 100meg
let loop    = -v(xldo.fb) / v(xldo.fba)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
let gain_dc = loop_db[0]
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_ph at=ugf
let pm  = 180 + phase_ugf
let ugf_khz = ugf / 1e3
echo "loop_gain_dc_db = $&gain_dc"
echo "loop_ugf_khz = $&ugf_khz"
echo "phase_margin_deg = $&pm"
alter @v.xldo.vloop[acmag] = 0

* ---- Supply rejection and filter -------------------------------------------

alter @vdd[acmag] = 1
ac dec 40 1 100meg
let supply_db = vdb(vring)
meas ac line_db find supply_db at=10
meas ac psrr_2m find supply_db at=2meg
meas ac psrr_worst max supply_db
let line = 10^(line_db / 20)
echo "line_reg_v_per_v = $&line"
echo "psrr_2mhz_db = $&psrr_2m"
echo "psrr_worst_db = $&psrr_worst"

* The reference moves a little with VDD, and only the filter lies between
* VR and VF, so their ratio is the filter's own response
let filter_db = db(v(xldo.vf) / v(xldo.vr))
meas ac filter_corner when filter_db=-3.0103 fall=1
let tau_us = 1e6 / (2 * pi * filter_corner)
echo "filter_tau_us = $&tau_us"
let tread = 5e-6 + 7 * tau_us * 1e-6
let tstop = tread + 2e-6
set tread = "$&tread"
set tstop = "$&tstop"
alter @vdd[acmag] = 0

* ---- Output impedance ------------------------------------------------------

alter @iout[acmag] = 1
ac dec 40 1 100meg
let zout = mag(v(vring))
meas ac zout_low find zout at=10
meas ac zout_2m find zout at=2meg
echo "zout_dc_ohm = $&zout_low"
echo "zout_2mhz_ohm = $&zout_2m"
alter @iout[acmag] = 0

* ---- Line step -------------------------------------------------------------

* The run starts from the loaded operating point, so the regulator has
* settled before the step. The reading after the step waits for the
* reference filter (seven of its time constants).
alter @vdd[pwl] = [ 0 $supply 5e-6 $supply 5.1e-6 $supply_step 1 $supply_step ]
tran 20n $tstop 0 20n
meas tran vbefore avg v(vring) from=4e-6 to=5e-6
meas tran vafter  avg v(vring) from=$tread to=$tstop
meas tran vpeak   max v(vring) from=5e-6 to=$tstop
let step_mv = (vafter - vbefore) * 1e3
let peak_mv = (vpeak - vbefore) * 1e3
echo "line_step_mv = $&step_mv"
echo "line_step_peak_mv = $&peak_mv"

.endc
