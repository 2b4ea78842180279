dco testbench, half periods at N = 4 and N = 8 from 60 ps taps
* ============================================================================
* dco.sp                 DCO edge placement and divider counts
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.include ../spice/dco.sp
.include ../spice/fbdiv.sp
.include ../spice/iobuf.sp

.temp 25
.options method=trap
.option klu

.param vsup = 1.2
.param td   = 60p
.param lap  = {16 * td}
.param t0   = 0.5n

* ---- Supplies --------------------------------------------------------------

vdd     VDD  0  {vsup}
vss     VSS  0  0

* ---- Ring taps -------------------------------------------------------------

* Tap i rises i t_d after tap 0 and is high for 8 t_d, as the ring's taps
* are. Every tap and the CA and CB copies pass a kit buffer.
.subckt tap OUT VDD VSS delay=0
vsrc    in   0  pulse(0 {vsup} {delay} 50p 50p {8 * td - 50p} {lap})
xbuf    OUT  in  VDD VSS  sg13g2_buf_1
.ends tap

xp0     P0   VDD VSS  tap  delay={t0 +  0 * td}
xp1     P1   VDD VSS  tap  delay={t0 +  1 * td}
xp2     P2   VDD VSS  tap  delay={t0 +  2 * td}
xp3     P3   VDD VSS  tap  delay={t0 +  3 * td}
xp4     P4   VDD VSS  tap  delay={t0 +  4 * td}
xp5     P5   VDD VSS  tap  delay={t0 +  5 * td}
xp6     P6   VDD VSS  tap  delay={t0 +  6 * td}
xp7     P7   VDD VSS  tap  delay={t0 +  7 * td}
xp8     P8   VDD VSS  tap  delay={t0 +  8 * td}
xp9     P9   VDD VSS  tap  delay={t0 +  9 * td}
xp10    P10  VDD VSS  tap  delay={t0 + 10 * td}
xp11    P11  VDD VSS  tap  delay={t0 + 11 * td}
xp12    P12  VDD VSS  tap  delay={t0 + 12 * td}
xp13    P13  VDD VSS  tap  delay={t0 + 13 * td}
xp14    P14  VDD VSS  tap  delay={t0 + 14 * td}
xp15    P15  VDD VSS  tap  delay={t0 + 15 * td}
xca     CA   VDD VSS  tap  delay={t0 +  0 * td}
xcb     CB   VDD VSS  tap  delay={t0 +  8 * td}

* two capture banks on every tap, lap counter clocks on CA and CB
.subckt tapload P VDD VSS
xcap1   P  n1  VDD VSS  inv1
xcap2   P  n2  VDD VSS  inv1
cwire   P  VSS  3f
.ends tapload

xl0     P0   VDD VSS  tapload
xl1     P1   VDD VSS  tapload
xl2     P2   VDD VSS  tapload
xl3     P3   VDD VSS  tapload
xl4     P4   VDD VSS  tapload
xl5     P5   VDD VSS  tapload
xl6     P6   VDD VSS  tapload
xl7     P7   VDD VSS  tapload
xl8     P8   VDD VSS  tapload
xl9     P9   VDD VSS  tapload
xl10    P10  VDD VSS  tapload
xl11    P11  VDD VSS  tapload
xl12    P12  VDD VSS  tapload
xl13    P13  VDD VSS  tapload
xl14    P14  VDD VSS  tapload
xl15    P15  VDD VSS  tapload
cca     CA   VSS  15f
ccb     CB   VSS  15f

* ---- Controller outputs ----------------------------------------------------

* Each line comes from a kit inverter, so a source at 0 gives a 1.
.param hi_code = 41
.param hf_code = 88
.param n_code  = 4
.param m_code  = 2
.func bit(value, weight) = {floor(value / weight) - 2 * floor(value / (2 * weight))}
.func line(value, weight) = {vsup * (1 - bit(value, weight))}

vrstn   rstn_src  0  pwl(0 {vsup}  1.3n {vsup}  1.35n 0)
vreq    req_src   0  pwl(0 {vsup}  11n {vsup}  11.05n 0)
vhi0    hi0_src   0  {line(hi_code,   1)}
vhi1    hi1_src   0  {line(hi_code,   2)}
vhi2    hi2_src   0  {line(hi_code,   4)}
vhi3    hi3_src   0  {line(hi_code,   8)}
vhi4    hi4_src   0  {line(hi_code,  16)}
vhi5    hi5_src   0  {line(hi_code,  32)}
vhi6    hi6_src   0  {line(hi_code,  64)}
vhi7    hi7_src   0  {line(hi_code, 128)}
vhf0    hf0_src   0  {line(hf_code,   1)}
vhf1    hf1_src   0  {line(hf_code,   2)}
vhf2    hf2_src   0  {line(hf_code,   4)}
vhf3    hf3_src   0  {line(hf_code,   8)}
vhf4    hf4_src   0  {line(hf_code,  16)}
vhf5    hf5_src   0  {line(hf_code,  32)}
vhf6    hf6_src   0  {line(hf_code,  64)}
vn0     n0_src    0  {line(n_code,    1)}
vn1     n1_src    0  {line(n_code,    2)}
vn2     n2_src    0  {line(n_code,    4)}
vn3     n3_src    0  {line(n_code,    8)}
vm0     m0_src    0  {line(m_code,    1)}
vm1     m1_src    0  {line(m_code,    2)}
vm2     m2_src    0  {line(m_code,    4)}
vref    ref_src   0  {vsup}

xrstn   RSTN  rstn_src  VDD VSS  sg13g2_inv_1
xreq    REQ   req_src   VDD VSS  sg13g2_inv_1
xhi0    HI0   hi0_src   VDD VSS  sg13g2_inv_1
xhi1    HI1   hi1_src   VDD VSS  sg13g2_inv_1
xhi2    HI2   hi2_src   VDD VSS  sg13g2_inv_1
xhi3    HI3   hi3_src   VDD VSS  sg13g2_inv_1
xhi4    HI4   hi4_src   VDD VSS  sg13g2_inv_1
xhi5    HI5   hi5_src   VDD VSS  sg13g2_inv_1
xhi6    HI6   hi6_src   VDD VSS  sg13g2_inv_1
xhi7    HI7   hi7_src   VDD VSS  sg13g2_inv_1
xhf0    HF0   hf0_src   VDD VSS  sg13g2_inv_1
xhf1    HF1   hf1_src   VDD VSS  sg13g2_inv_1
xhf2    HF2   hf2_src   VDD VSS  sg13g2_inv_1
xhf3    HF3   hf3_src   VDD VSS  sg13g2_inv_1
xhf4    HF4   hf4_src   VDD VSS  sg13g2_inv_1
xhf5    HF5   hf5_src   VDD VSS  sg13g2_inv_1
xhf6    HF6   hf6_src   VDD VSS  sg13g2_inv_1
xn0     N0    n0_src    VDD VSS  sg13g2_inv_1
xn1     N1    n1_src    VDD VSS  sg13g2_inv_1
xn2     N2    n2_src    VDD VSS  sg13g2_inv_1
xn3     N3    n3_src    VDD VSS  sg13g2_inv_1
xm0     M0    m0_src    VDD VSS  sg13g2_inv_1
xm1     M1    m1_src    VDD VSS  sg13g2_inv_1
xm2     M2    m2_src    VDD VSS  sg13g2_inv_1
xref    REF_CLK  ref_src  VDD VSS  sg13g2_inv_1

* ---- DCO, output path and divider ------------------------------------------

xdco    P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 CA CB
+       HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HF0 HF1 HF2 HF3 HF4 HF5 HF6
+       REQ RSTN CKO VDD VSS  dco

xio     REF_CLK CKO CKI CLK_OUT CKF VDD VSS  iobuf
xroot   root  CLK_OUT  VDD VSS  sg13g2_buf_8
croot   CLK_OUT  VSS  100f

xdiv    CKF N0 N1 N2 N3 M0 M1 M2 REQ RSTN CKR VDD VSS  fbdiv

* capture bank input stages
xckil   CKI  cki_load  VDD VSS  inv1
xckrl   CKR  ckr_load  VDD VSS  inv1

.control
set num_threads=1
let errors = 0

foreach nval 4 8

  * ---- Codes ---------------------------------------------------------------

  * H = C / (2N) with C = 667: 41.6875 at N = 4 and 83.375 at N = 8
  if $nval = 8
    alterparam hi_code = 83
    alterparam hf_code = 48
    alterparam n_code = 8
    alterparam m_code = 4
    reset
    set hcode = 83
    set hexact = 83.375
    set halves = 8
  else
    set hcode = 41
    set hexact = 41.6875
    set halves = 16
  end

  tran 10p 46n 0 10p
  let td = 60p

  * ---- First edge ----------------------------------------------------------

  let trst = -1
  meas tran trst when v(RSTN)=0.6 rise=1
  let tca = -1
  meas tran tca when v(CA)=0.6 rise=1 td=$&trst

  let edges = vector(24)
  let count = 0
  let k = 1
  while k <= 24
    let te = -1
    meas tran te when v(CKO)=0.6 cross=$&k
    if te < 0
      break
    end
    let edges[k - 1] = te
    let count = k
    let k = k + 1
  end
  if trst < 0 or tca < 0 or count < $halves + 1
    echo "dco: missing edges at N = $nval"
    quit 1
  end

  let first_ps = (edges[0] - tca) * 1e12
  let first_td = (edges[0] - tca) / td
  echo "dco_first_edge_ps_n$nval = $&first_ps"
  echo "dco_first_edge_td_n$nval = $&first_td"

  * ---- Half periods --------------------------------------------------------

  * Every half period must read HI or HI + 1 within a quarter LSB. The mean
  * is taken over one whole dither cycle, where it equals H exactly.
  let worst = 0
  let shortest = 1000
  let longest = 0
  let k = 0
  while k < $halves
    let half = (edges[k + 1] - edges[k]) / td
    let dev = abs(half - $hcode)
    if abs(half - $hcode - 1) < dev
      let dev = abs(half - $hcode - 1)
    end
    if dev > worst
      let worst = dev
    end
    if half < shortest
      let shortest = half
    end
    if half > longest
      let longest = half
    end
    let k = k + 1
  end
  if worst > 0.25
    let errors = errors + 1
  end
  let mean = (edges[$halves] - edges[0]) / $halves / td
  let mean_error = mean - $hexact
  if abs(mean_error) > 1 / 128
    let errors = errors + 1
  end
  echo "dco_half_shortest_lsb_n$nval = $&shortest"
  echo "dco_half_longest_lsb_n$nval = $&longest"
  echo "dco_half_worst_offset_lsb_n$nval = $&worst"
  echo "dco_mean_error_lsb_n$nval = $&mean_error"

  * ---- Divider -------------------------------------------------------------

  * At N = 4 the first CKR follows the first output edge, the next count is
  * 4 and the one after the REQ toggle is 2.
  if $nval = 4
    let previous = 0
    let k = 1
    while k <= 3
      let tckr = -1
      meas tran tckr when v(CKR)=0.6 rise=$&k
      if tckr < 0
        echo "dco: CKR rise $&k missing"
        quit 1
      end
      let periods = 0
      let j = 0
      while j < count
        if edges[j] < tckr
          let periods = periods + 1
        end
        let j = j + 2
      end
      if k > 1
        let spacing = periods - previous
        echo "fbdiv_count_$&k = $&spacing"
        if k = 2 and spacing ne 4
          let errors = errors + 1
        end
        if k = 3 and spacing ne 2
          let errors = errors + 1
        end
      end
      let previous = periods
      let k = k + 1
    end
  end

  echo "dco_errors_n$nval = $&errors"
  let errors = 0
end
quit 0
.endc

.end
