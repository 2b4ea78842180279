* Orgat ring impulse sensitivity bench
* ============================================================================
* jitter_kick.sp         Charge kicks on the ring for its sensitivity
* ============================================================================

* Included after a header that gives the kit models, the cells, the ldo
* and ring subcircuits, .param vdd, .temp, the regulator's VRING under the
* ring's load (vring_op), that load as a current (iload), the band bits
* (band0, band1), the run length (tstop), the kick half width (kw), the
* charge of each kicked node (qa on N5, qb on N6, qc on N0) and the
* centres of its 14 kicks (ka0 to ka13, kb0 to kb13, kc0 to kc13).
.csparam vdd = {vdd}
.csparam tstop = {tstop}

* ---- Supplies --------------------------------------------------------------

vddl   VDDL  0  {vdd}
vddr   VDDR  0  {vdd}
vddk   VDDK  0  {vdd}
vss    VSS   0  0

* ---- Drivers ---------------------------------------------------------------

ven    ENI   0  {vdd}
vst    STI   0  PWL(0 0 300p 0 360p {vdd})
vb0    BI0   0  {band0 * vdd}
vb1    BI1   0  {band1 * vdd}

xden   EN     ENI  VDDK VSS  sg13g2_buf_1
xdst   START  STI  VDDK VSS  sg13g2_buf_1
xdb0   BAND0  BI0  VDDK VSS  sg13g2_buf_1
xdb1   BAND1  BI1  VDDK VSS  sg13g2_buf_1

* ---- Device under test -----------------------------------------------------

xldo   EN VDDL VRING VSS  ldo
xring  START BAND0 BAND1
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ CA CB VRING VDDR VSS  ring

* Regulator load until the ring starts, as in the regulator and ring bench
bload  VRING VSS I = {iload / vring_op} * v(VRING) * max(0, min(1, (360e-12 - time) / 60e-12))

* ---- Loads -----------------------------------------------------------------

* Two flip-flop D inputs, one DCO transmission gate and 3 fF of wire a tap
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

* Eight counter flip-flop clocks and the DCO on each copy
cca    CA  VSS 25f
ccb    CB  VSS 25f

* ---- Kicks -----------------------------------------------------------------

* Triangles of half width kw and area q into the stage nodes. Odd slots
* kick with the opposite sign, so the lag that the kicks build up stays
* within one shift. A kick whose centre lies past tstop is never reached.
ika    0  xring.N5  PWL(0 0
+ {ka0 - kw} 0 {ka0} {qa / kw} {ka0 + kw} 0
+ {ka1 - kw} 0 {ka1} {-qa / kw} {ka1 + kw} 0
+ {ka2 - kw} 0 {ka2} {qa / kw} {ka2 + kw} 0
+ {ka3 - kw} 0 {ka3} {-qa / kw} {ka3 + kw} 0
+ {ka4 - kw} 0 {ka4} {qa / kw} {ka4 + kw} 0
+ {ka5 - kw} 0 {ka5} {-qa / kw} {ka5 + kw} 0
+ {ka6 - kw} 0 {ka6} {qa / kw} {ka6 + kw} 0
+ {ka7 - kw} 0 {ka7} {-qa / kw} {ka7 + kw} 0
+ {ka8 - kw} 0 {ka8} {qa / kw} {ka8 + kw} 0
+ {ka9 - kw} 0 {ka9} {-qa / kw} {ka9 + kw} 0
+ {ka10 - kw} 0 {ka10} {qa / kw} {ka10 + kw} 0
+ {ka11 - kw} 0 {ka11} {-qa / kw} {ka11 + kw} 0
+ {ka12 - kw} 0 {ka12} {qa / kw} {ka12 + kw} 0
+ {ka13 - kw} 0 {ka13} {-qa / kw} {ka13 + kw} 0)
ikb    0  xring.N6  PWL(0 0
+ {kb0 - kw} 0 {kb0} {qb / kw} {kb0 + kw} 0
+ {kb1 - kw} 0 {kb1} {-qb / kw} {kb1 + kw} 0
+ {kb2 - kw} 0 {kb2} {qb / kw} {kb2 + kw} 0
+ {kb3 - kw} 0 {kb3} {-qb / kw} {kb3 + kw} 0
+ {kb4 - kw} 0 {kb4} {qb / kw} {kb4 + kw} 0
+ {kb5 - kw} 0 {kb5} {-qb / kw} {kb5 + kw} 0
+ {kb6 - kw} 0 {kb6} {qb / kw} {kb6 + kw} 0
+ {kb7 - kw} 0 {kb7} {-qb / kw} {kb7 + kw} 0
+ {kb8 - kw} 0 {kb8} {qb / kw} {kb8 + kw} 0
+ {kb9 - kw} 0 {kb9} {-qb / kw} {kb9 + kw} 0
+ {kb10 - kw} 0 {kb10} {qb / kw} {kb10 + kw} 0
+ {kb11 - kw} 0 {kb11} {-qb / kw} {kb11 + kw} 0
+ {kb12 - kw} 0 {kb12} {qb / kw} {kb12 + kw} 0
+ {kb13 - kw} 0 {kb13} {-qb / kw} {kb13 + kw} 0)
ikc    0  xring.N0  PWL(0 0
+ {kc0 - kw} 0 {kc0} {qc / kw} {kc0 + kw} 0
+ {kc1 - kw} 0 {kc1} {-qc / kw} {kc1 + kw} 0
+ {kc2 - kw} 0 {kc2} {qc / kw} {kc2 + kw} 0
+ {kc3 - kw} 0 {kc3} {-qc / kw} {kc3 + kw} 0
+ {kc4 - kw} 0 {kc4} {qc / kw} {kc4 + kw} 0
+ {kc5 - kw} 0 {kc5} {-qc / kw} {kc5 + kw} 0
+ {kc6 - kw} 0 {kc6} {qc / kw} {kc6 + kw} 0
+ {kc7 - kw} 0 {kc7} {-qc / kw} {kc7 + kw} 0
+ {kc8 - kw} 0 {kc8} {qc / kw} {kc8 + kw} 0
+ {kc9 - kw} 0 {kc9} {-qc / kw} {kc9 + kw} 0
+ {kc10 - kw} 0 {kc10} {qc / kw} {kc10 + kw} 0
+ {kc11 - kw} 0 {kc11} {-qc / kw} {kc11 + kw} 0
+ {kc12 - kw} 0 {kc12} {qc / kw} {kc12 + kw} 0
+ {kc13 - kw} 0 {kc13} {-qc / kw} {kc13 + kw} 0)

.ic v(VRING)={vring_op}
.ic v(xring.N0)={vring_op} v(xring.N1)=0 v(xring.N2)={vring_op} v(xring.N3)=0 v(xring.N4)={vring_op} v(xring.N5)=0 v(xring.N6)={vring_op} v(xring.N7)=0
+ v(xring.N8)={vring_op} v(xring.N9)={vring_op} v(xring.N10)=0 v(xring.N11)={vring_op} v(xring.N12)=0 v(xring.N13)={vring_op} v(xring.N14)=0 v(xring.N15)={vring_op}

.option klu method=trap reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1p $&tstop 0 2p
wrdata kick.txt v(p0) v(vring) v(xring.n0) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.n6) v(xring.n7) v(xring.n8) v(xring.n9) v(xring.n10) v(xring.n11) v(xring.n12) v(xring.n13) v(xring.n14) v(xring.n15)
let points = length(time)
echo "kick_points = $&points"
.endc
