* ============================================================================
* fbdiv.sp               Output divider by N with dropped counts
* ============================================================================

.subckt fbdiv CKF N0 N1 N2 N3 M0 M1 M2 REQ RSTN CKR VDD VSS

* ---- Request synchroniser --------------------------------------------------

* REQ1, REQ2 and ACK clear to 0, so a REQ that is high when RSTN rises counts
* as one toggle and shortens the second count.
xreq1   REQ     CKF  RSTN  REQ1    VDD VSS  dffr
xreq2   REQ1    CKF  RSTN  REQ2    VDD VSS  dffr

* ACK takes REQ2 only at a reload, so a toggle that arrives mid-count waits
* for the next count and shortens one count only.
xackm   ACK     REQ2  LOAD  LOADB  ACKN  VDD VSS  tgmux2
xack    ACKN    CKF  RSTN  ACK     VDD VSS  dffr
xpend   REQ2    ACK   PEND         VDD VSS  xor2

* ---- Count length N - M ----------------------------------------------------

xmd0    M0      PEND  MDROPB0      VDD VSS  nand2
xmd1    M1      PEND  MDROPB1      VDD VSS  nand2
xmd2    M2      PEND  MDROPB2      VDD VSS  nand2

* LEN = N + ~(M & PEND) + 1
xsub0   N0      MDROPB0  VDD     LEN0  CARRY1  VDD VSS  fa
xsub1   N1      MDROPB1  CARRY1  LEN1  CARRY2  VDD VSS  fa
xsub2   N2      MDROPB2  CARRY2  LEN2  CARRY3  VDD VSS  fa
xsub3   N3      CARRY3   LENX3         VDD VSS  xor2
xlen3   LENX3   LEN3                   VDD VSS  inv1

* ---- Down counter ----------------------------------------------------------

xq0     QN0     CKF  RSTN  Q0      VDD VSS  dffs
xq1     QN1     CKF  RSTN  Q1      VDD VSS  dffr
xq2     QN2     CKF  RSTN  Q2      VDD VSS  dffr
xq3     QN3     CKF  RSTN  Q3      VDD VSS  dffr

* decrement
xdec0   Q0      QD0                VDD VSS  inv1
xdec1   Q1      QD0   QD1          VDD VSS  xor2
xz01    Q0      Q1    ZERO01       VDD VSS  nor2
xdec2   Q2      ZERO01  QD2        VDD VSS  xor2
xo01    ZERO01  ONE01              VDD VSS  inv1
xz012   ONE01   Q2    ZERO012      VDD VSS  nor2
xdec3   Q3      ZERO012  QD3       VDD VSS  xor2

* reload when the count reads 1
xz23    Q2      Q3    ZERO23       VDD VSS  nor2
xlast   Q0      ZERO23  LASTB      VDD VSS  nand2
xloadw  LASTB   Q1    LOADW        VDD VSS  nor2
xloadb  LOADW   LOADB              VDD VSS  inv1
xload   LOADB   LOAD               VDD VSS  inv1

xqm0    QD0  LEN0  LOAD  LOADB  QN0  VDD VSS  tgmux2
xqm1    QD1  LEN1  LOAD  LOADB  QN1  VDD VSS  tgmux2
xqm2    QD2  LEN2  LOAD  LOADB  QN2  VDD VSS  tgmux2
xqm3    QD3  LEN3  LOAD  LOADB  QN3  VDD VSS  tgmux2

* ---- CKR -------------------------------------------------------------------

* CKR is high from a reload while the count is 4 or more, so it is low for
* at least the last cycle of every count, also a shortened one.
xn23    QN2     QN3   LOWN         VDD VSS  nor2
xh23    LOWN    HIGHN              VDD VSS  inv1
xckrd   LOAD    HIGHN  CKRDB       VDD VSS  nor2

* The set flop and one inverter form the CKF-to-CKR path that the reference
* input path copies. A change here must be matched there.
xckrq   CKRDB   CKF  RSTN  CKRB    VDD VSS  dffs
xckr    CKRB    CKR                VDD VSS  inv1

* ---- Wire estimates --------------------------------------------------------

cckf    CKF     VSS   4f
cload   LOAD    VSS   2f
cckr    CKR     VSS   3f

.ends fbdiv
