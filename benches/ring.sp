* Orgat regulator and ring bench
* ============================================================================
* ring.sp                Regulator and ring delay line bench
* ============================================================================

* Included after a header that gives the kit models, the cells, the ldo
* and ring subcircuits, .param vdd, .temp, the regulator's own VRING under
* the ring's load (vring_op) and that load as a current (iload).
.csparam vdd = {vdd}

* ---- Supplies --------------------------------------------------------------

* The regulator, the tap buffers and the bench drivers each have their own
* source so their currents can be read apart.
vddl   VDDL  0  {vdd}
vddr   VDDR  0  {vdd}
vddk   VDDK  0  {vdd}
vss    VSS   0  0

* Ideal ring supplies for the VRING sensitivity, 10 mV either side of the
* regulator's VRING
vrhi   VRHI  0  {vring_op + 0.01}
vrlo   VRLO  0  {vring_op - 0.01}

* ---- Drivers ---------------------------------------------------------------

ven    ENI   0  {vdd}
vst    STI   0  PWL(0 0 300p 0 360p {vdd})
vb0    BI0   0  0
vb1    BI1   0  0

xden   EN     ENI  VDDK VSS  sg13g2_buf_1
xdst   START  STI  VDDK VSS  sg13g2_buf_1
xdb0   BAND0  BI0  VDDK VSS  sg13g2_buf_1
xdb1   BAND1  BI1  VDDK VSS  sg13g2_buf_1

* ---- Device under test -----------------------------------------------------

xldo   EN VDDL VRING VSS  ldo
xring  START BAND0 BAND1
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ CA CB VRING VDDR VSS  ring

* Same ring on the ideal supplies
xringh START BAND0 BAND1
+ H0 H1 H2 H3 H4 H5 H6 H7 H8 H9 H10 H11 H12 H13 H14 H15
+ CAH CBH VRHI VDDR VSS  ring
xringl START BAND0 BAND1
+ L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10 L11 L12 L13 L14 L15
+ CAL CBL VRLO VDDR VSS  ring

* Holds the regulator at its loaded operating point while the ring is
* held, and hands the load to the ring as it starts. It draws iload at
* vring_op and falls with VRING as a resistor does, because a fixed
* current drives VRING negative while the operating point is searched.
* With the decoupling on VRING a 10 % error in iload moves VRING by
* under 1 mV in a run.
bload  VRING VSS I = {iload / vring_op} * v(VRING) * max(0, min(1, (360e-12 - time) / 60e-12))

* ---- Loads -----------------------------------------------------------------

* Each tap drives two flip-flop D inputs, one transmission gate of the DCO
* multiplexer and 3 fF of wire. The gate is shown off, with its far side
* on the rails, to avoid a floating node in the operating point.
.subckt tapload P VDD VSS
xn1    VSS P VSS VSS  sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1    VDD P VDD VDD  sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnt    P   VSS VSS VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpt    P   VDD VDD VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
cwire  P   VSS 3f
.ends tapload

xlp0   P0  VDDK VSS  tapload
xlp1   P1  VDDK VSS  tapload
xlp2   P2  VDDK VSS  tapload
xlp3   P3  VDDK VSS  tapload
xlp4   P4  VDDK VSS  tapload
xlp5   P5  VDDK VSS  tapload
xlp6   P6  VDDK VSS  tapload
xlp7   P7  VDDK VSS  tapload
xlp8   P8  VDDK VSS  tapload
xlp9   P9  VDDK VSS  tapload
xlp10  P10 VDDK VSS  tapload
xlp11  P11 VDDK VSS  tapload
xlp12  P12 VDDK VSS  tapload
xlp13  P13 VDDK VSS  tapload
xlp14  P14 VDDK VSS  tapload
xlp15  P15 VDDK VSS  tapload

xlh0   H0  VDDK VSS  tapload
xlh1   H1  VDDK VSS  tapload
xlh2   H2  VDDK VSS  tapload
xlh3   H3  VDDK VSS  tapload
xlh4   H4  VDDK VSS  tapload
xlh5   H5  VDDK VSS  tapload
xlh6   H6  VDDK VSS  tapload
xlh7   H7  VDDK VSS  tapload
xlh8   H8  VDDK VSS  tapload
xlh9   H9  VDDK VSS  tapload
xlh10  H10 VDDK VSS  tapload
xlh11  H11 VDDK VSS  tapload
xlh12  H12 VDDK VSS  tapload
xlh13  H13 VDDK VSS  tapload
xlh14  H14 VDDK VSS  tapload
xlh15  H15 VDDK VSS  tapload

xll0   L0  VDDK VSS  tapload
xll1   L1  VDDK VSS  tapload
xll2   L2  VDDK VSS  tapload
xll3   L3  VDDK VSS  tapload
xll4   L4  VDDK VSS  tapload
xll5   L5  VDDK VSS  tapload
xll6   L6  VDDK VSS  tapload
xll7   L7  VDDK VSS  tapload
xll8   L8  VDDK VSS  tapload
xll9   L9  VDDK VSS  tapload
xll10  L10 VDDK VSS  tapload
xll11  L11 VDDK VSS  tapload
xll12  L12 VDDK VSS  tapload
xll13  L13 VDDK VSS  tapload
xll14  L14 VDDK VSS  tapload
xll15  L15 VDDK VSS  tapload

* Eight counter flip-flop clocks and the DCO on each copy
cca    CA  VSS 25f
ccb    CB  VSS 25f
ccah   CAH VSS 25f
ccbh   CBH VSS 25f
ccal   CAL VSS 25f
ccbl   CBL VSS 25f

* The operating point holds the rings at their rest state and VRING at
* the regulator's own value, because at ss -40 C the held rings leave
* nodes too weakly driven for the solver (the regulator alone converges).
.ic v(VRING)={vring_op}
.ic v(xring.N0)={vring_op} v(xring.N1)=0 v(xring.N2)={vring_op} v(xring.N3)=0 v(xring.N4)={vring_op} v(xring.N5)=0 v(xring.N6)={vring_op} v(xring.N7)=0
+ v(xring.N8)={vring_op} v(xring.N9)={vring_op} v(xring.N10)=0 v(xring.N11)={vring_op} v(xring.N12)=0 v(xring.N13)={vring_op} v(xring.N14)=0 v(xring.N15)={vring_op}
.ic v(xringh.N0)={vring_op + 0.01} v(xringh.N1)=0 v(xringh.N2)={vring_op + 0.01} v(xringh.N3)=0 v(xringh.N4)={vring_op + 0.01} v(xringh.N5)=0 v(xringh.N6)={vring_op + 0.01} v(xringh.N7)=0
+ v(xringh.N8)={vring_op + 0.01} v(xringh.N9)={vring_op + 0.01} v(xringh.N10)=0 v(xringh.N11)={vring_op + 0.01} v(xringh.N12)=0 v(xringh.N13)={vring_op + 0.01} v(xringh.N14)=0 v(xringh.N15)={vring_op + 0.01}
.ic v(xringl.N0)={vring_op - 0.01} v(xringl.N1)=0 v(xringl.N2)={vring_op - 0.01} v(xringl.N3)=0 v(xringl.N4)={vring_op - 0.01} v(xringl.N5)=0 v(xringl.N6)={vring_op - 0.01} v(xringl.N7)=0
+ v(xringl.N8)={vring_op - 0.01} v(xringl.N9)={vring_op - 0.01} v(xringl.N10)=0 v(xringl.N11)={vring_op - 0.01} v(xringl.N12)=0 v(xringl.N13)={vring_op - 0.01} v(xringl.N14)=0 v(xringl.N15)={vring_op - 0.01}

.option klu method=trap

.control
set num_threads=1
save all @n.xldo.xmpp.nsg13_lv_pmos[ids]
let vth = vdd / 2
set vth = "$&vth"

* ---- Bands -----------------------------------------------------------------

* A failed meas keeps the value of the band before, so every measured
* value is cleared to one it cannot take before its meas and checked after.
foreach band 0 1 2 3
  let bit1 = floor($band / 2)
  let bit0 = $band - 2 * bit1
  let vbit0 = bit0 * vdd
  let vbit1 = bit1 * vdd
  alter vb0 dc = $&vbit0
  alter vb1 dc = $&vbit1

  * Seven laps at 85 ps a stage in band 0 and 1.3 times more a band
  let tstop = 1e-9 + 7.6 * 16 * 85e-12 * 1.3^$band
  tran 5p $&tstop 0 10p

  * Lap from P0 rises 3 to 7
  let r3 = -1
  let r7 = -1
  meas tran r3 when v(p0)=$vth rise=3
  meas tran r7 when v(p0)=$vth rise=7
  if r3 < 0 or r7 < 0
    echo "ERROR ring did not complete 7 laps in band $band"
    quit 1
  end
  let lap = (r7 - r3) / 4
  let td = lap / 16 * 1e12
  echo "td_ps_band$band = $&td"

  let rh3 = -1
  let rh7 = -1
  let rl3 = -1
  let rl7 = -1
  meas tran rh3 when v(h0)=$vth rise=3
  meas tran rh7 when v(h0)=$vth rise=7
  meas tran rl3 when v(l0)=$vth rise=3
  meas tran rl7 when v(l0)=$vth rise=7
  if rh3 < 0 or rh7 < 0 or rl3 < 0 or rl7 < 0
    echo "ERROR sensitivity rings did not complete 7 laps in band $band"
    quit 1
  end
  let tdh = (rh7 - rh3) / 64 * 1e12
  let tdl = (rl7 - rl3) / 64 * 1e12
  echo "td_plus10mv_ps_band$band = $&tdh"
  echo "td_minus10mv_ps_band$band = $&tdl"

  * Mean ring current from the ideal supplies, at the regulator's VRING
  let ihi = 1
  let ilo = 1
  meas tran ihi avg i(vrhi) from=$&r3 to=$&r7
  meas tran ilo avg i(vrlo) from=$&r3 to=$&r7
  if ihi >= 0 or ilo >= 0
    echo "ERROR sensitivity rings drew no current in band $band"
    quit 1
  end
  let iring = -(ihi + ilo) / 2 * 1e6
  echo "iring_ua_band$band = $&iring"

  * Regulator and supply
  let vrmean = -1
  let vrmax = -1
  let vrmin = -1
  let ipass = 0
  let iddr = 1
  meas tran vrmean avg v(vring) from=$&r3 to=$&r7
  meas tran vrmax max v(vring) from=$&r3 to=$&r7
  meas tran vrmin min v(vring) from=$&r3 to=$&r7
  meas tran ipass avg @n.xldo.xmpp.nsg13_lv_pmos[ids] from=$&r3 to=$&r7
  meas tran iddr avg i(vddr) from=$&r3 to=$&r7
  if vrmean <= 0 or vrmax <= 0 or vrmin <= 0 or ipass = 0 or iddr >= 0
    echo "ERROR regulator or supply measures found nothing in band $band"
    quit 1
  end
  let vrpp_mv = (vrmax - vrmin) * 1e3
  let ipass_ua = ipass * 1e6
  let iddr_ua = -iddr * 1e6 / 3
  echo "vring_run_v_band$band = $&vrmean"
  echo "vring_ripple_mv_band$band = $&vrpp_mv"
  echo "ipass_ua_band$band = $&ipass_ua"
  echo "idd_taps_ua_band$band = $&iddr_ua"

  * Tap spacing in lap 4, P15 to P0 wraps into lap 5
  let tp = vector(17)
  foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let rt = -1
    meas tran rt when v(p$tap)=$vth rise=4
    if rt < 0
      echo "ERROR tap $tap did not rise four times in band $band"
      quit 1
    end
    let tp[$tap] = rt
  end
  let rt = -1
  meas tran rt when v(p0)=$vth rise=5
  if rt < 0
    echo "ERROR tap 0 did not rise five times in band $band"
    quit 1
  end
  let tp[16] = rt
  let spacing = (tp[1,16] - tp[0,15]) * 1e12
  let inl = (tp[0,15] - tp[0] - vector(16) * lap / 16) * 1e12
  let inl = inl - mean(inl)
  let smin = vecmin(spacing)
  let smax = vecmax(spacing)
  let imin = vecmin(inl)
  let imax = vecmax(inl)
  echo "spacing_min_ps_band$band = $&smin"
  echo "spacing_max_ps_band$band = $&smax"
  echo "inl_min_ps_band$band = $&imin"
  echo "inl_max_ps_band$band = $&imax"

  * Counter copies against their taps
  let rca = -1
  let rcb = -1
  let rp8 = -1
  meas tran rca when v(ca)=$vth rise=4
  meas tran rcb when v(cb)=$vth rise=4
  meas tran rp8 when v(p8)=$vth rise=4
  if rca < 0 or rcb < 0 or rp8 < 0
    echo "ERROR counter copies did not rise four times in band $band"
    quit 1
  end
  let ca_p0 = (rca - tp[0]) * 1e12
  let cb_p8 = (rcb - rp8) * 1e12
  echo "ca_minus_p0_ps_band$band = $&ca_p0"
  echo "cb_minus_p8_ps_band$band = $&cb_p8"

  * One pair only: the run of ones at eight points of lap 5
  let runmin = 16
  let runmax = 0
  foreach k 0 1 2 3 4 5 6 7
    let tk = tp[16] + $k * lap / 8 + lap / 32
    let ones = 0
    foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let vk = -10
      meas tran vk find v(p$tap) at=$&tk
      if vk < -1
        echo "ERROR tap $tap has no value in lap 5 of band $band"
        quit 1
      end
      if vk > $vth
        let ones = ones + 1
      end
    end
    if ones < runmin
      let runmin = ones
    end
    if ones > runmax
      let runmax = ones
    end
  end
  echo "run_min_band$band = $&runmin"
  echo "run_max_band$band = $&runmax"

  * Start-up, band 0 only: P0 must lead every other tap
  if $band = 0
    let first = 1
    let f0 = -1
    meas tran f0 when v(p0)=$vth rise=1
    if f0 < 0
      echo "ERROR tap 0 never rose in band 0"
      quit 1
    end
    foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let ft = -1
      meas tran ft when v(p$tap)=$vth rise=1
      if ft < 0
        echo "ERROR tap $tap never rose in band 0"
        quit 1
      end
      if ft < f0
        let first = 0
      end
    end
    let rest = 0
    foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let vk = -10
      meas tran vk find v(p$tap) at=250p
      if vk < -1
        echo "ERROR tap $tap has no value at rest"
        quit 1
      end
      if vk > $vth
        let rest = rest + 2^$tap
      end
    end
    let f0_ps = (f0 - 330e-12) * 1e12
    echo "start_p0_first = $&first"
    echo "start_p0_delay_ps = $&f0_ps"
    echo "start_rest_code = $&rest"
  end
end

.endc
