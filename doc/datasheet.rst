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

The ring runs from its own PMOS-pass regulator, which sets VRING between
about 0.79 V (ff_cold) and 0.94 V (ss_hot), so that band 0 gives a stage
delay near 70 ps at every corner. Two capture banks sample the ring's taps
and two lap counters on the reference (CKI) and feedback (CKR) edges, and
the controller turns these samples into time stamps. The controller
measures one reference period in LSB (C), loads the half-period code
H = C/2N into the DCO, applies one phase shift, and then tracks with a
proportional-integral loop. The DCO counts laps of the ring, adds the tap
offset and a dithered fraction, and picks the target tap through a 16:1
transmission-gate multiplexer. Everything clocked at ring or output rate is
transistors. The controller is synthesisable SystemVerilog clocked by the
falling edge of CKI.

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
1    LOOP    7:0     KI, 2^-16 code per LSB                         49
             14:8    KP, 2^-11 code per LSB                         33
             15      OVERRIDE (else the table for N)                0
2    TRIM    11:0    signed offset added to the phase error, LSB    0
3    STATUS  0       LOCK                                           read
             1       CAL_FAIL
             5:2     STATE
             7:6     band
             15:8    loss-of-lock count (saturates)
4    COUNT   14:0    C, 3 fraction bits (sum of the last 8 counts)  read
5    CODE    14:0    H, 8 integer and 7 fraction bits               read
6    SETTLE  11:0    regulator wait in reference cycles             3840
             13:12   band preset                                    0
             14      band preset enable                             0
             15      warm start into tracking                       0
7    PRESET  14:0    start code for H, clamped (0 acquires)         0
==== ======= ======= ============================================== ======

KP and KI act only while OVERRIDE is set. Out of reset the tracker takes its
gains from the table for N in 4.5, and the two fields hold the table's gains
for N = 8. A PRESET outside the code range is clamped to it when loaded. STATE
reads 0 OFF, 1 SETTLE, 2 BAND, 3 ACQUIRE, 4 SHIFT, 5 SKIP, 6 TRACK,
7 FALLBACK and 8 CALFAIL. The band preset, its enable and the warm start are
bring-up and simulation aids. With SETTLE = 0 the regulator is taken as
settled. COUNT reads 0 until the first sum of eight counts is complete.

4 Operation
-----------

4.1 Start-up
   After RST_N the sequencer enables the regulator and waits SETTLE
   reference cycles. While START is low a start load draws about the ring's
   own current from VRING, so the regulator starts at its loaded operating
   point with 85 to 88 deg of phase margin, where its divider alone gave 14
   deg. VRING then settles to within 1 mV 124.7 us (3118 cycles) after EN
   at ss, -40 C, 1.14 V (hand run of the regulator start bench on the
   present regulator, schematic). On the earlier regulator it took 128 us
   there, of which about 45 us passed before the bias core started, and
   65 us at tt. The reset value of 3840 cycles (153.6 us) is about 1.2
   times the slowest of these.
   The sequencer then raises START. The ring is held in one state while
   START is low, and after START one pair of wavefronts runs, with P0 the
   first tap to rise. The lap counters leave reset with START, and the ring
   is never stopped while the loop runs. START turns the start load off as
   the ring starts, so VRING moves by only 1.8 to 5.4 mV and returns within
   1 mV after 18 us at ss, -40 C (24 us with the ring's current a further
   3 % lower; hand runs on the earlier regulator). The band search and the first acquisition from C wait 640
   reference cycles (25.6 us) after START. With the load's own device
   mismatch at 3 sigma VRING needs up to 27.3 us there, so the wait is
   short by a few microseconds (Design review, row 51).

4.2 Band search
   C is measured in band 0 (fastest). While C is above 900 the band steps
   to a slower one. C below 544, or above 900 in band 3, sets CAL_FAIL and
   CLK_OUT stays stopped. The window keeps H = C/2N at or above 34 LSB at
   N = 8, so every half period spans at least two lap edges. A write of
   RESTART in CALFAIL starts the band search again.

4.3 Time stamps
   A stamp is 16 laps plus the tap position, modulo 2032 (11 bits), so a
   count aliases only below t_d = 19.7 ps. The tap position is the leading
   end of the run of ones in the 16 captured taps. The lap comes from one of
   two 7-bit LFSR lap counters (x^7 + x^6 + 1), one clocked by stage 0 and
   one by stage 8. The bank's data flops have no output inverter, so the
   controller reads both words inverted. Counter A is taken for tap
   positions 7 to 14, counter B
   for 15, and counter B plus one for 0 to 6, so a counter is never read
   while it changes. On the previous ring the loop bench's fits put counter
   A's outputs 2.6 (ff_cold), 3.7 (tt) and 4.7 t_d (ss_hot, 298 ps) after
   P0 in band 0. At the shortest allowed t_d of 44 ps the 298 ps would be
   6.7 t_d, which still leaves 0.3 t_d. A feedback stamp is used only when
   the feedback bank's toggle bit changed since the last cycle.

4.4 Acquisition
   C is the sum of eight consecutive counts, kept with three fraction bits,
   because one count carries +-1 LSB that the tracker would hold as a
   standing offset. The sum starts again when VRING has recovered from the
   ring's start and on a band change, so the DCO is released on the eighth
   edge after the band fits, and each band step adds two edges. The lock
   windows, the fallback detector and the one-shot shift use the last
   single count that lies within 4 LSB of the count before it, so a
   reference cycle cut short or lengthened by a phase step is never taken
   on its own. Such a count is known three edges after START. Until then
   the lock windows and the fallback detector take the period 2NH of the
   loaded code.

   H = C/2N (or PRESET on the first acquisition) is loaded and the DCO and
   fbdiv are released. On the next valid phase error e with such a count
   one phase shift is applied. From PRESET the shift is therefore made on
   the third edge after the release, or later where the counts after START
   disagree. With no such count after eight errors tracking starts without
   a shift. It delays the feedback by D = cP + L for a lead L and
   D = cP - L for a lag L, with c counts dropped in fbdiv once (P = 2H,
   c <= N/2), or for a lag by D = C - L onto the next reference edge. D is
   applied as an offset of D/n on H for one reference cycle. With
   q = floor(D/H), n = 2N - q and r = D - qH, that cycle holds exactly n
   lengthened half periods wherever the DCO's edges fall when
   r (n - 1) <= qH, so the controller takes the first c (the next edge
   last) that meets this with 4 LSB to spare on both sides, and with drops
   only for D up to half a reference period. Where none does, it takes the
   least c with n = 2N - round(D/H), and the cycle then holds n or n + 1.
   The shift only lengthens half periods. The next error, which shows only
   part of the shift, is skipped, and the first error that shows the whole
   shift enters the lock history. That error is checked: if it lies outside
   +-4W the shift missed, and one more shift is made from it before
   tracking starts. The second shift is not checked. At N = 8 the first
   shift from PRESET still misses by about 1.9 ns, because the DCO takes HI
   only at armings a set-up time after its request (4.9), so LOCK there
   rises by the tenth edge instead of the seventh. A 2 ns lag at N = 5 has
   no exact count and also needs the second shift (6.5).

   A write of N, MODE or RESTART while the loop runs starts these steps at
   once. While LOCK is low the new H comes from the stored C. While LOCK is
   high the tracked H is loaded, scaled by N_old/N_new, because C is a
   single count with +-1 LSB of quantisation and the tracked H is not. A
   RESTART while locked therefore keeps the tracked H and does not measure
   C again.

4.5 Tracking
   The proportional part is a kick of Kp e applied as a one-cycle offset of
   H, and the integral part adds Ki e to an integrator with 16 fraction bits
   whose top bits are H. A lag (e > 0) shortens the following half periods.
   The kick is limited to +-2N LSB of feedback delay (one LSB of H), so no
   half period in tracking is shortened by more than one LSB.

   A correction reaches the feedback edge late. The DCO's request crosses a
   three-flop synchroniser on the lap clock, HF is used unlatched and is
   taken by the first arming after the request, and HI is taken only by
   armings a set-up time after it (1909, 2417 and 1058 ps at tt, ss_hot and
   ff_cold in the ring-and-DCO runs of the whole CI run of 01b3ae2, and 3648,
   2882 and 1905 ps before the lap clock's inverter became an inv4, when
   the gains below were set).
   fbdiv takes M only at a reload after its own synchroniser. A kick of 2N
   LSB at 1 LSB a half period needs all 2N half periods, so with HF about
   N - 1 of them land before the next comparison, and with HI N - 3 to
   N - 1, by N and corner. The gains are set for both shares. The table
   gives them with the bandwidth and peaking of the sampled loop
   (model/sampled_loop.py, Python) over the six shares of tt, ss_hot and
   ff_cold.

   === ==== ==== ======= ======= ============== ============
   N   KP   KI   Kp      2N Ki   Bandwidth MHz  Peaking dB
   === ==== ==== ======= ======= ============== ============
   4   66   104  0.2578  0.0127  1.698 to 1.797 1.37
   5   51   79   0.2490  0.0121  1.606 to 1.674 1.36
   6   43   67   0.2520  0.0123  1.619 to 1.676 1.34
   7   40   58   0.2734  0.0124  1.776 to 1.861 1.19
   8   36   53   0.2812  0.0129  1.838 to 1.954 1.20
   === ==== ==== ======= ======= ============== ============

   The model's own bandwidth differs from the sampled loop's by up to
   0.23 MHz between corners at one N, and one step of KP or KI can move it
   by up to 0.2 MHz, which the sampled loop does not show. Each entry was
   therefore chosen among its neighbours by the model's transfer runs at
   all three corners, with the last CI run's parameters. The cause of that
   spread is not found yet.

4.6 Fallback mode
   With MODE = 1 the one-shot steps are dropped. Each cycle the sign of e
   moves a code (the feedback period with one fraction bit) by one code
   LSB, which is half an LSB of the feedback period for every N. A kick of
   the same sign starts at 1 LSB, doubles from the second equal sign
   (1, 2, 4, 8 LSB) up to C/16 and returns to 1 LSB on a change of sign.
   The sign is taken from the error predicted after the kicks still on
   their way to the feedback edge. The part of the last kick that lands
   after the comparison is taken as the kick times (N + 3)/2N, for the
   DCO's latency of 4 half periods, rounded to the nearest LSB with halves
   away from zero. The error saturates
   at +-C/2 with the direction of a slip remembered, so its sign shows a
   frequency error.

4.7 Lock detection
   LOCK rises when the sum of four consecutive errors lies within
   +-4(110 ps/t_d - 0.5) LSB and each of them within +-W, with t_d = 40 ns/C
   and W = 150 ps/t_d. It rises on the falling CKI edge that takes the
   fourth error. It falls when the sum of four consecutive errors lies
   outside +-4W, when one error lies outside +-2W, or when a cycle
   has no fresh feedback stamp. With AUTORELOCK set a loss of lock starts a
   new acquisition.

4.8 Missing edges and restarts
   A cycle in TRACK or FALLBACK without a fresh feedback stamp counts as an
   error outside every window. If no feedback stamp arrives within four
   reference cycles after the DCO is released or a shift is made, the DCO
   is reset and the acquisition starts again. After three such restarts the
   next time-out sets CAL_FAIL. The controller is clocked by the reference,
   so LOCK keeps its last value while REF_CLK is stopped.

4.9 DCO
   The DCO makes one CKO edge each half period. At an arming edge (a rising
   edge of CA, the copy of stage 0) the tap register advances by H[3:0] plus
   the carry of a 7-bit fraction accumulator, and the lap down-counter is
   loaded with H[7:4] plus the tap carry. CA passes one inv4 into two inv4
   clock branches, CAS for the 20 flops of the counter and registers and
   CAF for SEL and the arm flop, so both reach their rails in every lap at
   ss_hot with the lap counters also on CA. Every tap is buffered at the DCO
   input, so even and odd taps drive the multiplexer alike, and the tree is
   restored after its second level. The target tap fires at 14 + SEL stage
   delays after its arming edge and reaches CKP about 7 t_d later, inside
   one of two arm windows re-timed by the buffered P10 and P0. The toggle
   flop made of two static latches gives CKO. HI is latched 2 to 4 laps
   after each REQ toggle. HF is used unlatched, because a half-changed HF
   moves one edge by at most 1 LSB.

5 Blocks
--------

Every block is one file. Leaf cells are xschem schematics in cells/, netlisted
into build/cells by ``make cells``, and blocks are SPICE subcircuits in spice/.
The table gives the transistor count of each block (an instance with m > 1
counts once, and MOS capacitors count).

============ ========== ==============================================================
Block        Devices    Contents
============ ========== ==============================================================
ldo          23         cascoded beta-multiplier reference, 2 MOhm and 4 pF filter,
                        error amplifier, 170 pF gate capacitor, 2 mm pass device,
                        1.4 nF MOS decoupling
ring         130        16 stages, 2-bit MIM band, tap buffers, CA and CB copies
lapcount     192        two 7-bit LFSR lap counters
capture      309        30 TSPC flops without an output inverter, a toggle flop and
                        a tapered clock buffer, used twice
dco          1131       lap down-counter, tap adder, fraction accumulator, 16:1 mux
fbdiv        314        divide by N with M dropped counts
iobuf        28         input buffer, fbdiv replica, CLK_OUT driver, buffer replica
============ ========== ==============================================================

5.1 Regulator
   A cascoded beta multiplier gives the core current (about 36 uA at tt),
   and the drain of its degenerated NMOS is held near 0.35 V, so the
   current does not follow VDD. Its resistor is 7 % rsil, whose
   temperature coefficient lowers the current hot. The reference is that
   current through a resistor and a weak-inversion diode, which puts VRING
   about 30 mV higher cold than hot at tt, filtered to a 20 kHz corner,
   and the divider sets VRING to 2.36 times the reference. The core, the
   reference, the amplifier's pair and mirror and the divider are four
   times the area that their currents need, so that the mismatch of VRING
   stays near 5 mV (one sigma) and band 0 stays in the band window over
   mismatch (6.1). The error amplifier is an NMOS pair with a PMOS
   mirror load on VDD, so its output PG is a high-impedance node and the
   pass gate is held relative to VDD. A 170 pF MOS capacitor from PG to VDD
   sets the dominant pole (unity gain at 40 to 90 kHz). The pass device is
   2 mm wide at 0.25 um. About 1.4 nF of NMOS gate decoupling sits on
   VRING. At 2 MHz the loop has no gain left, and the rejection rests on the
   pass device's output resistance against the decoupling and on the gate's
   tie to VDD. The decoupling takes 120,000 um2 and the compensation
   26,000 um2, for which no area budget is set yet.

5.2 Ring
   Band 0 is made fast by stages 1.5 times wider than in the first ring and
   narrow band switches (0.3 and 0.6 um) with band capacitors of 2.6 and
   3.9 um. The tap buffers, tap loads and wire estimates are those of the
   first ring.

6 Results
---------

Every figure in this section comes from schematics with junction areas and
estimated wire loads, or from the real-number model where it says so.
Nothing is extracted. Random jitter is an estimate from .noise and
simulated ring sensitivities (section 6.9), and the period jitter in
section 6.6 is that of a noiseless run.

6.1 Ring and regulator
   The blocks bench runs the regulator-and-ring decks on the schematic. The
   corners come from the whole CI run of 01b3ae2, and the crossings from
   the same decks by hand (blocks.py --regulator with the crossing's
   header). The table gives the figures.

   ============================== ========== ========== ========== ========== ==========
   Figure                         tt         ss_hot     ff_cold    ss -40 C   ff 125 C
                                                                   1.14 V     1.14 V
   ============================== ========== ========== ========== ========== ==========
   t_d band 0 (ps)                67.3       67.6       66.7       63.5       56.4
   t_d band 1 (ps)                86.7       85.5       84.5       81.5       69.4
   t_d band 2 (ps)                111.6      111.7      106.4      107.7      86.5
   t_d band 3 (ps)                132.8      135.7      124.7      130.9      101.8
   Band chosen, C                 0, 595     0, 592     0, 600     0, 630     0, 710
   Band 0 margin to 73.5 ps (%)   8.49       8.00       9.25       13.6       23.3
   VRING (V)                      0.867      0.930      0.807      0.976      0.794
   Ring current, band 0 (uA)      470        489        455        552        525
   Tap error, band 0 (ps)         -26.1      -13.0      -37.0      -10.9      -22.4
                                  +24.5      +10.8      +35.8      +8.4       +21.3
   Pass margin (mV)               215        61.1       355        68.6       192
   Phase margin (deg)             55.0       60.5       51.5       71.9       59.9
   Rejection at 2 MHz (dB)        -38.1      -35.9      -38.3      -30.6      -39.1
   Ring sensitivity (%/mV)        0.371      0.296      0.421      0.364      0.301
   Load regulation (mV)           0.10       0.03       0.09       0.06       0.02
   Line regulation (V/V)          0.030      0.041      0.024      0.033      0.035
   VRING step, 60 mV VDD (mV)     1.70       2.26       1.39       1.87       1.70
   Ring TIE, 2 MHz ripple (ps)    36.8       37.7       40.9       85.4       26.5
   ============================== ========== ========== ========== ========== ==========

   The pass margin is the pass device's drain-source voltage above the kit
   model's saturation voltage at the corner's VDD. Load
   regulation is taken from band 3 to band 0, and the VRING step is read
   after the reference filter has settled. The ring TIE is the ring's own
   time interval error for a 10 mV peak-to-peak ripple at 2 MHz, from the
   rejection and the ring sensitivity. The bands step by 1.17 to 1.31
   times. The regulator and ring runs take about 2.2 to 2.5 min a corner.

   With ``--regulator`` the blocks bench makes these runs alone and fails
   when a figure misses one of the regulator's own budgets: 95 ps of ring
   TIE, 50 mV of pass margin, 45 deg of phase margin, 2 mV of load
   regulation and 0.05 V/V of line regulation. The sign-off's circuit
   fault, the decoupling placed at m = 12 in place of 1200, is judged on
   the supply bench's ripple row (6.8).

   The start figures of 4.1 come from the regulator start bench, run by
   hand at ss, -40 C, 1.14 V, at tt and at ff, -40 C. The run from EN is
   on the schematic. After START the ring is replaced by its mean current,
   fitted to 100 ns of the transistor ring started from the same regulator
   at the same corner, which reads the first 100 ns of droop 5 to 16 % low.
   Without the start load the regulator overshot to 1.126 V from EN and
   settled after 319 us, and START pulled VRING down by 396 mV, at ss,
   -40 C. The start load is a PMOS switched by START beside an NMOS whose
   gate follows VRING. In the start bench's own runs it draws 1.9 % more
   than the ring at tt, 3.1 % more at ss, -40 C, 1.14 V, 0.4 % less at
   ss_hot, 1.1 % more at ff_cold and 3.4 % less at ff, 125 C, 1.14 V, and
   with START high it leaks 12.2 nA at ff, 125 C.

   The band bench runs the regulator, its start load and the ring as
   orgat_top places them, in band 0, once for each of 10 fixed-seed
   mismatch samples at each corner, and band.py takes t_d from P0's laps 7
   to 17 ns after START. The table gives its figures (whole CI run of
   01b3ae2, schematic, sigma over the 10 samples with n - 1). The
   window's lower end is C = 544.

   ============================== ============== ============== ==============
   Figure                         tt             ss_hot         ff_cold
   ============================== ============== ============== ==============
   C, band 0, 10 samples          573.9 to 615.2 572.5 to 607.3 577.0 to 624.3
   C, mean and sigma              592.9, 13.2    588.4, 11.2    599.0, 14.9
   VRING sigma (mV)               5.00           5.28           4.94
   ============================== ============== ============== ==============

6.2 Captures and counters
   The capture bench sweeps one edge over a lap into both banks. The table
   gives its figures over 10 mismatch samples for the banks of this
   revision, with 7-bit counters and data flops without an output inverter
   (hand runs of the capture bench, ``signoff sim``, schematic). No stamp
   was wrong in any sample.

   ================================ ========== ========== ==========
   Figure                           tt         ss_hot     ff_cold
   ================================ ========== ========== ==========
   Skew between banks (ps)          1.07 to    0.37 to    1.40 to
                                    13.83      21.34      9.48
   Counter outputs after clock (ps) 93 to 98   132 to 137 71 to 74
   ================================ ========== ========== ==========

   The skew stays well inside the 40 ps limit because the bench drives both
   banks from its own sources. At ss_hot with t_d = 44.4 ps two samples gave
   18 edges without a stamp error, and counter A settled 133 ps (3.0 t_d)
   after its clock. One data flop at ff, 125 C, 1.26 V held its output for
   40 ns with the clock low, moving by 31 mV on the low side and 15 mV on
   the high side (by hand). Some data bits still move after the bank's
   toggle bit while the clock is high, up to 142 ps at tt. These are tap
   flops that sample on a tap edge, and the controller reads the words
   half a reference period later. On the earlier banks with 8-bit counters
   the skew at tt was 1.4 to 17.4 ps and the counters settled 101 ps after
   their clock at tt and 143 ps at ss. At ss
   with t_d = 44.4 ps the stamp sweep failed at positions 4 and 12 with the
   earlier counter windows. With those of 4.3 the sweep was repeated at the
   fastest allowed t_d (44.4 ps, C = 900) on the nominal sample by hand
   (``signoff sim`` of the capture bench with the bench's t_d set to
   44.4 ps, decoded by ``benches/stamp.py``). At ss_hot and at ss, -40 C,
   1.14 V, 18 edges over positions 0 to 15 gave no stamp error, and counter
   A settled 140 and 162 ps after P0 (3.2 and 3.7 t_d).

6.3 DCO and divider
   The blocks bench runs the transistor regulator, ring, lap counters and
   DCO with the CLK_OUT driver and its clock-tree load at the code H = C/2N
   of every N, with C from the ring's own t_d in the chosen band. Each run
   counts 14 to 23 half periods, enough to use every tap select over the
   five runs, and counts its CLK_OUT edges against the code, so a DCO that
   stops leaves its N unreached. The lap clock CAS must reach both rails in
   every lap. The table gives the figures of the whole CI run of 01b3ae2 at
   each corner (schematic).

   =============================== ========== ========== ==========
   Figure                             tt         ss_hot     ff_cold
   =============================== ========== ========== ==========
   N reached (of 5)                5          5          5
   Frequency error, N = 4 (%)      -0.006     +0.002     -0.026
   Frequency error, N = 5 (%)      +0.012     +0.096     +0.001
   Frequency error, N = 6 (%)      -0.044     +0.011     -0.041
   Frequency error, N = 7 (%)      -0.014     -0.048     -0.009
   Frequency error, N = 8 (%)      -0.027     -0.029     +0.003
   Half period against code (LSB)  -1.13      -2.52      -0.88
                                   +0.96      +2.36      +0.86
   Edge against its ring step      -0.31      -1.53      -0.59
   (LSB)                           +0.92      +1.41      +0.61
   Lost or extra toggles           0          0          0
   Lap clock CAS low (V)           -0.010     -0.012     -0.006
   Lap clock CAS high (V)          1.214      1.156      1.270
   Selects used                    16         16         16
   Request latency (half periods)  4          4          3
   Set-up for HI (ps)              1909       2417       1058
   CLK_OUT delay on VDD (ps/mV)    -1.63      -2.06      -1.02
   Static offset, iobuf (ps)       +15.6      +21.5      +11.7
   Wall time, DCO runs (s)         2516       2369       2724
   =============================== ========== ========== ==========

   The frequency is counted in half periods, with each end edge moved back
   by its dither state and its own tap delay. The runs start from a running
   ring, because a regulator started from its operating point drifted the
   ring by 0.2 to 0.7 % during a run. The half-period error against the
   code is the DCO's tap error, which the model takes as its own. The
   static offset comes from the iobuf run with fbdiv replaced by one toggle
   flop, so fbdiv's eight-flop load on CKF is not in it. Where the
   armings of two runs race for HI (section 4.14 of the design failures),
   the set-up is the middle of the band between the latest arming that
   kept the old code and the earliest that took the new, 1187 to 2632 ps
   at tt, 1687 to 3147 ps at ss_hot and -67 to 2183 ps at ff_cold.

   The shift runs add fbdiv and make a lag, a lead and a kick at N = 4 and
   8 from the controller's own code words. The table gives the error of
   the CKR edge that each should place (LSB, same CI run).

   =============================== ========== ========== ==========
   Case                            tt         ss_hot     ff_cold
   =============================== ========== ========== ==========
   Lag, N = 4                      -0.07      +7.61      +0.26
   Lead, N = 4                     +1.02      +0.07      -0.49
   Kick of +2N, N = 4              -0.32      -0.23      +0.32
   Lag, N = 8                      +0.20      +2.48      +0.12
   Lead, N = 8                     +2.64      +1.96      +0.62
   Kick of -2N, N = 8              +2.99      -0.63      -1.44
   =============================== ========== ========== ==========

   At tt and ff_cold the lag of these runs, 0.4 of a reference period
   with M = N/2 from the base code C/2N, lands within 0.26 LSB with the
   controller's count of half periods (4.4); the start from the preset on
   the whole top is in 6.6. At ss_hot the lag at N = 4 still misses by
   7.61 LSB, about a tenth of a half period, not traced. The kick of +2N
   at tt, N = 4 carries one half period of 67.7 LSB against a floor of 73,
   and at ss_hot the lag and lead at N = 8 one of 33.9 LSB against 35.

   With 16 tap phases at t_d = 60 ps from kit buffers (benches/dco.sp, tt)
   every half period was HI or HI + 1 within 0.22 LSB at N = 4 and 8, and the
   mean over a dither cycle matched H within 0.0005 LSB. fbdiv gave the
   expected counts with one drop of M per REQ toggle, with 179 to 200 ps from
   CKF to CKR. These runs were made before the tap buffers were added. At
   t_d = 44 ps half periods were off by up to 0.74 LSB, and this has not
   been run again.

   On the ring's own taps (benches/ring_dco.sp, static H = 41.875, hand
   runs) the present ring at tt gave t_d = 70.1 ps and 24 CKO edges in
   75 ns, none lost or extra, with half periods of 41.23 to 42.46 LSB. On
   the previous ring no toggle was lost at tt and ff_cold, and every half
   period was HI or HI + 1 within -0.73 to +0.86 LSB (tt) and -0.71 to
   +1.12 LSB (ff_cold) once VRING had settled. At ss_hot three toggles
   were lost in the first 43 ns while VRING settled from initial conditions
   taken at tt, and none after.

6.4 Real-number model
   The model (model/orgat_model.sv) holds timing models of the ring,
   regulator, captures, DCO and divider around the real orgat_ctrl, and its
   assertions check lock against the true error, period safety and the code
   range. The blocks bench runs it with the parameters it measures at the
   same corner. The table gives the model's figures from the blocks bench
   in the whole CI run of 01b3ae2. A fallback figure of
   about 60 us is the length of a run in which the loop did not hold lock,
   so the true lock time is longer.

   =============================== ========== ========== ==========
   Figure (model)                  tt         ss_hot     ff_cold
   =============================== ========== ========== ==========
   Fallback lock, N = 4 (us)       60.0       60.0       60.0
   Fallback lock, N = 5 (us)       60.0       60.0       60.0
   Fallback lock, N = 6 (us)       60.0       60.0       60.0
   Fallback lock, N = 7 (us)       60.0       60.0       60.0
   Fallback lock, N = 8 (us)       60.0       60.0       16.5
   Bandwidth, N = 4 (MHz)          1.625      1.648      1.621
   Bandwidth, N = 5 (MHz)          1.597      1.513      1.674
   Bandwidth, N = 6 (MHz)          1.590      1.450      1.598
   Bandwidth, N = 7 (MHz)          1.754      1.805      1.746
   Bandwidth, N = 8 (MHz)          1.835      2.335      1.814
   Peaking, worst over N (dB)      1.17       1.50       1.23
   Ripple TIE at N = 8 (ps)        73.2       183.2      66.9
   Runs with a failed assertion    29         81         9
   DCO set-up for HI (ps)          1909       2417       1058
   =============================== ========== ========== ==========

   The bandwidth misses 1.5 to 2 MHz at ss_hot, N = 6 and 8. It is not a
   smooth function of t_d: over the +-2 % of t_d that mismatch gives C
   (6.1) it spans 1.47 to 2.04 MHz
   across the corners, so the gain table of 4.5 does not hold it within
   its limits (Design failures, section 5.21).
   The fallback loop holds lock within 60 us only at ff_cold, N = 8
   (16.5 us, against 12 us). The CLK_OUT
   edges of the ring-and-DCO runs sit +40 to +49 ps late on even selects
   and 57 to 73 ps early on odd selects at ss_hot, and within -36 to +34
   ps at tt, against a straight-line fit to the ring. The feedback edge
   moves to another tap almost every cycle, so the fallback's one-bit sign
   sees +-0.5 to +-1.5 LSB of this pattern, and overshoot bursts put
   single edges past 150 ps. The captures do see this error, because CKR
   comes from CLK_OUT. With the pattern set to zero the model's fallback
   locked within 6.7 to 11.5 us at tt (earlier DCO rule), so the even and
   odd tap paths of the DCO must be matched. A match in the ring's tap
   buffers halved the pattern at tt and ss_hot but let the DCO's arm
   window close after a select change at ff_cold, and it was not taken
   (Design failures, section 4.10). Every failed assertion is in a
   fallback run (the lock mean, and at N = 8 the code range, where a 10 %
   fast start from C = 570 puts H below CODE_MIN). The ripple TIE is the
   part that repeats with the 2 MHz ripple. Here it is taken with the
   blocks bench's own DCO figures; the supply bench's figure, which the
   specification's row takes, is in 6.8.

   The model's earlier figures, with the typed tt test parameters of its
   own unit tests (the first ring's figures, with 24 dB of rejection at
   2 MHz), are given below for comparison. They are not a corner of this
   design.

   =============================== ======= ======= ======= ======= =======
   Figure (model, test parameters) N = 4   N = 5   N = 6   N = 7   N = 8
   =============================== ======= ======= ======= ======= =======
   Fallback lock from 10 % (us)    8.42    8.34    8.67    8.25    8.77
   Bandwidth (MHz)                 1.787   1.785   1.777   1.794   1.781
   Peaking (dB)                    1.16    1.24    1.00    1.06    1.19
   =============================== ======= ======= ======= ======= =======

   With the same parameters the 2 MHz ripple gives 194.1 ps of TIE at
   24 dB of rejection and 107 ps at 30 dB. A whole run of the model's
   runner takes 2 min 19 s on one core.

   The model leaves out the following: lap counters that have not settled
   (the taps are a clean thermometer code), tap error at the captures (the
   DCO's tap error is an even and odd pattern sized from the DCO bench),
   the regulator's loop dynamics (a VDD step passes through the line
   sensitivity at once, and the ring's start causes no droop), the
   frequency dependence of the ripple rejection, changes in the
   REF_CLK-to-CKI and CLK_OUT-to-CKR delays, a ring that starts with other
   than one wavefront pair, the DCO's arm windows (no toggle is lost) and
   fbdiv's own clock (it counts on CLK_OUT). Its noise is white and is off
   in the figure cases.

6.5 Logic bench and reset test
   The controller's self-checking bench (tb/logic_tb.sv) closes its loops
   around the model in Icarus and takes about 11 min. It runs the model
   with tt parameters of the blocks bench (t_d 70.0 ps, C 571, a set-up of
   3648 ps from REQ to an arming that takes HI, and half periods -1.13 to
   +0.98 LSB off the code), typed into benches/logic.py before the DCO's
   lap-clock inverter became an inv4. The blocks bench now gives t_d
   67.3 ps, 1909 ps and -1.13 to +0.96 LSB at tt (whole CI run of
   01b3ae2). With the figures of an earlier run (2499 ps, -1.16 to
   +0.91 LSB) a hand run of the bench reported 422 failed checks in 27
   cases, and fallback_fast_n7, one of the two cases that the logic fault
   is judged on, failed on the clean controller, so the typed figures
   were kept. In the
   whole CI run of 01b3ae2 it reported 520 failed checks in 28 of its 92
   cases. The reset test (tb/reset_tb.sv)
   found no unknown output, and the controller's unit bench passes 1056
   checks. The one-shot cases from acquisition lock after edge 7 for N = 4
   to 7 and after edge 10 for N = 8 within 112.1 ps, oneshot_preset_n8
   makes its second shift (1877 ps after the first) and locks after edge
   10, and the four band-end one-shot cases lock after edge 7 within
   83.7 ps. From the preset with the feedback 2 ns late or early at the
   first comparison, the cases at N = 4 to 8 lock after edge 8, but the
   2 ns lead at N = 8 after edge 10 (189 and 238 ps left by its shift,
   which the tracker removes) and the 2 ns lag at N = 5 after edge 11
   (688 ps left, second shift), which fails; the 2 ns lag at N = 4 lands
   at -12 ps. From the preset with SETTLE 0 and the first comparison 28 to
   31 LSB late after a cycle of about half a period, the cases at N = 8
   and 4 take C 571 from the two counts after that cycle, shift after the
   fourth edge and lock after edge 9 within 138.2 ps. The case with three in-window errors and one outside
   never raises LOCK and now fails one lock-mean assertion (182.2 ps),
   on the mean of four errors that holds the injected 450 ps error while
   LOCK still stands. The watchdog cases reset the DCO 4, 9, 14 and
   19 edges after the first load and set CAL_FAIL at 19. The table lists
   the cases and their results in that run.

   ============================================ ======================================
   Case                                         Result
   ============================================ ======================================
   One-shot from PRESET, N = 4 to 8             pass, N = 8 after a second shift
   One-shot from C, N = 4 to 8                  pass
   One-shot from PRESET, 2 ns late or early,    9 of 10 pass, the 2 ns lag at N = 5
   N = 4 to 8                                   locks after edge 11
   One-shot from PRESET with SETTLE 0, 28 to    8 of 8 pass, LOCK after edge 9
   31 LSB late after a half cycle, N = 4 and 8
   Start phases over the reference period       10 of 16 pass, the others raise LOCK
                                                with 151 to 169 ps among its errors,
                                                or after edge 11
   Fallback from +-10 %, every N                3 of 10 pass, LOCK stands with up to
                                                198 ps in the others
   CKR at T_ref/2 +- 200 ps                     3 of 4 pass
   Change of N (three sequences)                2 of 3 pass, N 7 to 5 in 4-6-7-5-6-8
                                                locks at edge 10 with 212 ps
   Lock rule, three in-window errors and one    fails, LOCK never rises, but one
   outside                                      lock-mean assertion fires (182.2 ps)
   Feedback stopped while locked                pass, restarts at 4, 9, 14 and 19
                                                edges, then CAL_FAIL
   No feedback after the release                pass, same counts
   Ring that fits no band                       pass, CAL_FAIL, no CLK_OUT edge
   Ring at the ends of band 0's window          6 of 8 pass (every one-shot case)
   60 mV supply step held in lock               fails, 524 and 665 ps while LOCK is
                                                high (listed miss)
   60 mV supply step, fall and relock           fails, LOCK rises 54 and 51 edges
                                                after its fall, against eight
   Capture skew 60 ps                           fails, 158 to 241 ps while LOCK is high
   Registers                                    8 of 9 pass, MODE 0 after MODE 1
                                                holds LOCK with 174.7 ps
   10^5 locked edges with noise                 pass, no false fall at 2W
   ============================================ ======================================

   The model's DCO takes HF at the first arming after a request and HI
   only at armings the set-up time after it, as the transistor DCO does
   (Design failures, section 5.15). With a fixed latency of 4 half periods
   in its place the same bench failed 57 of its cases with 730 checks, most
   of them in the one-shot shift. The one-shot shift from PRESET at N = 8
   has no exact count of half periods (4.4) and still misses by one
   lengthened half period, so that case locks after the second shift. The DCO's select-dependent half
   periods (6.4) hold the fallback loop and the locked errors up to 2 LSB
   away from the code. The 60 mV step moves the ring by about 3.8 LSB a
   cycle through the regulator's line sensitivity and CLK_OUT by a further
   95 ps through the direct paths, so the first two errors after the step
   exceed 150 ps before any correction can act. With the fallback sign
   flipped (the logic fault) the fault's two cases, fallback_fast_n7 and
   fallback_fast_n8, fail, and both pass without it (hand runs of this
   revision; the CI run's fault stage caught it too).

6.6 Closed loop
   The loop bench runs the specification's two-run form at N = 8 on plain
   ngspice decks. The settling run has a behavioural ring, DCO, lap
   counters and fbdiv fitted to transistor runs of the ring, DCO and
   divider at the same corner, with the regulator, both captures and iobuf
   as transistors (687 transistors in the deck). The ring is an analog
   phase integrator on VRING whose stage delay follows VRING with the
   sensitivity fitted at the corner (-0.344 %/mV at tt) and whose current
   follows its delay, so the transistor regulator is in the loop. The lap
   counters are XSPICE flops clocked through the tap bridges and released
   by the same RUN crossing that starts the phase. Only the controller,
   DCO and fbdiv run in d_cosim, because two output batches in one call of
   d_cosim withdrew the first batch's changes when the ring and counters
   ran there (Design failures, section 7.13). Every tap, every counter bit
   from its first word and every logic output is checked against the run,
   and a lost or extra update fails it. The run starts from the preset
   code C/2N, taken at the regulator's own VRING, with SETTLE 0, so the DCO
   is released one edge after START, and runs 32 reference cycles. The
   reference keeps its 40 ns grid through START and the release, and only
   the first comparison's rising edge is moved to put CKR 2 ns late, so
   the cycle counted before it holds about half a period. The ten-cycle run has every
   analog block as transistors and starts in tracking with CKR about 300 ps
   late. Its preset is taken from the lap time measured in a pre-run of the
   same deck. The loop4 bench makes the settling run again at N = 4,
   where a reference period holds the fewest half periods to carry the
   one-shot shift. The table gives the figures that the whole CI run of
   01b3ae2 printed (schematic blocks as above). The ten-cycle run is made
   at tt only.

   ============================== ============== ============== ==============
   Figure                         tt             ss_hot         ff_cold
   ============================== ============== ============== ==============
   Shift, N = 8: C, code (LSB), M 592, 54.58, 3  589, 54.32, 3  597, 54.98, 3
   Shift landing, N = 8 (ps)      3              50             -53
   LOCK pin, N = 8                after edge 9,  after edge 9,  after edge 9,
                                  held           held           held
   lock_cycles, N = 8             6              6              6
   Error after lock, N = 8 (ps)   53.8           108.2          64.7
   Shift, N = 4: C, code (LSB), M 592, 127.47, 2 589, 126.87, 2 597, 128.45, 2
   Shift landing, N = 4 (ps)      -16            61             -53
   LOCK pin, N = 4                after edge 9,  after edge 9,  after edge 9,
                                  held           held           held
   lock_cycles, N = 4             6              6              6
   Error after lock, N = 4 (ps)   42.6           101.9          73.8
   VRING excursion (uV)           0.026          0.032          0.111
   Settling run, N = 8 (s)        2633           2366           2760
   Settling run, N = 4 (s)        2093           1811           1553
   Ten-cycle run                  8 edges every  not made       not made
                                  cycle, right
                                  sign
   Static error (ps)              -227.3
   Period jitter (ps p-p)         766.7
   Power (mW)                     3.89
   Model agreement (%)            181.2
   ============================== ============== ============== ==============

   Every settling run starts from the preset with SETTLE 0 and CKR 2 ns
   late (held errors of 28 to 30 LSB), after a counted cycle of about half
   a period. The first count after START is that short cycle, so the shift
   waits until two whole counts agree, on the fourth edge after the
   release, and the first four port errors carry the lag. The fifth falls
   within the shift, and from the sixth edge every error stays within
   150 ps: at N = 8 and tt 2001, 1967, 1944, 1993 and 2913 ps, then 3, 30,
   9, 2, 43 ps and on within 54 ps to the 32nd edge. At N = 4 and tt the fifth error was
   -4380 ps, then -16, -20, 25 ps and on within 43 ps. The shift's
   landing is the port error at the sixth edge, taken against the nearest
   CLK_OUT edge. No run lost or added an update, over 1183 to 1201 ring
   laps. The ring's START-to-P0 delay at
   ff_cold (90.7 ps) covers the bridge, d_cosim and half-stage path to the
   phase (87 ps), so the behavioural ring starts on time at every corner.
   N = 5, 6 and 7 are not run on transistors in this revision; the logic
   bench's model runs every N (6.5).

   The settling runs' ring and DCO are behavioural. On the whole top on
   transistors (orgat_top on the schematic with the controller of 01b3ae2
   at its ports, the settling runs' start at N = 8, to the eleventh edge
   after the release; a hand run outside the benches, not in CI) the
   start fails at ss_hot: neither the shift nor the second shift lands,
   and LOCK does not rise by the eleventh edge. At tt the first shift
   lands a lengthened half period late, so lock comes only after the
   second shift; at ff_cold the errors from the sixth edge lie close to
   150 ps, some just over it (Design failures, section 5.23).

   The ten-cycle deck holds 2512 transistors (72 of them in the bench's kit
   cells). Its pre-run at tt measured a lap of 1079.6 ps against 1079.3 ps
   in the ring fit and gave the start code 37.0469 against 37.0625. The
   first comparison saw CKR 301 ps late and moved the code to 36.9766,
   across an integer, and the port errors of the ten cycles were 297, 781,
   630, 413, 185, -45, -405, -420, -386 and -292 ps (whole CI run of
   01b3ae2). The ring phase between CKI and CKR, from the run's own
   waveforms, went from 4.47 to 11.61 LSB at the second edge: the DCO took
   the new HF (125/128) with the old HI (37) for several half periods, a
   whole LSB each, because HF reaches it unlatched while HI waits for its
   latch (dco-h-edge in the pending list). Every cycle held 8 CLK_OUT
   edges and a feedback edge. The static error is the mean of cycles 5 to
   10 at tt on the schematic ring (the specification's row is stated at
   ss_hot on the extracted ring), and the bench prints its magnitude as
   static_error_schematic_ps. The period jitter covers every output period
   after the first comparison of a noiseless run, so it holds the dither,
   the corrections and the tap error, and no random jitter; here it holds
   the step across the integer. The power is the mean supply power of the
   transistors (2.955 mW) plus an estimate of the controller's (0.932 mW,
   from its synthesised netlist of 26587 cells on the kit's typical
   Liberty with an activity of 0.15 and 4 fF a cell). The bench printed
   ten_wall_s = 3078 for the ten-cycle pre-run and run. The lock transient
   in doc/lock_transient.png is drawn by benches/plot_lock.py from the
   settling run at tt of the same CI run. Its LOCK pin reads high at the
   start, before the logic drives it, and then stays low until it rises
   after edge 9.

   After the ten-cycle run the bench runs the model's ten-cycle case from
   the same start: the same N, preset code and first CKR lag, t_d from the
   lap in the deck, the ring fit's t_d of every band, VRING and current,
   and the half periods of the run's own CKO edges (-0.38 to +0.46 LSB off
   a whole step). The static offset (-4.2 ps) is taken from the run's
   first comparison, and the capture lead (9.7 ps) from the run's own
   stamps (Design failures, section 7.10). The bench does not measure the
   DCO's request timing, so the model keeps its count of half periods and
   is run at 2, 3 and 4 half periods, and the worst is taken. In that
   count the model takes HI and HF together, so it does not carry the
   step across the integer: its errors were 297, 243, 149, 95, 41, -14,
   -29, -83, -42 and -57 ps at every latency, and the agreement is 181.2 %
   of the 297 ps step, its largest difference at cycle 2.

6.7 Crossings
   The shortest bench of each block was run once by hand, outside CI, at
   the crossings that the specification's ranges allow. The first two are
   ss MOS at 1.14 V and -40 C with wcs passives, and ff MOS at 1.14 V and
   125 C with bcs passives. The passive crossings are ss MOS with bcs
   passives at 1.14 V and 125 C, and ff MOS with wcs passives at 1.26 V
   and -40 C. The regulator-and-ring rows, from t_d to the ring's TIE,
   come from runs of the present regulator (blocks.py --regulator by hand
   with the crossing's header). The other rows come from runs of the
   earlier regulator and controller, whose VRING was 17 mV lower at ss,
   -40 C (0.959 V) and 4 mV higher at ff, 125 C (0.798 V), and were not
   run again. At
   ss, -40 C the DCO sweep, the loop bench's fits and settling run and the
   capture bench were run after the change of operating points in
   section 7.11 of the design failures, the DCO sweep on the DCO whose
   lap-clock inverter is an inv4 (section 4.14 of the design failures).
   The ff, 125 C column's other rows were made with the earlier inv1
   there. The table gives the figures (schematic, and model where it says
   so).

   =============================== ============ ============ ============ ============
   Figure                          ss, -40 C    ff, 125 C    ss, bcs      ff, wcs
                                   1.14 V       1.14 V       passives     passives
   =============================== ============ ============ ============ ============
   t_d band 0 (ps), C              63.5, 630    56.4, 710    54.0, 740    79.6, 503
   VRING (V)                       0.976        0.794        1.017        0.767
   Pass margin (mV)                68.6         192.3        -29.9        396.9
   Rejection at 2 MHz (dB)         -30.6        -39.1        -24.1        -40.5
   Line regulation (V/V)           0.033        0.035        0.061        0.022
   Ring TIE, 2 MHz ripple (ps)     85.4         26.5         116.6        35.6
   Capture skew, 10 samples (ps)   27.4         15.5         not run      not run
   N reached (of 5)                5            5            not run      no band
   DCO half-period error (LSB)     -2.62, +2.48 -0.96, +0.88 not run      not run
   Lap clock CAS low, high (V)     -0.015,      not run      not run      not run
                                   1.158
   Lost, extra toggles             0, 0         0, 0         not run      not run
   Fallback lock (us, model)       not run      9.4 to 22.3  not run      not run
   Bandwidth (MHz, model)          not run      1.80 to 1.94 not run      not run
   Ripple TIE (ps, model)          fails (over  57.6         not run      not run
                                   150)
   Settling run, N = 8             edge 7,      edge 4,      not run      not run
                                   102.8 ps     88.5 ps
   =============================== ============ ============ ============ ============

   At ss, -40 C the DCO sweep (run dco_ss_cold_lowv, one worker, 2807 s)
   settled in band 0 with t_d = 67.73 ps, C = 590.6 and VRING 0.9594 V.
   Every N was reached, with frequency errors of -0.0002, +0.061, -0.075,
   -0.058 and -0.036 % for N = 4 to 8, known to 0.18 %. The half periods
   were off their code by -2.67 to +2.59 LSB, more than twice the
   -1.11 to +0.97 LSB at tt, the request latency was 4 half periods and
   all 16 selects were used. From tap node to CLK_OUT the path took
   1198 ps against 839 ps at tt. The loop bench's fits (run
   loop_ss_cold_lowv_n8) gave band 0 with t_d = 67.68 ps, C = 591.0 and
   308.5 ps from START to P0, and the delay fit gave code 36+120/128,
   437.9 ps from tap to CKO, 337.4 ps from CKO to CKF, 257.6 ps from CKF
   to CKR, 162.8 ps from CA to the counter outputs, 417.8/430.1 ps from
   REF_CLK to CKI and a static offset of -59.2 ps. In the settling run
   (N = 8, 3576 s) every port error stayed within 150 ps
   from edge 6, LOCK rose at edge 7 (425.7 ns) and held to the end, and
   the error after lock was 102.8 ps (limits 10 cycles and 150 ps). The
   capture bench (run capture_ss_cold_s10, ``signoff sim`` at ss_hot with
   the temperature at -40 C, 10 mismatch samples) gave a figure for every
   sample. Sample 1, which had failed, gives a skew of 13.8 ps, and the
   others agree with the earlier run within 0.02 ps. The skew is 0.88 to
   27.4 ps, the worst in sample 9 (limit 40 ps), and RSTN rises 89.0 to
   97.3 ps ahead of CA. Of the model's rows only the ripple row was run
   at this crossing, and it fails (over 150 ps).

   The same benches were run at tt to check that the change of operating
   points leaves their figures alone. The delay fit (run loop_tt_n8) gave
   every figure of the CI run to the printed digit. Capture samples 1 and
   2 gave skews of 10.52 and 2.84 ps against 10.522 and 2.84 ps, and
   93.665 and 92.279 ps from RSTN to CA against 93.674 and 92.294 ps. The
   DCO sweep (run dco_tt, one worker, 3045 s) gave t_d = 70.201 ps against
   70.200 ps, N reached 5, frequency errors within 0.003 % of the CI run's
   at N = 4, 5, 6 and 8, half-period errors of -1.108 to +0.970 LSB against
   -1.127 to +0.984 LSB, and supply slopes of -1.609 and -0.615 ps/mV
   against -1.592 and -0.607 ps/mV. At N = 7 the code C/2N lies within
   0.001 LSB of a rounding step, so the code came out one fraction step
   lower (40.6953) and the error was -0.007 % against -0.024 %. The small
   differences come from the unpowered logic, which is now held at the
   operating point at t = 0 instead of being solved with the run's own
   inputs.

   At ff, 125 C, 1.14 V every row of the earlier runs is met except
   fallback lock, which misses 12 us at N = 4, 5 and 8. The settling runs
   at N = 4 are in 6.6.

   With bcs passives at ss the reference lifts VRING by 87 mV over
   ss_hot, which puts the pass device into triode, and with wcs passives
   at ff it lowers VRING by 40 mV under ff_cold, so band 0 runs at
   79.6 ps and no band fits (CAL_FAIL). The cause is the bias core, whose
   NMOS pair runs in strong inversion, so its current goes as about
   R^-1.5 rather than 1/R, and the divider multiplies what that moves on
   VF by 2.36 (Design failures, section 2.16).

   The ring-and-DCO sweep with the lap counters on CA and CB was run by
   hand on this revision at ss, -40 C, 1.14 V with wcs passives (run
   fixed_ss_cold, two workers). Its operating point needs the sparse
   solver there (section 4.14 of the design failures). Band 0 gave
   t_d = 67.74 ps and every N was reached, with frequency errors of
   -0.020, +0.070, -0.070, -0.063 and -0.042 % for N = 4 to 8, known to
   0.19 %, no lost or extra toggle and a set-up for HI of 2255 ps. The lap
   clock CAS reached -0.015 and 1.158 V in every lap. Against the ring step
   that its code asks for, every CLK_OUT edge lay within -0.92 to
   +1.90 LSB over 16 selects. The shift runs missed their feedback edge by
   +8.38 LSB (lag) and -1.63 LSB (lead) at N = 4 and by +4.46 LSB (lag)
   and -1.99 LSB (lead) at N = 8. The kick of +2N at N = 4 missed by
   +3.66 LSB, and the kick of -2N at N = 8 by +1.50 LSB, with a shortest
   half period of 34.04 LSB against a floor of 35.

6.8 Supply bench
   The specification's ripple row is judged by a short bench of its own
   (benches/supply.py), so that a fault in the regulator is caught by the
   row it moves at every corner. At its corner it makes the blocks bench's
   regulator-and-ring runs and its iobuf run, then one transistor run of
   the regulator, ring, DCO and CLK_OUT driver (loaded with sg13g2_buf_8
   and 100 fF) at a static code of 33 LSB, which moves the select by one
   tap an edge, so every select is visited. VDD steps by 10 mV after 18
   measured edges, and the run gives the direct paths' supply sensitivity
   (ring node to CLK_OUT against VDD) and the tap spread (each select's
   offset from the edges' straight line). The model's ripple case then
   runs at N = 8 with these figures. The DCO's request set-up time is not
   measured by this bench: over the 1905 to 3648 ps that the ring-and-DCO
   sweep gave at the three corners before the lap clock's inverter became
   an inv4 it moved the ripple figure by 4 ps at most, so 2800 ps is
   passed. The table gives the figures of the whole CI run of 01b3ae2
   (schematic and model), and the fault's from the same run's fault stage.

   =============================== ========== ========== ==========
   Figure                          tt         ss_hot     ff_cold
   =============================== ========== ========== ==========
   Ring TIE, 2 MHz (ps)            36.8       37.7       40.9
   Direct path on VDD (ps/mV)      -1.59      -2.30      -1.00
   Tap spread (LSB)                0.89       2.11       0.88
   Ripple TIE at N = 8 (ps, model) 70.3       273.7      66.8
   TIE without ripple (ps, model)  184.3      451.2      199.2
   With the regulator fault (ps)   1033.5     1015.1     1258.0
   Wall time of its runs (min)     5.5        4.9        7.0
   =============================== ========== ========== ==========

   The ripple row fails at ss_hot, where the model's lock-mean assertion
   fired 7 times, already in the window without ripple. The figure moves
   with t_d, from 57 to 121 ps over +-2 % of t_d at the three corners,
   and with where H falls between integers (Design failures, section
   5.21). The regulator fault (the decoupling's multiplier at 12) takes
   the rejection at 2 MHz to -9.5 to -11.2 dB and the ring's own TIE to
   816 to 913 ps, but the fault cannot be judged while the row fails
   without it. The ripple figure also
   depends on the DCO's tap error: with the tap error of ss_hot at the
   ring of tt the model gave about 300 ps, so the bench measures the tap
   spread at its own corner.

6.9 Random jitter
   Random jitter is an estimate, because ngspice has no periodic noise
   analysis and its devices are silent in a transient. The jitter script
   (model/jitter.py) takes the ring's impulse sensitivity from 42 kicks of
   +-1 fC on three stage nodes in one transient of the ring on its
   regulator (halving the charge halved the shift within 1.7 %), and each
   device's white and flicker noise from .noise runs of every stage held at
   48 bias points over one lap. The regulator's output noise enters through
   the ring's measured delay sensitivity to VRING, and the tap buffers, the
   CLK_OUT driver and the reference input buffer add their own terms. The
   phase noise is scaled to 200 MHz, shaped by the sampled tracking loop's
   error transfer at N = 8 (the reference buffer's term by its closed-loop
   transfer), and integrated from 10 kHz to 12.5 MHz. The reference source
   itself is taken as noiseless. In fallback the one-bit loop is linearised
   for a dither of +-2 LSB (Kp = 1/2 and 2N Ki = 1/4), whose peak of about
   27 dB near 4 MHz sets most of that figure. The blocks bench runs the
   script at every corner, and the table gives the whole CI run of
   01b3ae2 (schematic and estimate).

   ================================ ========== ========== ==========
   rms jitter at 200 MHz (ps)       tt         ss_hot     ff_cold
   ================================ ========== ========== ==========
   Ring, white noise                4.10       4.22       4.03
   Ring, flicker noise              8.85       9.56       8.07
   Regulator (VRING)                13.43      10.84      15.28
   Tap buffer                       0.25       0.40       0.07
   CLK_OUT driver                   0.03       0.06       0.02
   Reference input buffer           0.11       0.20       0.07
   Tracking, total                  16.60      15.07      17.74
   Fallback, total                  15.87      16.82      14.52
   ================================ ========== ========== ==========

   The limit is 30 ps at tt (stretch 22 ps), and the budget gave the ring
   15 ps, the regulator and reference 10 ps and the buffers 5 ps. The
   regulator's share is over its line: its output noise from about 30 to
   300 kHz comes from the error amplifier's load mirror and the filter
   resistor, the ring's sensitivity of 0.37 % a mV at tt multiplies it, and the
   loop's error transfer is still rising there. The estimate takes each
   stage's noise as quasi-static at its bias point, each device's flicker
   noise as fully correlated over a cycle, and the sampled loop's transfer
   as continuous. The DCO's multiplexer, toggle flop and fbdiv are not in
   the buffer term. The phase noise by source at tt is plotted in
   doc/random_jitter.png, drawn by ``model/jitter.py --plot`` from a tt
   run of the revision before the lap clock's inv4 (18.45 ps tracking).

7 Open items
------------

Every row of the specification that is not met or not measured, and every
part not built yet, stands in the pending list of the sign-off
configuration, which CI prints after every run.
