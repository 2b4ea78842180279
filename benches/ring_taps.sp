* Orgat ring tap bench
* ============================================================================
* ring_taps.sp           Ring node to tap delay and tap edge rate
* ============================================================================

* Run by hand from a folder that holds corner.spice (kit models, .temp,
* .param vdd and vring, kit cells and leaf cells) and the kit's .spiceinit.
* VRING is an ideal source at the regulator's value under the running ring,
* taken from the regulator-and-ring run of the blocks bench at that corner.
.include corner.spice
.include ../spice/ring.sp
.csparam vdd   = {vdd}
.csparam vring = {vring}

* ---- Supplies and drivers --------------------------------------------------

vdd    VDD    0  {vdd}
vring  VRING  0  {vring}
vss    VSS    0  0
vst    START  0  PWL(0 0 300p 0 360p {vdd})
vb0    BAND0  0  0
vb1    BAND1  0  0
vck    CKQ    0  0

xring  START BAND0 BAND1
+      P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+      CA CB VRING VDD VSS  ring

cca    CA  VSS 25f
ccb    CB  VSS 25f

* ---- Tap loads -------------------------------------------------------------

* Each tap drives two capture flip-flops, the DCO's two tap inverters with
* the first multiplexer level as 3 fF, and 3 fF of wire. The DCO's arm
* flops are clocked from the second inverters of taps 0 and 10.
.subckt tapload P DT CK VDD VSS
xqa    P    CK  QA    VDD VSS  dff
xqb    P    CK  QB    VDD VSS  dff
xtb    P    TB        VDD VSS  inv1
xtd    TB   DT        VDD VSS  inv1
ctd    DT   VSS  3f
cwire  P    VSS  3f
.ends tapload

xl0    P0   DT0  CKQ VDD VSS  tapload
xl1    P1   DT1  CKQ VDD VSS  tapload
xl2    P2   DT2  CKQ VDD VSS  tapload
xl3    P3   DT3  CKQ VDD VSS  tapload
xl4    P4   DT4  CKQ VDD VSS  tapload
xl5    P5   DT5  CKQ VDD VSS  tapload
xl6    P6   DT6  CKQ VDD VSS  tapload
xl7    P7   DT7  CKQ VDD VSS  tapload
xl8    P8   DT8  CKQ VDD VSS  tapload
xl9    P9   DT9  CKQ VDD VSS  tapload
xl10   P10  DT10 CKQ VDD VSS  tapload
xl11   P11  DT11 CKQ VDD VSS  tapload
xl12   P12  DT12 CKQ VDD VSS  tapload
xl13   P13  DT13 CKQ VDD VSS  tapload
xl14   P14  DT14 CKQ VDD VSS  tapload
xl15   P15  DT15 CKQ VDD VSS  tapload

xka    VSS   DT10  VDD  KA  VDD VSS  dffr
xkb    VSS   DT0   VDD  KB  VDD VSS  dffr

* The ring starts from its held state
.ic v(xring.N0)={vring} v(xring.N1)=0 v(xring.N2)={vring} v(xring.N3)=0 v(xring.N4)={vring} v(xring.N5)=0 v(xring.N6)={vring} v(xring.N7)=0
+ v(xring.N8)={vring} v(xring.N9)={vring} v(xring.N10)=0 v(xring.N11)={vring} v(xring.N12)=0 v(xring.N13)={vring} v(xring.N14)=0 v(xring.N15)={vring}

.option klu method=trap

.control
set num_threads=1
let vth = vdd / 2
let vhalf = vring / 2
let v10 = vdd / 10
let v90 = vdd * 9 / 10
set vth = "$&vth"
set vhalf = "$&vhalf"
set v10 = "$&v10"
set v90 = "$&v90"

* Seven laps at up to 75 ps a stage
tran 2p 8.8n 0 5p

let r3 = -1
let r7 = -1
meas tran r3 when v(p0)=$vth rise=3
meas tran r7 when v(p0)=$vth rise=7
if r3 < 0 or r7 < 0
  echo "ERROR ring did not complete 7 laps"
  quit 1
end
let lap = (r7 - r3) / 4
let td = lap / 16 * 1e12
echo "td_ps = $&td"

* ---- Every tap in lap 5 ----------------------------------------------------

* The main edge at node k is the first crossing in its own direction in the
* half lap ahead of tap k's rise, because the node crosses the other way
* with the reset edge.
let delay = vector(16)
let rise = vector(16)
let tdelay = vector(16)
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tp = -1
  meas tran tp when v(p$tap)=$vth rise=5
  if tp < 0
    echo "ERROR tap $tap did not rise five times"
    quit 1
  end
  let look = tp - lap / 2
  let quarter = tp - lap / 4
  let tn = -1
  let tlow = -1
  let thigh = -1
  let tinv = -1
  let parity = $tap - 2 * floor($tap / 2)
  if parity = 0
    meas tran tn when v(xring.n$tap)=$vhalf fall=1 td=$&look
  else
    meas tran tn when v(xring.n$tap)=$vhalf rise=1 td=$&look
  end
  meas tran tlow when v(p$tap)=$v10 rise=1 td=$&quarter
  meas tran thigh when v(p$tap)=$v90 rise=1 td=$&quarter
  meas tran tinv when v(dt$tap)=$vth rise=1 td=$&tp
  if tn < 0 or tn > tp or tlow < 0 or thigh < tp or tinv < tp
    echo "ERROR tap $tap: no main edge at its node or no whole rise"
    quit 1
  end
  let delay[$tap] = (tp - tn) * 1e12
  let rise[$tap] = (thigh - tlow) * 1e12
  let tdelay[$tap] = (tinv - tp) * 1e12
  let one = delay[$tap]
  let two = rise[$tap]
  let three = tdelay[$tap]
  echo "tap_delay_ps_$tap = $&one"
  echo "tap_rise_ps_$tap = $&two"
  echo "dco_inverters_ps_$tap = $&three"
end

* ---- Parity ----------------------------------------------------------------

let delay_even = 0
let delay_odd = 0
let rise_even = 0
let rise_odd = 0
foreach tap 0 2 4 6 8 10 12 14
  let delay_even = delay_even + delay[$tap] / 8
  let rise_even = rise_even + rise[$tap] / 8
end
foreach tap 1 3 5 7 9 11 13 15
  let delay_odd = delay_odd + delay[$tap] / 8
  let rise_odd = rise_odd + rise[$tap] / 8
end
let delay_diff = delay_even - delay_odd
let rise_diff = rise_even - rise_odd
let delay_min = vecmin(delay)
let delay_max = vecmax(delay)
echo "tap_delay_even_ps = $&delay_even"
echo "tap_delay_odd_ps = $&delay_odd"
echo "tap_delay_even_minus_odd_ps = $&delay_diff"
echo "tap_delay_min_ps = $&delay_min"
echo "tap_delay_max_ps = $&delay_max"
echo "tap_rise_even_ps = $&rise_even"
echo "tap_rise_odd_ps = $&rise_odd"
echo "tap_rise_even_minus_odd_ps = $&rise_diff"
.endc
.end
