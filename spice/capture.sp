* ============================================================================
* capture.sp             Tap and lap-counter sampling bank
* ============================================================================

.subckt capture CK
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ A0 A1 A2 A3 A4 A5 A6
+ B0 B1 B2 B3 B4 B5 B6
+ QN0 QN1 QN2 QN3 QN4 QN5 QN6 QN7 QN8 QN9 QN10 QN11 QN12 QN13 QN14 QN15
+ QN16 QN17 QN18 QN19 QN20 QN21 QN22 QN23 QN24 QN25 QN26 QN27 QN28 QN29
+ TG VDD VSS

* ---- Clock buffer ----------------------------------------------------------

* Both banks must see the same CK-to-CKD delay, so the buffer is part of the
* bank. It tapers by about 3.5 a stage into the 31 flop clock inputs (about
* 190 fF), because a slow CKD edge turns device mismatch into skew between
* the banks.
xck0   CK    CK1   VDD VSS  inv1
xck1   CK1   CK2   VDD VSS  inv4
xck2a  CK2   CK3   VDD VSS  inv4
xck2b  CK2   CK3   VDD VSS  inv4
xck2c  CK2   CK3   VDD VSS  inv4
xck3a  CK3   CKD   VDD VSS  inv4
xck3b  CK3   CKD   VDD VSS  inv4
xck3c  CK3   CKD   VDD VSS  inv4
xck3d  CK3   CKD   VDD VSS  inv4
xck3e  CK3   CKD   VDD VSS  inv4
xck3f  CK3   CKD   VDD VSS  inv4
xck3g  CK3   CKD   VDD VSS  inv4
xck3h  CK3   CKD   VDD VSS  inv4

* ---- Tap flops -------------------------------------------------------------

* The data flops have no output inverter, so the word leaves inverted and
* the controller inverts it back. QN floats while CK is low and is held by
* its route and the controller's gate.
xq0   P0    CKD  QN0   VDD VSS  cap_dffn
xq1   P1    CKD  QN1   VDD VSS  cap_dffn
xq2   P2    CKD  QN2   VDD VSS  cap_dffn
xq3   P3    CKD  QN3   VDD VSS  cap_dffn
xq4   P4    CKD  QN4   VDD VSS  cap_dffn
xq5   P5    CKD  QN5   VDD VSS  cap_dffn
xq6   P6    CKD  QN6   VDD VSS  cap_dffn
xq7   P7    CKD  QN7   VDD VSS  cap_dffn
xq8   P8    CKD  QN8   VDD VSS  cap_dffn
xq9   P9    CKD  QN9   VDD VSS  cap_dffn
xq10  P10   CKD  QN10  VDD VSS  cap_dffn
xq11  P11   CKD  QN11  VDD VSS  cap_dffn
xq12  P12   CKD  QN12  VDD VSS  cap_dffn
xq13  P13   CKD  QN13  VDD VSS  cap_dffn
xq14  P14   CKD  QN14  VDD VSS  cap_dffn
xq15  P15   CKD  QN15  VDD VSS  cap_dffn

* ---- Counter A flops -------------------------------------------------------

xq16  A0    CKD  QN16  VDD VSS  cap_dffn
xq17  A1    CKD  QN17  VDD VSS  cap_dffn
xq18  A2    CKD  QN18  VDD VSS  cap_dffn
xq19  A3    CKD  QN19  VDD VSS  cap_dffn
xq20  A4    CKD  QN20  VDD VSS  cap_dffn
xq21  A5    CKD  QN21  VDD VSS  cap_dffn
xq22  A6    CKD  QN22  VDD VSS  cap_dffn

* ---- Counter B flops -------------------------------------------------------

xq23  B0    CKD  QN23  VDD VSS  cap_dffn
xq24  B1    CKD  QN24  VDD VSS  cap_dffn
xq25  B2    CKD  QN25  VDD VSS  cap_dffn
xq26  B3    CKD  QN26  VDD VSS  cap_dffn
xq27  B4    CKD  QN27  VDD VSS  cap_dffn
xq28  B5    CKD  QN28  VDD VSS  cap_dffn
xq29  B6    CKD  QN29  VDD VSS  cap_dffn

* ---- Stamp toggle ----------------------------------------------------------

* The toggle keeps its output inverter, so TG moves after the word.
xtg    TGN   CKD  TG    VDD VSS  dff
xtgn   TG    TGN        VDD VSS  inv1

* ---- Wire estimates --------------------------------------------------------

* clock spine over 31 flops, and the taper's own run
cckd   CKD   VSS  10f
cck3   CK3   VSS  2f

* routes to the controller inputs
cq0    QN0   VSS  5f
cq1    QN1   VSS  5f
cq2    QN2   VSS  5f
cq3    QN3   VSS  5f
cq4    QN4   VSS  5f
cq5    QN5   VSS  5f
cq6    QN6   VSS  5f
cq7    QN7   VSS  5f
cq8    QN8   VSS  5f
cq9    QN9   VSS  5f
cq10   QN10  VSS  5f
cq11   QN11  VSS  5f
cq12   QN12  VSS  5f
cq13   QN13  VSS  5f
cq14   QN14  VSS  5f
cq15   QN15  VSS  5f
cq16   QN16  VSS  5f
cq17   QN17  VSS  5f
cq18   QN18  VSS  5f
cq19   QN19  VSS  5f
cq20   QN20  VSS  5f
cq21   QN21  VSS  5f
cq22   QN22  VSS  5f
cq23   QN23  VSS  5f
cq24   QN24  VSS  5f
cq25   QN25  VSS  5f
cq26   QN26  VSS  5f
cq27   QN27  VSS  5f
cq28   QN28  VSS  5f
cq29   QN29  VSS  5f
ctg    TG    VSS  5f

.ends capture
