fbdiv testbench, divide by 4, 5 and 8 with dropped counts
* ============================================================================
* fbdiv.sp               Divider counts and CKF-to-CKR delay
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/cells/all.spice
.include ../spice/fbdiv.sp

.temp 25
.options method=trap
.option klu

.param vsup = 1.2

* ---- Supplies --------------------------------------------------------------

vdd     VDD  0  {vsup}
vss     VSS  0  0

* ---- CKF, 200 MHz ----------------------------------------------------------

vckf    ckf_src  0  pulse(0 {vsup} 2n 50p 50p 2.45n 5n)
xckf    CKF  ckf_src  VDD VSS  sg13g2_buf_1
cckf    CKF  VSS  5f

* ---- Controller outputs ----------------------------------------------------

* Each control line comes from a kit inverter, so the sources are inverted.
* N is 4, then 5 after 64 ns, then 8 after 124 ns. M is 2, then 4.
* REQ toggles at 9.5 ns, 84.5 ns and 149.5 ns, half a cycle after CKF.
vrstn   rstn_src  0  pwl(0 {vsup}  1n {vsup}  1.05n 0)
vn0     n0_src    0  pwl(0 {vsup}  64n {vsup}  64.05n 0  124n 0  124.05n {vsup})
vn1     n1_src    0  {vsup}
vn2     n2_src    0  pwl(0 0  124n 0  124.05n {vsup})
vn3     n3_src    0  pwl(0 {vsup}  124n {vsup}  124.05n 0)
vm0     m0_src    0  {vsup}
vm1     m1_src    0  pwl(0 0  124n 0  124.05n {vsup})
vm2     m2_src    0  pwl(0 {vsup}  124n {vsup}  124.05n 0)
vreq    req_src   0  pwl(0 {vsup}  9.5n {vsup}  9.55n 0  84.5n 0  84.55n {vsup}
+                        149.5n {vsup}  149.55n 0)

xrstn   RSTN  rstn_src  VDD VSS  sg13g2_inv_1
xn0     N0    n0_src    VDD VSS  sg13g2_inv_1
xn1     N1    n1_src    VDD VSS  sg13g2_inv_1
xn2     N2    n2_src    VDD VSS  sg13g2_inv_1
xn3     N3    n3_src    VDD VSS  sg13g2_inv_1
xm0     M0    m0_src    VDD VSS  sg13g2_inv_1
xm1     M1    m1_src    VDD VSS  sg13g2_inv_1
xm2     M2    m2_src    VDD VSS  sg13g2_inv_1
xreq    REQ   req_src   VDD VSS  sg13g2_inv_1

* ---- Divider and its load --------------------------------------------------

xdut    CKF N0 N1 N2 N3 M0 M1 M2 REQ RSTN CKR VDD VSS  fbdiv

* capture bank input stage
xload   CKR  ckr_load  VDD VSS  inv1

.control
set num_threads=1
tran 10p 242n 0 10p

* ---- Reference edge --------------------------------------------------------

let period = 5n
let tckf = -1
meas tran tckf when v(CKF)=0.6 rise=1
if tckf < 0
  echo "fbdiv: no CKF edge"
  quit 1
end

* ---- CKR edges -------------------------------------------------------------

* expected spacing of CKR rises in CKF edges
compose expect values 4 2 4 4 5 3 5 8 4 8
let errors = 0
let delay_max = 0
let delay_min = 1
let last = 0
let k = 1
while k <= 11
  let tckr = -1
  meas tran tckr when v(CKR)=0.6 rise=$&k
  if tckr < 0
    echo "fbdiv: CKR rise $&k missing"
    quit 1
  end
  let edge = floor((tckr - tckf) / period)
  let delay = tckr - tckf - edge * period
  if delay > delay_max
    let delay_max = delay
  end
  if delay < delay_min
    let delay_min = delay
  end
  if k > 1
    let count = edge - last
    echo "fbdiv_count_$&k = $&count"
    if count ne expect[k - 2]
      let errors = errors + 1
    end
  end
  let last = edge
  let k = k + 1
end

* ---- Figures ---------------------------------------------------------------

let extra = -1
meas tran extra when v(CKR)=0.6 rise=12
if extra > 0
  let errors = errors + 1
end
let delay_max_ps = delay_max * 1e12
let delay_min_ps = delay_min * 1e12
echo "fbdiv_ckf_to_ckr_max_ps = $&delay_max_ps"
echo "fbdiv_ckf_to_ckr_min_ps = $&delay_min_ps"
echo "fbdiv_errors = $&errors"
quit 0
.endc

.end
