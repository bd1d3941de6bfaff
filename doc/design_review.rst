============================
Kamora design review record
============================

1. Scope
========

The plan was reviewed before design work by reviewers who had no part in it
and who were given only the requirements and the plan. A second reading of
the plan raised four more cases. Each fault was shown with a failing case and
the plan was fixed without easing any requirement. The table in section 2
lists every case, the fix, and the row or test that covers it. A check marked
*not yet run* needs the timed model or the layout, which are not built.

2. Findings
===========

The findings below are all rated serious.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - The clamp took its bias and threshold from the reference, which may
       need 5 us to start, while the rail at 0 dBm rises at about 2 V/us.
     - Trip on the rail alone (0.92 to 1.10 V), VG_OV on within 50 ns at
       2.5 V/us, bleed of 50 uA or more, release 40 mV or more below trip.
     - ``clamp_trip`` rows (trip level, delay, bleed, hysteresis);
       ``overvoltage`` run both with every node but the rail at 0 V and from
       a settled state at 1.20 V. The model's rail peak at 0 dBm start-up is
       not yet run.
   * - R2
     - The shunt cut was sized at typical, where it is easiest. At ss_cold
       the surplus lifts the rail to 0.90 to 0.95 V at 0 dBm and 1 uA.
     - Cut below 1.0 uA into 0.70 V at 0 dBm with VG_REG at the amplifier's
       highest output, at every corner; off-state cost proven on the same
       width at ff_hot.
     - ``shunt_range`` rows (cut at every corner, leakage at ff_hot);
       ``regulation`` at 0 dBm and 1 uA at every corner.
   * - R3
     - The rectifier budget was set at -10 dBm while the sensitivity row is
       at -11 dBm, and an rhigh-set bias moves the control current by a
       factor of two over corners.
     - Rectifier with match gives 15 uA or more at -11 dBm into 0.76 V at
       every corner. Control current at most 3.6 uA at ff_hot and 0.84 V.
     - ``sensitivity`` at every corner; ``control_current_corners`` row at
       ff_hot and ss_cold.
   * - R4
     - Two poles below a 100 kHz crossover left 17 to 32 degrees of margin.
     - Left-half-plane zero at or below the slowest rail pole; crossover at
       least 200 kHz at the weakest point and at most a third of the output
       pole at the strongest.
     - ``loop_ac`` at every corner, power and load, printing crossover and
       plant gain. The model's recovery rows are not yet run.
   * - R5
     - The hold followed the rail level, so a load-step dip handed the gates
       back to VSS; end codes had no settled state.
     - Latched hand-over, re-armed only below 0.50 to 0.55 V; release at
       0.62 to 0.70 V with REF_OK.
     - ``startup_levels`` rows (release, re-arm, brown-out, 0.65 V dip);
       ``regulate_code0`` and ``regulate_code31`` at tt. The model's sweep
       of all 32 codes is not yet run.
   * - R6
     - A net current within 1 uA allowed a 4 percent rail error, and 300
       cycles removed only a fifth of it.
     - The projected drift (net current x 1.6 us / 50 pF) must also be
       within 4 mV, else the bench restarts from its end state, at most
       three times, then prints no figure.
     - ``tests/test_settle.py``; every rail bench prints its net current and
       drift. The planted model set-point shift is not yet run.
   * - R7
     - Equal 0.9 percent steps gave -12.6 and +13.5 percent of span.
     - Step of at least 1.1 percent of the code-16 lower leg and a written
       5 percent budget.
     - ``setpoint`` spans at every corner.
   * - R8
     - A whole-circuit trim search in each rail_trimmed point needed 167
       whole-circuit runs, about 81 minutes of CI.
     - Trim code found by the set-point DC search, no decoder, block runs
       on a capped grid.
     - Run times measured and given in the README.
   * - S1
     - The overvoltage row could pass with the clamp disconnected, because
       a preset rail with a running amplifier already cuts the input. With
       the hold armed only the VG_OV segment and the bleed act.
     - ``overvoltage`` is also run with the hold armed (every node but the
       rail at 0 V). The VG_OV segment alone must cut the rectifier at
       0 dBm to 40 uA or less into 1.10 V at every corner.
     - ``overvoltage`` (both starts); ``shunt_overvoltage_cut`` row.
   * - S2
     - A restart that corrects only VG_REG keeps the preset rail, and the
       amplifier's integral path reveals the error too slowly.
     - A restart moves VG_REG and sets the rail and the amplifier's state
       for it, with the rail also moved by part of the integral path's
       error. A figure is accepted only if the Miller capacitor's drift over
       the read window corresponds to less than 4 mV of rail.
     - ``tests/test_settle.py``; rail benches print ``rail_error_mv``.
   * - S3
     - With a 25 kHz zero and a 200 kHz crossover the load-step dip takes
       8 us to recover, and a model with only a bandwidth hides it.
     - The timed model must carry the amplifier's zero and Miller state,
       and the minimum crossover follows from the load-step response.
     - Not yet run: needs the timed model and a transistor load step.
   * - S4
     - Measured with the loop open and the set point off 0.80 V, the
       amplifier's output stage sits at a rail and draws nothing.
     - The control-current bench balances the amplifier at its regulating
       output (0.40 V) on the trimmed set point nearest the corner supply.
     - ``control_current`` and ``control_current_corners`` print the output
       level beside the current.

3. Review of the first cut
==========================

The first cut was then run as a whole circuit from an empty storage
capacitor and through load and input steps, and the benches were read again
with the real neighbours of every block. The cases below came out of that
review, with a second reading of the changed plan (P1 to P5). Severity is
serious where the circuit fails its function and minor where only a bench or
a margin was wrong. The loop that was built is the changed plan's linear
two-stage Miller loop with the slew-boost path on large errors that the plan
allows, so no other loop structure needed a review of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - No start from empty. At 0 dBm and 1 uA VG_OV turned on at a 0.30 to
       0.84 V rail and never released. At -10 dBm and 10 uA the hold
       released with REF_OK below its level and the rail stayed near
       0.45 V. Serious.
     - Compensated overvoltage and rail taps, every latch starting in its
       hold state from 0 V, and the hold kept until REF_OK and the release
       level.
     - ``startup`` at every corner, both conditions (the rail's window is
       still missed at ss_cold and at ff_hot, 0 dBm); the zero-start rows
       of ``startup_levels`` at 0.1, 1 and 4 V/us.
   * - C2
     - The armed overvoltage run left the storage capacitors empty, so a
       clamp with its driver cut still passed. Serious.
     - The capacitors' own nodes are preset.
     - ``overvoltage``; planted fault ``tests/faults/ovdriver_cut.patch``
       (the armed run peaks at 1.67 V at tt).
   * - C3
     - A 30 kHz zero and a first stage slewing at 4 mV/us gave 12 to 34 us
       of recovery. Serious.
     - Faster two-stage loop (zero near a third of crossover, output pole
       above the strongest crossover) and a slew boost that acts once the
       input pair's currents split beyond 3:2, in both directions. Half of
       the nulling resistor is rppd, so the gain above the zero is highest
       at ff_hot, where the plant is weakest.
     - ``loop_ac`` at every corner; ``amp_block`` ramp rows; ``make steps``
       (section 3.2 of the README).
   * - C4
     - 40 mV of gate ripple at twice the carrier in the whole circuit,
       none in the block runs. Serious.
     - RC filter of kit devices in front of the shunt gates, and block runs
       that drive the gates through it.
     - Rail benches print ``ripple_mv``.
   * - C5
     - The projected-drift rule allowed only 0.125 uA of net current.
       Minor.
     - Acceptance by net current within 1 uA and Miller drift within 4 mV,
       projected drift printed only; restarts re-solve the model with the
       net current as a correction, at most three times. The shunt gate is
       preset with the charge it holds under the carrier, read from the
       block runs (``doc/failures.rst`` 9.25).
     - ``tests/test_settle.py``; rail benches print both figures.
   * - C6
     - Gain 42 dB at ff_hot with the input pair in triode. Serious.
     - Current-mirror first stage with a degenerated pair.
     - ``amplifier_gain`` and ``amplifier_pair_saturated`` at every corner.
   * - C8
     - VREF held a whole threshold, so the untrimmed set point ran from
       0.7060 V at ff_hot to 0.8938 V at ss_cold. Serious.
     - Two self-cascode cells in series, each a short-channel string under a
       long device, add two threshold differences and a PTAT term from the
       beta multiplier's current. REF_OK keys on the upper cell's gate. The
       divider is re-centred. The set point runs 0.7328 to 0.8592 V, just
       outside the 8 % aim at ff_hot (``doc/failures.rst`` 4.6 to 4.10).
     - ``setpoint`` and ``reference_drift`` at every corner,
       ``reference_start``.
   * - C11
     - TRIM=31 settled 5 mV below the trip at tt. Serious.
     - Trip at 1.07 V at tt, above code 31 (0.919 V). At ss_cold code 31
       sets 0.986 V against a 0.968 V trip, and at ff_hot code 0 sets
       0.617 V, so both rows wait for a set point that spreads less over
       corners.
     - ``regulate_code0`` and ``regulate_code31`` at every corner;
       ``setpoint`` prints code 31 at every corner.
   * - C12
     - The brown-out re-arm failed at ss_cold. Serious.
     - A lagging copy of the rail re-arms on a fast drop, and a low-rail
       reset buffered to VSS holds the re-arm level at ss_cold.
     - ``hold_rearm`` and ``brownout_rearm`` at every corner; the fast drop
       at ss_cold is still missed (``signoff/pending``).
   * - P1
     - A nested class-A sink gives back only its standby on a step down.
       Serious.
     - No sink was built; the detuning loop carries the steps.
     - ``make steps``.
   * - P2
     - A 300 kHz crossover lets a step down re-arm the hold. Serious.
     - Crossover of 323 kHz to 1.24 MHz over the operating points and
       corners, with the fall boost; re-arm checked in the step runs (never
       re-armed, lowest rail 0.618 V at 10 uA).
     - ``make steps`` prints ``hold_rearmed``.
   * - P3
     - The fast loop does not fit 1.6 uA. Serious.
     - Amplifier at most 2.0 uA at tt, gate network under 2 pF.
     - ``amplifier_current``, ``control_current``, ``phase_margin``.
   * - P4
     - A 50 ns trip lets the 1.20 V preset pass 1.32 V. Serious.
     - VG_OV fully on within 25 ns of a step to 1.20 V from 0 V.
     - ``clamp_step_on``; ``overvoltage``.
   * - P5
     - The start-up row would fail a correct clamp that trips on the way
       up. Minor.
     - The rows fail only on a trip below the static level before the rail
       has reached it, or on VG_OV staying on more than 50 ns below the
       release level.
     - ``startup`` rows; ``tests/test_transient.py``.

4. Second landing
=================

The second landing started at -10 dBm at every corner but rang and crept
after 10 dB input steps, and its 0 dBm start waited on the reference. The
plan was changed (band-edge boost with a rate term, settled REF_OK, held
Miller state) and reviewed again. The table gives each case of both
reviews with what was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - D1, Q1, Q2
     - The boosts start at 50 to 60 mV of VFB error, so inside the 5 %
       band VG_REG moves at about 54 mV/us. Serious.
     - Not repaired. Three boosts with their own large-area comparators
       were built and reverted (``doc/failures.rst`` 10.1 to 10.3, 10.6):
       the best reached 58 mV/us at tt and about 5 mV/us at ss_cold. The
       copy-based boost is kept.
     - ``amplifier_band_up`` and ``_down`` at every corner (17 mV step,
       real VREF, shunt load); ``amplifier_boost_rest`` over 30 seeds.
       All pending.
   * - D2
     - The rail rings at 0.9 MHz after a 10 dB step down although
       ``loop_ac`` prints 70 degrees. Serious.
     - A 1 dB step of the whole circuit does not ring at either point, as
       ``loop_ac`` predicts, and the plant settles in about 25 ns, so the
       ring is the boosts' large-signal switching, not a missing linear
       term (``doc/failures.rst`` 10.50). ``loop_ac`` is unchanged.
     - ``make smallstep`` (README section 3.3).
   * - D3
     - The rail creeps back with the 1.8 us nulling zero. Serious.
     - Not repaired. The plant integrates, so the whole error decays with
       the zero. A zero at 174 kHz loses the ss_cold margin or needs
       2.05 to 2.33 uA of amplifier (``doc/failures.rst`` 10.51).
     - ``make smallstep``, ``make steps``; regulation and rail_trimmed.
   * - D4, Q3
     - The rise boost stays on after the rail turns and winds the Miller
       state up. Serious.
     - Not repaired. The rate term is not built; the capacitive feeds that
       were worked through push the wrong way or act too slowly
       (``doc/failures.rst`` 10.4).
     - ``make steps`` prints the VG_REG overshoot; ``boost_rate_term`` in
       ``signoff/pending``.
   * - D5
     - ``make steps`` read recovery against the rail's own end. Minor.
     - Recovery is read against the rail before the step, over a 7.2 us
       run, and a rail outside the band at the end reads ``never``.
     - ``tests/test_transient.py``; ``make steps``.
   * - D6, Q5
     - At 0 dBm REF_OK rose with VREF 40 % high and the amplifier drove
       VG_REG to 0 V after the release. Serious.
     - REF_OK follows the detector through an RC delay, the core's cascode
       node is held during the start and a switched mirror unit speeds
       GATE1 (``doc/failures.rst`` 10.20 to 10.30). REF_OK now rises with
       VREF within 1 % at tt and ss_cold, but 2 to 3 us after the rail
       passes 0.70 V, so the 0 dBm start still misses its window
       (``doc/failures.rst`` 10.52). The start-up hold is brought out as
       HOLD to the amplifier. A hold of OUT1 at a replica level was built
       and taken out again, because VG_REG then climbs from 0 V at the slow
       band rate and the -10 dBm start at ss_cold left its window
       (``doc/failures.rst`` 10.8). The overvoltage tap now lags on a
       rising rail (``doc/failures.rst`` 10.54).
     - ``ref_ok_settled``, ``ref_ok_delay``, ``ref_start_overshoot`` on
       ``ramp``; ``amplifier_hold_fall`` on ``amp_hold``;
       ``startup_release_monotonic_*`` and ``startup_window_*`` on
       ``startup``.
   * - Q4
     - A model with one slew rate cannot judge recovery. Serious.
     - The timed model is not built.
     - ``signoff/pending``.
   * - D7
     - The start-up clamp is two thirds of the macro's area. Minor.
     - Not yet repaired.
     - ``signoff/pending``.

5. Left to the designers
========================

The review did not check the amplifier's input range against VREF at
ss_cold, the divider switches at ss_cold, the headroom of the reference and
the clamp at 0.76 V, the shunts' off state under RF swing with the RF nodes at
0 V DC, mismatch, the layout, the trim logic or the flow. The block benches
cover the first five at the three corners.
