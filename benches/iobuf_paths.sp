*******************************************************************************
* iobuf_paths.sp  iobuf path delays and static offset
*******************************************************************************

* Included after a corner header that gives the kit models, the cells, the
* iobuf subcircuit and .param vsup.

*==============================================================================
* Supply and stimulus
*==============================================================================
vdd   vdd   0  {vsup}
vdut  vddb  0  {vsup}

* REF_CLK at 25 MHz, edges at 2 ns, 22 ns and 42 ns
vref  refpwl  0  pwl(0 0  2n 0  2.08n {vsup}  22n {vsup}  22.08n 0  42n 0  42.08n {vsup})
xrefd REF_CLK refpwl vdd 0  sg13g2_buf_1

* CKO at 200 MHz (N = 8), first rise at 1 ns, driven like the dco output
vcko  ckopwl  0  pulse(0 {vsup} 1n 80p 80p 2.42n 5n)
xckod CKO  ckopwl  vdd 0  sg13g2_buf_4

*==============================================================================
* Block under test and loads
*==============================================================================
* own supply, so that its power can be read
xdut  REF_CLK CKO CKI CLK_OUT CKF vddb 0  iobuf

* wire estimates on block nets
cwref  REF_CLK  0  5f
cwcko  CKO      0  3f
cwcki  CKI      0  3f
cwckf  CKF      0  5f
cwckr  CKR      0  3f

* clock-tree root
xroot  croot  CLK_OUT  vdd 0  sg13g2_buf_8
cout   CLK_OUT  0  100f
croot  croot    0  50f

* fbdiv stand-in, a toggle flop whose CKR rises one flop and one inverter after CKF
xfbq   CKR  CKF  fbq  vdd 0  dff
xfbi   fbq  CKR       vdd 0  inv1

* capture clock buffers, identical on CKI and CKR
xcapi  CKI   capin  vdd 0  inv1
xcapi2 capin capi   vdd 0  inv4
xcapr  CKR   caprn  vdd 0  inv1
xcapr2 caprn capr   vdd 0  inv4

*==============================================================================
* Analysis
*==============================================================================
.options method=trap klu
.tran 5p 48n 0 10p

.control
set num_threads=1
run
let vs = v(vdd)[0]
let vh = vs/2

* Edge times, each preset to -1 so that a missed event shows
let t_cki  = -1
let t_ref  = -1
let t_ckif = -1
let t_reff = -1
let t_out  = -1
let t_cko  = -1
let t_outf = -1
let t_ckof = -1
let t_ckf  = -1
let t_outr = -1
let t_ckr  = -1
let t_ckfr = -1
let t_ref2 = -1
let t_ref8 = -1
let t_out2 = -1
let t_out8 = -1
let i_dut  = 1

* REF_CLK to CKI, second reference edge
meas tran t_cki  when v(cki)=$&vh rise=2
let tw = t_cki - 2n
meas tran t_ref  when v(ref_clk)=$&vh rise=1 td=$&tw
meas tran t_ckif when v(cki)=$&vh fall=1
let tw = t_ckif - 2n
meas tran t_reff when v(ref_clk)=$&vh fall=1 td=$&tw

* CKO to CLK_OUT
meas tran t_out  when v(clk_out)=$&vh rise=8
let tw = t_out - 2n
meas tran t_cko  when v(cko)=$&vh rise=1 td=$&tw
meas tran t_outf when v(clk_out)=$&vh fall=8
let tw = t_outf - 2n
meas tran t_ckof when v(cko)=$&vh fall=1 td=$&tw

* CLK_OUT to CKF
meas tran t_ckf  when v(ckf)=$&vh rise=8
let tw = t_ckf - 2n
meas tran t_outr when v(clk_out)=$&vh rise=1 td=$&tw

* CKF to CKR through the stand-in
meas tran t_ckr  when v(ckr)=$&vh rise=3
let tw = t_ckr - 2n
meas tran t_ckfr when v(ckf)=$&vh rise=1 td=$&tw

* Edge rates, 20 % to 80 %
let vl = 0.2*vs
let vu = 0.8*vs
meas tran t_ref2 when v(ref_clk)=$&vl rise=2
meas tran t_ref8 when v(ref_clk)=$&vu rise=2
meas tran t_out2 when v(clk_out)=$&vl rise=8
meas tran t_out8 when v(clk_out)=$&vu rise=8

* one reference cycle of supply current
meas tran i_dut avg i(vdut) from=2n to=42n

let found = (i_dut lt 0) and (t_cki gt 0) and (t_ref gt 0) and (t_ckif gt 0)
let found = found and (t_reff gt 0) and (t_out gt 0) and (t_cko gt 0)
let found = found and (t_outf gt 0) and (t_ckof gt 0) and (t_ckf gt 0)
let found = found and (t_outr gt 0) and (t_ckr gt 0) and (t_ckfr gt 0)
let found = found and (t_ref2 gt 0) and (t_ref8 gt 0) and (t_out2 gt 0)
let found = found and (t_out8 gt 0)
if not found
  echo "iobuf: a measure found no event"
  quit 1
end

* Results in ps
let ref_cki_rise_ps   = (t_cki  - t_ref ) * 1e12
let ref_cki_fall_ps   = (t_ckif - t_reff) * 1e12
let cko_out_rise_ps   = (t_out  - t_cko ) * 1e12
let cko_out_fall_ps   = (t_outf - t_ckof) * 1e12
let out_ckf_rise_ps   = (t_ckf  - t_outr) * 1e12
let ckf_ckr_rise_ps   = (t_ckr  - t_ckfr) * 1e12
let ref_slew_ps       = (t_ref8 - t_ref2) * 1e12
let out_slew_ps       = (t_out8 - t_out2) * 1e12
let iobuf_power_uw    = -i_dut * vs * 1e6

* CLK_OUT minus REF_CLK when CKI and CKR are aligned, positive when late
let static_offset_ps  = ref_cki_rise_ps - out_ckf_rise_ps - ckf_ckr_rise_ps

print ref_cki_rise_ps ref_cki_fall_ps cko_out_rise_ps cko_out_fall_ps
print out_ckf_rise_ps ckf_ckr_rise_ps ref_slew_ps out_slew_ps
print static_offset_ps iobuf_power_uw
quit 0
.endc

