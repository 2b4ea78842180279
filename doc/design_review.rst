.. ===========================================================================
.. design_review.rst           Review findings and their coverage
.. ===========================================================================

Design review
=============

The plan was broken by reviewers who had no part in it and saw only the
specification and the plan. Each finding below was worked as a concrete case,
and the plan was changed at the cause. No limit of the specification was eased.
Findings 11 to 16 come from a second reading of the plan, and later rows from
reviews of changes to it. A finding whose test
or run is not built yet stands in the pending list of the sign-off
configuration under the key named in the last column.

The table lists the failing case, its severity, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The integral path moved H by 0.002 to 0.004 LSB a cycle while one step of H was 1/8 LSB.
       At ss_hot, N = 8, H dithered between two codes, the feedback drifted 1 LSB a cycle and the
       error stayed at 190 to 270 ps, so LOCK never rose.
     - blocks rows
     - Integrator with 16 fraction bits, H with 7 fraction bits, one step of H moves the feedback
       period by 1/8 LSB at N = 8.
     - Controller unit bench cases of a 310 ps lag and lead in tracking, which check the kick's
       sign and the integrator's step against the expected value. The model assertion for
       e = +-1 (``model``) and ``loop.static_error_ps`` at ss_hot on the extracted ring
       (``drawn-ring``) are pending.
   * - 2
     - Fallback with a 1 LSB kick needed 320 to 500 cycles to remove the phase left after the
       frequency ramp, and at N = 8 the code step exceeded the kick so the swing grew.
     - blocks rows
     - Fallback code LSB is half an LSB of the feedback period for every N, and a sign-driven kick
       doubles while the sign persists (up to C/16).
     - ``blocks.fallback_lock_us`` from the real-number model (``model``, pending).
   * - 3
     - A 40 to 100 ps window could not hold the ring's 2.4 to 3.2x spread over corners, so
       ff_cold aliased the stamp and ss_hot fell under the DCO's re-arm limit.
     - blocks rows
     - Two band bits with steps of about 1.3x, chosen for C in 544 to 900, and 12-bit stamps.
     - The blocks bench prints t_d of every band (``td_band0_ps`` to ``td_band3_ps``) at each corner.
       The logic bench case with a ring that fits no band is pending (``logic-bench``).
   * - 4
     - VRING followed VDD through the reference filter, so a 60 mV step moved C by 24 LSB for
       about 270 cycles.
     - blocks relock
     - Reference independent of VDD, working from 1.14 V at -40 C, still filtered to 20 kHz.
     - Regulator-and-ring bench line sensitivity, model case with a 60 mV step (``model``,
       pending).
   * - 5
     - A change of N relocked only through loss of lock.
     - blocks relock
     - A write of N, MODE or RESTART restarts the one-shot steps from the stored C, and N and H
       reach fbdiv and the DCO on one handshake toggle.
     - Logic bench case N 8 to 7 to 4 (``logic-bench``, pending).
   * - 6
     - One dropped count removed at most one output period, so 3/8 of start phases took about 34
       cycles.
     - blocks lock row
     - Drop m = ceil(L/P) counts once and delay by mP - L.
     - Controller unit bench lag case (M and H offset). Start phases over the reference period in
       the model and logic bench (``model``, ``logic-bench``, pending).
   * - 7
     - The feedback stamp could be read while it changed near e = +-C/2.
     - margin
     - Feedback stamp taken only when the bank's toggle bit changed, a late stamp used next cycle.
       The edge-order flop pair is not built yet.
     - Logic bench case with CKR at T_ref/2 +- 200 ps and the capture bench at that offset
       (``logic-bench``, ``edge-order``, pending).
   * - 8
     - LOCK ignored the +-1 LSB of a two-stamp difference.
     - margin
     - LOCK on the sum of four errors within +-4(110 ps/t_d - 0.5) LSB.
     - Model assertion that LOCK implies a true error within 150 ps (``model``, pending). The loop
       bench measures the true error at the ports after LOCK (``loop.error_after_lock_ps``).
   * - 9
     - Dither and kicks of +-1 LSB gave periods from floor(2H) - 1 to floor(2H) + 2, 300 ps at
       100 ps before tap nonlinearity.
     - blocks a row
     - Kicks are applied as a one-cycle offset of H, which the DCO's accumulator spreads over the
       2N half periods, and the slow band is held at 73.5 ps or less.
     - ``loop.period_jitter_pp_ps`` of the ten-cycle run, which is made at tt only until the
       deck meets its budget, so the row at ss_hot is pending. The ring bench prints the tap
       spacing (tap nonlinearity).
   * - 10
     - Flops were undercounted and a 16-cycle transistor loop took 63 min a corner.
     - blocks CI
     - Two-run form of the loop bench, TSPC flops, the paper's DCO structure.
     - The loop bench prints the ten-cycle deck's transistor count and both runs' wall times, and
       the README records them.
   * - 11
     - The DCO had no way to apply a one-shot shift larger than 1 LSB a half period or a large
       fallback kick.
     - blocks lock row
     - Every shift and kick is a one-reference-cycle offset of H, spread by the DCO over the 2N half
       periods, and a lag beyond that drops M counts in fbdiv on the same toggle.
     - Controller unit bench lead and lag cases. Both shift directions and the largest kick on the
       transistor DCO and fbdiv in the blocks bench (``blocks-bench``, pending).
   * - 12
     - A single Gray lap counter left a capture near the wrap ambiguous by a whole lap.
     - margin
     - Two LFSR lap counters half a lap apart, both captured, the settled one chosen by tap
       position.
     - Stamp decoder tests across the lap wrap, and the capture bench.
   * - 13
     - LOCK tested only a sum, so a fallback oscillation of 192 ps peak raised it.
     - margin
     - LOCK also needs each of the four errors within +-W. Fallback kicks start doubling after
       four equal signs. Fallback lock time is taken from the true error.
     - Controller unit bench case. Fallback lock time from the model (``model``, pending).
   * - 14
     - Dither used up the room for a kick when the fraction of H was near one.
     - margin
     - Kicks no longer queue in the dither accumulator: they change H for one cycle.
     - ``loop.period_jitter_pp_ps``. The ten-cycle run starts with CKR late, which needs
       shortening.
   * - 15
     - No configuration checked the drawn ring for DRC and LVS.
     - blocks a release
     - A configuration of kind analog for the drawn ring, whose extracted netlist the loop uses.
     - ``drawn-ring``, pending.
   * - 16
     - The CLK_OUT driver replica sat in the reference path and doubled the driver's delay error.
     - blocks a row
     - fbdiv is fed from CLK_OUT through a replica of the input buffer, and only the fbdiv replica
       stays in the CKI path. Port error is measured between REF_CLK and CLK_OUT.
     - iobuf bench offset, and the loop bench's error between REF_CLK and CLK_OUT
       (``static_error_schematic_ps`` until the ring is extracted).

Review of the first loop
------------------------

The first transistor loop was read again at the level of its netlists, its
controller, its benches and their figure code, and its settling run was
repeated at other N and start phases and its block benches at the corner
crossings. The findings continue the numbering above. Where a finding is
still open, the key of its row in the pending list of the sign-off
configuration is named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The regulator did not regulate. Its amplifier drove a diode-connected gate, the output
       impedance was 236 to 311 Ohm, and the loop deck's extra 33 uA put VRING 9 mV low, which
       made the ten-cycle run drift 2.3 ns.
     - blocks rows
     - A high-impedance amplifier sets the pass gate relative to VDD, with a 170 pF gate capacitor
       to VDD for the dominant pole and about 1.4 nF of MOS decoupling on VRING.
     - Regulator-and-ring run of the blocks bench at every corner: ``load_reg_mv``,
       ``line_reg_v_per_v``, ``phase_margin_deg``, ``line_step_mv`` read after settling.
       Logic bench case with a 60 mV supply step.
   * - 18
     - A 2 MHz ripple was rejected by 5 dB at ss_hot, about 1.2 ns of TIE, because the pass device
       sat in triode and the reference rose with temperature.
     - blocks a row
     - A 2 mm pass device at 0.25 um held in saturation, a reference about 25 mV higher cold than
       hot, band 0 made faster by 1.5x wider stages and narrower band switches.
     - ``psrr_2mhz_db``, ``ring_sens_pct_per_mv``, ``pass_margin_mv`` and ``ring_tie_ps`` at
       every corner, and ``blocks.ripple_tie_ps`` from the model. Crossings recorded by hand.
       The decoupling fault in the sign-off configuration, judged by the regulator-and-ring runs
       at tt against the regulator's own budgets (``blocks.py --regulator``).
   * - 19
     - LOCK stayed high and ST_SHIFT waited forever when the feedback stopped.
     - blocks reliability
     - A cycle without a fresh feedback stamp counts as outside every window. Four such cycles
       restart the acquisition, and a fourth time-out after three restarts sets CAL_FAIL.
     - Controller unit bench, logic bench case with the feedback stopped.
   * - 20
     - LOCK stood with 176 and 180 ps of true error with 60 ps of skew between the capture paths.
     - blocks a row
     - LOCK falls on a four-edge sum outside +-4W, on one error outside +-4W, or on a missing
       stamp.
     - Controller unit bench, logic bench case with 60 ps of skew, model assertion on the
       four-edge mean of the true error.
   * - 21
     - The loop bench could count from the wrong one of the four errors behind LOCK.
     - blocks a row
     - The edge is a named constant checked against the controller, and the bench finds lock from
       the port errors alone and fails if LOCK rose before them.
     - Unit tests of the figure code with LOCK one edge early and one edge late.
   * - 22
     - The controller's unit bench missed 10 of 14 planted faults.
     - blocks reliability
     - A closed-loop logic bench around the real-number model.
     - Logic bench and the logic fault (fallback sign flipped).
   * - 23
     - Relock after a change of N took 8 to 13 edges and kept 150 to 300 ps of error, because H
       came from a single count of C with +-1 LSB of quantisation.
     - margin
     - The first error that shows the whole shift enters the lock history, and a write of N while
       locked loads the tracked H times N_old/N_new. This is a change of the architecture, which
       was reviewed (rows 42 to 44).
     - Controller unit bench, logic bench case N 8 to 7 to 4 to 5. Six of 24 transitions still
       miss on the model (``relock-shift``).
   * - 24
     - The ten-cycle run's preset came from a separate ring fit 2.5 % away from the deck.
     - blocks rows
     - The preset comes from the lap time measured in the ten-cycle deck's own pre-run.
     - Loop bench log: lap in the deck against the ring fit, and the start code.
   * - 25
     - The ten-cycle deck has about 2,730 devices, so it runs at tt only and CI takes 85 min.
     - blocks CI and rows
     - Not made yet.
     - ``loop-deck-size``.
   * - 26
     - HF reaches the DCO unlatched while HI is latched later, so a step of H across an integer
       moves one half period by a whole LSB.
     - blocks a row
     - Not made yet.
     - ``dco-h-edge``.
   * - 27
     - The DCO's arm windows have no closing margin and depend on an absolute lag of CA.
     - blocks rows
     - Not made yet.
     - ``dco-arm-windows``.
   * - 28
     - Counter A settles 6.7 t_d after P0 at the fastest allowed t_d and is read from position 7.
     - blocks rows
     - Not made yet. Band 0 now runs at 67 to 72 ps at every corner, so the fastest case is no
       longer reached in band 0.
     - ``counter-windows``.
   * - 29
     - fbdiv clocks eight flops from CKF while the replica in the CKI path sees one gate.
     - margin
     - Not made yet.
     - ``fbdiv-ckf-load``.
   * - 30
     - The tracking kick saturated at +-80 LSB and shortened half periods by 3.5 LSB at N = 4.
     - margin
     - KICK is limited to +-2N LSB.
     - Controller unit bench, model period-safety assertion.
   * - 31
     - power_mw left the controller out.
     - margin
     - The loop bench adds an estimate from the synthesised netlist and prints both parts.
     - Loop bench log.
   * - 32
     - A lap-counter edge was lost on its way out of d_cosim in the settling run.
     - blocks rows
     - The bench counts the behavioural blocks' edges and fails on a lost or extra one.
     - Loop bench, settling run.
   * - 33
     - The tracker's gains gave 2.24 MHz and more against 1.5 to 2 MHz.
     - blocks a row
     - The DCO cannot finish a correction before the next comparison without a circuit change,
       so the gains are set for the split latency (Kp 0.27, 2N Ki 0.012).
     - ``blocks.bandwidth_mhz`` and ``blocks.peaking_db`` from the model at every N and corner.
   * - 34
     - At ss, -40 C, 1.14 V no band fitted (band 0 at 98 ps).
     - blocks every row at a legal condition
     - The new reference and faster band 0 give 67.5 ps there.
     - Regulator-and-ring run at the crossing, recorded by hand.
   * - 35
     - The blocks bench seeded the regulator by process, so a crossing measured another corner's
       VRING.
     - hides failures
     - The blocks bench finds the operating point at its own corner.
     - Blocks bench.
   * - 36
     - At ff, 125 C, 1.14 V the regulator was in dropout.
     - blocks a row at a legal condition
     - As row 18. The pass device keeps 188 mV of margin there.
     - Regulator-and-ring run at the crossing, recorded by hand.
   * - 37
     - SETTLE covered 4.4 filter time constants, and C was taken before VRING recovered from the
       ring's start.
     - margin
     - A start load draws about the ring's current from VRING until START, so the regulator
       starts loaded and START swaps only the mismatch. SETTLE resets to 3,840 cycles (1.2 times
       the 128 us settling from EN at ss -40 C), and C is taken 640 cycles after START (VRING
       back within 1 mV after 18 us).
     - Regulator start bench at ss -40 C 1.14 V, tt and ff -40 C, by hand (datasheet 4.1).
   * - 38
     - The loop bench ran at N = 8 whatever it was told.
     - hides failures
     - N is written through the register port and taken as a bench parameter.
     - Settling runs at N = 5 and 8 made by hand; N = 4, 6 and 7 not yet (``loop-other-n``).
   * - 39
     - The behavioural DCO took a stale code on its first half period.
     - blocks rows
     - Its latch stays open until the first lap-clock edge after DRSTN, as on transistors.
     - Behavioural against transistor DCO through the code change, by hand at tt.
   * - 40
     - Start lags beyond about 2.6 ns could not be set.
     - hides failures
     - Any lag over the reference period is taken.
     - A 12 ns lag run by hand over 100 ns; other phases are covered by the logic bench.
   * - 41
     - The settling run ended one to four edges after LOCK rose.
     - hides failures
     - The settling run lasts 32 reference cycles (16 when this row was closed), and staying
       in lock is judged on the port errors.
     - Loop bench, settling run.

The write of N while locked (row 23) changed the architecture, and it was
reviewed by working transitions through the real-number model before it was
kept. The review found the following.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 42
     - LOCK being high does not mean the integrator has settled. After a 0.1 % step in ring speed
       (about 0.3 mV of VRING), a write of N 8 to 7 two edges later loads a tracked H 9 code steps
       short, the true error stays beyond 150 ps until the eleventh edge, and LOCK is still low at
       the twentieth. Over steps of 0.05 to 0.2 % the new load passed 14 of 36 cases against 23
       for C/2N.
     - margin
     - Not made yet. Taking C over four reference periods (+-1/4 LSB) and dropping the tracked
       path is the proposed fix.
     - A model case with a ring step before a write of N (``relock-ring-step``).
   * - 43
     - The architecture, the datasheet and row 5 still described a write as starting from the
       stored C, and RESTART while locked no longer measures C again.
     - low
     - The datasheet describes the tracked load.
     - Documents.
   * - 44
     - The relock figures could not be reproduced from the repository, because the model's runner
       has no change-of-N case.
     - low
     - The logic bench carries the case N 8 to 7 to 4 to 5.
     - Logic bench.

A new shift count, an acquisition from four counts, a six-edge LOCK rule in
fallback, the fallback's kick tail and a new gain table in the controller,
and a set of device cuts in the DCO, were reviewed by working cases through
the controller, the model and the blocks bench's runs. The DCO cuts were not
kept (rows 45 and 47), nor were the shift count, the four-count acquisition
and the six-edge rule (row 46, and Design failures, sections 5.10 and 5.14).
The review found the following.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 45
     - A 3-bit lap counter loaded from HI[6:4] drops HI[7], but the one-shot offset D/n added
       to H passes 127 at the fast end of the window (187.5 at N = 4, C = 900, with a 450 LSB
       lead). At N = 5, C = 897 the model put out HI = 148 and 164, which that counter reads
       as 20 and 36 LSB.
     - blocks rows
     - The cut was not taken. Taken again, it needs a fourth lap bit or a code capped below 128
       with the rest of the shift carried into a second cycle.
     - Logic-bench start phases near C = 900 and a DCO run at HI 126 to 130 (``dco-cuts``).
   * - 46
     - The new shift count takes the DCO's latency as 4 half periods, but the request crosses on
       the lap clock, and the blocks bench measures 2 to 4 over N and corners. With the model at
       latency 4 the start phases 15 to 35 ns at N = 5 lock late or keep 172 to 184 ps, at
       latency 3 two phases at N = 5 never lock, and at latency 2 two phases at N = 8 fail too.
     - blocks rows
     - The count was not kept, and the count as built ignores the latency. The delivered delay
       should not depend on it (the DCO carries the offset for exactly n half periods, or a
       second shift takes what is left). Not made yet.
     - Logic bench start-phase cases, listed misses (``shift-latency``).
   * - 47
     - The DCO with the cuts lost two toggles at ss_hot at N = 4 and N = 6 (CKP held low for
       about five laps on select 13, and on selects 0 and 1), while the previous DCO lost none.
     - blocks rows
     - The cuts were not taken.
     - Blocks bench, ring-and-DCO runs at ss_hot (``dco-cuts``).
   * - 48
     - The gain table is set at a latency of 4 half periods. At 3 the sampled loop gives 1.65 to
       1.72 MHz and at 2 it gives 1.57 to 1.67 MHz, under the plan's 1.6 MHz budget at N = 4
       and 5 though inside the specification. Peaking is 1.47 dB at N = 4 against a 1.5 dB
       budget.
     - margin
     - The ring-and-DCO sweep now measures the DCO's set-up time for HI, the model takes HF at the
       first arming and HI a set-up time after the request, and the gains are set for both
       shares (datasheet 4.5). The sampled loop gives 1.606 to 1.954 MHz and at most 1.37 dB.
       Peaking in the model reaches 1.72 dB at ss_hot, N = 5, over the 1.5 dB budget.
     - Blocks bench, bandwidth and peaking at every N from the model.
   * - 49
     - The DCO's latency stood in three constants (DCO_WAIT, DCO_LATENCY and the sampled loop's
       own), and the unit bench checks the shift count only at N = 8 with H = 50 by
       recomputing the controller's own formula.
     - low
     - DCO_WAIT is now derived from DCO_LATENCY. A shift check against an edge model is not
       built.
     - Controller unit bench.
   * - 50
     - The plan asks for every correction to land before the next rising CKI edge, and the
       controller takes N + 3 of a kick's 2N half periods as landing after it, in the kick
       tail and in the gain table.
     - low
     - Kept, and the datasheet describes it. The split latency follows from the DCO's request
       crossing.
     - Documents.
   * - 51
     - A start load on VRING breaks the plan's rule that only the ring and its decoupling sit on
       VRING. Reviewed after the whole CI run of its revision. With the load's own device
       mismatch (40 samples at ss, -40 C, 1.14 V, sigma 1.97 %, up to +8.2 % against the
       ring), VRING rises 12.8 mV at START and is back within 1 mV after 26.1 us (652 cycles),
       and after 27.3 us at +9.7 %, past the 640-cycle wait, so C is taken about 1.2 mV off
       (0.46 % of C).
     - margin
     - A wait of about 720 cycles is proposed and not taken yet. Leakage with START high (12.2 nA
       at ff, 125 C), the charge of START's edges (at most 0.1 mV) and the other users of VRING
       showed no fault. The ten-cycle run's start state is taken under the ring's current, which
       the load now draws before START.
     - Regulator start bench at ss -40 C 1.14 V with the ring's current scaled by 0.94, by hand
       (``start-recover-margin``).

Review of the logic, model and corners work
-------------------------------------------

The landed logic, model and corners work was read and rerun as at a design
review: the netlists and the regulator, the controller and its logic bench
with planted faults, the benches' figure code on known waveforms and garbled
inputs, and settling runs at other N, start lags and the cold crossing. Rows
52 to 69 are what did not hold. The figures in the last two columns come from
the runs named there, made on this revision's schematics or on the model.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 52
     - Even ring taps have one weak restoring stage and rise in 131 ps at tt against 51 to
       56 ps for odd taps, so CLK_OUT edges of even and odd selects sit up to 1.5 LSB apart,
       the fallback's one-bit sign follows that pattern and the model misses the transistors
       by 32.9 %.
     - blocks rows
     - Not fixed. Taps with the same stages and CA and CB taken from taps 0 and 8 gave -0.61 to
       +0.59 LSB at tt and -0.41 to +0.32 LSB at ff_cold, but shortened the taps' low phase at
       ss_hot to about 6.4 t_d, where the DCO lost its lap clock and CLK_OUT stopped (design
       failures 4.11, two versions). Open as ``dco-tap-error``.
     - Ring-and-DCO sweep, worst select edge error at every corner.
   * - 53
     - Acquisition loaded H from one count of C, whose ±1 LSB the tracker carried as a
       standing offset, so 15 logic-bench cases locked at the 13th to 17th edge or stood at
       152 to 170 ps.
     - blocks rows
     - C is the sum of eight counts with three fraction bits, and H is rounded from it. The
       DCO is released on the eighth edge after the band fits (design failures 5.17).
     - Logic bench, one-shot from acquisition at every N: N = 4 to 7 lock at edge 7, N = 8 at
       edge 10, within 112.1 ps.
   * - 54
     - The one-shot shift lands open loop. At N = 8 and at the ends of band 0 it missed by one
       lengthened half period and left 1 to 4.5 ns.
     - blocks rows
     - The first whole error after the shift is checked, and one more shift is made when it
       lies outside ±4W (design failures 5.18). The DCO's set-up race is not removed at its
       cause (``shift-latency``).
     - Logic bench: oneshot_preset_n8 (1877 ps after the first shift, 12 ps after the second,
       LOCK at edge 10) and the four band-end cases pass. The settling run at the cold
       crossing was not run again.
   * - 55
     - LOCK's single-edge fall at ±4W let it stand through edges of 405 and 569 ps after a
       60 mV supply step.
     - margin
     - LOCK falls on one error outside ±2W.
     - Logic bench noise case, 10^5 edges, no false fall.
   * - 56
     - The plan held a 60 mV supply step in lock, which a line sensitivity of 0.029 V/V
       cannot do.
     - plan inconsistent
     - The held case stays as a listed miss (523.5 ps at N = 8, 665.0 ps at N = 4). A second
       case holds the step to the specification, and it misses too: LOCK falls on the first
       edge beyond 2W and rises 54 to 61 edges later at N = 8 and 47 to 51 at N = 4, against
       eight. Three relock attempts are in design failures 5.19. The next regulator is the
       fix (``supply-step``).
     - Logic bench, supply_step_60mv_n8 and _n4, supply_step_60mv_relock_n8 and _n4.
   * - 57
     - The regulator holds 0.149 mm² of capacitance and its 64 kHz loop recovers slowly from
       a load mismatch.
     - area, margin
     - The next regulator, after every part of the specification stands (``ldo-area``).
     - None yet.
   * - 58
     - Only 9 of the DCO's and fbdiv's nets had a wire estimate, none on the multiplexer tree,
       the arm windows or the toggle.
     - rows unproven
     - Not fixed. An estimate of 1.5 fF plus 0.2 fF a driven input on all 264 nets lost 4 to 5
       toggles at ss_hot, because the fires at selects 13 and 14 reach CKP after ARM_B closes
       (design failures 4.12). The arm windows need their closing margin first
       (``dco-arm-windows``, ``dco-wire-estimates``).
     - Ring-and-DCO sweep at every corner.
   * - 59
     - The ten-cycle deck holds 2,740 devices, so the ten-cycle run is made at tt only.
     - blocks rows
     - Not changed in this revision (``loop-deck-size``).
     - Loop bench at every corner.
   * - 60
     - The co-simulation lost one update of a lap counter at N = 8 with a 1 ns lag and at
       N = 5, and the bench checked only P0, P8, A, B, CKO and CKR.
     - hides failures
     - Cause found in the d_cosim code model of ngspice 45: two output batches posted in one
       call withdraw the first batch's changes, which are then never sent again (design
       failures 7.13). The ring is now an analog phase integrator and the counters XSPICE
       flops, out of d_cosim. RUN is 0 V until the logic drives it, and the counters'
       hold is taken from the RUN node that starts the phase, so both counters start on the
       ring's first edges (7.15). Every tap, every counter bit from its first word and every
       logic output is checked against the run.
     - Loop bench, settling run at every corner. By hand at tt: N = 8 with lags +1 and +2 ns
       and N = 5, no lost or extra update over 1144 and 1145 laps (LOCK after edge 7 with 69.0 and 41.1 ps, and after edge 10 with 71.0 ps).
   * - 61
     - The settling run's ring was a fixed resistor whose delay ignored VRING, and T_CQ was
       floored to whole t_d.
     - fidelity
     - The stage delay follows VRING exponentially with the sensitivity fitted at the corner,
       and the ring's current follows its delay. T_CQ takes its fitted value, now that the
       counters are off the tap grid, so it is never early.
     - Loop bench prints VRING's excursion (0.075, 0.054 and 0.062 uV at tt, ss_hot and ff_cold, N = 8, by hand).
   * - 62
     - Staying in lock was shown for 9 edges while the dither's sawtooth still rose.
     - hides failures
     - The settling run lasts 32 cycles.
     - Loop bench.
   * - 63
     - lock_cycles and error_after_lock_ps printed when LOCK fell again, and the early-LOCK
       check was one edge short.
     - hides failures
     - Both printed only when LOCK held to the end, with the edge at which the pin rose, and
       the check compares ``first < settled``.
     - Unit tests: LOCK on time, one edge early, falling again, never rising.
   * - 64
     - blocks.py looked only for lines starting with ERROR, and a failed meas kept its old value.
     - hides failures
     - Error lines are matched in any case, and every value of the ring bench's band loop is
       cleared before its meas and checked after it.
     - Unit tests on real ngspice logs with a failed meas and with an ``Error:`` line.
   * - 65
     - The model's figures printed while its assertions fired, and nothing gated on them.
     - hides failures
     - The locked row model_assertions reads blocks.model_assertion_runs, which is taken only
       when the model prints exactly one count (``orgat:spec:model_assertions``).
     - Blocks bench at every corner, unit tests.
   * - 66
     - The circuit fault was judged by the project's own 95 ps budget, not by the row it moves.
     - fault not on its row
     - The supply bench makes the regulator-and-ring runs, a short direct-path run and the
       model's ripple case at its corner, and the regulator fault fails spec:supply_ripple.
     - Supply bench by hand: 74.0, 65.4 and 71.1 ps clean at tt, ss_hot and ff_cold; 1058.3,
       1156.3 and 1163.6 ps with the fault.
   * - 67
     - The logic bench could not register planted faults of the lock rule or the watchdog.
     - hides failures
     - New cases check the four-error rise and the watchdog's cycle counts. Three planted
       faults are caught (table below).
     - Logic bench and controller unit bench on patched copies.
   * - 68
     - Four weak tests: a parse test asserted only a finite number, a tracker test built its
       answer with the function under test, a raises block held two calls, a lock test passed
       a window with a 400 ps edge.
     - hides failures
     - The parse, tracker and lock tests have answers of their own, and a raises block of the
       shift figures that held two calls is split in two.
     - pytest.
   * - 69
     - The one-shot shift and the largest kick had never run on the transistor DCO and fbdiv.
     - core technique unproven
     - The ring-and-DCO sweep runs, at N = 4 and 8, a lag (m counts dropped and the rest
       delayed), a lead and a kick of 2N LSB through the transistor ring, DCO, iobuf and
       fbdiv with the controller's codes, and prints each CKR error against its ideal place
       and the shortest half period. At tt the lag misses by one lengthened half period
       (+8.20 LSB at N = 4, +4.25 LSB at N = 8), kicks by about 1 LSB, and a lead at N = 4
       gave one half period of 62.79 LSB against a floor of 70 when the code returned
       (``shift-transistors``, ``dco-code-return``).
     - Blocks bench at every corner, ring-and-DCO sweep.

Review of the loop-deck cuts
----------------------------

The ten-cycle deck held 2,740 devices (dco 1,131, captures 391 a bank,
lapcount 256, fbdiv 314, ring 130) against the budget of 2,000. The proposed
cuts that change the architecture were read against the plan by a reviewer
who had no part in them, and each was worked as a concrete case at the
corners and at the ends of the band window. This review read the netlists,
the controller and the plan and made no runs, so every device figure below
is a count. Rows 70 to 82 give the verdicts, and the last column names the
test that must pass before a cut is kept.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 70
     - One lap counter shared by both banks, each bank's counter flops clocked by the first
       P8 edge after its clock through the icg cell, plus a flag flop (about -194). If the
       enable is not settled half a lap ahead of P8, or the flag flips near its sampling
       edge, a stamp is off by a whole lap (16 LSB).
     - blocks rows
     - Accepted with conditions: the enable is synchronised on a lap-clock copy at least half
       a lap ahead of P8; the flag is the lap-parity bit taken with the taps, and its flip
       lies at least one t_d inside its settled window at 44.4 and 73.5 ps at every corner
       and crossing; the icg is clocked from a freed CB copy; the bank's toggle follows the
       gated edge; the counter flops hold for 40 ns with the clock low.
     - Capture bench with the edge swept in 1 ps steps over ±30 ps around the flip, mismatch
       samples, a 40 ns hold at ff 125 °C, encoder unit tests (``loop-deck-size``).
   * - 71
     - Pulsed-latch capture banks of about 6 devices a bit (about -230) hold their sample
       dynamically over a reference period, and the pulse width adds to the skew budget.
     - blocks rows
     - Accepted only as the last cut: dynamic hold over 40 ns at ff 125 °C 1.26 V or
       keepers, pulse-width mismatch inside the 40 ps skew budget, and the bubble rule
       worked again.
     - Capture bench at ff 125 °C 1.26 V with a 40 ns hold (``loop-deck-size``).
   * - 72
     - A 5-bit DCO fraction with the controller dithering the two low bits at 25 MHz (about
       -50) wanders by about 35 ps at N = 8, which leaves about 19 ps of margin on the
       96.3 ps after lock at ss_hot, and puts the peaking at 1.80 dB against 2 dB.
     - loop rows
     - Accepted with conditions: the model carries the dither exactly and the gains are set
       again from the sampled loop.
     - Model bandwidth and peaking at every N, settling run at ss_hot (``loop-deck-size``).
   * - 73
     - Voltage bands from taps of the regulator's divider instead of 32 band switches
       (about -28) leave the PMOS of the even taps' VDD inverter held on, open gaps between
       band ratios cold, raise the ring's supply sensitivity, and make a band step wait for
       VRING to settle.
     - ripple and band rows
     - Rejected.
     - None.
   * - 74
     - fbdiv counting N - m supplied by the controller in 3 bits, without the subtractor
       (about -132). A count taken while the request toggle is unsettled drops the wrong
       number of CKF edges, and a count of 2 at N = 4 leaves the CKR flop little time.
     - loop rows
     - Accepted with conditions: N - 1 or N - m - 1 is selected only at reload after the
       synchronised toggle, for exactly one count, with its hold length shown; the REQ
       timing case at N = 4 and the CKR rule for counts of 2 are worked.
     - Shift runs at N = 4 to 8 at every corner, logic bench (``loop-deck-size``).
   * - 75
     - 7-bit maximal LFSR lap counters (x^7 + x^6 + 1), stamps modulo 2,032 (about -64),
       alias below t_d = 19.7 ps only, but every constant derived from the 12-bit stamp must
       follow, or the error wraps at the wrong place.
     - loop rows
     - Accepted if STAMP_MOD, LAP_LAST, the lap-index table, near_error and the stamp width
       all derive from one constant.
     - Controller unit bench and stamp unit tests across the wrap (``loop-deck-size``).
   * - 76
     - A 3-bit DCO lap counter loaded from HI[6:4] (about -85) holds H only below 128, but
       HI reaches 148 to 164 at N = 5, C = 897 after the one-shot offset and 187.5 at
       N = 4 (row 45).
     - loop rows
     - Rejected as written. Four lap bits are kept, and the tap carry may delay the arm by
       one lap (about -44).
     - Ring-and-DCO runs at the H of every N (``dco-cuts``).
   * - 77
     - HI and HF in one register loaded at the arming edge, with a request flag synchronised
       on CAS (about +90). If an adder reads the register's input, or the flag is taken
       from one flop, a new fraction meets an old integer again.
     - loop rows
     - Accepted with conditions: the adders read only register outputs, at least two CAS
       flops precede the flag, the register loads every lap while RN is low, and the
       two-share rule and the gain table are derived again.
     - Ring-and-DCO H step across an integer with REQ swept, period jitter at ss_hot, first
       half period against the preset, model bandwidth and peaking, shift runs
       (``dco-h-edge``).
   * - 78
     - CKP gated through the icg cell with the select's arm as enable, windows about 4.5 t_d
       each side of their fires. CKP lags its tap by 7 t_d at tt and 10 t_d at ss_hot, so
       a window placed from the tap alone closes early at ss_hot.
     - blocks rows
     - Accepted with conditions: the window is centred on the measured CKP arrival, a select
       change is retimed from a tap outside every open window, the window flops own
       buffered tap copies, and every net carries its wire estimate.
     - Sweep of every select, band and corner printing open, close and glitch margins in
       t_d at H = CODE_MIN to 40, with lost and extra toggles (``dco-arm-windows``).
   * - 79
     - The plan's edge-order flop pair was not designed. Two flops that each sample the
       other clock are metastable when CKI and CKR arrive together, and the fallback's wrap
       rule on e_last and C/4 still decides a slip from stamps near ±T_ref/2.
     - fallback rows
     - A tri-state PFD (U set by CKI, D set by CKR, reset through a delay). D's state is
       taken at the CKI rise with the reference word and U's at the CKR rise with the
       feedback word. The fallback error saturates at ±C/2 with that sign, and a
       disagreement with the stamps beyond C/4 is a slip, in place of the wrap rule.
     - Logic cases with CKR at T_ref/2 ± 200 ps and both signs of 10 %, a capture sweep
       through 0 and ±T_ref/2, fallback_lock_us (``edge-order``).
   * - 80
     - One rank of tap buffers with CKP and CKPB swapped at the toggle latches (about -32)
       failed twice (design failures, sections 4.7 and 4.11).
     - blocks rows
     - Rejected.
     - None.
   * - 81
     - DCO state flops (F, T, SEL, REQ) as 9-device TSPC without reset, refreshed every
       half period (about -69), leave the DCO's state unknown when RN is released.
     - loop rows
     - Rejected.
     - None.
   * - 82
     - The sum of the accepted cuts, counted: A1 with B2 about -280, B1 -120, A3 -84,
       16-device adders -64, icg for F, T and H -20, the tap carry's arm -44, bank flops
       without an output inverter -104, and +141 for rows 77 to 79, give about 2,165
       devices, and a ten-cycle run of about 79 min at ff_cold against 75.
     - CI time
     - The accepted set is built first and the ff_cold ten-cycle run is timed. Only if it
       exceeds 75 min are pulsed latches (about -108), a 3-bit lap counter with a code
       range below 128 and the shift remainder carried (about -38), and F without reset
       (about -25) taken up, for about 1,994.
     - Ten-cycle run's wall time at every corner (``loop-deck-size``).
   * - 83
     - With the lap counters on CA, CAS stayed between 0.40 and 1.15 V at ss_hot and the DCO stopped.
     - Blocks lock at ss_hot
     - CAB made an inv4.
     - Ring-and-DCO runs with the lap counters, rows lap_clock_low and lap_clock_high.
   * - 84
     - The model's ripple row at ss, -40 C, 1.14 V was given as not run, where the supply bench there misses 150 ps.
     - Documents only
     - Crossing table and pending list say that it fails.
     - Pending ``supply-ripple-cold``.
   * - 85
     - With mismatch, band 0 fell below C = 544 at ff_cold in 4 of 10 samples, so CAL_FAIL.
     - Start at ff_cold
     - Reference and amplifier at four times the area, rsil in the core, divider 2.36.
     - Band bench, 10 samples a corner, row band0_count_mismatch.
   * - 86
     - At N = 4 a 2 ns lag took edge 14 to settle: the shift's reference period held 7
       lengthened half periods where the controller counted 6.
     - One-shot at N = 4
     - A delay whose count is exact wherever the DCO's edges fall.
     - Logic cases oneshot_lag/lead_2ns_n4 to n8, rows oneshot_lock_n4 and stays_locked_n4.

The exact count of row 86 changed the lag rule of the architecture (more
drops than the least, and a lag taken on the next reference edge), so it
was reviewed before it was kept, by reading the controller and modelling
its selection in a script, without simulation. The review found the
following.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 87
     - A lag shortened over 2N + L/H half periods, where no count was exact, broke period
       safety (a phase shift only lengthens periods), down to H - 8.9 LSB at N = 4.
     - architecture
     - Shortening removed.
     - oneshot_lag_2ns_n5 fails again, LOCK after edge 11.
   * - 88
     - The exact window had slack only on the early side. The removal may come up to r later,
       and r went down to 0.06 LSB.
     - margin
     - r of at least 4 LSB is required too.
     - Controller unit bench.
   * - 89
     - With the model's arming rule the removal's latency moves with the select, so some exact
       choices still miss a whole offset in 2 to 5 % of request phases, and a set-up
       difference of 1.9 to 3.0 ns leaves few of them exact.
     - margin
     - Not made.
     - A sweep of request phases in the logic bench, not built (pending ``shift-exact-margin``).
   * - 90
     - Shift codes of 128 LSB and above now occur at every N, against the DCO cuts, and the
       candidate logic was estimated at 8,000 to 10,000 cells; synthesised in the next CI run
       it took the controller from 13,725 to 25,935 cells.
     - area
     - Not made.
     - Loop bench's synthesis; flow not built (pending ``shift-exact-margin``).
   * - 91
     - C came from a start's half reference cycle (332 for 589). The fix's first version took
       a count matching 2NH and left fallback with C = 0.
     - one-shot
     - C from two counts within 4 LSB.
     - Rows shift_landing, shift_landing_n4.
   * - 92
     - From the preset on the whole top on transistors, the N = 8 shift of a 2 ns lag landed
       one lengthened half period late at tt and ss_hot; ss_hot did not lock.
     - one-shot
     - Not made.
     - Hand run, no bench (``lock_every_corner``).

Three controller faults were planted on copies to show that the logic bench
can register them. The patches are kept with the project's other planted
faults, and each was run through the whole logic bench (model with the blocks
bench's tt parameters) and the controller's unit bench. The table gives what
caught each.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Planted fault
     - Logic bench
     - Controller unit bench
   * - LOCK raised on two in-window errors instead of four
     - lock_rise_three_in_one_out_n8 alone fails: LOCK rose 8 times in 48 edges
     - test_lock, 2 checks
   * - Watchdog count never cleared
     - feedback_stop and watchdog_from_release alone fail: restarts at 4, 6 and 8 edges and
       CAL_FAIL at 10, where 4, 9, 14 and 19 are due
     - test_feedback_stops
   * - Integrator moved with the error's sign
     - 36 more cases fail, oneshot_acquire_n8 first, with 21 integrator assertions
     - test_track_sign, 4 checks
