.. ----------------------------------------------------------------------------
.. design_review.rst: findings against the column plan and their cover
.. ----------------------------------------------------------------------------

=====================================
Design review of the recording column
=====================================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through it and
recomputing its budgets. The table below lists every finding (R1 to R12), the fix taken into
the plan, and the test or run that covers it in this first cut. "Not yet" names what is
missing, and the same item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An NMOS load short enough to set 170 kOhm by its own output resistance adds 7 to
       30 uVrms of flicker noise at the input, and the mirror diode's flicker is copied into
       it.
     - blocks noise
     - R_col is a 200 kOhm ``res_high_po`` from COL to VSS. Both legs are L = 8 um with
       gm/I below 5. VBN is filtered in the bias mirror.
     - ``noise`` bench at every corner, which prints the input-referred noise of each
       block and of the eight largest devices. The planted fault ``short_legs`` draws the
       legs at L = 0.5 um and must fail the noise row.
   * - R2
     - A servo window from 195 to 293 ns holds 2.4% of row 16's residual, which every
       slot then carries.
     - blocks scan
     - The window runs from the phase-3 rising edge of slot 0 (293 ns) to the next falling
       clk edge (342 ns).
     - ``tests/test_sequencer.py`` checks the window edges. The ``scan`` bench steps row 16
       among the even rows.
   * - R3
     - With the calibration row at code 16, codes 0 to 31 reach only 2.4 sigma of the rows'
       spread.
     - blocks dc_after_trim
     - The calibration slot has its own code, set first so that the sixteen codes are
       centred. M1 is 200 um2.
     - ``trim`` bench (``codes_at_rail`` printed). The 50-seed make target is not yet
       written.
   * - R4
     - At release every data row freezes in the deselected state and moves by its own select
       charge at its first select.
     - blocks dc_after_trim
     - All seventeen rows are deselected during release. Stop exits through a calibration
       pass.
     - ``tests/test_sequencer.py`` (release deselects every row, stop exits through a pass)
       and the ``modes`` bench (no row selected in release, every row back at its level after
       resume). The release also holds the pseudo-resistors low for four deselected frames,
       because the select step of 3.5 mV at the gate would otherwise freeze into the
       calibration row alone.
   * - R5
     - A release 100 us after reset strands the electrode's charge on every data row.
     - fails in operation
     - The calibration pass lasts 3.0 ms by default and is programmable; keep the default after
       power-up and a supply step (datasheet section 4).
     - ``startup`` bench (``ready_us``, a data row read after the 3.0 ms pass).
   * - R6
     - C_H = 2 pF with a 1 uA OTA crosses at the column pole and passes the calibration
       row's noise to every row.
     - risks servo_stability
     - C_H = 10 pF, OTA gm about 3 uS, OTA output parked at VBS in hold.
     - ``servo_loop`` bench at every corner.
   * - R7
     - A small V1 replica leaves COL 320 mV sigma from 0.9 V in the park state under
       mismatch.
     - blocks dc_after_trim
     - The servo leg carries about 40% of the current. Stop-mode work under mismatch starts
       from the locked servo.
     - ``trim`` and ``gainspread`` benches start every stop-mode run from HOLD taken from a
       calibration-mode operating point.
   * - R8
     - A long stop relaxes HOLD and resume claims valid data during relock.
     - risks dc_after_trim
     - Stop exits through a calibration pass and eight relock frames, with ``valid`` low.
     - ``tests/test_sequencer.py`` and the ``modes`` bench (relock of eight frames after
       the release, ``valid`` low from the pass to the end of relock).
   * - R9
     - gm/I falls as 1/T, so the gain at OUT drops below 40 dB at 60 C, and a short
       follower loses 2.2 dB.
     - risks gain
     - Column gain near 43 dB at tt, follower L at least 0.6 um.
     - ``gain`` bench at ff_hot. gm1 is not printed, because signoff renumbers devices.
   * - R10
     - M1's flicker noise at 100 um2 is 4.8 uVrms.
     - risks noise stretch
     - M1 is 200 um2 (W = 400 um, L = 0.5 um).
     - ``noise`` bench.
   * - R11
     - The power bench sees only transistors, and the sequencer adds about 45 uW.
     - minor
     - The sequencer's share is to come from its synthesised netlist.
     - The ``power`` bench adds ``report_power`` of the routed sequencer on its own scan
       activity. It read 123.2 uW ungated (commit 2739f94) and reads 33.1 uW with the
       registers clock-gated (commit f19f711, ``doc/failures.rst``, note 27).
   * - R12
     - A mode run from a supply ramp through a 2.5 ms pass breaks the CI time.
     - risks CI time
     - Transients start from an operating point and last at most 40 frames. The long
       power-up runs with static levels in ``startup``.
     - Every transient deck prints ngspice's analysis time with ``rusage``.

2. Second review
================

A second reading of the plan raised four cases. Each is entered below with its state in
this first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Case
     - State
     - Cover
   * - S1
     - A supply step after calibration moves every M1 by its full drive change, because
       the gates are AC coupled with seconds of time constant. A 12 mV step uses up the
       servo's authority while ``valid`` stays high. The DC bench starts each supply from
       its own operating point and cannot show it.
     - open
     - Pending. The sequencer now leaves ``valid`` and starts a pass when the detector finds
       HOLD at a limit for four windows (logic bench), and the detector cell is built (detector
       bench). A trial with the detector wired in found that a 30 mV step does not bring HOLD to
       a limit: the servo is slew-limited once COL leaves the OTA's linear range, and the row
       has no supply rejection, so a 5 mV step already holds COL 0.65 V high for about 1.6 ms
       (``doc/failures.rst``, note 30).
   * - S2
     - No configuration checks the drawn core, so DRC, LVS and extraction gate nothing.
     - not built yet
     - Pending with the core layout, which gets its own configuration of kind analog.
   * - S3
     - A stop request held through reset release could skip the relock.
     - fixed in the sequencer
     - A stop request waits until release and relock have ended. ``tests/test_sequencer.py``
       holds stop high through reset release.
   * - S4
     - A long stop relaxes HOLD towards VBS, which lacks the servo's correction, and the
       gain can be lost after 100 ms under mismatch.
     - fixed
     - The hold is guarded (C3 below), and the own rows ``long_stop_col`` and
       ``long_stop_gain`` cover a 100 ms stop.

3. Review of the first cut
==========================

The first cut was reviewed from its netlists, benches, waveforms and operating points at the
corners and crossings. The table below lists its findings (C1 to C8), and those of the review of
the revised plan (P1 to P5), with the fix taken and the run that covers it. Figures are in
section 6 of the datasheet and in the README's results table, which name their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - M0's conductance was 5.5e-19 S at tt, so every gate and the printed low corner were
       set by ngspice's gmin.
     - wrong figure, fails in operation
     - pr_bias makes VPR from a loop of three M0 replicas at a fixed current density, which
       puts R0 between 0.81 and 4.0 TOhm at every corner and crossing.
     - own rows ``pseudo_r_cal`` and ``pseudo_r_row8`` (bench ``pseudo_r``, gmin 1e-15 S);
       ``lowcorner`` at gmin 1e-16 S prints R0; ``make crossings``
   * - C2
     - The settling miss was a V0 kick common to every select.
     - row failing
     - V0 comes from a flipped voltage follower with a level-shifted shunt, 560 to 790 Ohm at
       1.3 MHz. ``settle`` prints the common and the step-dependent parts of its error, reads
       from a ``.param`` select time, and its step is at least 257 mV at every corner.
     - ``v0_reg`` at every corner and crossing; ``settle``; ``modes``
   * - C3
     - HOLD's off switch saw HOLD minus VBS, so its leakage could move HOLD in a stop.
     - fails in operation
     - In hold the OTA follows HOLD through an always-biased follower pair, and the switch's
       bodies sit on the OTA output. The VBS branch was removed.
     - ``hold_drift``; own rows ``long_stop_col`` and ``long_stop_gain`` (100 ms at ff_hot,
       three seeds, from a scan-locked HOLD)
   * - C4
     - The analog blocks drew 205 uW.
     - row failing
     - Row current 53 uA, follower 15 uA, V0 branch 9.3 uA, VBS branch removed.
     - ``power`` (analog share). The sequencer's share needs the flow and stays pending.
   * - C5
     - The gain bench's select history left the gate below its DC level, 0.4 dB above an
       independent stop-mode deck, and ff_hot was 40.6 dB.
     - row at risk
     - R_col is L = 300 um. ``gain`` runs both gate states and reports the lower.
     - ``gain`` at every corner; ``make gain-mismatch`` (every row of five seeds at ff_hot)
   * - C6
     - The trim LSB of 12.9 mV covered 2.8 sigma of the rows' spread.
     - row at risk
     - The longer R_col raises the LSB at COL to 17 to 20 mV.
     - ``dac_lsb``; ``trim``; ``make trim-seeds`` (50 seeds at tt, codes at 0 or 31)
   * - C7
     - The noise and low-corner benches held HOLD through a 1e9 H inductor onto 1 F.
     - wrong method
     - The servo's own C_H holds HOLD with the window shut, its DC level set through
       1e15 Ohm, which the decks state.
     - ``noise``, ``lowcorner``
   * - C8
     - The DC bench recalibrates at each supply and temperature, so it cannot show a change
       after calibration.
     - row at risk in operation
     - Slow drifts are followed by the gates now that R0 is defined. A supply step needs the
       limit detector: the cell and the sequencer's automatic pass are built, but the cell is
       not wired into the column yet.
     - ``detector`` block bench, ``logic`` bench; pending as ``supply_step``
   * - P1
     - The select step of 3.5 mV on a floating gate walks a stopped row.
     - fails in operation
     - A PMOS and an NMOS on each gate, driven from the row driver's ON line.
     - ``select_step`` at every corner; ``long_stop_col``; ``gain`` (gate-state difference)
   * - P2
     - At 40 uA M1's gm cannot give 41.5 dB at ff_hot within the settling budget.
     - blocks gain or settling
     - The row stays at 53 uA.
     - ``gain``, ``settle``
   * - P3
     - A limit detector on COL trips on small supply steps and in every relock.
     - fails in operation
     - The detector watches HOLD against replicas of the servo leg at the ends of its authority
       (``xschem/limit_detector.sch``), is armed only in continuous scan with ``valid`` high,
       and after three failed automatic passes the sequencer raises ``alarm``. The cell is not
       wired into the column's netlist yet.
     - ``detector`` block bench (thresholds at 1.12 to 1.21 and 0.15 to 0.17 of the fixed
       leg, commit bac0e76); ``logic`` bench and its planted fault ``detector_armed_in_relock``;
       pending as ``supply_step``
   * - P4
     - Row 16's residual in the servo window reaches every row.
     - row at risk, wrong figure
     - The calibration row and its code are selected on the falling clk edge of slot 16's
       phase 3, just after row 16's read. The scan bench compares 24 frames after each step.
     - ``tests/test_sequencer.py`` (early select and its planted bug); ``scan``, open after
       three attempts: 24 frames after each step the calibration row reads under 0.1 mV of
       the steps at tt, and the quiet data slots move by about 0.6 to 1% of a stepped row's
       change from other causes (``doc/failures.rst``, note 26)
   * - P5
     - A sinking follower for V0 had no margin at ss_cold or at ff_hot.
     - row failing at ff_hot
     - Sink margin 149 mV at ss_cold, shunt margin 502 mV at ff_hot.
     - ``v0_reg`` at every corner and at ff 60 C 1.7 V



4. Review of the drawn core, the model, the logic and the flow
==============================================================

The landed column was read with its netlists, extraction, pending list and a clean-clone CI run,
and worked through with independent stop-mode and servo decks. Its findings (D1 to D7) and those
of a second pass over the revised plan (E1 to E5) are listed below with their fix and cover.
Findings on the supply step are covered by the own rows ``supply_step_*`` at ss_cold and by the
logic bench; the recovery through the 3.0 ms pass is a make target that has not been run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Out of its linear range the servo moves HOLD by 1 to 2 mV a 49 ns window, so a detector
       on HOLD trips some 200 frames after a 30 mV supply step and nothing clears a 5 mV step
       for about 1.6 ms.
     - fails in operation
     - A range detector on COL (VCM +-150 mV, latched at each close); two closes out of range
       start a coarse relock, a coarse part out of range at its sixteenth close starts a pass,
       three failed relocks raise ``alarm``.
     - ``range_detector`` block bench and own rows ``range_hi``, ``range_lo`` (5 seeds, every
       corner); ``logic`` bench and its fault ``give_up_in_range``; ``supply_step`` bench at
       ss_cold (own rows ``supply_step_small_*``: no pass and ``valid`` back within 28 frames
       after 5 mV; ``supply_step_large_*``: a pass 18 frames after 30 mV, ``alarm`` low)
   * - D2
     - The relock's full-slot window locks HOLD about 20 mV at OUT away from the continuous
       window, whose 49 ns correct 1/25 of the error a frame at ss_cold, so the column walks
       3.2 to 3.5 mV after ``valid``.
     - row failing (scan)
     - Coarse part over the settled 98 to 342 ns of slot 0 with the calibration row in slots 16
       and 0, then ten fine frames with the continuous window; continuous window 244 to 342 ns
       (note 32).
     - ``servo_frame`` (own row ``servo_alpha``: 0.345 to 0.394); ``scan`` prints the walk
       after ``valid``; ``modes`` checks the relock's frames
   * - D3
     - tau_col is 55.7 ns at tt and 60.1 ns at ss_cold on the extracted core.
     - row failing (scan)
     - Cascodes gathered on a short COL trunk, M2 at W=16 (note 31): 42.2 ns at ss_cold.
     - ``model`` prints tau_col at every corner; ``make column-load``
   * - D4
     - Row 1's gate couples 0.34% of a neighbour's step.
     - row at risk (scan)
     - VDD shields between neighbouring gate tracks: 0.005% to each neighbour.
     - ``make column-load`` prints row 1's coupling; ``scan``
   * - D5
     - CI takes 71 to 107 minutes, nine scan runs of 38 to 40 CPU-minutes each.
     - CI aim missed
     - One scan run a corner with both step phases and the walk, KLU in transients, shorter
       runs in settle, trim, gain spread and long stop.
     - CPU time of every sign-off run, printed by ``ibara_column/cputime.py`` at the end of
       ``make test``
   * - D6
     - The gain bench runs at the default gmin; tau_col stands unacted; stop_row is not
       synchronised.
     - rule broken, fails in operation
     - Gain at gmin 1e-15 S; tau_col as D3; stop_row sampled with the synchronised stop
       request.
     - ``gain``; ``logic`` bench moves stop_row near slot edges; ``tests/sequencer_tb.sv``
   * - D7
     - Failure note 30 gave the servo's slew as a microvolt a frame.
     - wrong record
     - Note 30 corrected from the servo's own run.
     - ``servo_frame`` prints the slew in 49 ns and coarse windows
   * - E1
     - A coarse part of four closes leaves 7 to 20 mV at COL, which a short fine part cannot
       walk off.
     - row failing (supply_step, scan's walk)
     - Eight in-range closes end the coarse part, then ten fine frames.
     - ``scan`` (walk after ``valid``); ``supply_step`` 5 mV up and down (``valid`` back within
       28 frames, rows within 9.3 mV at COL)
   * - E2
     - Whether a 30 mV step ends in a pass depends on the coarse slew; a step down is beyond
       the leg's reach.
     - row at risk
     - Frame limit of 16 closes (at most about 150 mV of HOLD at ff_hot's 9.6 mV a window).
     - ``servo_frame`` (own row ``servo_slew``); ``supply_step`` 30 mV up and down (a pass
       18 frames after each step)
   * - E3
     - A short pass after a supply step leaves every data row 65 to 100 mV off.
     - wrong figure, CI aim missed
     - CI rows stop at the pass request; the recovery through the 3.0 ms pass is a make target
       outside CI.
     - ``supply_step`` stops at the pass request; ``make supply-recovery`` is built and has not
       been run
   * - E4
     - The plan's CI levers lengthen the scan.
     - CI aim missed
     - Continuous correction near 0.35 to 0.39, both step phases in one run, comparisons 13
       frames after each step, KLU, one walk frame in CI, every cell's parallel instances
       merged in the scan and modes runs, one trim a seed.
     - ``scan`` at every corner; the CPU time table of ``make test``: 182.4 CPU-minutes and
       47 min 10 s in the CI of commit f50ab84 (wall time over budget, datasheet section 14)
   * - E5
     - C_col cannot reach 0.19 pF with the drains and the trunk as drawn.
     - row at risk
     - Drains 94.5 fF, wiring 50.1 fF, 177 fF in all at ss_cold.
     - ``make column-load`` (commit 972d87f); ``col_trunk`` in ``signoff/pending``
