.. ===========================================================================
.. design_failures.rst         Design failures met and their fixes
.. ===========================================================================

Design failures
===============

Each note gives what failed in simulation, the cause and the fix. All runs
were on schematics with junction areas and estimated wire loads.

1 Leaf cells
------------

1.1 inv4 too slow
   At 1.6/2.4 um the inverter gave 60 to 75 ps edges alone and 110 ps behind a
   shared driver, from self-loading and a slow input edge. It was resized to
   3.6/6.4 um in four fingers, which gives 38/40 ps from a kit inv_2.

1.2 dffs set failed with the clock high
   With CK high the internal node stayed low and the output pull-up fought the
   pull-down of QB. A device that lifts the node while set is asserted was
   added (16 to 17 transistors).

1.3 Missing symbol went unnoticed
   xschem exits 0 on a missing symbol and writes a device without pins. The
   Makefile now checks every netlist for one subcircuit and for pinless
   instances.

1.4 Kit symbols drop junction areas
   The kit's MOS symbols put no ad, as, pd or ps in the netlist. Every
   instance now carries its own format line with the kit's pre-layout values.

2 Ring and regulator
--------------------

2.1 Pulse shrank every lap
   With symmetric stage sizes the start gates slowed the main edge, so the
   pulse between the main and reset edges shrank and the ring would have
   stopped. The main edge is now slightly faster and stage 0 trims the pulse
   once a lap.

2.2 Pulse grew too fast
   Too much skew grew the pulse by five stage delays a lap, and stage 0 then
   waited on its cross input (a 230 ps stage). The skew was cut to 3.6 against
   3.2 um PMOS.

2.3 Cross input too late
   Taking stage 0's cross input from node 6 left too little margin and the
   stage slowed past 100 ps. The input now comes from node 4.

2.4 Only eight tap positions
   A forced reset always lands an odd number of stages behind the main edge,
   so taps that are all one inverter cover only eight positions. Even nodes
   now use an inverting tap and odd nodes a two-stage tap. This mix is the
   source of the tap error that grows to about 25 ps at ff.

2.5 MOS band capacitors
   MOS capacitors added more load when switched off than when on. They were
   replaced by MIM capacitors switched at their ground end.

2.6 Regulator in dropout at ss
   The first reference asked for 1.08 V at ss, which is dropout at 1.14 V.
   The reference was lowered to about 0.60 V and the pass device doubled.
   About 110 mV was still left across it at ss, where rejection fell to
   -5 dB at 2 MHz. It was replaced by the present regulator, whose own
   failures follow in 2.8 to 2.10.

2.7 Copy buffer skew broke the DCO
   The CA and CB copy buffers lagged their taps by about 100 ps, and skewing
   each stage toward its rising edge brought the lag to about 30 ps. With the
   faster copy the DCO's toggle flop never switched at tt or ss_hot (a 0.48 V
   glitch on CKO in the loop bench's DCO fit), while it ran at ff_cold. The
   DCO's arm windows had been timed with the slower copy. The copy was put
   back to its balanced sizes, which made CKO run at tt and ss_hot in the
   same fit. The counters then settle close to tap position 4, where the
   stamp rule starts to use counter A, so the DCO's windows should be
   re-timed before the copy is made fast again.

2.8 Reference followed VDD
   In the new regulator the drain of the beta multiplier's degenerated NMOS
   sat on the PMOS diode node. At 125 C the core current moved by 70 % per
   volt of VDD, and VRING followed VDD by 0.12 to 0.19 V/V. A cascode biased
   from two stacked diodes now holds that drain near 0.35 V, and VRING
   follows VDD by 0.023 to 0.042 V/V.

2.9 Start-up leak at ff
   At ff, -40 C and 1.26 V the start-up node SU sat at 0.32 V, so MNST
   leaked current from the core and VRING followed VDD by 0.10 V/V. MPSU
   was lengthened to 8 um and MNSU widened to 4 um, which hold SU near 0 V
   once the core runs.

2.10 Rejection at 2 MHz
   With a high-impedance amplifier the loop crosses over below the
   decoupling's output pole, so at 2 MHz only the pass device's output
   resistance (2.7 to 7 kOhm) against the decoupling and the gate's tie to
   VDD reject the ripple. 60 pF of decoupling gave -3.6 dB, and a zero
   resistor in the compensation loosened the gate's tie. The compensation
   now runs straight from PG to VDD (170 pF) with 1.4 nF of decoupling,
   which gives -32 to -39 dB at every corner and crossing.

2.11 Smaller tap buffers
   Band 0 had to become faster, because at ss, -40 C it gave 98 ps and no
   band fitted. Shrinking the tap buffers for that skewed even against odd
   taps by +-38 ps at ss_hot. The buffers were kept, and band 0 gained its speed from 1.5 times
   wider stages and narrower band switches instead.

2.12 uic emptied the decoupling
   A transient with ``uic`` set the internal gate node of the MOS
   decoupling to 0 V, so the run started with the capacitor discharged. The
   regulator runs now start from ``.ic`` without ``uic``.

2.13 Ring bench operating point at ss, -40 C
   The pseudo-transient operating point of the ring bench drove VRING to
   -1.8 V at ss, -40 C. The preload on VRING is now a resistor-like source
   released at START, and the ring's rest state is given as ``.ic``.

2.14 Regulator started with the ring held
   While START is low the held ring draws no current, so the regulator
   started from EN with only its divider as load (about 30 uA) and 14 deg
   of phase margin at ss, -40 C, 1.14 V (17 deg at tt, 19 deg at ff,
   -40 C). VRING overshot to 1.13 V and came within 1 mV only 319 us after
   EN, against a SETTLE of 96 us. At START the amplifier's small tail had
   to slew the pass gate for a 0.46 mA step, so VRING fell to 0.57 V and
   came back within 1 mV after 66 us, while C was taken again after
   0.64 us. A start load (``ldo_preload``) now draws about the ring's
   current from VRING until START turns it off. It is a minimum-length
   NMOS and PMOS held fully on at VRING. Because VRING is set for one stage
   delay at every corner, the pair follows the ring within about 3 % over
   process and temperature, where a kit resistor would add its own 10 %
   corner. The regulator therefore starts at its loaded operating point
   (85 to 88 deg of phase margin) and only the mismatch is swapped at
   START. At ss, -40 C, 1.14 V VRING no longer overshoots and is within
   1 mV 128 us after EN, of which about 45 us pass before the bias core
   starts. START moves it by 5.4 mV and it is back within 1 mV after 18 us
   (24 us with the ring's current 3 % lower). SETTLE now resets to 3840
   cycles (154 us) and C is taken again 640 cycles (25.6 us) after START.
   The recovery runs draw the ring's mean current from VRING as a model,
   fitted to 100 ns of the transistor ring started from the same
   regulator (``benches/ldo_start.py``, schematic).

2.15 Band 0 below the window under mismatch
   With the kit's mismatch models, band 0's count C fell below the band
   window's lower end of 544 in 4 of 10 samples at ff_cold (522.8 to
   584.2) and in 2 of 10 at tt (536.9 to 591.8), so the band search would
   end in CAL_FAIL with CLK_OUT stopped (band bench, ``signoff sim`` with
   10 samples, schematic). At ff_cold band 0 stood only 15 counts (2.6 %)
   above 544, and C had a spread of 23 counts (20 samples by hand), nearly
   all from VRING (9.5 mV). Over 40 regulator operating points at ff_cold
   the reference VR gave 9.1 mV of that, mostly from the core current
   (MNA against MNB) and the diode MNV, the amplifier's offset 4.2 mV and
   the divider 3.0 mV. VRING also tracked the process about twice as
   strongly as the ring needs, and was only 9 mV higher cold than hot at
   tt, so ff_cold was the slowest corner in band 0 and ss_hot the fastest,
   with ss_hot's pass margin (56 mV) leaving no room to raise VRING there.
   The core, the reference copy, the diode and RR are now four units each
   at the old current density, the amplifier's pair and mirror and the
   divider have four times the area, 7 % of RS is rsil, whose
   +3100 ppm/K lowers the core current hot, and the divider gives
   2.36 VF. VRING is now 30 mV higher cold than hot at tt, the spread is
   4.9 to 5.3 mV of VRING and 10.7 to 14.7 counts (20 samples by hand
   at each corner), and band 0 gives C from 572.5 to 624.3 over the 10
   samples at every corner. At the crossing of ff MOS with wcs passives,
   where no band fits, band 0 moved from C 470 to 503 (VRING 0.753 to
   0.767 V, blocks.py --regulator by hand). A resistor across the diode,
   tried first, cut the process tracking by only 6 to 15 % and lowered
   VRING cold, which left ff_cold at C = 481 and below, so it was not
   taken. The node between the two parts of RS carries a 2 fF wire
   estimate, because an
   ``.ic`` on a node joined only by the kit's resistors made KLU abort the
   ring-and-DCO runs with "out of memory".

2.16 No band with wcs passives at ff
   With ff MOS and wcs passives at -40 C and 1.26 V the reference lowers
   VRING to 0.767 V, band 0 runs at 79.6 ps (C 503) and no band fits, and
   with bcs passives at ss, 125 C it lifts VRING to 1.017 V, which puts
   the pass device 29.9 mV into triode (blocks.py --regulator by hand,
   schematic). The bias core's NMOS pair runs in strong inversion, so its
   current goes as about R^-1.5 rather than 1/R, and the drops on RR and
   the diode follow the resistor corner. A core whose NMOS devices were
   eight times wider, with RS, RR and R1 resized to keep the current, the
   spread and VRING, cut the passives' share of VRING from +83 and -38 mV
   to +49 and -23 mV on the earlier regulator, but its line regulation at
   ss_hot (0.0501 V/V) and at ff, 125 C (0.073 V/V) missed the
   regulator's 0.05 V/V budget and the wcs crossing still fit no band
   (C = 497), so it was not taken. Of what remained on VF, most came from
   the diode, which still sees the whole core current. Not mended.

3 Lap counters and capture
--------------------------

3.1 Slow counters
   Counters of four-stage TSPC flops with the reset in the output stage
   settled in 160 to 210 ps at tt, so a capture at position 4 read a wrong
   lap. The counter flops (cap_dffr, cap_dffs) now take Q from the third stage
   with the reset device alone on Q, and CA is driven harder.

3.2 Slow reset release
   An inv1 and inv4 driving 16 reset gates released in 100 ps, leaving about
   40 ps before the first CA edge. Reset now comes from one inv4 with the
   reset devices on Q only.

3.3 Decoder rejected real codes
   The long setup of a TSPC flop for a falling D leaves runs of 9 to 11 ones.
   The decoder now works from the leading end of the run, clears one bubble
   and accepts runs of 4 to 12.

3.4 Slow capture clock
   inv1 and inv4 into 33 flop clocks gave a 143 ps clock edge. A four-stage
   taper gives 60 ps at tt.

3.5 Counter windows at ss
   Counter A was read at positions 4 to 11 and counter B elsewhere. The
   loop bench's fits put counter A's outputs 4.7 t_d after P0 at ss_hot, and
   the behavioural counters of the settling run, which round that down to
   whole stage delays, changed exactly at position 4. Stamps taken there
   were a lap off, so the settling run at ss_hot swung by about +-2 ns and
   never locked. The encoder now reads counter A at positions 7 to 14 and
   counter B elsewhere, which leaves 2.3 t_d at ss_hot in band 0 and 0.3 t_d
   at ss with the shortest allowed t_d of 44 ps. The settling run at ss_hot
   then locked from the fifth reference edge.

3.6 Edge-order pair moved the settled error
   A tri-state edge-order pair on CKI and CKR, with its bits sampled at
   both edges, read every order right in its own run at every corner. In
   the settling run at tt with the pair in the deck the port error after
   lock stood at +69 to +136 ps, against -35 to +41 ps in the same run
   without it (hand runs, schematic). The cause is not traced, and the pair
   was left out of this revision.

4 DCO and divider
-----------------

4.1 Heavily loaded lap clock
   CA drove 25 flop clocks and arrived about 300 ps late, so ARMQ missed its
   re-timing and half periods came out as 25 and 57 LSB. The DCO now buffers
   CA internally and the ring sees one inverter.

4.2 Re-timing too early
   Buffer plus TSPC clock-to-Q put ARMQ about 280 ps after CA, more than
   4 t_d. The windows are now re-timed by P10 and by the next CA edge, and the
   target fires at 14 + SEL t_d.

4.3 Toggle flop duty
   The TSPC toggle flop's output fell about 30 ps later than it rose, so half
   periods alternated by half an LSB. It is now two static latches with 2 ps
   of skew.

4.4 Slow lap-counter decode
   At t_d = 44 ps the decode of ARM from the count took 650 ps, nearly a lap.
   ARM is now decoded from the next count and registered, with the extra lap
   of the tap carry folded into the load value.

4.5 Half periods at 44 ps
   At t_d = 44 ps half periods are still off by up to 0.74 LSB, from the
   output's rise and fall skew and the slow settling of the bare four-level
   tap multiplexer. Restoring inverters inside the tree are the next step.
   This is open.

4.6 Half periods on the ring's own taps
   With taps from the transistor ring the half periods spread by about
   +-2 LSB. The selected tap drove the bare four-level multiplexer alone,
   and even taps (one small inverter, 108 to 117 ps rise) reached CKO about
   120 ps later than odd taps (two stages, 30 ps rise), so every dither step
   that flipped the tap parity gained or lost about 2 LSB. The shortest tap
   pulses also left runt pulses at the multiplexer output, which lost one
   toggle. Every tap is now buffered by two inv1 at the DCO input, the tree
   is restored by an inv1 and inv4 after its second level, and ARM_B is
   re-timed by P0's buffer instead of the raw CA edge, which gives the late
   fires of SEL 14 and 15 0.3 to 0.6 LSB more room at tt. Hand runs of the
   ring-and-DCO deck (benches/ring_dco.sp, static H = 41.875, 75 ns) gave
   no lost toggle at tt and ff_cold and half periods within -0.73 to
   +0.86 LSB (tt) and -0.71 to +1.12 LSB (ff_cold) of HI or HI + 1 once
   VRING had settled. At ss_hot three toggles were lost in the first 43 ns,
   while VRING settled from initial conditions taken at tt, and none after.
   Note that CKP still trails its tap by about 7 LSB, so the fires of SEL 14
   and 15 reach CKP up to 1.5 LSB after ARM_B falls. They toggle because the
   toggle flop's data path lags ARMSEL by a few gates, which is a margin
   that no bench measures yet.

4.7 Device cuts lost toggles at ss_hot
   The DCO was cut from 1131 to 915 devices with circuit changes only: F
   and T clock-gated through a gate cell instead of hold multiplexers, one
   enable inverter for the H latches, 16-transistor adders with the carry
   buffered every third bit, TSPC flops for SEL and REQ, and a 3-bit lap
   counter loaded from HI[6:4]. At tt its ring-and-DCO runs reached every N
   with half periods within -1.12 to +0.99 LSB. At ss_hot it lost two
   toggles at N = 4 and at N = 6 (blocks bench), so the cuts were not
   taken. Which cut loses the toggles was not traced. A single rank of tap
   buffers, with CKP and CKPB swapped at the toggle latches, was also tried
   and dropped, because the behavioural DCO then differed from the
   transistor DCO by 2.26 t_d at ss_hot against the check's 1.5 t_d.

4.8 Half periods that depend on the select
   With the blocks bench's own parameters the model's fallback loop never
   held lock. The CLK_OUT edges of the ring-and-DCO runs, measured against
   a straight-line fit to the ring, sit +40 to +49 ps late on even selects
   and 57 to 73 ps early on odd selects at ss_hot (up to +-1.5 LSB), and
   within -36 to +34 ps at tt. The feedback edge moves to another tap
   almost every cycle, so the fallback's one-bit sign sees +-0.5 to
   +-1.5 LSB of this pattern, which gives overshoot bursts with single
   edges past 150 ps. With the pattern set to zero the model's fallback
   locks within 6.7 to 11.5 us at tt. The captures see this error, because
   CKR is taken from CLK_OUT, so it is not a hidden bias. The even and odd
   tap paths must be matched in the DCO to close the fallback row. This is
   open.

4.9 Slow even taps in the DCO, a fix tried and not taken
   Probes of the ring-and-DCO deck (N = 5, 30 ns from the blocks bench's
   warm state, every node saved) placed most of the pattern of 4.8 in the
   DCO's tap buffers. An even tap is driven by one small inverter in the
   ring and rises in about 210 ps at ss_hot (10 to 90 %), against 65 ps
   for an odd tap (155 and 60 ps at tt). Each inverter after it starts
   late, by 31 ps in the first tap buffer, 26 ps in the second and 16 ps
   in the restoring inverter after the second mux level. From P to CKP an
   even tap took 752 ps and an odd tap 668 ps at ss_hot, and 506 and
   484 ps at tt. Taps 0 and 10 were another 30 to 40 ps late, because each
   also clocks an arm flop.

   A DCO with the even taps' first buffer skewed low (0.8 um n, 0.2 um p),
   the arm flops clocked through two inv1 behind TD0 and TD10, and wider
   restoring inverters after the second level (1.2 um p, 0.4 um n) was run
   by N from the warm states of the whole CI run of 6c2aaf3 (1139 devices
   against 1131). It lost no toggle. At ss_hot the tap error fell from
   2.1 to 3.3 LSB to 0.8 to 1.5 LSB, but at tt it stayed near 1.2 LSB and
   at ff_cold it grew from 0.9 to 1.3 LSB to 1.2 to 1.7 LSB, because the
   ring's own even taps lead the odd ones by about 30 ps at tt and 60 ps at
   ff_cold at P, which the slow even path of the present DCO partly
   cancels. With -0.96 to +1.20 LSB of half-period error at ss_hot the
   model's fallback case still held no lock within 60 us at any N. The
   first version, without the wider restoring inverters, lost 8 toggles at
   N = 7 at ss_hot. There the select change reaches the first mux level
   about 175 ps after TD14 falls, the earlier even edge cut tap 14's low
   phase at MUXO from 233 to 169 ps, and it did not toggle. That fire has
   little margin in the present DCO too. The whole ring-and-DCO sweep was
   not run on the final version, so it was not taken. The even and odd
   taps must be matched at their source, in the ring's tap buffers, and
   the DCO's path after them kept equal for both.

4.10 Tap buffers matched by parity, a fix tried and not taken
   The even taps' single inverter runs from VDD on a VRING-level input, so
   its PMOS is held partly on by VDD - VRING and its delay follows that
   difference over the corners. The ring tap bench (benches/ring_taps.sp,
   ideal VRING at the regulator's value of the CI run's regulator-and-ring
   run, real tap loads, schematic) gives 95, 131 and 66 ps from ring node to
   tap for even taps at tt, ss_hot and ff_cold, against 121, 118 and 124 ps
   for odd taps. Even taps rise in 183, 244 and 136 ps (10 to 90 %), odd
   taps in 55 to 62 ps. From ring node to the output of the DCO's second tap
   inverter even taps are +10, +64 and -36 ps off the odd ones.

   The buffers tried give both parities a rising VRING-level edge into the
   same two stages. An even tap starts with an inverter on VRING (1.0 um p,
   0.5 um n), whose delay follows t_d, then 0.8/1.1 um and 2.5/1.2 um. An
   odd tap has 0.6/0.9 um and 2.5/1.2 um with a 2 x 2 um MIM capacitor on
   the inner node, which stands for the even tap's extra stage. The DCO's
   arm flops were clocked through their own two inv1 on P0 and P10, which
   cut the extra delay of taps 0 and 10 at the multiplexer from 25 to 2 ps
   at tt. The ring grows from 130 to 162 transistors and 8 MIM capacitors,
   the DCO from 1131 to 1139. The tap bench then gave 191 and 187 ps (tt),
   183 and 185 ps (ss_hot) and 197 and 189 ps (ff_cold) for even and odd
   taps, rises of 58 to 64 ps against 74 to 80 ps, and -0.2, -4.6 and +4.0
   ps between the parities at the second tap inverter. In the blocks bench's
   ring run band 0 got faster (69.27, 66.18 and 70.50 ps) and the ring's
   current rose by about 42 uA at every corner (543 against 499 uA at
   ss_hot). A first version with 0.4 um reset-edge devices cut the taps' low
   phase at ss_hot from 5.0 to 3.8 t_d in hand runs, and the final sizes
   keep 5.4 t_d.

   The blocks bench with these buffers gave half periods within -0.57 to
   +0.48 LSB at tt and -1.17 to +1.01 LSB at ss_hot, against -1.11 to +0.97
   and -2.89 to +2.10 in the CI run, with no lost or extra toggle. At
   ff_cold the runs at N = 4 to 7 stayed within -0.44 to +0.39 LSB (-0.93 to
   +0.92 in the CI run), but N = 8 had one extra toggle and the bench
   stopped there, because the extra edge shared the previous edge's tap and
   the window's tap correction put it ahead of that edge. The figure code
   now leaves the tap correction out of a run with a lost or extra toggle,
   and on the saved waveforms it gives n_reached = 4 with one extra toggle
   and the half periods above. The fallback case of the model still held no
   lock within 60 us at most N (39 to 60 us at tt, 53 to 60 us at ss_hot).

   The matched taps come 180 to 213 ps after their node, against 65 to 142
   ps before, and CA does not move with them. CA now leads P0 by 6 ps at tt
   and 72 ps at ff_cold in the ring run, where it trailed by 108 and 78 ps.
   The windows' clocks therefore moved against the CA edge that changes SEL,
   by about +50 ps at tt, -20 ps at ss_hot and +110 ps at ff_cold. At
   ff_cold SEL changed from 8 to 12 about 500 ps after the fire of SEL 8,
   CKP fell to 0.6 V and rose again, and the toggle flop took that edge,
   which points to ARM_B still open at the select change. ARM_B was not
   saved in that run, so this was not traced further. The change was taken
   back out. It needs the CA and CB copies, and with them the select change,
   to move with the taps, for example copies built like the matched even
   tap.

   At ss_hot the tried buffers left the path from tap to CKP varying
   smoothly with the select (618 ps at SEL 0, 682 ps at SEL 3, 647 ps at SEL
   15), and falling CLK_OUT edges 20 to 30 ps behind rising ones. Neither
   comes from the tap buffers, whose delays stayed within 180 to 198 ps, and
   both show in the CI run's waveforms at ss_hot as well.

4.11 Tap buffers matched with the lap clocks, a fix tried and not taken
   Every even tap was built as a stage on VRING (0.8 um p, 0.4 um n) and
   then two stages on VDD (0.45/0.6 um and 2.5/1.2 um), every odd tap as
   0.5/0.7 um with a 2.3 x 2.3 um MIM capacitor on its inner node and the
   same last stage. CA and CB were driven from the inner node M of taps 0
   and 8 through three stages (0.8/0.5, 2.0/1.0 and 5.0/2.5 um), and the
   other even taps carried a 1.25 x 1.25 um capacitor on M for the same
   load. The DCO took one rank of tap inverters with CKP from MUXO through
   one inverter and the master latch on MUXO, the window flops got their
   own two inverters on P0 and P10, and the upper select levels took the
   flop outputs directly. The ring grew by 32 transistors and the DCO
   shrank by 32. The ring tap bench (ideal VRING) gave 5.1, 6.4 and 10.3 ps
   between the parities at the DCO's tap inverter at tt, ss_hot and
   ff_cold, against 13.2, 69.6 and -34.6 ps for the present taps, and the
   lap clocks trailed P0 by 120, 153 and 100 ps. Band 0 gave 68.14, 65.28
   and 69.15 ps in the ring-and-DCO sweep, and the ring drew 24 uA more
   from VRING at every corner (523 uA at ss_hot).

   At tt and ff_cold the half periods stayed within -0.61 to +0.59 LSB
   (N = 4 and 5) and -0.41 to +0.32 LSB, with no lost or extra toggle. At
   ss_hot CLK_OUT never toggled. The matched taps shorten the taps' and
   CA's low phase at ss_hot to about 6.4 t_d (427 ps), because the reset
   edge passes the weaker devices of every stage. The DCO's lap-clock
   inverter (inv1 into two inv4) then rose only to 0.8 V in it, CAS stayed
   between 0.6 and 1.15 V and the reset synchroniser never released. With
   that inverter made an inv4 the lap clock ran, but the single rank of tap
   inverters shortened the tap pulse to about 200 ps after the second mux
   level and MUXO reached only 0.7 V, so CKP never fell. A first version
   with the copy on the VRING stage's output and a capacitor in the copy
   drew 52 to 61 uA more from VRING (pass margin not run on it) and lost
   the lap clock at ss_hot the same way. The
   change was taken out. The taps' reset edge must keep the low phase at
   ss_hot, and the mux tree must pass the shortest tap pulse, before the
   match can be taken.

4.12 Wire estimates on every net lost toggles at ss_hot
   Every net of the DCO and fbdiv was given 1.5 fF plus 0.2 fF for each
   gate input it drives (213 nets in the DCO against 9, 51 in fbdiv
   against 3), on the present ring and DCO with an inv4 as the DCO's
   lap-clock inverter (CA to CAB). The ring-and-DCO sweep at
   ss_hot then lost 5 toggles at N = 4 and 4 at N = 5. Every lost toggle
   is the fire after SEL 3, at SEL 13 to 14, which reaches CKP after ARM_B
   has closed, the window fault of 4.6. A hand run of the same deck with
   the estimates and the original lap-clock inverter lost the same
   toggles, and one with an inv4 as lap-clock inverter and no estimates
   lost none (half periods -1.27 to +1.94 LSB at N = 4). At tt (N = 4 and
   5) and ff_cold (N = 4) no toggle was lost, with 1.12, 1.39 and 1.07 LSB
   of tap error. The estimates and the inverter were taken out. The arm
   windows need closing margin before the wire estimates can go in.

4.13 Shift runs that missed the feedback edge they measure
   The first shift runs at tt placed every request half a reference period
   after a feedback edge. For a lag the controller's falling CKI edge lies L
   earlier, so the shifted edge came only 2 ns after the base code's
   request, and one lengthened half period still followed it (3.58 LSB
   short at N = 4, 1.96 LSB at N = 8, each exactly one offset of the
   shift). The request now comes half a period after the reference edge,
   which lies L before the feedback edge for a lag and L after it for a
   lead. In the same runs fbdiv's reset inputs on DRSTN made DRSTN rise
   60 ps later than in the sweep's runs, and the DCO's first edge came a
   lap later than those runs showed. fbdiv now leaves reset from its own
   buffer.

4.14 Lap clock short of its rails at ss_hot
   In orgat_top at ss_hot the DCO stopped after its first half period. The
   lap clock CAS, which clocks 20 flops, swung only between 0.40 and
   1.15 V, the ARM register missed a set, and the lap counter ran past its
   reload. CAB, the inverter from CA to both clock branches, was an inv1
   driving two inv4 (about 20 um of gate), so CAB and CAS followed CA by
   342 and 467 ps at ss_hot (median of both edges), while CA is low for
   only 482 ps of its 1070 ps lap. The lap counters' clock inputs on CA
   slow CA's edges and took what margin was left. The ring-and-DCO runs
   had a 25 fF capacitor on CA in their place, and the ten-cycle run is
   made at tt only, so no bench showed it.

   Hand runs of the ring, DCO, lap counters and iobuf, with VRING held at
   the regulator's value and the code of N = 8 (40 ns), gave with the old
   DCO a CAS low level of 0.361 V and two lost toggles at ss_hot, and
   0.321 V with none lost at ss, -40 C, 1.14 V. A second inv1 from CA for
   CAS alone, which left CAB to the CAF branch, brought CAS to its rails
   but still lost a toggle at ss_hot. There SEL changed from 11 to 0 about
   450 ps after CA, too late for the fire of select 0, so the slow CAF
   branch had a margin fault of its own. CAB is now an inv4. CAF and CAS
   then follow CA by 118 and 170 ps at ss_hot, and SEL changes about
   150 ps earlier. The ring-and-DCO runs now carry the lap counters on CA
   and CB, print CAS's worst levels and count CLK_OUT edges against the
   code. In those runs (dco_sweep.py by hand) the old DCO at ss_hot lost
   3 edges at N = 7 with CAS low at 0.33 V, and the new one kept every
   edge at tt, ss_hot, ff_cold and ss, -40 C, 1.14 V, with CAS within
   16 mV of ground and at VDD or above, as in the whole CI run of de7d9b4.
   Its operating point at ss, -40 C needed the sparse solver, because
   KLU's stepping ended singular with the lap counters in the deck. The
   ten-cycle run at ss_hot (loop.py --only ten by hand) then gave 8
   CLK_OUT edges and a feedback edge in every cycle, and a first
   correction of the right sign, but the port errors went from 296 to
   1291 ps after that correction and ended at -347 ps, so one half period
   came about 1 ns late there, as in the shift runs at ss_hot, and the
   period jitter was 1277.1 ps. That miss is not mended here.

   The earlier CAS moves REQ's sampling edge, and with it the arming two
   laps later that races the HI latches (5.15). At tt one run kept its old
   code at an arming 2704 ps after REQ where another took its new one
   2294 ps after it, and the sweep stopped there. An overlap of up to a
   lap now gives the middle of the band as the set-up (2499 ps at tt). In
   the same sweep the kick of +2N at N = 4 missed its feedback edge by
   -17.24 LSB, with one half period of 55.5 LSB against a floor of 70,
   where the earlier DCO missed by -1.43 to +1.30 LSB. That the kick's
   request met the racing arming was not traced.

5 Controller
------------

5.1 One-edge datapath
   The first version computed everything on one edge, including a divider,
   and arrived 117 ns after a 40 ns clock at the slow corner. It now works in
   two stages with reciprocal tables and a short near-error path for the
   proportional kick.

5.2 Shift size
   An offset of D/(2N) fell short because only (C - D)/H lengthened half
   periods fit in one reference period. A 385 LSB lead left -140 LSB. The
   offset is now D/n with n = 2N - round(D/H), which leaves -9 LSB.

5.3 Fallback limit cycle
   Doubling the kick on the bare sign overshot, because up to 1.5 kicks were
   still on their way to the feedback edge. The sign is now taken after the
   kicks in flight.

5.4 Reset test passed by accident
   CKI ran before RST_N fell, so flops left out of the reset took values
   anyway. The bench now asserts RST_N before the first clock edge.

5.5 Wide co-simulation ports
   Ports wider than 32 bits hang the Icarus shim of ngspice 45. The wrapper
   splits its vectors into ports of 32 bits or fewer.

5.6 Fallback limit cycle after lock
   The fallback sign adds the part of the last kick that lands after the
   next comparison, and that part was taken with a plain arithmetic right
   shift. The shift turns +1 into 0 and -1 into -1, and that bias held the
   fallback loop in a limit cycle of +-4 LSB after lock at N = 5 and 6. The
   part is now rounded away from zero, because N + 1 of the kick's 2N half
   periods follow the comparison.

5.7 Relock from a single count of C
   After a write of N the new H came from one count of C, which carries
   +-1 LSB of quantisation. Relock took 8 to 13 edges and kept 150 to
   300 ps of error while the integrator removed the frequency error. A
   write of N while LOCK is high now loads the tracked H scaled by
   N_old/N_new, and the first error that shows the whole shift enters the
   lock history. Relock from N = 4 to 5 still fails in the logic bench
   (180 ps at edge 6), so this is open.

5.8 Fallback kick waited four equal signs
   The fallback kick stayed at 1 LSB until four equal signs had been seen,
   a rule added against a fallback oscillation that raised LOCK. With the
   sign taken after the kicks in flight (5.3) and LOCK needing each of four
   errors within W, the wait was no longer needed, and it slowed the phase
   pull-in. The kick now doubles from the second equal sign (1, 2, 4,
   8 LSB).

5.9 One-shot overshoot at N = 4
   The logic bench's one-shot case at N = 4 overshoots. A shift code meant
   to last 4 half periods lasts 5, because the next REQ arrives 122 ps
   after the fifth half period starts, so the shift gives 370 LSB of delay
   against 296. This is open (5.10).

5.10 Shift count from a rounded D/H
   With the blocks bench's tt parameters in the model (a DCO latency of
   4 half periods instead of the typed 2) the controller fails 57 of the
   logic bench's 70 cases (678 failed checks), most of them in the one-shot
   shift. The count of lengthened half periods, 2N - round(D/H), depends on
   where the DCO's edges fall against CKI. A count taken as 2N less the
   whole H in D plus the DCO edge's lead over its feedback stamp (about
   460 ps), corrected for the latency, was tried together with an
   acquisition from four counts and a six-edge LOCK rule in fallback. The
   logic bench then failed 21 of 70 cases (359 checks). It was not kept.
   The count still assumes one latency where the blocks bench measures 2
   to 4 half periods (review row 46), and with it the model's ripple case
   at ss_hot lost LOCK once and relocked, which gave 224.7 ps of ripple
   TIE against 60.9 ps (5.14).

5.11 Gains set for the wrong share of a kick
   The sampled loop took half of each kick as landing before the next
   comparison. With the DCO's measured latency of 4 half periods only
   N - 3 of a kick's 2N half periods land before it, and the old table
   then gives 1.87 to 2.03 MHz on the sampled loop, against 1.84 to
   2.13 MHz in the model. KP was lowered to 62, 51, 43, 38 and 33 for
   N = 4 to 8.

5.12 Fallback kick tail at the DCO's latency
   The fallback's predicted sign added half of the last kick as still on
   its way. With the DCO's latency N + 3 of its 2N half periods follow the
   comparison (7/8 at N = 4), so the kick kept doubling and overshot by up
   to 6 LSB. The tail is now the kick times (N + 3)/2N, rounded to the
   nearest LSB with halves away from zero. Fallback still does not hold
   lock with the blocks bench's parameters (4.8).

5.13 LOCK in fallback after four quiet edges
   In fallback the loop still swings by a few LSB for some cycles after
   four errors within W, and LOCK stands with true errors up to 565 ps in
   the logic bench. Waiting for six edges in window was tried with 5.10
   and not kept with it. This is open.

5.14 LOCK fell under the ripple at ss_hot
   In the model's ripple case at ss_hot (10 mV at 2 MHz, N = 8) the four
   errors behind one edge summed to -11 LSB against 4W = 9 LSB, so LOCK
   fell and a new acquisition moved the output by 1.8 ns. The quiet errors
   there already span 374 ps, most of it the DCO's select-dependent half
   periods (4.8), and whether the sum reaches 4W depends on the state the
   loop settles into. With the ripple started 0, 1, 2, 3, 5 and 8
   reference cycles later, LOCK fell in 2 of the 6 runs with the tried
   controller of 5.10 and in none with the controller as kept (59.1 to
   66.2 ps), so the margin is about 2 LSB. This is open.

5.15 DCO takes HI by time, not by a count of edges
   The model put a new code on the half period that starts at the third
   DCO edge after the REQ toggle, whatever the time between them. The
   transistor DCO takes HI at the arming lap-clock edge of the edge that
   starts a half period, once REQ has passed its three CAS flops, and it
   uses HF unlatched. With a count of edges the first half periods of a
   one-shot shift kept the old H, so one more lengthened half period fitted
   before the shift ended. At N = 8 that is one offset of 1.9 ns, the
   overshoot of the logic bench's one-shot cases.

   Eight runs of the ring-and-DCO deck at tt, N = 4, with REQ moved over one
   half period in steps of 625 ps, show how REQ is taken. CAS lags CA by
   267 ps, so REQ is sampled by the first CA edge later than about 210 ps
   ahead of it. REQ1 follows that edge by 370 ps, HIEN opens 635 ps after
   the next CA edge, and HIL settles only 285 ps ahead of the CA edge after
   that. Armings up to one lap after the sampling edge keep the old code and
   armings three laps or more after it take the new one. The arming two
   laps after it races the HIL path. It gave the old lap count with the new
   tap in two runs and the whole new code in one, and in the CI run's sweep
   at tt, N = 7, a half period of 49.3 LSB for codes of 35.6 and 40.7 LSB.
   The first half period on the new code starts 4.9 to 9.2 ns after REQ, at
   the second or third DCO edge.

   The ring-and-DCO sweep now finds, in each run, the latest arming after
   REQ that kept the old code and the earliest from which every one took
   the new code, and writes the midpoint over its runs as dco_req_setup_ps.
   From the CI run's sweep files the bounds are 2792 to 4503 ps at tt,
   2310 to 3453 ps at ss_hot and 1599 to 2211 ps at ff_cold. The eight runs
   above narrow tt to 2792 to 2907 ps, and both ends are the racing arming.
   The model takes HI at armings at least dco_req_setup_ps after REQ and HF
   at the first arming after it. A parameter file without the figure keeps
   the count of half periods, as the loop bench's model run still does.

   With 3648 ps the logic bench fails 38 of its 70 cases with 351 failed
   checks, against 57 cases and 730 checks before. The one-shot shift now
   lands within 250 ps at N = 5 to 8. At N = 4 it still overshoots by one
   lengthened half period (4.5 ns). D/H is 3.52 there, so 4.26 lengthened
   half periods fit one reference period and the count is 4 or 5 depending
   on where the first taking arming falls. With 2850 ps these cases pass,
   and the bench fails 45 cases with 346 checks, most of them fallback cases
   with locked errors of 160 to 350 ps. No choice of the offset makes the
   count independent of the latency, because the armings and both taking
   edges sit on the lap clock, so this is open (5.10). The one-shot cases
   acquired from C then keep a sawtooth of 50 to 280 ps without LOCK, as the
   start-phase cases already did.

   The model's corner cases with the sweep's midpoints (3648, 2882 and
   1905 ps) and the CI run's other parameters give the figures below. LOCK
   held through the ripple at ss_hot, also with the ripple started 1, 2, 3,
   5 and 8 reference cycles later (46.1 to 73.4 ps, against 59.0 to 66.0 ps
   with the count of half periods). Bandwidth falls under 1.5 MHz at tt,
   N = 6, and at ss_hot, N = 4 and 8, and fallback lock is still over 12 us.

   ==============================  ==============  ==============  ==============
   Figure (model)                  tt              ss_hot          ff_cold
   ==============================  ==============  ==============  ==============
   Fallback lock, N = 4 to 8 (us)  18.7 to 57.3    not held        17.3, then not
                                                                   held at N = 5
                                                                   to 8
   Bandwidth (MHz)                 1.495 to 1.683  1.420 to 1.954  1.606 to 1.688
   Peaking (dB)                    1.092 to 1.275  0.957 to 1.715  1.013 to 1.197
   Ripple TIE (ps)                 79.1            73.4            75.5
   ==============================  ==============  ==============  ==============

5.16 Gains set for a count of half periods
   The gain table of 5.11 took the new code 4 half periods after REQ at
   every N. With the DCO taking HI and HF by time (5.15) the first arming
   after REQ takes HF, which leaves N - 1 of a kick's 2N half periods
   before the next comparison, and HI waits for an arming the set-up time
   later, which leaves N - 3 to N - 1 by N and corner. Nearly all shares
   are larger than (N - 3)/2N, so the model's bandwidth fell as low as
   1.420 MHz (ss_hot, N = 4).

   The sampled loop now finds both shares from the set-up time, the stage
   delay of the band in use and the lag of REQ behind the N-th DCO edge,
   with the arming edge 14 to 29 ring steps ahead of the DCO edge at any
   position alike. The table below gives them for the model's corner
   parameters. In the model's transfer runs of the old table, logged at
   every REQ toggle and arming edge, the mean counts agree with it within
   0.008 of a share.

   ===  ==============  ==============  ==============
   N    tt HF, HI       ss_hot HF, HI   ff_cold HF, HI
   ===  ==============  ==============  ==============
   4    0.375, 0.250    0.375, 0.344    0.375, 0.375
   5    0.400, 0.300    0.400, 0.300    0.400, 0.362
   6    0.417, 0.333    0.417, 0.333    0.417, 0.333
   7    0.429, 0.330    0.429, 0.357    0.429, 0.357
   8    0.438, 0.312    0.438, 0.359    0.434, 0.375
   ===  ==============  ==============  ==============

   A kick smaller than the room left in HF lands with the HF share. One
   that carries into HI gives the half periods between the two armings the
   new HF on the old HI, about one LSB short each, so the sampled loop is
   set for both shares. It gives 1.606 to 1.954 MHz and at most 1.37 dB
   over the six shares of every N with the table below. The model's
   bandwidth at one N still differs by up to 0.23 MHz between corners, and
   one step of a field moves it by up to 0.2 MHz (KI 66 to 67 at N = 6
   took tt from 1.495 to 1.640 MHz), which the sampled loop does not show.
   The entries were therefore picked among their neighbours by the model's
   transfer runs at the three corners. The cause of the spread was not
   isolated.

   The table below gives the model's figures with the new table (corner
   parameters of the last CI run with the sweep's set-up midpoints, 3648,
   2882 and 1905 ps).

   ===  ====  ====  ===============  ===============  ===============
   N    KP    KI    tt MHz, dB       ss_hot MHz, dB   ff_cold MHz, dB
   ===  ====  ====  ===============  ===============  ===============
   4    66    104   1.749, 1.15      1.752, 1.18      1.746, 1.19
   5    51    79    1.652, 1.25      1.878, 1.72      1.688, 1.20
   6    43    67    1.640, 1.03      1.866, 1.69      1.660, 0.98
   7    40    58    1.731, 1.05      1.734, 1.17      1.782, 1.05
   8    36    53    1.816, 1.15      1.797, 1.08      1.791, 1.14
   ===  ====  ====  ===============  ===============  ===============

   Every figure lies inside 1.5 to 2 MHz with at least 0.12 MHz to spare,
   and peaking stays under 1.72 dB. At ss_hot, N = 5 and 6, the peaking
   exceeds the plan's budget of 1.5 dB, as it did with the old table. N = 5
   keeps its entries, because every step tried moved ss_hot nearer 2 MHz or
   tt nearer 1.5 MHz. The fallback figures are unchanged.
   The ripple TIE is 73.4, 58.5 and 74.9 ps, and LOCK held through the
   ripple at ss_hot with the ripple started 0, 1, 2, 3, 5 and 8 reference
   cycles later (55.3 to 69.7 ps).

   The logic bench fails 37 of its 70 cases with 364 failed checks, against
   38 cases and 351 checks with the old table. The AUTORELOCK case now
   passes. In the MODE case LOCK now stands in fallback with a true error
   of 171.9 ps, and in the start-phase case at N = 8 with the reference
   moved 5 ns LOCK rises 16 edges after the release with 192.0 ps of
   error, where it did not rise before.

5.17 Acquisition from one count of C
   H came from one count of C, whose +-1 LSB is a frequency error of up to
   1 LSB a reference cycle. The tracker carried it as a standing
   proportional error, so the logic bench's one-shot cases from acquisition
   locked at the 13th to 17th edge or stood at 152 to 170 ps, and the
   band-end case at N = 4 held 160 to 300 ps for 20 edges. The acquisition
   now takes C from the sum of eight consecutive counts, kept with three
   fraction bits, and COUNT reads that sum. The sum starts again on the
   edge VRING has recovered, so the first acquisition from C releases the
   DCO on the eighth edge after the band fits, seven edges later than
   before. The lock windows, the fallback detector and the shift's lap test
   keep the last single count, which is known two edges after START, so a
   PRESET start keeps its lock window from the first comparison. With the
   blocks bench's tt parameters every one-shot case from acquisition locks
   by the 7th edge (the 10th at N = 8, 5.18) within 112 ps.

5.18 One-shot shift lost a lengthened half period
   At N = 8 and at the ends of band 0 the shift missed by one lengthened
   half period, which the DCO's set-up race for HI takes or leaves (5.15),
   and left 1.9 to 4.5 ns. The controller now checks the first whole error
   after the shift and makes one more shift from its held copy when it lies
   outside 4W. The second shift is not checked, and a shift that lands
   costs no edge. oneshot_preset_n8 now locks at the 10th edge (1877 ps
   after the first shift, 12 ps after the second), and the band-end
   one-shot cases lock by the 10th edge within 80 ps. The race itself lies
   in the DCO.

5.19 LOCK through a supply step
   LOCK stood through edges of 405 and 569 ps after a 60 mV supply step,
   because a single error dropped it only outside 4W. It now falls outside
   2W, and the noise case held 10^5 edges without a fall. The step moves
   VRING by 1.7 mV through the regulator's line sensitivity (0.029 V/V), a
   0.66 % frequency step of about 3.8 LSB a reference cycle, and none of
   the three ways back to lock that were tried meets eight edges. The
   acquisition that AUTORELOCK starts takes C from a sum of counts made
   before the step and starts with the whole frequency error, so LOCK
   returned 54 and 61 edges after its
   falls at N = 8 and 47 and 51 edges at N = 4. The tracker alone
   (AUTORELOCK clear) held errors of up to 915 ps, which the integrator
   took about 45 edges to remove, and LOCK returned after 48 and 49 edges
   at N = 8. Taking H from the last single count, the only one made after
   the step, brought LOCK back after 21 and 24 edges at N = 8. It was not
   kept, because that count's +-1 LSB returns on every loss of lock (5.17)
   and still misses eight edges. A C that meets eight edges needs several
   counts after the step, so this is left to the next regulator (line
   sensitivity of 0.005 V/V or less).

5.20 One-shot shift counted one half period short at N = 4
   From the preset with the feedback 2 ns late at N = 4, the error came
   inside 150 ps only at the 14th reference edge, and both shifts landed
   about 1.39 ns late (logic bench, model with tt parameters, errors 2050,
   1951, 1997, 5963, 1392, ... from edge 1). The shift's offset lasts one
   reference period, and the offset and its removal reach the DCO with the
   same latency, so the period held 6 or 7 lengthened half periods by where
   the DCO's edges fell, while the controller divided D by 6. A wrong count
   misses by a whole offset D/n, about 19 LSB at N = 4 and 3 LSB at N = 8.
   The controller now picks, among the counts of drops up to N/2 and the
   next reference edge, a delay D for which a reference period holds
   exactly n = 2N - floor(D/H) lengthened half periods wherever the edges
   fall, which holds when r (n - 1) <= floor(D/H) H with r = D - floor(D/H) H,
   and asks for 4 LSB to spare on both sides. Where none does, it takes the
   rounded count as before. The N = 4 lag now lands at -12 ps and locks
   after edge 8, and nine of the ten cases with 2 ns either way at N = 4 to
   8 pass. Shortening the half periods of a lag where no count is exact
   made the N = 5 lag pass too, but it breaks period safety and was
   removed, so oneshot_lag_2ns_n5 still needs its second shift and locks
   after edge 11. Drops with delays beyond half a reference period lost
   their drops in the model (2 drops and 22 ns at N = 4), so such delays
   are only taken without drops. In the whole logic bench reg_mode
   (174.7 ps after MODE 0) and lock_rise_three_in_one_out_n8 (one
   lock-mean assertion) now fail, and start_phase_n8_3 passes. In the
   whole CI run of 58c6c52 the lag of the shift runs through the
   transistor DCO landed within -0.07 to +0.26 LSB at tt and ff_cold
   (+8.19 and +8.18 LSB before at N = 4), but missed by +7.61 LSB at
   ss_hot, N = 4, and the settling run at N = 4 from a 2 ns lag locked
   with lock_cycles 4 at every corner. The candidate logic took the
   controller from 13,725 to 25,935 synthesised cells.

5.21 Bandwidth and ripple rows lost at ss_hot with the regulator of 2.15
   With the regulator of section 2.15, band 0 at ss_hot moved from 66.7 to
   67.6 ps, and in the whole CI run of 58c6c52 the model's bandwidth at
   ss_hot came out at 2.335 MHz for N = 8 and 1.450 MHz for N = 6
   (limits 1.5 to 2 MHz), and the supply bench's ripple figure at 273.7 ps
   (limit 150 ps), rows that had held there. With every other parameter
   of that run held and t_d moved by -2 to +2 %, the spread that mismatch
   gives C, the bandwidth ran from 1.470 to 1.984 MHz at ss_hot and up to
   2.037 and 2.026 MHz at tt and ff_cold, and the ripple figure from 57.2
   to 121.4 ps over the three corners; rounding t_d at tt from 67.2591 to
   67.259 ps moved N = 8 from 1.835 to 1.729 MHz, and windows four times
   longer did not narrow the spread (hand runs of the model's runner on
   the CI run's parameters). The quantised loop's gain moves with where
   the code falls between integers, so both rows held before by chance
   at one t_d. At ss_hot H at N = 8 is 36.97 LSB, and a code step across
   the integer takes the new HF with the old HI for a few half periods;
   a model that takes HF with HI gave 162.0 ps and 2.107 MHz there, still
   over. The tt ten-cycle run shows the same step on transistors (port
   error 297, then 781 ps). Not mended: the fix needs HF latched with HI
   in the DCO (pending dco-h-edge) and a gain table that holds the
   bandwidth over the spread of t_d, and both rows stay open.

5.22 One-shot shift took a short reference cycle as C
   A start from PRESET with SETTLE 0 releases the DCO one edge after
   START. With the reference on its grid through both edges and only the
   first comparison's rising edge moved to give a 2 ns lag, the cycle
   counted before that comparison holds about half a period. The
   controller took every count as C, so at N = 8 its shift used that
   count (332 against 589 at ss_hot) and took the lag onto the next
   reference edge with no drop, a delay of about 300 LSB where 560 were
   needed. In the settling run at ss_hot with this reference (hand run,
   behavioural ring and DCO, schematic regulator, captures and iobuf) the
   shift wrote code 74.80 LSB with M = 0, the port error at the first
   comparison holding the whole shift was -2356 ps (taken against the
   nearest CLK_OUT edge), and LOCK never rose in 32 cycles. At tt the
   short count (326) made no such case exact, one drop was taken and the
   run locked with lock_cycles 4. The earlier settling run placed its
   DRSTN edge late in a whole cycle instead, so it never showed the fault.
   Fix: a count serves as C only within 4 LSB of the count before it, and
   the shift waits for such a C (up to eight errors, then tracking starts
   without a shift). In the whole CI run of de79daa the shift came two
   edges later, from C 592, 589 and 597 (tt, ss_hot, ff_cold), landed
   within 61 ps at N = 8 and N = 4, and lock_cycles was 6 in every run,
   within the stretch limit of 7. A first version also took a
   count that matched the loaded code's period 2NH, one edge sooner. The
   review of the change (Design review, row 91) showed that a preset off
   by as much as a phase step would let a stepped count through, so that
   rule was dropped, and that C stayed zero until two counts agreed, so a
   fallback start took its first sign change for a slip. The detectors now
   take 2NH until then.

5.23 One-shot shift from the preset a lengthened half period late on transistors
   The settling runs (5.22) land the shift within 61 ps, but their DCO is
   behavioural and takes the shifted code at the half periods that the
   controller counts. A hand run of the whole top on transistors
   (orgat_top on the schematic, the controller of 01b3ae2 at its ports,
   N = 8, from the preset with SETTLE 0 and CKR 2 ns late, to the eleventh
   edge after the release; not a bench, not in CI) took C within one LSB
   of the settling runs' and the same M = 3. At tt the first shift landed
   about one offset late, so the second shift, made because the first
   whole error lay outside 4W, brought lock. At ss_hot the first shift
   missed in the same way and the second missed too, and LOCK did not
   rise by the eleventh edge. At ff_cold the first shift landed, and the
   errors from the sixth edge lay close to the 150 ps limit, some just
   over it. Cause, not traced on that run's waveforms: each miss matches
   one lengthened half period more than the shift's count of half
   periods, which the pending entries shift-latency, shift-exact-margin
   and dco-h-edge describe as depending on where the request falls
   against the DCO's armings (HI is taken at armings a set-up time after
   REQ, HF at the first). The blocks bench's shift runs land within
   0.26 LSB at tt and ff_cold, but only for their own words (a lag of 0.4
   of a reference period with M = N/2) and their request placement, and
   the ten-cycle run starts in tracking, so no bench made this start. Not
   fixed: the row lock_every_corner is written as failing at ss_hot.

6 Input and output buffers
--------------------------

6.1 Replica built from a flop
   A flop clocked by the reference gives a CKI rising edge only every second
   cycle. The replica copies the flop's stages with D held low and the output
   stage's clock device held on.

6.2 Replica too fast
   The first replica tied the data transistor's gate to VDD, where the real
   flop's node floats and droops, so the replica was 5 to 9 ps fast. The
   first stage is now copied too.

7 Loop bench
------------

7.1 Operating point with the transistor DCO
   The DC operating point failed whenever the transistor DCO was in the
   deck, because its dynamic nodes leave the matrix singular. The logic
   supplies now ramp up from 0 V over 200 ps, and the regulator sits on its
   own supply with initial conditions from a separate operating point.

7.2 Ring fit on the wrong supply
   A first ring fit started from the unloaded regulator and gave t_d = 41.8 ps
   at VRING = 1.11 V, against 59.7 ps at 0.96 V under load. The fit is now
   repeated from the operating point under the ring's own current until VRING
   agrees within 10 mV.

7.3 Counter edges lost in co-simulation
   With the behavioural ring and counters inside d_cosim, a 1 ps delay cut
   the time step at every tap event and scrambled counter edges, and a 25 ps
   delay let an input event between two output batches cancel a batch, which
   lost one counter edge and put a stamp one lap off. The ring and counters
   have since left d_cosim (7.13).

7.4 Pre-run wrote the wrong file
   The ten-cycle pre-run, which places REF_CLK so that CKR starts 300 ps
   late, wrote its waveforms under the name of the main run, so the bench
   stopped before the main run at every corner of the first CI run. The deck
   writer now takes the file name.

7.5 Lock edge counted one edge early
   While the loop bench was repaired, its rule for the first of the four
   errors behind LOCK counted from one edge too early. At tt it put the
   -2011 ps error of the third edge among the four, so the error after lock
   read about 2 ns and LOCK was judged early although the loop had locked.
   The edge is now a named constant checked against the controller (the
   first of the four errors is three edges before the last reference edge
   ahead of LOCK's rise), and unit tests cover LOCK raised one edge early
   and one edge late. The same run then gave lock at edge 4 with 86.2 ps.

7.6 Ring start shorter than the bridges at ff_cold
   The settling run at ff_cold stopped before it ran, because the ring's
   START-to-P0 delay (92 ps) was shorter than the bridge and d_cosim latency
   in front of the behavioural ring. The behavioural ring now starts late by
   the difference. That shifts every tap and counter alike, which the loop
   measures away, and the bench logs the shift. The run then locked at
   edge 4 with 70.6 ps.

7.7 Regulator started under the wrong current
   The first ten-cycle run with the new regulator drifted late by 190 to
   610 ps more each reference cycle, lost one output edge in the sixth
   cycle and printed locked = 0 at tt. VRING fell by 12 mV over the
   445 ns run. The regulator's starting point had been taken under 0.389 mA
   while the ring drew 0.447 mA, and the bench accepted it because VRING
   agreed within 10 mV. The loop crosses over near 64 kHz, so over the run
   the pass device kept its starting current and the 58 uA difference came
   from the decoupling. The ring fits are now repeated until the current
   also agrees within 0.2 %.

7.8 Model's ten-cycle start skipped a comparison
   The model's ten-cycle case moved the reference by 22 ns to set the
   start lag, which skipped a falling CKI edge, so the first comparison
   gave no kick and its errors read 280, 306 and 264 ps against 304, 270
   and 166 ps on transistors. The ring is now held and restarted so that
   the first feedback capture lands exactly the lag after a CKI edge, and
   the case stops with an error if it misses by more than 1 ps.

7.9 Ring-speed cases set for the first ring
   The logic bench's cases at the ends of band 0's window scaled the ring
   by 0.75 and 1.2, which suited the first ring's 60 ps. With the blocks
   bench's 70 ps a ring 1.2 times slower gives C = 476, so CAL_FAIL was
   the right answer and the case failed for the wrong reason. The scale is
   now taken from the model's own band 0 delay, 1 % inside each end of the
   window.

7.10 Model's feedback stamps without the capture offset
   The ten-cycle run at tt (schematic transistors) settled to a mean of 86
   ps over cycles 5 to 10, while the model from the same start went through
   zero to about -50 ps, which gave 48.3 % agreement. Decoded through the
   tracker's gains, the codes on HI and HF give errors of 4 4 2 1 0 0 2 0 0
   0 LSB, and the ring's phase from each CKI edge to its CKR edge,
   interpolated between P0 edges, was 4.38 3.91 2.37 1.62 1.26 1.14 2.11
   1.19 1.05 0.73 LSB. The transistor stamps therefore fell short of the
   ring's phase by 0.68 LSB (47.3 ps) on average and held the loop that
   much late. The model's stamps took the ring's phase exactly, so its
   first error read 5 LSB instead of 4 and its later corrections pulled
   CLK_OUT early.

   The loop bench now takes this capture offset from the ten-cycle run's
   own waveforms, and the model's feedback capture takes the ring's phase
   less the offset. The first correction then agrees (35.7266 to 35.6641 on both),
   and the kept tt run gives 32.6 % at request latencies of 2, 3 and 4 half
   periods. The blocks bench does not measure the offset, so the model's
   corner figures are made without it.

   No single offset reproduces all ten transistor errors. A sampling point
   shared by both banks can move the mean by at most half a step, and 0.68
   LSB lies at that end, so the feedback capture is likely to sample close
   to a tap edge. Each feedback stamp then turns on the select-dependent
   error of the CLK_OUT edge (-0.15 to +0.20 LSB on rising CKO edges in
   this run) and on the tap INL (-28.6 to +26.9 ps in the blocks bench),
   which the model carries only as an even and odd tap error. The largest
   remaining difference is 99 ps at cycle 7, where the transistor loop
   moved 74 ps late with its code held. Model runs on the kept run with
   other offsets change only where the offset crosses the even and odd tap
   errors: 40 to 76 ps gives the same figure and 7 to 39 ps gives 44.8 %. A
   offset of 77 to 109 ps gives 17.3 %, but with the tracker's first error at
   3 LSB against the transistors' 4, so the model keeps the measured mean.
   From tap edge to CLK_OUT the run gives about 252 ps on rising edges
   against the model's 260 ps, and a direct path of 252 or 830 ps moved the
   figure by at most 4 points.

7.11 Operating points at ss, -40 C, 1.14 V
   At ss, -40 C and 1.14 V with wcs passives the DC operating points of
   the DCO sweep's regulator run, the loop bench's delay fit and capture
   sample 1 did not converge. The logic on its unpowered supply, and in
   the capture bench the lap counters, leave floating pass-gate nodes and
   PSP noise nodes that make the matrix singular once gmin stepping ends.
   ngspice then fell back to a transient from zero (10 us). In the DCO
   sweep and the delay fit that is shorter than the regulator's start-up,
   so it ended with the core running and VRING at 0.05 V, and in the
   capture sample it failed at the first time point. The DCO sweep's
   regulator operating point now has 1 TOhm from every node to ground
   (7 uV on VRING at tt), and its transients start with every node held
   by .ic at that point, so their own operating point is fixed. The delay
   fit takes its starting point the same way, with the regulator held at
   its own operating point. A run whose operating point falls back to a
   transient now fails. The capture bench starts from zero on every node
   and ramps its supply from 0 V (uic). The figures at tt and at the
   crossing are in section 6.7 of the datasheet.

7.12 Co-simulated counter update lost at N = 5
   A settling run at tt and N = 5, made by hand, was failed by the
   bench's check of the behavioural blocks: counter B read 0x06, 0x06, 0x13
   and 0x32 over laps 536 to 539. In the run's waveforms every P8 edge is
   in place, and the counter in Icarus advanced on every lap, but the
   analog copies of B1 and B3 missed the update at 605.28 ns, 73 ps after a
   reference edge, and followed again at the next update, which toggled
   the other bits. So one output update of d_cosim was lost between Icarus
   and ngspice, and the bits were wrong for one lap. The shim cannot take
   back an update once it has been handed over, and a rejected step at that
   moment is the likely cause, but this was not traced. The bench's check
   caught it and failed the run, as it should. A repeat with the later gain
   table lost the same update at the same lap, so the case can be
   reproduced for tracing. Whether the reference stamp of that lap read
   the wrong word was not checked.

7.13 Co-simulated updates lost between two output batches
   The lost updates of 7.3 and 7.12 come from ngspice-45's d_cosim code
   model, read in its source. After an accepted time step it replays the
   step's queued input events one by one and steps Icarus to each. An
   output batch that Icarus makes within the model's delay of the step's
   end is posted at once, and a second batch in the same call is posted the
   same way. A code-model call holds one new value for each output, and the
   posting routine marks every output that its batch leaves alone as
   unchanged, so the second batch withdraws the first one's changes. The
   model's own copy of its outputs already holds them, so they are never
   sent again, and the node keeps its old level until Icarus changes that
   bit once more. This fits 7.12 exactly: the update to 0x0C (bits 1 and 3)
   was withdrawn while the captured words were arriving as inputs, and the
   next update, which moved bits 0, 2 and 4, left 0x13 where 0x19 was due.
   In the settling run every tap and counter batch came out of Icarus, and
   at tt each CKO toggle came 2.6 ps ahead of a tap batch (T_OUT 137.8 ps
   against two stages of 70.19 ps), well within the 25 ps delay. The
   mechanism was not reproduced in a separate small deck.

   A settling run with the ring as an analog phase integrator with 16 tap
   sources, whose stage delay followed VRING, and the lap counters as
   XSPICE flops clocked through the tap bridges, with only the controller,
   DCO and fbdiv in d_cosim, was built and checked every tap edge, every
   counter bit lap by lap and every change of the logic's outputs. It lost
   no update in four runs at tt (N = 8 and 5) and locked at edge 4 with
   60.7 ps at tt over 32 cycles. It was first taken back out because of
   7.15, and is taken with the start mended there.

7.14 Settling run started with a frequency error
   The first 32-cycle settling run with the ring on VRING (tt, N = 8, 2 ns
   lag) locked only at edge 14 with 131.1 ps after lock, against edge 4
   before. The errors stayed between 71 and 179 ps for 28 cycles. The ring
   fit's t_d holds at its own mean VRING (0.8563 V), while the deck settles
   at the regulator's operating point under the same current (0.8560 V),
   where the ring runs 0.1 % slower, about 40 ps a reference cycle. The
   preset code still came from the ring fit, so the tracker had to remove
   that frequency error first. Taking t_d at the regulator's operating
   point by the measured sensitivity (70.262 ps against 70.188 ps at tt)
   cured it in that deck.

7.15 Phase-integrator ring started its counters a lap apart at ss_hot
   The same deck at ss_hot (N = 8, 32 cycles) never held lock. The
   reference counts alternated 613, 597 and 581 against the ring's 597.1,
   because counter B ran one lap ahead of counter A, so every stamp read
   from A (tap positions 7 to 14) was one lap short. The controller's sum
   of eight counts was then 2 LSB high, and the relock after LOCK fell
   loaded H = 37.44 for 37.31, about 130 ps a cycle. The deck was first
   taken back out.

   Cause, from a two-cycle run of the same deck at ss_hot: RUN sat at half
   the supply from 25 ps to 3.11 ns, where START rose. The logic drives
   RUN through a delay of T_START (111 ps at ss_hot), so RUN is unknown
   until then, and the bridge puts an unknown at half the supply. Its
   change from unknown to 0 never reached the node, and the bench's check
   of the logic's outputs starts at 1 ns. The phase integrator crept at a
   fraction of its rate over those 3 ns, and P0 rose at 0.106 ns, while
   the counters were held by the logic's own RUN, still unknown. Counter
   A missed that edge, and B, whose first rising edge comes eight stages
   later, did not.

   Fix: RUN's bridge puts 0 V for an unknown, and the counters' hold is
   taken from the RUN node that drives the phase, through the same kind of
   bridge as the taps, so the counters are released at the crossing that
   starts the ring (phase 0.10 of a stage at RUN's midpoint at ss_hot,
   0.4 of a stage before P0 rises). The bench now checks that each
   counter's word after its first clock edge is one step on from 0x01, so
   a counter that misses or gains the first edge fails the run (unit test
   on lap words). The two-cycle run then stepped A at the first P0 edge
   and B at the first P8 edge.

   The first 32-cycle run at ss_hot with the fix held lock, but the bench
   failed it with counter A reading 0x04 after its first clock edge. The
   counter was right: the bench's edge finder counts an edge only from
   below 30 % of the supply, and the parked P0 sits at 36 % at ss_hot,
   where the tap ramp spans four stages, so the check missed the first P0
   edge and sampled a lap late. The check now takes every tap's edges at
   half the supply with no hysteresis, as the bridges into the counters
   and the logic do (unit test with a tap parked at 0.41 V), and the saved
   runs of this revision pass it. By hand on this revision (N = 8, 2 ns
   lag) the runs then held lock at tt, ss_hot and ff_cold with no lost or
   extra update (Datasheet, section 6.6).

8 Random-jitter estimate
------------------------

8.1 Kick window narrower than the sensitivity
   The first kick bench placed ten kicks on each node within one stage
   delay of its main and reset crossings, taking the sensitivity as zero
   outside. The shifts at the window's ends were still 75 % (one stage
   early) and 46 % (one stage late) of the peak, so the integral would have
   been cut short. Fourteen kicks a node now run from 3 stage delays before
   the crossing to 11 after it, dense near the crossing, and the lap wraps.
   The start node keeps a broad tail of the opposite sign from the trim.

8.2 Half-charge kicks landed at another phase
   With every kick of one sign the kicked ring fell behind the reference
   by the sum of the earlier shifts (up to 40 ps), and the half-charge run
   by half as much, so a kick of the two runs met the node 20 ps apart on
   its steepest stretch. One kick then gave 0.656 of its full-charge shift,
   and the linearity check failed. The deck now alternates the sign of the
   kicks, which keeps the lag within one shift, and the sensitivity is
   taken at the phase that the kicked ring itself was at.
