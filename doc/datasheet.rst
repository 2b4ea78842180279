.. ===========================================================================
.. datasheet.rst               Orgat clock generator datasheet
.. ===========================================================================

Orgat clock generator
=====================

1 Description
-------------

Orgat is a per-tile clock generator for SG13G2 with sg13_lv devices at
1.2 V. It multiplies a 25 MHz reference by an integer N from 4 to 8 and
delivers 100 to 200 MHz with a 50 % duty. It is an all-digital PLL in which
one ring delay line of 16 stages serves as the time base of the TDC and as
the oscillator of the DCO, after the technique of "An All-Digital PLL for
Frequency Multiplication by 4 to 1022 With Seven-Cycle Lock Time" (IEEE
Journal of Solid-State Circuits, 2003), sections II-B to II-F. Phase is
measured and produced in one unit, the ring's stage delay t_d (1 LSB), so the
loop gain in LSB does not depend on process, voltage or temperature.

The ring runs from its own PMOS-pass regulator at about 0.95 V. Two capture
banks sample the ring's taps and two lap counters on the reference (CKI) and
feedback (CKR) edges, and the controller turns these samples into time
stamps. The controller measures one reference period in LSB (C), loads the
half-period code H = C/2N into the DCO, applies one phase shift, and then
tracks with a proportional-integral loop. The DCO counts laps of the ring,
adds the tap offset and a dithered fraction, and picks the target tap through
a 16:1 transmission-gate multiplexer. Everything clocked at ring or output
rate is transistors. The controller is synthesisable SystemVerilog clocked by
the falling edge of CKI.

2 Ports
-------

The top-level ports are listed below. The register port is synchronous to
the falling edge of REF_CLK.

============================== ========= ==============================================
Port                           Direction Description
============================== ========= ==============================================
VDD, VSS                       supply    1.2 V +-5 %
REF_CLK                        input     25 MHz reference
RST_N                          input     asynchronous reset, active low
CLK_OUT                        output    N x 25 MHz, drives sg13g2_buf_8 and 100 fF
LOCK                           output    phase error within +-150 ps
REG_WE, REG_ADDR[2:0]          input     register write enable and address
REG_WDATA[15:0]                input     register write data
REG_RDATA[15:0]                output    register read data
============================== ========= ==============================================

3 Registers
-----------

The register map is given below. Fields not listed read 0.

==== ======= ======= ============================================== ======
Addr Name    Bits    Field                                          Reset
==== ======= ======= ============================================== ======
0    CTRL    0       EN                                             1
             1       MODE (0 one-shot, 1 fallback)                  0
             2       AUTORELOCK                                     1
             3       RESTART (write 1, reads 0)                     0
             7:4     N, 4 to 8 (clamped)                            8
1    LOOP    7:0     KI, 2^-16 code per LSB                         127
             14:8    KP, 2^-11 code per LSB                         45
             15      OVERRIDE (else the table for N)                0
2    TRIM    11:0    signed offset added to the phase error, LSB    0
3    STATUS  0       LOCK                                           read
             1       CAL_FAIL
             5:2     STATE
             7:6     band
             15:8    loss-of-lock count (saturates)
4    COUNT   11:0    C                                              read
5    CODE    14:0    H, 8 integer and 7 fraction bits               read
6    SETTLE  11:0    regulator wait in reference cycles             1400
             13:12   band preset                                    0
             14      band preset enable                             0
             15      warm start into tracking                       0
7    PRESET  14:0    start code for H (0 takes the acquisition)     0
==== ======= ======= ============================================== ======

STATE reads 0 OFF, 1 SETTLE, 2 BAND, 3 ACQUIRE, 4 SHIFT, 5 SKIP, 6 TRACK,
7 FALLBACK and 8 CALFAIL. The band preset, its enable and the warm start
are bring-up and simulation aids. With SETTLE = 0 the regulator is taken as
settled.

4 Operation
-----------

4.1 Start-up
   After RST_N the sequencer enables the regulator and waits SETTLE
   reference cycles, which must cover seven time constants of the reference
   filter (56 us, 1400 cycles). It then starts the ring. The ring is held in
   one state while START is low, and after START one pair of wavefronts
   runs, with P0 the first tap to rise. The lap counters leave reset with
   START, and the ring is never stopped while the loop runs.

4.2 Band search
   C is measured in band 0 (fastest). While C is above 900 the band steps
   to a slower one. C below 544 in band 0, or above 900 in band 3, sets
   CAL_FAIL and CLK_OUT stays stopped. The window keeps H = C/2N at or above
   34 LSB at N = 8, so every half period spans at least two lap edges.

4.3 Time stamps
   A stamp is 16 laps plus the tap position, modulo 4080. The tap position
   is the leading end of the run of ones in the 16 captured taps. The lap
   comes from one of two 8-bit LFSR lap counters, one clocked by stage 0 and
   one by stage 8. Counter A is taken for tap positions 7 to 14, counter B
   for 15, and counter B plus one for 0 to 6, so a counter is never read
   while it changes. The loop bench's fits put counter A's outputs 2.6
   (ff_cold), 3.7 (tt) and 4.7 t_d (ss_hot, 298 ps) after P0 in band 0 on
   the schematic. At ss the 298 ps would be 6.7 t_d at the shortest allowed
   t_d of 44 ps, which still leaves 0.3 t_d. A feedback stamp is used only when the feedback
   bank's toggle bit changed since the last cycle.

4.4 Acquisition
   H = C/2N (or PRESET on the first acquisition) is loaded and the DCO and
   fbdiv are released. On the next valid phase error e one phase shift is
   applied. A lead L is removed by delaying the feedback by L. A lag L is
   removed by dropping m = ceil(L/P) counts in fbdiv once (P = 2H, m <= N/2)
   and delaying by mP - L. A delay D is applied as an offset of D/n on H for
   one reference cycle, with n = 2N - round(D/H) the number of lengthened
   half periods that fit in that cycle. The next error, which shows only
   part of the shift, is skipped.

4.5 Tracking
   The proportional part is a kick of Kp e applied as a one-cycle offset of
   H, and the integral part adds Ki e to an integrator with 16 fraction bits
   whose top bits are H. A lag (e > 0) shortens the following half periods.
   Kp is about 0.352 and 2N Ki about 0.031 for every N.

4.6 Fallback mode
   With MODE = 1 the one-shot steps are dropped. Each cycle the sign of e
   moves a code (the feedback period with one fraction bit) by one code LSB,
   and a kick of the same sign starts at 1 LSB, doubles after four equal
   signs up to C/16 and returns to 1 LSB on a change of sign.

4.7 Lock detection
   LOCK rises when the sum of four consecutive errors lies within
   +-4(110 ps/t_d - 0.5) LSB and each of them within +-W, with t_d = 40 ns/C
   and W = 150 ps/t_d. It falls when four consecutive errors lie outside
   +-W. With AUTORELOCK set a loss of lock starts a new acquisition.

4.8 DCO
   The DCO makes one CKO edge each half period. At an arming edge (a rising
   edge of CA, the copy of stage 0) the tap register advances by H[3:0] plus
   the carry of a 7-bit fraction accumulator, and the lap down-counter is
   loaded with H[7:4] plus the tap carry. Every tap is buffered at the DCO
   input, so even and odd taps drive the multiplexer alike, and the tree is
   restored after its second level. The target tap fires at 14 + SEL stage
   delays after its arming edge and reaches CKP about 7 t_d later, inside
   one of two arm windows re-timed by the buffered P10 and P0. The toggle
   flop made of two static latches gives CKO. HI is latched two to three
   lap edges after each REQ toggle. HF is used unlatched, because a
   half-changed HF moves one edge by at most 1 LSB.

5 Blocks
--------

Every block is one file. Leaf cells are xschem schematics in cells/, netlisted
into build/cells by ``make cells``, and blocks are SPICE subcircuits in spice/.
The table gives the device count of each block (an instance with m > 1
counts once).

============ ========== ==============================================================
Block        Devices    Contents
============ ========== ==============================================================
ldo          17         beta-multiplier reference, 2 MOhm and 4 pF filter, pass device
ring         130        16 stages, 2-bit MIM band, tap buffers, CA and CB copies
lapcount     256        two 8-bit LFSR lap counters
capture      391        33 TSPC flops and a tapered clock buffer, used twice
dco          1131       lap down-counter, tap adder, fraction accumulator, 16:1 mux
fbdiv        314        divide by N with M dropped counts
iobuf        28         input buffer, fbdiv replica, CLK_OUT driver, buffer replica
============ ========== ==============================================================

6 Results
---------

All figures in this section come from schematics with junction areas and
estimated wire loads. Nothing is extracted, and the real-number model and the
jitter script are not built yet, so no model or random-jitter figure is given.

6.1 Ring and regulator
   The blocks bench runs the regulator-and-ring deck (benches/ring.sp) at
   each corner. The table gives its figures from a whole CI run of an
   earlier revision with the same ring and regulator.

   ============================== ============== ============== ==============
   Figure                         tt             ss_hot         ff_cold
   ============================== ============== ============== ==============
   VRING (V)                      0.958          1.032          0.870
   t_d band 0 (ps)                60.1           62.2           62.7
   t_d band 1 (ps)                77.5           82.4           78.4
   t_d band 2 (ps)                100.3          109.2          98.6
   t_d band 3 (ps)                117.7          129.7          113.9
   Band with C in 544 to 900      0              0              0
   Ring current, band 0 (uA)      437            454            379
   Tap error, band 0 (ps)         -10.7 to +9.2  -16.1 to +17.8 -24.0 to +23.1
   Rejection at 2 MHz (dB)        -24.1          -5.0           -29.9
   VRING step for 60 mV VDD (mV)  1.6            12.6           4.9
   ============================== ============== ============== ==============

   The stage delay moves 1.83 ps per 10 mV of VRING in band 0 at tt (hand
   run of the same deck). The 60 mV step is read 40 ns after the step, which
   does not show the slow part of the regulator's response.

6.2 Captures and counters
   The capture bench sweeps one edge over a lap into both banks. The skew
   between the two banks' internal clocks over 10 mismatch samples at tt was
   1.4 to 17.4 ps (limit 40 ps). The counters settle 101 ps after their clock
   at tt and 143 ps at ss. At ss with t_d = 44.4 ps the stamp sweep failed at
   positions 4 and 12, which is open (pending ``counter-windows``).

6.3 DCO and divider
   With 16 tap phases at t_d = 60 ps from kit buffers (benches/dco.sp, tt)
   every half period was HI or HI + 1 within 0.22 LSB at N = 4 and 8, and the
   mean over a dither cycle matched H within 0.0005 LSB. fbdiv gave the
   expected counts with one drop of M per REQ toggle, with 179 to 200 ps from
   CKF to CKR. These runs were made before the tap buffers were added. At
   t_d = 44 ps half periods were off by up to 0.74 LSB, which is open
   (pending ``dco-fast-band``).

   On the ring's own taps (benches/ring_dco.sp, static H = 41.875, hand
   runs) no toggle was lost at tt and ff_cold, and every half period was
   HI or HI + 1 within -0.73 to +0.86 LSB (tt) and -0.71 to +1.12 LSB
   (ff_cold) once VRING had settled. At ss_hot three toggles were lost in
   the first 43 ns while VRING settled from initial conditions taken at tt,
   and none after. The loop bench's own DCO fit at tt gave half periods of
   41.8 to 43.2 LSB for H = 42.2 (mean 42.4).

6.4 Closed loop
   The loop bench runs the specification's two-run form at N = 8. The
   settling run has the behavioural ring, DCO, lap counters and fbdiv
   (model/loop_behav.sv) fitted to transistor runs of the ring, DCO and
   divider at the same corner, with the regulator, both captures and iobuf
   as transistors and the controller through d_cosim. It starts from the
   preset code C/2N with CKR 2 ns late and runs 14 reference cycles. The
   ten-cycle run has every analog block as transistors and starts in
   tracking with CKR about 300 ps late. The table gives the figures of hand
   runs of the loop bench at each corner. A whole CI run of the same
   revision printed the same figures, with wall times within 6 %.

   ============================== ============== ============== ==============
   Figure                         tt             ss_hot         ff_cold
   ============================== ============== ============== ==============
   LOCK in the settling run       edge 9, held   edge 5, held   edge 8, held
   Largest error after lock (ps)  124.7          91.5           80.4
   Settling run wall time (s)     2511           2118           2327
   Ten-cycle run                  8 edges every  not made       not made
                                  cycle, right
                                  sign
   Period jitter (ps p-p)         292.3
   Power (mW)                     3.10
   ============================== ============== ============== ==============

   The one-shot delay is spread over the 16 half periods that follow the
   controller's falling CKI edge (109 to 150 ns in the settling run at tt),
   so the comparison at 125 ns sees part of the delay and none of the drop
   in fbdiv. CKR then reads 3.2 ns late, which the port error shows as
   -2.5 ns because it wraps at half the output period, and the next
   comparison reads -0.2 ns. This puts lock at the fifth to ninth edge
   rather than the sixth. The
   ten-cycle run starts with CKR 348 ps late and corrects with the right
   sign, but the output drifts late by up to 2.3 ns over the first five
   cycles and turns back as the integrator follows (mean error 1968 ps over
   cycles 5 to 10). VRING sits at 0.956 V in the whole deck against 0.965 V
   in the ring fit, so the ring runs about 2.5 % slower than fitted, and
   the code settles near 41.19 against the preset 42.23.
   The ten-cycle run is made at tt only, because its pre-run and run took
   4835 s. The deck holds 2730 devices, against a budget of 1500, because
   the DCO (1131) and fbdiv (314) are well over their shares. The lock
   transient at tt is in doc/lock_transient.png.


7 Open items
------------

What is not met or not built yet stands in the pending list of the sign-off
configuration, which CI prints after every run.
