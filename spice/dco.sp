* ============================================================================
* dco.sp                 Lap-counting DCO with tap multiplexer
* ============================================================================

.subckt dco
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ CA CB
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7
+ HF0 HF1 HF2 HF3 HF4 HF5 HF6
+ REQ RSTN CKO VDD VSS

* ---- Lap clock -------------------------------------------------------------

* CAB drives both clock branches, about 20 um of gate, so it is an inv4
* and CAS, which clocks 20 flops, reaches both rails at ss_hot. ARMQ and SEL
* get their own light branch (CAF). ARMQ must reach the
* P10 flop within 10 t_d, and the tgate tree needs most of the 14 t_d before
* the earliest fire to settle after a SEL change.
xcab    CA      CAB                VDD VSS  inv4
xcaf    CAB     CAF                VDD VSS  inv4
xcas    CAB     CAS                VDD VSS  inv4

* ---- Reset release ---------------------------------------------------------

* RN rises just after a CA edge, so every CA flop leaves reset in the same
* lap. The window flops take RSTN directly because their data stays low
* for as long as ARMQ does.
xrsync  VDD     CAS  RSTN  RSYNC   VDD VSS  dffr
xrsb    RSYNC   RSYNCB             VDD VSS  inv1
xrn     RSYNCB  RN                 VDD VSS  inv4

* ---- Request synchroniser and HI latch -------------------------------------

xreq1   REQ     CAS        REQ1    VDD VSS  dff
xreq2   REQ1    CAS        REQ2    VDD VSS  dff
xreq3   REQ2    CAS        REQ3    VDD VSS  dff
xreqx   REQ2    REQ3  REQX         VDD VSS  xor2
xreqxb  REQX    REQXB              VDD VSS  inv1

* The latches open for the lap after a synchronised toggle and stay open
* during reset. HIL then settles early in a lap and has a whole lap to pass
* the adder before the next CA edge can arm.
xhien   REQXB   RN    HIEN         VDD VSS  nand2

xhil0   HI0     HIEN  HIL0         VDD VSS  latch
xhil1   HI1     HIEN  HIL1         VDD VSS  latch
xhil2   HI2     HIEN  HIL2         VDD VSS  latch
xhil3   HI3     HIEN  HIL3         VDD VSS  latch
xhil4   HI4     HIEN  HIL4         VDD VSS  latch
xhil5   HI5     HIEN  HIL5         VDD VSS  latch
xhil6   HI6     HIEN  HIL6         VDD VSS  latch
xhil7   HI7     HIEN  HIL7         VDD VSS  latch

* ---- Lap down-counter ------------------------------------------------------

* LAP is loaded with HIL[7:4] + CARRY4 and counts CA edges down to 1. ARM is
* high in the lap before an arming edge. It is decoded from the next count
* and registered, because decoding it from LAP took 650 ps at t_d = 44 ps,
* nearly a whole lap. Reset leaves LAP = 1 and ARM high, so the second CA
* edge after the release arms.
xlap0   LAPN0   CAS  RN  LAP0      VDD VSS  dffs
xlap1   LAPN1   CAS  RN  LAP1      VDD VSS  dffr
xlap2   LAPN2   CAS  RN  LAP2      VDD VSS  dffr
xlap3   LAPN3   CAS  RN  LAP3      VDD VSS  dffr

* decrement
xdec0   LAP0    LAPD0              VDD VSS  inv1
xdec1   LAP1    LAPD0   LAPD1      VDD VSS  xor2
xz01    LAP0    LAP1    ZERO01     VDD VSS  nor2
xdec2   LAP2    ZERO01  LAPD2      VDD VSS  xor2
xo01    ZERO01  ONE01              VDD VSS  inv1
xz012   ONE01   LAP2    ZERO012    VDD VSS  nor2
xdec3   LAP3    ZERO012 LAPD3      VDD VSS  xor2

* load value
xinc0   HIL4    CARRY4  LAPL0      VDD VSS  xor2
xc5b    HIL4    CARRY4  C5B        VDD VSS  nand2
xc5     C5B     C5                 VDD VSS  inv1
xinc1   HIL5    C5      LAPL1      VDD VSS  xor2
xc6b    HIL5    C5      C6B        VDD VSS  nand2
xc6     C6B     C6                 VDD VSS  inv1
xinc2   HIL6    C6      LAPL2      VDD VSS  xor2
xc7b    HIL6    C6      C7B        VDD VSS  nand2
xc7     C7B     C7                 VDD VSS  inv1
xinc3   HIL7    C7      LAPL3      VDD VSS  xor2

xlm0    LAPD0   LAPL0   ARM  ARMB  LAPN0  VDD VSS  tgmux2
xlm1    LAPD1   LAPL1   ARM  ARMB  LAPN1  VDD VSS  tgmux2
xlm2    LAPD2   LAPL2   ARM  ARMB  LAPN2  VDD VSS  tgmux2
xlm3    LAPD3   LAPL3   ARM  ARMB  LAPN3  VDD VSS  tgmux2

* arm decode of the next count
xz23    LAPN2   LAPN3   ZERON23    VDD VSS  nor2
xlastb  LAPN0   ZERON23 LASTNB     VDD VSS  nand2
xarmn   LASTNB  LAPN1   ARMN       VDD VSS  nor2
xarmr   ARMN    CAS  RN  ARMR      VDD VSS  dffs
xarmb   ARMR    ARMB               VDD VSS  inv4
xarm    ARMB    ARM                VDD VSS  inv4

* ---- Fraction accumulator --------------------------------------------------

* HF is taken unlatched. A change that lands on an arming edge can mix old
* and new bits into F once, which moves one edge by at most 1 LSB.
xfs0    F0  HF0  VSS   FS0  FC0     VDD VSS  fa
xfs1    F1  HF1  FC0   FS1  FC1     VDD VSS  fa
xfs2    F2  HF2  FC1   FS2  FC2     VDD VSS  fa
xfs3    F3  HF3  FC2   FS3  FC3     VDD VSS  fa
xfs4    F4  HF4  FC3   FS4  FC4     VDD VSS  fa
xfs5    F5  HF5  FC4   FS5  FC5     VDD VSS  fa
xfs6    F6  HF6  FC5   FS6  DITHER  VDD VSS  fa

xfm0    F0  FS0  ARM  ARMB  FN0  VDD VSS  tgmux2
xfm1    F1  FS1  ARM  ARMB  FN1  VDD VSS  tgmux2
xfm2    F2  FS2  ARM  ARMB  FN2  VDD VSS  tgmux2
xfm3    F3  FS3  ARM  ARMB  FN3  VDD VSS  tgmux2
xfm4    F4  FS4  ARM  ARMB  FN4  VDD VSS  tgmux2
xfm5    F5  FS5  ARM  ARMB  FN5  VDD VSS  tgmux2
xfm6    F6  FS6  ARM  ARMB  FN6  VDD VSS  tgmux2

xf0     FN0  CAS RN  F0  VDD VSS  dffr
xf1     FN1  CAS RN  F1  VDD VSS  dffr
xf2     FN2  CAS RN  F2  VDD VSS  dffr
xf3     FN3  CAS RN  F3  VDD VSS  dffr
xf4     FN4  CAS RN  F4  VDD VSS  dffr
xf5     FN5  CAS RN  F5  VDD VSS  dffr
xf6     FN6  CAS RN  F6  VDD VSS  dffr

* ---- Tap adder -------------------------------------------------------------

xts0    T0  HIL0  DITHER  TS0  TC0     VDD VSS  fa
xts1    T1  HIL1  TC0     TS1  TC1     VDD VSS  fa
xts2    T2  HIL2  TC1     TS2  TC2     VDD VSS  fa
xts3    T3  HIL3  TC2     TS3  CARRY4  VDD VSS  fa

xtm0    T0  TS0  ARM  ARMB  TN0  VDD VSS  tgmux2
xtm1    T1  TS1  ARM  ARMB  TN1  VDD VSS  tgmux2
xtm2    T2  TS2  ARM  ARMB  TN2  VDD VSS  tgmux2
xtm3    T3  TS3  ARM  ARMB  TN3  VDD VSS  tgmux2

xt0     TN0  CAS RN  T0  VDD VSS  dffr
xt1     TN1  CAS RN  T1  VDD VSS  dffr
xt2     TN2  CAS RN  T2  VDD VSS  dffr
xt3     TN3  CAS RN  T3  VDD VSS  dffr

* ---- SEL register and arm flop ---------------------------------------------

xsm0    SEL0  T0  ARM  ARMB  SELN0  VDD VSS  tgmux2
xsm1    SEL1  T1  ARM  ARMB  SELN1  VDD VSS  tgmux2
xsm2    SEL2  T2  ARM  ARMB  SELN2  VDD VSS  tgmux2
xsm3    SEL3  T3  ARM  ARMB  SELN3  VDD VSS  tgmux2

xsel0   SELN0  CAF     SEL0  VDD VSS  dff
xsel1   SELN1  CAF     SEL1  VDD VSS  dff
xsel2   SELN2  CAF     SEL2  VDD VSS  dff
xsel3   SELN3  CAF     SEL3  VDD VSS  dff

xarmq   ARM    CAF RN  ARMQ  VDD VSS  dffr

* ---- Select drivers --------------------------------------------------------

* SEL must settle through the tree before ARM_A opens, so the first level
* gets strong drivers.
xsb0    SEL0   SELB0   VDD VSS  inv4
xsp0    SELB0  SELP0   VDD VSS  inv4
xsb1    SEL1   SELB1   VDD VSS  inv1
xsp1    SELB1  SELP1   VDD VSS  inv1
xsb2    SEL2   SELB2   VDD VSS  inv1
xsp2    SELB2  SELP2   VDD VSS  inv1
xsb3    SEL3   SELB3   VDD VSS  inv1
xsp3    SELB3  SELP3   VDD VSS  inv1

* ---- Tap buffers -----------------------------------------------------------

* Every tap sees one inv1 gate whatever SEL is, so the capture banks see
* the same tap timing. The even taps come from a single weak inverter in
* the ring and cannot charge the transmission-gate tree on their own. The
* first inverter is lightly loaded because a heavy load makes its delay
* follow the tap edge rate, which differs between even and odd taps.
xtb0   P0    TB0    VDD VSS  inv1
xtb1   P1    TB1    VDD VSS  inv1
xtb2   P2    TB2    VDD VSS  inv1
xtb3   P3    TB3    VDD VSS  inv1
xtb4   P4    TB4    VDD VSS  inv1
xtb5   P5    TB5    VDD VSS  inv1
xtb6   P6    TB6    VDD VSS  inv1
xtb7   P7    TB7    VDD VSS  inv1
xtb8   P8    TB8    VDD VSS  inv1
xtb9   P9    TB9    VDD VSS  inv1
xtb10  P10   TB10   VDD VSS  inv1
xtb11  P11   TB11   VDD VSS  inv1
xtb12  P12   TB12   VDD VSS  inv1
xtb13  P13   TB13   VDD VSS  inv1
xtb14  P14   TB14   VDD VSS  inv1
xtb15  P15   TB15   VDD VSS  inv1

xtd0   TB0   TD0    VDD VSS  inv1
xtd1   TB1   TD1    VDD VSS  inv1
xtd2   TB2   TD2    VDD VSS  inv1
xtd3   TB3   TD3    VDD VSS  inv1
xtd4   TB4   TD4    VDD VSS  inv1
xtd5   TB5   TD5    VDD VSS  inv1
xtd6   TB6   TD6    VDD VSS  inv1
xtd7   TB7   TD7    VDD VSS  inv1
xtd8   TB8   TD8    VDD VSS  inv1
xtd9   TB9   TD9    VDD VSS  inv1
xtd10  TB10  TD10   VDD VSS  inv1
xtd11  TB11  TD11   VDD VSS  inv1
xtd12  TB12  TD12   VDD VSS  inv1
xtd13  TB13  TD13   VDD VSS  inv1
xtd14  TB14  TD14   VDD VSS  inv1
xtd15  TB15  TD15   VDD VSS  inv1

* ---- Tap multiplexer -------------------------------------------------------

* input j is tap (j + 14) mod 16
xmx10   TD14   TD15   SELP0  SELB0  MX10  VDD VSS  tgmux2
xmx11   TD0    TD1    SELP0  SELB0  MX11  VDD VSS  tgmux2
xmx12   TD2    TD3    SELP0  SELB0  MX12  VDD VSS  tgmux2
xmx13   TD4    TD5    SELP0  SELB0  MX13  VDD VSS  tgmux2
xmx14   TD6    TD7    SELP0  SELB0  MX14  VDD VSS  tgmux2
xmx15   TD8    TD9    SELP0  SELB0  MX15  VDD VSS  tgmux2
xmx16   TD10   TD11   SELP0  SELB0  MX16  VDD VSS  tgmux2
xmx17   TD12   TD13   SELP0  SELB0  MX17  VDD VSS  tgmux2

xmx20   MX10  MX11  SELP1  SELB1  MX20  VDD VSS  tgmux2
xmx21   MX12  MX13  SELP1  SELB1  MX21  VDD VSS  tgmux2
xmx22   MX14  MX15  SELP1  SELB1  MX22  VDD VSS  tgmux2
xmx23   MX16  MX17  SELP1  SELB1  MX23  VDD VSS  tgmux2

* The tree is cut after the second level. Four passive levels are too
* slow to follow the shortest tap low phase (about 5 t_d at the odd taps).
xmb20   MX20  MB20   VDD VSS  inv1
xmb21   MX21  MB21   VDD VSS  inv1
xmb22   MX22  MB22   VDD VSS  inv1
xmb23   MX23  MB23   VDD VSS  inv1
xmd20   MB20  MD20   VDD VSS  inv4
xmd21   MB21  MD21   VDD VSS  inv4
xmd22   MB22  MD22   VDD VSS  inv4
xmd23   MB23  MD23   VDD VSS  inv4

xmx30   MD20  MD21  SELP2  SELB2  MX30  VDD VSS  tgmux2
xmx31   MD22  MD23  SELP2  SELB2  MX31  VDD VSS  tgmux2

xmx40   MX30  MX31  SELP3  SELB3  MUXO  VDD VSS  tgmux2

xckpb   MUXO   CKPB    VDD VSS  inv1
xckp    CKPB   CKP     VDD VSS  inv1

* ---- Arm windows and toggle flop -------------------------------------------

* The windows are ARMQ re-timed by P10 (ARM_A, 10 to 26 t_d after the arming
* edge) and by the next P0 (ARM_B, 16 to 32 t_d), both taken from their tap
* buffers. The target tap fires at 14 + SEL t_d and reaches CKP about 7 t_d
* later, so SEL < 8 falls in ARM_A and SEL >= 8 in ARM_B. ARM_B still closes
* ahead of the SEL change that follows CAF, so the mux glitch at a new SEL
* toggles nothing.
xarma   ARMQ   TD10 RSTN  ARM_A  VDD VSS  dffr
xarmbq  ARMQ   TD0  RSTN  ARM_B  VDD VSS  dffr

xarms   ARM_A  ARM_B  SELP3  SELB3  ARMSEL  VDD VSS  tgmux2
xtgld   CKOQ   ARMSEL  TOGGLE      VDD VSS  xor2
xtgr    TOGGLE  RSTN   TOGGLEB     VDD VSS  nand2
xtgd    TOGGLEB TOGGLED            VDD VSS  inv1

* The toggle flop is built from two static latches. A TSPC flop gives CKO a
* falling edge about 30 ps later than its rising edge, half an LSB of duty
* error, while both latch edges pass the same two inverters.
xtgm    TOGGLED  CKPB  TOGGLEM     VDD VSS  latch
xtgs    TOGGLEM  CKP   CKOQ        VDD VSS  latch

* ---- Output ----------------------------------------------------------------

* RSTN holds CKO low at once, also while the ring is stopped. The flop
* itself clears on the first lap of CKP with RSTN low.
xckob   CKOQ   RSTN   CKOB    VDD VSS  nand2
xcko    CKOB   CKO            VDD VSS  inv4

* ---- Wire estimates --------------------------------------------------------

ccaf    CAF    VSS  3f
ccas    CAS    VSS  5f
carm    ARM    VSS  4f
carmb   ARMB   VSS  4f
crn     RN     VSS  5f
csel0   SELP0  VSS  3f
cselb0  SELB0  VSS  3f
cmuxo   MUXO   VSS  2f
ccko    CKO    VSS  5f

.ends dco
