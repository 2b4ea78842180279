* Orgat regulator start-up bench, ring
* ============================================================================
* ldo_start_ring.sp      Transistor ring on VRR for the start-up bench
* ============================================================================

xring  START BAND0 BAND1
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ CA CB VRR VDDK VSS  ring

* ---- Loads -----------------------------------------------------------------

* two capture D inputs, one DCO gate and wire on every tap, counters and
* the DCO on the copies
cp0    P0   VSS  8f
cp1    P1   VSS  8f
cp2    P2   VSS  8f
cp3    P3   VSS  8f
cp4    P4   VSS  8f
cp5    P5   VSS  8f
cp6    P6   VSS  8f
cp7    P7   VSS  8f
cp8    P8   VSS  8f
cp9    P9   VSS  8f
cp10   P10  VSS  8f
cp11   P11  VSS  8f
cp12   P12  VSS  8f
cp13   P13  VSS  8f
cp14   P14  VSS  8f
cp15   P15  VSS  8f
cca    CA   VSS  25f
ccb    CB   VSS  25f

* ---- Rest state ------------------------------------------------------------

* The run starts from the regulator's operating point with EN high, and
* the held ring's nodes and VRING are given, because at ss -40 C the held
* ring leaves nodes too weakly driven for the solver.
.ic v(VRING)={vring_op}
.ic v(xring.N0)={vring_op} v(xring.N1)=0 v(xring.N2)={vring_op} v(xring.N3)=0 v(xring.N4)={vring_op} v(xring.N5)=0 v(xring.N6)={vring_op} v(xring.N7)=0
+ v(xring.N8)={vring_op} v(xring.N9)={vring_op} v(xring.N10)=0 v(xring.N11)={vring_op} v(xring.N12)=0 v(xring.N13)={vring_op} v(xring.N14)=0 v(xring.N15)={vring_op}
