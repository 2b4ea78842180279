* Orgat buffer noise bench
* ============================================================================
* jitter_buffers.sp      Tap buffer, CLK_OUT and input buffer stages
* ============================================================================

* Included after a header that gives the kit models, the standard cells,
* the cells, the ring and iobuf subcircuits, .param vdd, .temp and VRING
* (vr). Each stage is caught halfway through the edge it makes on a rising
* tap, CLK_OUT or REF_CLK: its input is held at the rail it has switched to
* and its output at half the supply by a sensed source. A copy of the
* block is used for each stage, and its other nodes are held by sources
* that are not sensed. F elements sum the sensed currents into SENSE.
.csparam vdd = {vdd}

vdd    VDD   0  {vdd}
vss    VSS   0  0
vhi    HI    0  {vdd}
vrg    RG    0  {vr}

* ---- Tap buffers -----------------------------------------------------------

* Two flip-flop D inputs, one DCO transmission gate and 3 fF of wire a tap
.subckt tapload P VDD VSS
xn1    VSS P VSS VSS  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1    VDD P VDD VDD  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnt    P   VSS VSS VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpt    P   VDD VDD VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire  P   VSS 3f
.ends tapload

* Even tap: the ring node falls and the inverter pulls up
xtapi  VSS  PI   VDD VSS  ring_tap_inv
xlpi   PI   VDD VSS  tapload
vh_tapi     PI   0  dc {vdd / 2} ac 1

* Odd tap, first stage: the ring node rises and M is pulled down
xtapb1 RG   PB1  VDD VSS  ring_tap_buf
xlpb1  PB1  VDD VSS  tapload
vh_tapb1    xtapb1.M  0  dc {vdd / 2} ac 1
vo_tapb1    PB1  0  0

* Odd tap, second stage: M is low and the tap is pulled up
xtapb2 RG   PB2  VDD VSS  ring_tap_buf
xlpb2  PB2  VDD VSS  tapload
vo_tapb2    xtapb2.M  0  0
vh_tapb2    PB2  0  dc {vdd / 2} ac 1

* ---- CLK_OUT driver --------------------------------------------------------

* CKO rises, ckob falls
xioa   VSS HI CKIA OUTA CKFA VDD VSS  iobuf
vh_out1     xioa.ckob  0  dc {vdd / 2} ac 1
vo_out1     OUTA  0  {vdd}
* ckob low, CLK_OUT rises into its root buffer and 100 fF
xiob   VSS VSS CKIB OUTB CKFB VDD VSS  iobuf
vo_out2     xiob.ckob  0  0
vh_out2     OUTB  0  dc {vdd / 2} ac 1
xrootb ROOTB OUTB VDD VSS  sg13g2_buf_8
coutb  OUTB  VSS  100f
crootb ROOTB VSS  50f

* ---- Reference input buffer ------------------------------------------------

* REF_CLK rises, refb falls
xioc   HI  VSS CKIC OUTC CKFC VDD VSS  iobuf
vh_ref1     xioc.refb  0  dc {vdd / 2} ac 1
vo_ref1     xioc.rb    0  {vdd}
* refb low, rb rises
xiod   VSS VSS CKID OUTD CKFD VDD VSS  iobuf
vo_ref2     xiod.refb  0  0
vh_ref2     xiod.rb    0  dc {vdd / 2} ac 1

* ---- Sense -----------------------------------------------------------------

fs_tapi   0 SENSE vh_tapi  1
fs_tapb1  0 SENSE vh_tapb1 1
fs_tapb2  0 SENSE vh_tapb2 1
fs_out1   0 SENSE vh_out1  1
fs_out2   0 SENSE vh_out2  1
fs_ref1   0 SENSE vh_ref1  1
fs_ref2   0 SENSE vh_ref2  1
gs        SENSE 0  SENSE 0  1

.control
set num_threads=1
set filetype=ascii
op
foreach stage tapi tapb1 tapb2 out1 out2 ref1 ref2
  let current = abs(i(vh_$stage))
  echo "buffer_current_$stage = $&current"
end
ac lin 1 100e6 100e6
foreach stage tapi tapb1 tapb2 out1 out2 ref1 ref2
  let cap = abs(imag(i(vh_$stage))) / (2 * pi * 100e6)
  echo "buffer_cap_$stage = $&cap"
end
noise v(SENSE) vh_tapi dec 1 1e5 1e7 1
setplot noise1
write buffers_noise.raw
.endc
