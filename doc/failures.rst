.. ----------------------------------------------------------------------------
.. failures.rst: design failures met on the column, cause and fix
.. ----------------------------------------------------------------------------

===============
Design failures
===============

Each entry gives what failed, why, and what was changed. Figures name the bench and corner
that showed them. All were runs of one bench with ``signoff sim``, on the schematic unless an
entry says that the extracted core was simulated.

1. Gate loss from a short cascode
=================================

With M2 at W = 10 um, L = 0.15 um, the x node had a gain of 12 from the gate, so M1's
gate-drain overlap appeared as about 0.4 pF of Miller load on the gate. The gate lost
1.1 dB to the coupling divider in a scratch AC run of column_core at tt. M2 was made
W = 20 um, L = 0.35 um, which keeps the x-node gain near 2 and the gain at COL near 43 dB,
and the V0 replica in bias_mirror was resized to match (MR2 and MR3 at L = 0.35 um).

2. Select step frozen into the calibration row
==============================================

The first release dropped the pseudo-resistors and deselected every row at one edge. M1's
channel charge moves when its x node swings between VDD and its saturated level, so each
gate steps by about 3.5 mV when its row is selected or deselected. The calibration row was
selected when the gates froze and every data row was not, so data rows sat 3.5 mV (about
0.5 V at COL) away from the row the servo had locked. The ``gain`` bench at tt read the
column at 1.41 V in stop mode.

The release now deselects every row for four frames with the pseudo-resistors still low,
and only then ramps them off, so every gate freezes in the deselected state. The
calibration row then carries the same step as each data row, and the servo removes it.
This needs the pseudo-resistor to settle a gate within four frames in calibration mode, so
M0 is a low-threshold device (``pfet_01v8_lvt``, W = 0.42 um, L = 1 um), about 0.6 MOhm at
ss_cold. To keep it above 0.5 TOhm at ff_hot when it is off, pr_bias holds VPR 0.65 to
0.9 V above V1 through a source follower, in place of the 0.1 V offset of its first cut.
The ``gain`` bench then read 0.93 V at COL at tt.

3. Relock too slow for the select step
======================================

With the window open only in phase 3 of slot 0, each frame corrects about a fifth of the
servo error (``servo_loop``, loop crossing near 0.7 MHz), so eight relock frames leave a
sixth of the common select step. The relock window now spans the whole of slot 0, which
corrects the error by a factor of about 0.6 per frame with alternating sign.

4. Buffer sink copied from the wrong replica
============================================

out_buffer's sink (W = 8 um, L = 4 um) did not match the bias_mirror replica that sets
VBB (W = 2 um, L = 1 um at 1 uA), so it carried a few microamps and the output slewed.
``settle`` read 53 mV of error at tt. The sink is now twenty 2 um fingers at L = 1 um.

5. Slow recovery of V0 after a select
=====================================

Each select edge pulls about 90 fC of M2 gate charge into V0. V0 then recovers through
its diode and the drop resistor above it, and COL follows x through M1's output
conductance (about 2 mV at COL for 1 mV at V0). ``settle`` read 12 mV of error at 340 ns
at tt. Three attempts were recorded on the settling row:

* the V0 branch at 10 uA with 15 pF of decoupling: 3.5 mV at tt;
* a 5 pF bypass across the 25 kOhm drop resistor: 3.2 mV at tt, 2.9 mV at ss_cold and
  3.3 mV at ff_hot;
* the V0 diode ten times wider, in weak inversion, with a 45 kOhm drop: 3.1 mV at tt and
  2.4 mV at ss_cold, but V0 fell to 0.12 V at ss_cold, so it was taken back.

A probe run with 1 uF held on the node between the drop resistor and the diode left
0.007 mV of error, and 1 uF on V0 left 0.19 mV. The slow pole is therefore the drop
resistor with every capacitance on V0 behind it, about 1 us, and it needs a V0 regulator
with a low output impedance at low frequency. The row stays open in ``signoff/pending``.
The settling step was also 134 mV in these runs, and the codes are now 7 and 25 for a
201 mV step (3.2 mV of error at tt).

6. Case-blind node names at the top level
=========================================

The first ``column`` subcircuit named the pseudo-resistor control CAL, next to the ``cal``
request pin. ngspice reads names without case, so the sequencer's output and the bench's
``cal`` source were one node and the operating point failed (``scan`` at tt). The internal
net is now PRCAL.

7. Pseudo-resistor too weak at power-up
=======================================

With M0 at W = 0.42 um, L = 1 um, the calibration row's gate charged from VSS to V1 in
55 us at ss_cold, because M0 has only V1 (0.67 V) of gate drive there. Until then the row
carried far more than its current, HOLD ran to the rail, and ``startup`` at ss_cold read
113 us to lock. M0 is now W = 1 um, L = 0.5 um (gate charged in 6 us), and ``startup`` reads
41 us at ss_cold. VPR's offset above V1 still keeps it above 4 TOhm at ff_hot.

8. Noise bench on the park state
================================

The first ``noise`` and ``lowcorner`` decks used the park operating point, with HOLD at VBS.
The column current then balances only to within the replicas and R_col's corner, and at
ss_cold COL sat far from 0.9 V, so ``noise`` read 21 uVrms with a collapsed gain. Both
decks now lock the servo on row 8 at DC and hold HOLD at that level above DC, as the hold
capacitor does in stop mode. ``noise`` reads 4.1 to 4.6 uVrms at the three corners.

9. Scan crosstalk compared across three frames
==============================================

The first ``scan`` measurement took the odd-row baseline from the frame after the even
steps, three frames before the frame that it compared. The servo's residual drift of about
0.5 mV a frame then counted as crosstalk, and two corners read 8 rows. Each step phase now
compares the last whole frame before its step with the first one after it.

10. Select step left on a stopped row
=====================================

M1's channel charge moves when its x node swings between VDD and its saturated level, so a
floating gate stepped by -2.2 mV (ss_cold), -3.2 to -3.5 mV (tt) and -4.2 mV (ff_hot) at each
select (``select_step``). A capacitor from the gate to the row driver's ON line, which rises at
the select, cancels charge in proportion to VDD and its own value, which varies by 1.1 over the
corners against the step's 1.9, so a single MIM value left at least 0.65 mV at one end of the
range (estimated from the swept steps, not simulated). A PMOS of the same type with its source
and drain on ON follows M1's inversion charge, but a sweep of its width still left 0.6 mV at
ss_cold. A PMOS (W = 26 um, L = 1 um) and an NMOS (W = 4.8 um, L = 1 um), whose charge grows
faster with the corner, left 0.15 to 0.27 mV. The row driver's input inverter was doubled to
drive them, and the select edge stays under 3.3 ns (``driver_edge``).

11. Gain lost to the cancelling devices
=======================================

The cancelling devices add about 0.3 pF to each gate, so the coupling divider cost 0.45 dB and
``gain`` at ff_hot fell from 40.62 to 40.08 dB. R_col was lengthened from L = 200 um to 300 um
and the row current set to 53 uA through the V1 replica's sink, which gives 42.3 dB at ff_hot
on the schematic. The longer R_col also raised the trim step to 17 to 20 mV at COL.

12. Follower out of saturation in the V0 regulator
==================================================

The first flipped voltage follower had the shunt's gate on the follower's drain, which then sat
one shunt VGS (0.58 V) above VSS at ff_hot, below V0 at 0.66 V, so the follower was in triode.
A low-threshold source follower with a 1 uA sink now drives the shunt gate, which lifts the
follower's drain by about 0.65 V and leaves 502 mV of margin at ff_hot (``v0_reg``).

13. V0 regulator output impedance over budget
=============================================

The first sizing (follower 24/0.5 at 5.6 uA, 2.5 pF of dominant capacitance, 2 pF on V0) gave
1.32 to 1.49 kOhm at 1.3 MHz and peaked at 6.8 kOhm near 9 MHz. A wider follower at 6.5 uA,
1.6 pF of dominant capacitance, 1 pF on V0 and a smaller shunt give 560 to 790 Ohm with 66 deg
of phase margin (``v0_reg``; the phase margin from a scratch loop-break deck).

14. Slow bias start-up behind the V0 reference filter
=====================================================

The 15 pF left on the regulator's reference is charged with VDD and discharged only by the
1.5 uA replica sink, so ``bias_op`` took 33 us to settle at tt and 40 us at ss_cold. The filter
was cut to 5 pF, which gives 17, 21 and 10 us at tt, ss_cold and ff_hot.

15. Release step from V1
========================

With the real M0 as its load, ``prbias_ramp`` read a 0.25 mV gate step at release at ff_hot
against 0.2 mV, with the old source follower too. The rising VPR couples about 2 fF through each
M0 into V1, whose source impedance is about 13 kOhm, so V1 is still high when the gates freeze.
Ramps of 2.3 and 3.5 us gave 0.247 and 0.221 mV. A counter-ramp node that falls at release,
with a 5 x 5 um MIM onto V1, takes the charge back and leaves 0.031 mV or less at every corner.

16. Replica loop of the pseudo-resistor bias
============================================

A PMOS follower from each low-density M0 replica's drain to its gate cannot close the loop:
at 30 pA a finger the replica's gate sits 0.12 V below its source at ss_cold and 0.27 V above
it at ff_hot (read from the device tables), so the level shift must grow towards ff_hot while a
follower's VSG shrinks. The replicas are therefore source followers inside an amplifier loop,
with the output follower outside it. R0 reads 0.81 to 4.0 TOhm at every corner and crossing
(``pseudo_r``).

17. R0 from cold operating points
=================================

The first ``pseudo_r`` deck took three cold operating points with +-2 fA forced into the gates.
At sf one of them fell back to a transient operating point, which leaves the 10 pF gates
unsettled, and R0 read -251 TOhm. The deck now sweeps from the unforced operating point, each
step starting from the last solution, with a voltage-controlled current source of 1 fA a volt.

18. Kicks of the guarded hold
=============================

Steering the OTA's tail between the servo pair and the follower pair put -0.82 mV on HOLD at
each window close, because the follower's input device turned on after HOLD was isolated and
took about 8 fC from C_H. With the servo pair's tail off during the hold, its source floated up
and each window opening put +0.2 mV on HOLD, 20 mV at COL. Both pairs are now biased at all
times and only the servo pair's input is switched between COL and VCM. With COL reaching the
pair only while the window is open, the first mirror loads (16 um2) did not settle within the
49 ns window and the correction fell to 0.076 a frame; loads of W = 1 um, L = 4 um and a
0.35/0.14 uA tail split give 0.12 to 0.16 (``servo_loop``).

19. HOLD set through 1e15 Ohm in the stop-mode benches
======================================================

The guarded hold's junctions leak femtoamperes, which through the 1e15 Ohm that sets HOLD's DC
level in ``noise`` and ``lowcorner`` move HOLD by 0.1 V at tt and 1.7 V at ff_hot. A single
correction landed HOLD 24 mV low with COL at 1.3 V. The decks now step the source by secant
until HOLD lies within 0.1 mV of the lock, and print the leakage. Below gmin = 1e-16 S the
stop-mode operating point fails at ss_cold, so both decks run at 1e-16 S, which is still four
orders of magnitude below R0's conductance. R0 in ``lowcorner`` is the gate's impedance at
1 pHz, because two operating points resolve a gate of thousands of TOhm only to 0.7 mV.

20. Core drawing faults
=======================

The first drawing placed the devices ring against ring, and the offset contact rows on the
shared edges gave 3,428 licon.2 errors in both decks; the devices now stand 0.6 um apart. Two
metal sides on M0's small ring put two contact rows into a corner (mcon.2), so only the bottom
side carries metal. Each M1 gate riser overlapped the first VDD shield track and shorted every
gate to VDD in LVS, so the ON bundle was moved 0.6 um up. The capacitor top-plate tabs were
drawn below the lowest unit, where the generator's metal4 does not reach, and left every top
plate open; they now run to the central strip. Once the leg rings were separated, the servo
leg reached VSS only through the substrate, which LVS refuses, and a metal1 link joins them.
The IN labels sat on a subcell's metal4 and gave LVS no port shape, so each sits on a small
square drawn in the top cell.

21. Settling on the extracted core
==================================

With the column simulated on the first drawing, ``settle`` read 7.9 mV at tt against 0.66 mV
on the schematic. Stripping COL's wiring from the extracted netlist gave 0.31 mV, and a lumped
60 fF in its place 1.56 mV at tt and 2.1 mV at ss_cold, so COL's 175 fF of wiring was the cause.
The trunk moved to minimum-width metal4 above the VDD rail, and each cascode half became two
fingers on one bare drain strip, which brought COL to 102 fF and ``settle`` to 0.56 to 0.97 mV.

22. Select step over-cancelled on the extracted core
====================================================

On the extraction the select step read +1.25 to +1.87 mV, because about 7 fF of wiring from each
row's ON line to its gate adds to the cancelling devices. The PMOS was cut from W = 26 um to
10 um and the NMOS from 4.8 um to 4 um, which gives 0.22 to 0.44 mV at the three corners and
0.30 to 0.42 mV at the six crossings (``select_step``). At W = 2.5 um a half the drawing left the
cancelling PMOS's source and drain open, because their contacts were placed for the wider
device; they are now placed from the device's width.

23. Stop-mode operating point on the extracted core
===================================================

In the CI run of commit ebf8aa0 the ``noise`` and ``lowcorner`` operating points at ss_cold
converged only through ngspice's transient fallback at gmin = 1e-16 S, and ``noise`` read
84.9 uVrms. At 1e-15 S, still about 250 times below R0's conductance, gmin stepping converges and
``noise`` reads 4.40 uVrms there.

24. Scan compared 24 frames after its steps
===========================================

Compared 24 frames after each step, the data rows drift against the calibration row by about
0.6 mV at OUT a frame at ff_hot (schematic core, commit db3f098), so the quiet slots move by up
to 21.7% of a stepped row's change and no row passes. The calibration row, which has no
electrode, does not drift, which points at the bench's 25 us calibration pass, far shorter than
the electrode's 457 us time constant. This is one attempt. On the extracted core the run did not
finish within 30 minutes. The row stays open.


25. Floating gates moved by the solver
======================================

A second attempt at the scan row kept the comparison 24 frames after each step and looked at
the gates themselves. With every gate floating on its TOhm pseudo-resistor, each converged time
point of the transient may leave a little charge unbalanced on a gate, and that charge stays: at
ngspice's default tolerances the gates walked by hundreds of microvolts over the run, which is the
0.6 mV a frame of note 24. Charge and current tolerances of 1e-17 C and 1e-15 A with reltol 3e-4
brought the quiet slots' move to 1.06 to 3.84% of a stepped row's change at tt, ss_cold and ff_hot,
with every stepped row at 42.06 to 45.31 dB (``signoff sim`` of the scan bench with the even and
odd phases run side by side, extracted core with its parallel fingers merged; that working tree
was not kept in the history). The row stayed open. To fit the run in signoff's time, the bench
became ``ibara_column/scanrun.py``: benches/scan.sp run as separate ngspice processes side by side,
on a copy of the extracted core whose parallel fingers are merged into one device with a
multiplier (``ibara_column/merge_parallel.py``; the same matrix at nominal, 108 instances in place
of 742), with XSPICE's cut of the truncation tolerance to 1 undone (``set xtrtol=7``). Over the first
124 us of the scan deck at tt and reltol 3e-5 (reset, pass, release, relock and the first scan
frames; ngspice outside signoff with signoff's header), the merged and Magic's own netlists read
every slot within 0.032 mV and the gates within 0.5 uV, in 711 s against 2032 s. The mismatch
benches keep Magic's own netlist.

26. Scan leakage taken apart
============================

The third attempt runs the scan deck three times from the same reset state: no step, the even
rows stepped and the odd rows stepped, and reads each gate at its own slot's read in both compared
frames (the second attempt's gate reads fell in different slot phases). At reltol 3e-4
(``signoff sim`` of the scan bench at tt, ss_cold and ff_hot, rows_ok 0 at each) the quiet slots
moved by 1.38, 1.11 and 0.78% of a stepped row's change once the run without a step is taken off,
and by 2.1 to 3.2% in the even runs' raw comparison. The odd runs read 24 to 31% raw, because row
16's read, 2 ns before the calibration row's early select, was blurred by the waveform file's
10 ns grid; the file now holds the solver's own points. Further runs at tt, outside signoff with
the same header and cells, showed what is left:

* The gates' own move over the 25 frames without a step fell from 6 to 12 uV at reltol 3e-4 to
  2.5 to 3.3 uV at 1e-4 and 1.2 to 1.8 uV at 3e-5, and the calibration gate's extra move under the
  steps from 8 uV to 2.5 uV and 0.8 uV. The same 1 mV step read the same quiet-slot move at half
  its size and the opposite move at the opposite sign, so at reltol 3e-4 that share was the
  solver's, not the circuit's. The bench now runs at reltol 3e-5, 40 minutes a run.
* At 3e-5 the quiet slots that follow a row whose OUT fell by 153 mV move by about 0.72 mV, those
  that follow a rising row by under 0.1 mV: the settling residual of the previous slot, about 0.4%
  of a falling step (``settle`` reads 0.83 mV of a 258 mV step at tt).
* Each quiet gate moves by about 0.8 uV with its stepped neighbours, and row 1, which has one data
  neighbour in the mirrored order, by 3 uV: the drawn gate-to-gate coupling, about 0.1% and 0.34%
  of the neighbour's step.
* Without a step, every slot, the calibration row's too, still moves by about 0.6 mV over the 25
  frames: the servo is still settling after the release, 13 frames before the first compared
  frame.

With these, the clean-clone CI run of commit daf47d1 read rows_ok 16 at tt (worst 0.997%, row 1
of the even run), and 0 at ss_cold and ff_hot (2.83% and 2.81%), where the run without a step
moved by 3.5 and 3.2 mV over the 25 frames; less that run the worst moves were 0.98, 1.02 and
0.97%, and the stepped rows' lowest gains 43.66, 44.76 and 42.04 dB. Each of the three parts is a design change of its own: a faster
falling edge at the column or a later read, a shield between the gate tracks of neighbouring rows,
and a longer relock before ``valid``.

27. Sequencer power over its share
==================================

The first routed sequencer drew 149.0 uW at tt while scanning (``python3 -m
ibara_column.seqpower``: ``report_power`` of the routed netlist with the scan activity of
``flow/scan_activity_tb.sv``), against a share of 40 uW. Two parts made it up. Every one of the
159 registers is clocked at 10.24 MHz, and each costs about 0.42 uW in its own clock pin whether
its data moves or not (67.2 uW in all). The stock clock tree of seventeen clkbuf_16 took 72.5 uW
more. The tree is now built from clkbuf_4 (``CTS_BUF_LIST`` in ``flow/config.mk``), which takes
46.7 uW with the clock-pin slew near 140 ps at tt, and the sequencer draws 123.2 uW. clkbuf_2
saved 3.7 uW more at a 240 ps slew and was not kept.

The rest needed clock gating in ``rtl/sequencer.sv``. With the automatic calibration pass added
(171 registers in the routed netlist) the ungated sequencer drew 127.6 uW (commit 57a8143,
registers 72.3 uW, clock tree 45.9 uW, combinational 9.3 uW). Four latch-based gates
(``rtl/clock_gate.sv``, mapped by the flow to sky130_fd_sc_hd__dlclkp_1 through ORFS's
``OPENROAD_CLKGATE``) now clock the registers only when they can change. The codes and the pass
length take a clock only on a write, the pass counter only in a calibration pass, and the limit
detector only on its strobe, its judgement, a cal request and, outside continuous scan, the slot
edges. The mode, the slot and frame counters and the registered selects, code, valid, cal_open and
settling change only on the edge that starts a slot, so they are clocked one edge in four. Twelve
registers stay on the free clock (the phase, the synchronisers, sample, the window and the early
select). The outputs still follow the reference at every edge (logic bench and ``tests/sequencer_tb.sv``
with no mismatch), and ``cosim_check`` prints the same figures as on 57a8143.

The sequencer now draws 33.1 uW at tt while scanning (``signoff sim`` of the power bench on commit
f19f711): registers 10.6 uW, clock tree with the gates 14.5 uW and combinational logic 7.9 uW, so
``p_uw`` is 210.8 uW with the analog blocks' 177.7 uW. A per-instance report of the same netlist
and activity puts 11.0 uW in the free clock's tree, 4.1 uW of it in five delay buffers and two
bufinv_16 loads that delay the twelve free registers (5.9 uW) to match the deeper trees behind the
gates, 2.1 uW in the slot gate's tree and 1.2 uW in the four gates. That later clock leaves the
early select 0.298 ns of setup slack into its 5 ns window at the slow corner (0.696 ns on commit
2739f94, then on the code outputs).

28. Model's core read with COL held
===================================

The model's first block deck held COL at its stop level with a voltage source to read the core's
transconductance and output conductance. From the stop-mode operating point the solver then found
no direct solution, fell back to a transient operating point, and put row 8's gate at 0.49 V in
place of 0.843 V, with M1 drawing 283 uA. The gates are held only by their pseudo-resistors, so a
false gate level still meets the solver's current tolerance. The core's COL admittance read
44 uS and gm1 0.11 mS, and the model could not be trusted. The deck now leaves COL free wherever a
gate acts on it, drives it with an AC current, and reads the core as a two-port from two drives.
COL is held only with every row deselected, where no gate acts on it. The model then agreed with
the stop-mode ``.ac`` of the same circuit to 0.001 dB (tt, commit 386eb41).

29. Limit detector's first replicas
===================================

The limit detector compares HOLD with two gate levels made by replicas of the column's legs at
a small fraction of their current: a replica at VBN carries the fixed leg's current density, and
two diodes fed from it by a PMOS mirror give the levels at which the servo leg would carry 1.2
and 0.15 of the fixed leg (its authority of +-30% of the column current). Three things failed on
the way, each in the detector bench at tt, ss_cold and ff_hot.

The replicas were first drawn at W 0.5 and L 50 to 100, for 0.2 uA. The kit's models here end at
L = 20 um ("could not find a valid modelname"), so each replica became a stack of devices of
L = 20 in series. A stack of W 0.42 L 20 devices then found no operating point at ss_cold (every
node NaN, the same with two or three in series, while a single device, W 0.5, or L 16 solved),
so the stacks are W 0.5. With mirror ratios of 0.2 and 1.6 set from the square law, the levels
put the servo leg at 0.37 and 1.05 of the fixed leg at tt, not 0.15 and 1.2: the narrow, long
replicas are not at the same inversion level as the W 9 L 8 servo leg. The ratios were set from
two runs instead (the low diode three fingers wide at 0.4 of the reference current, the high one
at 1.8), which gives 0.15 to 0.17 and 1.12 to 1.20 over the three corners. The first bench also
swept HOLD with ``.dc`` at 0.2 mV steps and needed gmin stepping at every point (15 minutes at
tt); it now ramps HOLD in one transient, which takes under a minute.

30. Supply step not seen by the detector on HOLD
================================================

A trial wired the limit detector into the column (``LIMHI`` and ``LIMLO`` to the sequencer's
``lim_hi`` and ``lim_lo`` through the ``d_cosim`` bridge, ``alarm`` out) and ran the whole column
at tt from the reset state: a 25 us pass, the release and the relock, the scan with ``valid``
high from 111.7 us, and a VDD step at 120 us, 30 mV in one run and 5 mV in the other (two new
decks on a working tree that was not merged, each about 55 CPU-minutes beside a CI run). In
both, the detector never found HOLD at a limit in the locked scan or in the relock, and the 5 mV
step started no pass, as intended. The 30 mV step started none either, so the column did not
recover: COL went to 1.74 V within a frame and was still at 1.741 V 180 us later.

Cause: once COL leaves the servo OTA's linear range, the OTA gives its tail current for the
open time of the window onto the 10 pF hold capacitor. With COL held 0.3 V off VCM, HOLD moves
by 1.08 to 2.00 mV in a 49 ns window and by 5.98 to 9.58 mV in a 244 ns window
(``servo_frame`` bench at ss_cold, tt and ff_hot, commit 2cf91a5). This note first gave about a
microvolt a frame, a thousand times too low. At 1 to 2 mV a frame HOLD still needs some 200
frames to reach the limits of a detector on HOLD, which lie 130 to 200 mV from its lock. And
the row has no supply rejection (the model reads 1.01 mV/mV at the input, because M1's source
moves with VDD and its gate follows by 0.11), so at the column's gain a 5 mV step already put
COL at 1.56 V, from which it
came back by about 2.5 mV a frame (some 1.6 ms). The plan's premise, that the servo clears small
supply steps by itself in a few hundred microseconds and only steps beyond its authority need a
pass, holds only for steps under about a millivolt.

Fixed in the plan and in part built. The detector now watches COL against VCM +-150 mV (the
range detector, note 33), two closes out of range start a coarse relock with a window of
244 ns that slews HOLD by 6 to 10 mV a frame, and a coarse part still out of range at its
sixteenth close starts a pass. The own row ``supply_step`` that judges this at ss_cold is not
built yet and stays open in ``signoff/pending``.

31. Column time constant over budget
====================================

On the first drawing the model read tau_col at 55.7 ns at tt and 60.1 ns at ss_cold, against
45 ns at ss_cold, because C_col was 253 fF: the COL trunk ran the 552 um input line on top of
the VDD rail (102 fF of wiring) and the seventeen W=20 cascode drains added 118 fF. The
previous slot's residual and row 16's share through the servo both scale as exp(-t/tau_col),
so the scan's quiet slots carried about 0.4% of a falling step.

Fix: the seventeen cascodes are gathered past the end of the line onto an 80 um metal4 trunk
below the VDD rail, and narrowed to W=16 (two fingers on one bare drain strip). C_col reads
177 fF at ss_cold (94.5 fF in the drains, 50.1 fF in wiring, ``make column-load``) and tau_col
39.0, 42.2 and 34.9 ns at tt, ss_cold and ff_hot, with the gain at ff_hot at 42.06 dB
(commit 972d87f). A 0.2 um VDD track between neighbouring gate tracks brings row 1's coupling
to each neighbour from 0.31% to 0.005% of its gate capacitance.

32. Continuous window too fast or too slow
==========================================

The first cut's continuous window (293 to 342 ns, 49 ns) corrected 0.118 of COL's error a frame
at ss_cold, below the 1/8 that lets a comparison 4/alpha frames after a step fit in a short
run, because the OTA's mirror takes 20 to 40 ns of every window. The plan's longer window from
195 ns corrected 0.55 to 0.59 at every corner, above 1/2, which lets more of row 16's residual
and of the calibration row's noise into every row. The ``servo_frame`` bench read 0.394, 0.345
and 0.370 (tt, ss_cold, ff_hot) for a window of 98 ns (commit 2cf91a5).

Fix: the sequencer opens the continuous window on the falling clk edge in phase 2 (244 ns) and
closes it at 342 ns. The coarse window keeps its phase 1 edge (98 ns).

33. Range detector kicking VCM
==============================

The first draft of the range detector kicked VCM by 1.34 mV at each strobe while one comparator
was tripped: the latch's switch charge went back through the comparator's gain stage onto its
VCM input, which is a high-impedance reference behind 10 kOhm. Buffer inverters between the gain
stages and the latches bring the kick to 14 to 27 uV at VCM and 0.1 uV at COL (``range_detector``
bench at every corner, commit 2cf91a5).

34. Scan stopped by the solver at the release
=============================================

With ngspice's KLU solver at reltol 3e-5 the scan deck at tt stopped at 65 us, where the
pseudo-resistors ramp off at the end of the release, with a time step too small on the bridge
that drives PRCAL. At reltol 1e-4 with KLU the same deck ran through, 100 us in 210 CPU-seconds.

Fix: the scan runs at reltol 1e-4 with KLU. The quiet gates' moves over the compared frames are
printed with every run (``quiet_gate_uv``, ``gate_share_pct``), so the solver's share stays
visible.

35. Range detector moving the fixed leg
=======================================

Wired into the column, the first range detector put the settling error at ss_cold at 3.07 mV
(0.15 mV without it) and cut the step between the settling bench's two rows from 283 to
219 mV. Its comparators watched COL all the time, so every row beyond a threshold switched a
tail and a gain stage, and their steps coupled into VBN through the gate-drain capacitance of
the detector's current sources. VBN is the fixed leg's gate, filtered below 10 Hz, so the charge
stayed and moved the leg's current. A run with the detector's VBN pin fed from a copy of VBN read
0.068 mV and 283.5 mV, and one with only its COL pin fed from a copy of COL still read 2.99 mV
(``settle`` at ss_cold, diagnosis decks outside the project).

Fix: the detector samples COL through a minimum CMOS switch onto a 35 fF MIM capacitor while
the window is open, so its comparators see COL only in the window, where the calibration row is
selected. In a locked scan they never switch. The settling bench at ss_cold reads 0.17 mV with a
step of 284 mV, and the low threshold moved to 113 to 136 mV off VCM over five seeds.

36. Digital clock refused by the cosimulation
=============================================

The sequencer's clock reaches only its RTL, yet the analog pulse source that made it put four
breakpoints into every clock period, and the solver cut its step to a tenth after each. A
digital clock (XSPICE ``d_osc``) feeding the RTL directly took a third of the time points out of
the scan deck (82,511 to 55,241 over the first 130 us at tt, 19% less CPU time), but the Icarus
shim of ``d_cosim`` then reported 16 to 41 time reversals a run, each where the solver rejected a
step after a clock event had already been passed to Icarus, which cannot step back.

Fix: none kept. The clock is the analog pulse source again, and the scan's cost was cut by its
length instead (one walk frame before the first step in CI, the 64-frame walk in ``make
scan-walk``).

37. Rows moved by the solver after a supply step
================================================

The first run of the ``supply_step`` bench at ss_cold read the rows 80.4 mV (step up) and
36.6 mV (step down) at COL from their levels before a 5 mV step, once ``valid`` was back, while
the calibration row came back within 0.5 mV. The data rows' gates drifted against the
calibration row's gate by 1.2 to 1.5 uV/us in the locked scan before the step as well as after
it, while their electrodes stayed within 3 uV, and each row's move followed its gate at about
270 mV at COL per mV. The deck ran at ngspice's default abstol (1 pA) and chgtol, which leave a
floating gate's charge to the solver (note 25).

Fix: the deck runs at abstol 1e-15 and chgtol 1e-17, as the scan does, and records the gates
with COL. The same bench then read 9.3 mV (up) and 2.4 mV (down) against 20 mV, at about 1.45
times the CPU time.
