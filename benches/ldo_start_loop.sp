* Orgat regulator start-up bench, loop gain
* ============================================================================
* ldo_start_loop.sp      Regulator loop gain with and without the start load
* ============================================================================

* Included after a header that gives the kit models, the ldo subcircuits,
* .param vdd, .temp and preload (1 turns the start load on, 0 leaves the
* divider as the only load, as a held ring without the start load does).

vdd    VDD  0  {vdd}
ven    EN   0  {vdd}
vpr    PRE  0  {vdd * (1 - preload)}
vss    VSS  0  0

xldo   EN VDD VRING VSS  ldo
xpre   PRE VRING VSS  ldo_preload

.option method=trap

.control
set num_threads=1
op
let vring0 = v(vring)
let ipass  = @n.xldo.xmpp.nsg13_lv_pmos[ids] * 1e6
echo "loop_vring_v = $&vring0"
echo "loop_pass_current_ua = $&ipass"

* Injected at the zero-volt source in the feedback path, as in the
* regulator bench
alter @v.xldo.vloop[acmag] = 1
ac dec 40 100 100meg
let loop    = -v(xldo.fb) / v(xldo.fba)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_ph at=ugf
let pm  = 180 + phase_ugf
let ugf_khz = ugf / 1e3
echo "loop_ugf_khz = $&ugf_khz"
echo "phase_margin_deg = $&pm"
quit 0
.endc
