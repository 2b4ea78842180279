.. ===========================================================================
.. design_review.rst           Review findings and their coverage
.. ===========================================================================

Design review
=============

The plan was broken by reviewers who had no part in it and saw only the
specification and the plan. Each finding below was worked as a concrete case,
and the plan was changed at the cause. No limit of the specification was eased.
Findings 11 to 16 come from a second reading of the plan. A finding whose test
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
