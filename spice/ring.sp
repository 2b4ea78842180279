* ============================================================================
* ring.sp                16-stage double-loop ring delay line
* ============================================================================

.subckt ring START BAND0 BAND1
+ P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15
+ CA CB VRING VDD VSS

* ---- Ring stages -----------------------------------------------------------

* Even nodes fall and odd nodes rise with the main edge. START low holds
* nodes 0 and 9 high, which leaves nodes 9 to 15 flipped. START high
* launches the main edge at stage 0 and the reset edge at stage 9.
* Stage 0 releases the reset edge as soon as the main edge passes node 4,
* which trims the pulse once a lap. The main edge is made slightly faster
* than the reset edge, so the pulse only grows between trims and a second
* pair closes its gap and merges with the first within a lap.
xs0    N15 START N4   N0   VRING VSS  ring_nand3_start
xs1    N0         N1   VRING VSS  ring_inv_odd
xs2    N1         N2   VRING VSS  ring_inv_even
xs3    N2         N3   VRING VSS  ring_inv_odd
xs4    N3         N4   VRING VSS  ring_inv_cross
xs5    N4         N5   VRING VSS  ring_inv_odd
xs6    N5         N6   VRING VSS  ring_inv_even
xs7    N6         N7   VRING VSS  ring_inv_odd
xs8    N7         N8   VRING VSS  ring_inv_even
xs9    N8  START  N9   VRING VSS  ring_nand2_start
xs10   N9         N10  VRING VSS  ring_inv_even
xs11   N10        N11  VRING VSS  ring_inv_odd
xs12   N11        N12  VRING VSS  ring_inv_even
xs13   N12        N13  VRING VSS  ring_inv_odd
xs14   N13        N14  VRING VSS  ring_inv_even
xs15   N14        N15  VRING VSS  ring_inv_odd

* ---- Band capacitors -------------------------------------------------------

xb0    BAND0 BAND1 N0   VSS  ring_band
xb1    BAND0 BAND1 N1   VSS  ring_band
xb2    BAND0 BAND1 N2   VSS  ring_band
xb3    BAND0 BAND1 N3   VSS  ring_band
xb4    BAND0 BAND1 N4   VSS  ring_band
xb5    BAND0 BAND1 N5   VSS  ring_band
xb6    BAND0 BAND1 N6   VSS  ring_band
xb7    BAND0 BAND1 N7   VSS  ring_band
xb8    BAND0 BAND1 N8   VSS  ring_band
xb9    BAND0 BAND1 N9   VSS  ring_band
xb10   BAND0 BAND1 N10  VSS  ring_band
xb11   BAND0 BAND1 N11  VSS  ring_band
xb12   BAND0 BAND1 N12  VSS  ring_band
xb13   BAND0 BAND1 N13  VSS  ring_band
xb14   BAND0 BAND1 N14  VSS  ring_band
xb15   BAND0 BAND1 N15  VSS  ring_band

* ---- Tap buffers -----------------------------------------------------------

* Every tap rises with the main edge, so even nodes take one inverting stage
* and odd nodes two.
xt0    N0   P0   VDD VSS  ring_tap_inv
xt1    N1   P1   VDD VSS  ring_tap_buf
xt2    N2   P2   VDD VSS  ring_tap_inv
xt3    N3   P3   VDD VSS  ring_tap_buf
xt4    N4   P4   VDD VSS  ring_tap_inv
xt5    N5   P5   VDD VSS  ring_tap_buf
xt6    N6   P6   VDD VSS  ring_tap_inv
xt7    N7   P7   VDD VSS  ring_tap_buf
xt8    N8   P8   VDD VSS  ring_tap_inv
xt9    N9   P9   VDD VSS  ring_tap_buf
xt10   N10  P10  VDD VSS  ring_tap_inv
xt11   N11  P11  VDD VSS  ring_tap_buf
xt12   N12  P12  VDD VSS  ring_tap_inv
xt13   N13  P13  VDD VSS  ring_tap_buf
xt14   N14  P14  VDD VSS  ring_tap_inv
xt15   N15  P15  VDD VSS  ring_tap_buf

* ---- Counter and DCO copies ------------------------------------------------

xca    N0   CA   VDD VSS  ring_copy
xcb    N8   CB   VDD VSS  ring_copy

* ---- Wire estimates --------------------------------------------------------

* Node 4 also carries the 20 um cross wire to stage 0
cw0    N0   VSS  1.5f
cw1    N1   VSS  1.5f
cw2    N2   VSS  1.5f
cw3    N3   VSS  1.5f
cw4    N4   VSS  3.5f
cw5    N5   VSS  1.5f
cw6    N6   VSS  1.5f
cw7    N7   VSS  1.5f
cw8    N8   VSS  1.5f
cw9    N9   VSS  1.5f
cw10   N10  VSS  1.5f
cw11   N11  VSS  1.5f
cw12   N12  VSS  1.5f
cw13   N13  VSS  1.5f
cw14   N14  VSS  1.5f
cw15   N15  VSS  1.5f
cwst   START VSS 4f
cwb0   BAND0 VSS 4f
cwb1   BAND1 VSS 4f

.ends ring
