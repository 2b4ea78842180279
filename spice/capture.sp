* ============================================================================
* capture.sp             Tap and lap-counter sampling bank
* ============================================================================

.subckt capture CK
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ A0 A1 A2 A3 A4 A5 A6
+ B0 B1 B2 B3 B4 B5 B6
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29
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

xq0   P0    CKD  Q0    VDD VSS  dff
xq1   P1    CKD  Q1    VDD VSS  dff
xq2   P2    CKD  Q2    VDD VSS  dff
xq3   P3    CKD  Q3    VDD VSS  dff
xq4   P4    CKD  Q4    VDD VSS  dff
xq5   P5    CKD  Q5    VDD VSS  dff
xq6   P6    CKD  Q6    VDD VSS  dff
xq7   P7    CKD  Q7    VDD VSS  dff
xq8   P8    CKD  Q8    VDD VSS  dff
xq9   P9    CKD  Q9    VDD VSS  dff
xq10  P10   CKD  Q10   VDD VSS  dff
xq11  P11   CKD  Q11   VDD VSS  dff
xq12  P12   CKD  Q12   VDD VSS  dff
xq13  P13   CKD  Q13   VDD VSS  dff
xq14  P14   CKD  Q14   VDD VSS  dff
xq15  P15   CKD  Q15   VDD VSS  dff

* ---- Counter A flops -------------------------------------------------------

xq16  A0    CKD  Q16   VDD VSS  dff
xq17  A1    CKD  Q17   VDD VSS  dff
xq18  A2    CKD  Q18   VDD VSS  dff
xq19  A3    CKD  Q19   VDD VSS  dff
xq20  A4    CKD  Q20   VDD VSS  dff
xq21  A5    CKD  Q21   VDD VSS  dff
xq22  A6    CKD  Q22   VDD VSS  dff

* ---- Counter B flops -------------------------------------------------------

xq23  B0    CKD  Q23   VDD VSS  dff
xq24  B1    CKD  Q24   VDD VSS  dff
xq25  B2    CKD  Q25   VDD VSS  dff
xq26  B3    CKD  Q26   VDD VSS  dff
xq27  B4    CKD  Q27   VDD VSS  dff
xq28  B5    CKD  Q28   VDD VSS  dff
xq29  B6    CKD  Q29   VDD VSS  dff

* ---- Stamp toggle ----------------------------------------------------------

xtg    TGN   CKD  TG    VDD VSS  dff
xtgn   TG    TGN        VDD VSS  inv1

* ---- Wire estimates --------------------------------------------------------

* clock spine over 31 flops, and the taper's own run
cckd   CKD   VSS  10f
cck3   CK3   VSS  2f

* routes to the controller inputs
cq0    Q0    VSS  5f
cq1    Q1    VSS  5f
cq2    Q2    VSS  5f
cq3    Q3    VSS  5f
cq4    Q4    VSS  5f
cq5    Q5    VSS  5f
cq6    Q6    VSS  5f
cq7    Q7    VSS  5f
cq8    Q8    VSS  5f
cq9    Q9    VSS  5f
cq10   Q10   VSS  5f
cq11   Q11   VSS  5f
cq12   Q12   VSS  5f
cq13   Q13   VSS  5f
cq14   Q14   VSS  5f
cq15   Q15   VSS  5f
cq16   Q16   VSS  5f
cq17   Q17   VSS  5f
cq18   Q18   VSS  5f
cq19   Q19   VSS  5f
cq20   Q20   VSS  5f
cq21   Q21   VSS  5f
cq22   Q22   VSS  5f
cq23   Q23   VSS  5f
cq24   Q24   VSS  5f
cq25   Q25   VSS  5f
cq26   Q26   VSS  5f
cq27   Q27   VSS  5f
cq28   Q28   VSS  5f
cq29   Q29   VSS  5f
ctg    TG    VSS  5f

.ends capture
