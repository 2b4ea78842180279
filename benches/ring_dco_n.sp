Orgat ring and DCO at the H of one N
* ============================================================================
* ring_dco_n.sp          Ring, DCO and CLK_OUT driver at one code
* ============================================================================

* Run from a folder that holds corner.spice (kit models, .temp, vdd, kit
* cells and leaf cells) and ring_dco_n.param (code, band, timeline and the
* node voltages the run starts from), both written by benches/dco_sweep.py.
.include corner.spice
.include ../spice/ldo.sp
.include ../spice/ring.sp
.include ../spice/lapcount.sp
.include ../spice/dco.sp
.include ../spice/iobuf.sp
.include ring_dco_n.param

.csparam mode   = {mode}
.csparam t_stop = {t_stop}
.csparam t_keep = {t_keep}

.func bit(value, weight) = {floor(value / weight) - 2 * floor(value / (2 * weight))}
.func level(value, weight) = {vdd * bit(value, weight)}

* ---- Supplies --------------------------------------------------------------

* The logic supply ramps up from zero, because the DCO's dynamic nodes
* leave no operating point at full supply. The regulator has its own
* source and starts from its loaded state. The logic supply then steps by
* dvdd for the direct path's supply sensitivity.
vdda   VDDA  0  {vdd}
vdd    VDD   0  PWL(0 0 {t_ramp} {vdd} {t_step} {vdd} {t_step + t_edge} {vdd + dvdd})
vddb   VDDB  0  PWL(0 0 {t_ramp} {vdd})
vss    VSS   0  0

* ---- Bench sources ---------------------------------------------------------

ven    en_src     0  {vdd}
vref   ref_src    0  0

* A measured run starts with START high and the ring and regulator at a
* state taken from a running ring (started = 1). A ring held at t = 0
* leaves the regulator's current to charge the decoupling until the ring
* draws it, 2 to 3 mV at tt.
vst    start_src  0  PWL(0 {vdd * started} {t_start} {vdd * started} {t_start + t_edge} {vdd})
vb0    band0_src  0  {vdd * bit(band, 1)}
vb1    band1_src  0  {vdd * bit(band, 2)}
vrstn  drstn_src  0  PWL(0 0 {t_drstn} 0 {t_drstn + t_edge} {vdd})
vreq   req_src    0  PWL(0 0 {t_req} 0 {t_req + t_edge} {vdd})

* Code bits step from the start code to the run's code together with REQ,
* as the controller moves them
vhi0   hi0_src  0  PWL(0 {level(hi_start, 1)}   {t_req} {level(hi_start, 1)}   {t_req + t_edge} {level(hi_code, 1)})
vhi1   hi1_src  0  PWL(0 {level(hi_start, 2)}   {t_req} {level(hi_start, 2)}   {t_req + t_edge} {level(hi_code, 2)})
vhi2   hi2_src  0  PWL(0 {level(hi_start, 4)}   {t_req} {level(hi_start, 4)}   {t_req + t_edge} {level(hi_code, 4)})
vhi3   hi3_src  0  PWL(0 {level(hi_start, 8)}   {t_req} {level(hi_start, 8)}   {t_req + t_edge} {level(hi_code, 8)})
vhi4   hi4_src  0  PWL(0 {level(hi_start, 16)}  {t_req} {level(hi_start, 16)}  {t_req + t_edge} {level(hi_code, 16)})
vhi5   hi5_src  0  PWL(0 {level(hi_start, 32)}  {t_req} {level(hi_start, 32)}  {t_req + t_edge} {level(hi_code, 32)})
vhi6   hi6_src  0  PWL(0 {level(hi_start, 64)}  {t_req} {level(hi_start, 64)}  {t_req + t_edge} {level(hi_code, 64)})
vhi7   hi7_src  0  PWL(0 {level(hi_start, 128)} {t_req} {level(hi_start, 128)} {t_req + t_edge} {level(hi_code, 128)})
vhf0   hf0_src  0  PWL(0 {level(hf_start, 1)}   {t_req} {level(hf_start, 1)}   {t_req + t_edge} {level(hf_code, 1)})
vhf1   hf1_src  0  PWL(0 {level(hf_start, 2)}   {t_req} {level(hf_start, 2)}   {t_req + t_edge} {level(hf_code, 2)})
vhf2   hf2_src  0  PWL(0 {level(hf_start, 4)}   {t_req} {level(hf_start, 4)}   {t_req + t_edge} {level(hf_code, 4)})
vhf3   hf3_src  0  PWL(0 {level(hf_start, 8)}   {t_req} {level(hf_start, 8)}   {t_req + t_edge} {level(hf_code, 8)})
vhf4   hf4_src  0  PWL(0 {level(hf_start, 16)}  {t_req} {level(hf_start, 16)}  {t_req + t_edge} {level(hf_code, 16)})
vhf5   hf5_src  0  PWL(0 {level(hf_start, 32)}  {t_req} {level(hf_start, 32)}  {t_req + t_edge} {level(hf_code, 32)})
vhf6   hf6_src  0  PWL(0 {level(hf_start, 64)}  {t_req} {level(hf_start, 64)}  {t_req + t_edge} {level(hf_code, 64)})

* ---- Kit buffers -----------------------------------------------------------

* The ring's and the regulator's inputs sit on the regulator's supply,
* which is up at t = 0
xben   EN       en_src     VDDA  VSS  sg13g2_buf_1
xbst   START    start_src  VDDA  VSS  sg13g2_buf_1
xbb0   BAND0    band0_src  VDDA  VSS  sg13g2_buf_1
xbb1   BAND1    band1_src  VDDA  VSS  sg13g2_buf_1
xbref  REF_CLK  ref_src    VDDB  VSS  sg13g2_buf_1
xbrst  DRSTN    drstn_src  VDDB  VSS  sg13g2_buf_1
xbreq  REQ      req_src    VDDB  VSS  sg13g2_buf_1
xbhi0  HI0      hi0_src    VDDB  VSS  sg13g2_buf_1
xbhi1  HI1      hi1_src    VDDB  VSS  sg13g2_buf_1
xbhi2  HI2      hi2_src    VDDB  VSS  sg13g2_buf_1
xbhi3  HI3      hi3_src    VDDB  VSS  sg13g2_buf_1
xbhi4  HI4      hi4_src    VDDB  VSS  sg13g2_buf_1
xbhi5  HI5      hi5_src    VDDB  VSS  sg13g2_buf_1
xbhi6  HI6      hi6_src    VDDB  VSS  sg13g2_buf_1
xbhi7  HI7      hi7_src    VDDB  VSS  sg13g2_buf_1
xbhf0  HF0      hf0_src    VDDB  VSS  sg13g2_buf_1
xbhf1  HF1      hf1_src    VDDB  VSS  sg13g2_buf_1
xbhf2  HF2      hf2_src    VDDB  VSS  sg13g2_buf_1
xbhf3  HF3      hf3_src    VDDB  VSS  sg13g2_buf_1
xbhf4  HF4      hf4_src    VDDB  VSS  sg13g2_buf_1
xbhf5  HF5      hf5_src    VDDB  VSS  sg13g2_buf_1
xbhf6  HF6      hf6_src    VDDB  VSS  sg13g2_buf_1

* ---- Regulator and ring ----------------------------------------------------

* vsense reads the ring's current. rhold stands in for the running ring
* only in the operating-point run, and is open in every transient.
xldo   EN VDDA VRING VSS  ldo
vsense VRING VRINGR  0
rhold  VRING VSS  {r_hold}
xring  START BAND0 BAND1
+      P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+      CA CB VRINGR VDD VSS  ring

* ---- DCO and CLK_OUT driver ------------------------------------------------

xdco   P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 CA CB
+      HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 HF0 HF1 HF2 HF3 HF4 HF5 HF6
+      REQ DRSTN CKO VDD VSS  dco
xio    REF_CLK CKO CKI CLK_OUT CKF VDD VSS  iobuf

* ---- Loads -----------------------------------------------------------------

* clock-tree root
xtree  TREE  CLK_OUT  VDDB  VSS  sg13g2_buf_8
cout   CLK_OUT  VSS  100f
ctree  TREE     VSS  20f

* two capture inputs and wire on every tap
cwp0   P0   VSS  7f
cwp1   P1   VSS  7f
cwp2   P2   VSS  7f
cwp3   P3   VSS  7f
cwp4   P4   VSS  7f
cwp5   P5   VSS  7f
cwp6   P6   VSS  7f
cwp7   P7   VSS  7f
cwp8   P8   VSS  7f
cwp9   P9   VSS  7f
cwp10  P10  VSS  7f
cwp11  P11  VSS  7f
cwp12  P12  VSS  7f
cwp13  P13  VSS  7f
cwp14  P14  VSS  7f
cwp15  P15  VSS  7f

* lap counters on CA and CB, released by START as in orgat_top, with
* their outputs into two capture banks and wire
xlap   CA CB START
+      A0 A1 A2 A3 A4 A5 A6 B0 B1 B2 B3 B4 B5 B6
+      VDD VSS  lapcount
cwca   CA   VSS  3f
cwcb   CB   VSS  3f
cwa0   A0   VSS  5f
cwa1   A1   VSS  5f
cwa2   A2   VSS  5f
cwa3   A3   VSS  5f
cwa4   A4   VSS  5f
cwa5   A5   VSS  5f
cwa6   A6   VSS  5f
cwb0   B0   VSS  5f
cwb1   B1   VSS  5f
cwb2   B2   VSS  5f
cwb3   B3   VSS  5f
cwb4   B4   VSS  5f
cwb5   B5   VSS  5f
cwb6   B6   VSS  5f

* capture and divider clock buffers and wire
cwcki  CKI  VSS  8f
cwckf  CKF  VSS  8f
cwcko  CKO  VSS  3f

* controller outputs, wire estimate
cwrst  DRSTN  VSS  3f
cwreq  REQ    VSS  3f
cwhi0  HI0    VSS  3f
cwhi1  HI1    VSS  3f
cwhi2  HI2    VSS  3f
cwhi3  HI3    VSS  3f
cwhi4  HI4    VSS  3f
cwhi5  HI5    VSS  3f
cwhi6  HI6    VSS  3f
cwhi7  HI7    VSS  3f
cwhf0  HF0    VSS  3f
cwhf1  HF1    VSS  3f
cwhf2  HF2    VSS  3f
cwhf3  HF3    VSS  3f
cwhf4  HF4    VSS  3f
cwhf5  HF5    VSS  3f
cwhf6  HF6    VSS  3f

.option klu method=trap

* ---- Runs ------------------------------------------------------------------

* mode 0 is the regulator's operating point under rhold with the ring held
* and the logic unpowered. mode 2 starts the ring from that state and keeps
* every node from t_keep on, and its last point starts the measured runs
* (mode 1). Both start with every node but the sources and the START and
* band inputs held by .ic, at the operating point with the run's own state
* over it, so the unpowered logic leaves no transient without a starting
* point.

* The operating point alone takes 1 TOhm from every node to ground, because
* the unpowered logic at ss and -40 C otherwise leaves a singular matrix. It
* moves VRING by about 7 uV at tt, and no transient sees it. It also uses the
* sparse solver, because with the lap counters on CA the stepping with KLU
* ended singular at ss, -40 C, 1.14 V.
.control
set num_threads=1
if mode = 0
  option rshunt=1e12 sparse
  save all
  op
  write ring_dco_n.raw
end
if mode = 2
  save all
  tran 20p $&t_stop $&t_keep 20p
  write ring_dco_n.raw
end
if mode = 1
  save v(VRING) i(vsense) v(START) v(DRSTN) v(REQ) v(CA) v(CKO) v(CLK_OUT) v(VDD) v(xdco.CAS)
  save v(P0) v(P1) v(P2) v(P3) v(P4) v(P5) v(P6) v(P7)
  save v(P8) v(P9) v(P10) v(P11) v(P12) v(P13) v(P14) v(P15)
  save v(xring.N0) v(xring.N1) v(xring.N2) v(xring.N3) v(xring.N4) v(xring.N5)
  save v(xring.N6) v(xring.N7) v(xring.N8) v(xring.N9) v(xring.N10) v(xring.N11)
  save v(xring.N12) v(xring.N13) v(xring.N14) v(xring.N15)
  save v(xdco.CKP) v(xdco.SEL0) v(xdco.SEL1) v(xdco.SEL2) v(xdco.SEL3)
  save v(xdco.F0) v(xdco.F1) v(xdco.F2) v(xdco.F3) v(xdco.F4) v(xdco.F5) v(xdco.F6)
  tran 20p $&t_stop 0 20p
  write ring_dco_n.raw
end
quit 0
.endc

.end
