* ============================================================================
* lapcount.sp            Two 7-bit LFSR lap counters
* ============================================================================

.subckt lapcount CA CB RSTN
+ A0 A1 A2 A3 A4 A5 A6
+ B0 B1 B2 B3 B4 B5 B6
+ VDD VSS

* ---- Reset buffer ----------------------------------------------------------

* The first CA edge follows START by only 2 to 3 t_d. The reset devices sit
* on the flop outputs alone, so a release still under way at that edge slows
* it but cannot lose it. CA and CB must be low while RSTN is low, because a
* flop whose clock is high would fight its reset device.
xrsta  RSTN   RST    VDD VSS  inv4
xrstb  RST    RN     VDD VSS  inv1

* ---- Counter A (CA) --------------------------------------------------------

xa0    FA    CA RN   A0  VDD VSS  cap_dffs
xa1    A0    CA RST  A1  VDD VSS  cap_dffr
xa2    A1    CA RST  A2  VDD VSS  cap_dffr
xa3    A2    CA RST  A3  VDD VSS  cap_dffr
xa4    A3    CA RST  A4  VDD VSS  cap_dffr
xa5    A4    CA RST  A5  VDD VSS  cap_dffr
xa6    A5    CA RST  A6  VDD VSS  cap_dffr

* feedback q6^q5
xfa    A6   A5   FA    VDD VSS  xor2

* ---- Counter B (CB) --------------------------------------------------------

xb0    FB    CB RN   B0  VDD VSS  cap_dffs
xb1    B0    CB RST  B1  VDD VSS  cap_dffr
xb2    B1    CB RST  B2  VDD VSS  cap_dffr
xb3    B2    CB RST  B3  VDD VSS  cap_dffr
xb4    B3    CB RST  B4  VDD VSS  cap_dffr
xb5    B4    CB RST  B5  VDD VSS  cap_dffr
xb6    B5    CB RST  B6  VDD VSS  cap_dffr

* feedback q6^q5
xfb    B6   B5   FB    VDD VSS  xor2

* ---- Wire estimates --------------------------------------------------------

* Outputs run to both capture banks, about 40 um each.
ca0    A0  VSS  4f
ca1    A1  VSS  4f
ca2    A2  VSS  4f
ca3    A3  VSS  4f
ca4    A4  VSS  4f
ca5    A5  VSS  4f
ca6    A6  VSS  4f
cb0    B0  VSS  4f
cb1    B1  VSS  4f
cb2    B2  VSS  4f
cb3    B3  VSS  4f
cb4    B4  VSS  4f
cb5    B5  VSS  4f
cb6    B6  VSS  4f

* clock spines and reset net
cca    CA    VSS  3f
ccb    CB    VSS  3f
crst   RST   VSS  4f

* local feedback nets
cfa    FA    VSS  1f
cfb    FB    VSS  1f

.ends lapcount
