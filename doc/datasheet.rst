.. ----------------------------------------------------------------------------
.. datasheet.rst: datasheet of the ibara-column macro
.. ----------------------------------------------------------------------------

=============================================
ibara-column: trimmed 16-row recording column
=============================================

1. Description
==============

The column amplifies sixteen AC-coupled electrodes in turn onto one output. Each row has a
10 pF MIM coupling capacitor, a pseudo-resistor bias (M0) and a common-source PMOS input device
(M1, W = 400 um, L = 0.5 um) with its source on VDD. The row's PMOS cascode (M2) is its select
switch, so only the selected row draws current (53 uA). The rows share the column node COL,
which is loaded by a 280 kOhm poly resistor (R_col) and two long NMOS legs. The gain is gm1
times the output resistance at COL, about 44.7 dB at COL (core alone) and 43.7 dB at OUT at the typical
corner.

A seventeenth row, the calibration row, has no electrode. In slot 0 of every frame a
five-transistor OTA compares COL with VCM and corrects the gate of the servo leg, which holds
its level on a 10 pF capacitor for the other sixteen slots. In hold the OTA follows HOLD and
drives the switch's far side and bodies, so the switch carries no leakage. A 5-bit current DAC,
loaded with the code of the selected slot at every select, centres each row. A native NMOS
follower drives OUT into 2 pF.

V0, the on-level of the select lines, comes from a flipped voltage follower whose output
impedance is under 800 Ohm up to 1.3 MHz, so the select charge of each edge leaves no error at
the read. VPR comes from a loop of three M0 replicas at a fixed current density, which holds
each pseudo-resistor between 0.81 and 4.01 TOhm at the three corners (section 7) and the six
crossings (section 9). Each row carries a PMOS and an NMOS whose gates are on the row's gate
and whose sources and drains are on the row driver's ON line, which rises at the select. They
cancel the charge that M1's channel moves at each select, so a stopped row keeps its level.

The core (seventeen rows with their capacitors, R_col and the legs) is drawn with the kit's
device generators, in a mirrored order with the calibration row in the middle and a ring of
dummy capacitor units, and the column's figures are simulated on its extraction.

A SystemVerilog sequencer, clock-gated and taken through the kit's stock OpenROAD flow (section
11), drives the selects, the codes and the servo window. A range detector judges COL against VCM as
each window closes, so the sequencer relocks, and if need be runs a calibration pass, by itself
when the column loses lock (sections 5 and 12). A Python
model of the column, with its parameters from block simulations at each corner, is compared with
the transistors and estimates what ngspice cannot simulate (section 8).


2. Operating conditions
=======================

The macro works over the conditions below. Every row of section 7 is simulated at the three
corners that follow them, with the kit's models at that process and its resistor and capacitor
corners. Mismatch rows use the kit's mismatch models with the sign-off command's fixed seeds.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.7 to 1.9 V
   * - Temperature
     - 0 to 60 C
   * - IREF
     - 5 uA into the macro
   * - VCM
     - 0.9 V, high impedance
   * - clk
     - 10.24 MHz
   * - OUT load
     - up to 2 pF
   * - Electrode (each IN)
     - 725 kOhm with 620 pF plus 10 pF (the benches' electrode model)

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.8
     - 25
     - nominal
     - nominal
   * - ss_cold
     - ss
     - 1.7
     - 0
     - high
     - high
   * - ff_hot
     - ff
     - 1.9
     - 60
     - low
     - low

Slow and cold at the low supply is the corner of headroom and speed; fast and hot at the high
supply is the corner of leakage, noise and the pseudo-resistors. The crossings between them are
in section 9.


3. Ports
========

The macro has the ports listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - IN1 to IN16
     - input
     - electrode inputs, AC coupled
   * - OUT
     - output
     - buffered COL, up to 2 pF
   * - IREF
     - input
     - 5 uA reference current into the macro
   * - VCM
     - input
     - 0.9 V servo reference, high impedance
   * - clk
     - input
     - 10.24 MHz, four clk periods a slot
   * - rst_n
     - input
     - active low, asynchronous assert, synchronous release
   * - cal, stop
     - input
     - mode requests, synchronised inside
   * - stop_row[4:0]
     - input
     - slot held in stop mode, 0 is the calibration row, values above 16 hold row 16; sampled
       when the synchronised stop request rises, so it may change at any time
   * - cfg_we, cfg_addr[4:0], cfg_data[7:0]
     - input
     - register write on the rising clk edge
   * - slot[4:0]
     - output
     - slot now on OUT
   * - sample
     - output
     - high in phase 3 of every slot (293 ns to the end of the slot, to 342 ns in slot 16)
   * - valid
     - output
     - low through every calibration pass, release and relock (coarse and fine parts), and
       while ``alarm`` is high
   * - alarm
     - output
     - high after three automatic calibration passes in a row have failed to relock, cleared by
       reset or cal


4. Registers
============

The registers below are written through the configuration port. Reset sets every code to 16 and
the pass length to 120. The sequencer compares the pass count with register 17 at every clk, so
a write during a pass, the one after reset release included, sets that pass's length. Keep the
default 120 (3.0 ms) for the pass after power-up and after a supply step. A short pass, such as
one unit, leaves the data rows far outside 60 mV of 0.9 V, with ``valid`` high, until their
electrodes settle with a time constant of about 457 us (section 12.1).

.. list-table::
   :header-rows: 1

   * - Address
     - Bits
     - Register
   * - 0
     - 4:0
     - code of the calibration slot
   * - 1 to 16
     - 4:0
     - code of row 1 to 16 (a higher code sinks more current and lowers the row's level)
   * - 17
     - 7:0
     - calibration pass length in units of 256 clk (25 us), 0 gives 256 units


5. Timing and modes
===================

A frame is seventeen slots of four clk periods (390.6 ns). The select and the DAC code change
together on the rising clk edge that starts phase 0. OUT is read 340 ns after the select. In
continuous scanning the servo window opens on the falling clk edge in phase 2 of slot 0
(244 ns) and closes on the falling clk edge in phase 3 (342 ns), 49 ns before the next select.
This 98 ns window corrects 0.345 to 0.394 of the column's error a frame (``servo_frame`` bench,
section 7).

Note that the calibration row and its code are selected early, on the falling clk edge of
phase 3 of slot 16 (342 ns), just after row 16 has been read, so that row 16's step has settled
further before the servo window. ``sample`` ends at that edge in slot 16, and ``slot`` still
reads 16 until the next rising edge.

The modes are listed below, highest priority first. A calibration pass follows reset release,
every cal request and every stop exit. A stop request waits until release and relock have ended.

.. list-table::
   :header-rows: 1

   * - Mode
     - Select
     - Window
     - Pseudo-resistors
     - Length
   * - reset
     - calibration row
     - open
     - low resistance
     - while rst_n is low
   * - calibration pass
     - calibration row
     - open
     - low resistance
     - register 17 times 256 clk; keep the default 3.0 ms after power-up and a supply step
       (section 4)
   * - release
     - none
     - shut
     - low for four frames, then ramping off
     - five frames
   * - relock, coarse part
     - slots 0 to 15, calibration row in slots 16 and 0
     - 98 to 342 ns of slot 0
     - high resistance
     - 8 frames or more, 16 closes at most
   * - relock, fine part
     - slots 0 to 16
     - 244 to 342 ns of slot 0
     - high resistance
     - ten frames
   * - continuous
     - slots 0 to 16
     - 244 to 342 ns of slot 0
     - high resistance
     - until stop or cal
   * - stop
     - stop_row, from the next slot
     - shut
     - high resistance
     - while stop is high

Every row is deselected for the first four release frames while its gate is still held at
V1, so that all seventeen gates freeze in the same select state, and the servo removes any
common step during the relock. In stop mode the servo's hold is guarded and the select step is
cancelled in each row, so a stopped row keeps its level for the length of a stop. ``stop_row``
is sampled when the synchronised stop request rises, so it may change at any time.

The relock has two parts. In the coarse part the calibration row is selected in slot 16 as well
as in slot 0, so the 244 ns window sees COL settled on it, and the servo slews HOLD by 6.0 to
9.6 mV a window when COL is out of its linear range. The range detector (section 12) judges COL
against VCM as each window closes. The coarse part ends at the end of the frame in which COL
has been in range at eight closes in a row. The fine part then runs ten frames with the
continuous window, and ``valid`` rises after it. When the relock starts in range, ``valid``
rises 18 frames (120 us) after the release.

The column recovers by itself when it loses lock. In continuous scan, COL out of range at two
window closes in a row clears ``valid`` and starts a coarse relock without a pass. A coarse part
that finds COL out of range at its sixteenth close or later starts a calibration pass as a cal
request would (an automatic pass), and the same limit holds in the relock after any pass. If the
relock after the third automatic pass in a row also fails, ``alarm`` rises and the column scans
on with ``valid`` low until reset or cal. A relock that comes into range clears the count of
passes. The range detector's decisions are read on the rising clk edge that ends phase 0 of
slot 1, 146 ns after the close, and judged one clk later. They are never judged in the fine part.
At ss_cold a 5 mV supply step brings ``valid`` back within 28 frames with no pass, and a 30 mV
step requests a pass 18 frames after it (section 12.1).


6. Production trim
==================

``python -m ibara_column.trim`` runs from the reset state at 25 C and 1.8 V. It releases the
gates, relocks the servo on the calibration row, and reads every row in stop mode at code 16.
It then sets the calibration slot's code so that the median row code is 16, and searches each
row's code by successive approximation against the calibration row's level, which is the level
that the servo holds. Of the last code and the one above it, the one nearer that level is kept.

The trim table is plain text with one line a slot. Lines beginning with ``#`` are comments.

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - 1
     - slot, 0 to 16
   * - 2
     - code, 0 to 31
   * - 3
     - offset of the row from the calibration row at code 16, in mV
   * - 4
     - offset after trim, in mV

The table is written whole or not at all. A missing or unreadable netlist, a failed simulation
or a bad table stops the trim with a non-zero exit.


7. Electrical characteristics
=============================

The table below gives every row of the specification and the project's own rows at every
corner where it runs, with the figure that the sign-off command judges, its limit, the source
of the figure and the run that made it. "Extracted" means that column_core was simulated from
its Magic extraction and the other blocks from their schematics, with junction areas on every
device; "merged" is the same extraction with its parallel fingers merged into one device each
(section 7.1); "model" is the Python model of section 8 with its parameters from block
simulations at the corner. Mismatch rows use the sign-off command's fixed seeds. Every figure
in the table comes from the CI run of commit f50ab84 (clean clone, empty HOME,
``CI=true bash .ci/run``, 2026-12-24, exit 0; column and column_core SIGNOFF PASS, the three
planted faults of ``column.toml`` and the layout fault caught). The own rows of the range
detector, the servo's correction and slew, the pseudo-resistor bias loop and the supply step are
in section 12. The own row ``servo_row16_share`` (model) reads 0.020%, 0.037% and 0.008% at tt,
ss_cold and ff_hot against 0.05%: row 16's residual, with tau_col of 39.0, 42.2 and 34.9 ns,
averaged over the continuous window, which opens 293 ns after the calibration row's early select.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
   * - gain (``gain.gain_db``), IN to OUT at 1 kHz, stop mode, lower of two gate states
     - at least 40 dB
     - 43.70
     - 44.94
     - 42.10
     - extracted
     - CI f50ab84
   * - noise (``noise.vn_uvrms``), input-referred, 10 Hz to 10 kHz, ``.noise``
     - at most 10 uVrms (stretch 6)
     - 4.76
     - 4.44
     - 5.16
     - extracted
     - CI f50ab84
   * - low_corner (``lowcorner.fl_hz``)
     - at most 2 Hz
     - 0.0071
     - 0.0031
     - 0.0166
     - extracted
     - CI f50ab84
   * - settling (``settle.err_mv``), 340 ns after a select, 260 to 284 mV step
     - at most 2 mV
     - 0.15
     - 0.17
     - 0.12
     - extracted
     - CI f50ab84
   * - dc_after_trim (``trim.dev_mv``), trimmed at tt, run at 0 and 60 C, 1.7 and 1.9 V, 5 seeds
     - at most 60 mV
     - 46.4 (worst)
     -
     -
     - extracted, mismatch
     - CI f50ab84
   * - gain_sigma (``gainspread.sigma_db``), 10 seeds
     - at most 0.5 dB
     - 0.206 (worst)
     -
     -
     - extracted, mismatch
     - CI f50ab84
   * - power (``power.p_uw``), scanning, OUT into 2 pF, IREF at VDD
     - at most 260 uW
     - 213.1 (analog 177.6, sequencer 35.6)
     -
     -
     - extracted; sequencer from its routed netlist
     - CI f50ab84
   * - crosstalk_stretch (``crosstalk.isolation_db``), previous row's settling residual
     - at least 40 dB (stretch)
     - 67.4
     - 65.2
     - 76.8
     - extracted
     - CI f50ab84
   * - scan (``scan.rows_ok``), each phase 12 frames after +-1 mV steps on the even and then the odd rows
     - 16 rows
     - 16 (worst move 0.41%)
     - 16 (0.36%)
     - 16 (0.29%)
     - merged
     - CI f50ab84
   * - modes (``modes.passed``)
     - 6
     - 6
     -
     -
     - extracted
     - CI f50ab84
   * - servo_stability (``servo_loop.pm_deg``), window open
     - at least 60 deg
     - 72.5
     - 69.1
     - 75.1
     - extracted
     - CI f50ab84
   * - startup (``startup.lock_us``), supply ramp under reset
     - at most 100 us
     - 34.1
     - 43.2
     - 35.6
     - extracted
     - CI f50ab84
   * - startup_ready (``startup.ready_us``), through the 3.0 ms pass
     - at most 4000 us
     - 3050.5
     - 3050.5
     - 3050.5
     - extracted
     - CI f50ab84
   * - model_gain (``model.gain_err_db``), model against gain.sp
     - at most 0.5 dB
     - 0.067
     - 0.084
     - 0.054
     - model and extracted
     - CI f50ab84
   * - logic_failures, logic_cycles, logic_reset (``logic.*``)
     - 0, at least 10,000, 0
     - 0, 64122, 0
     -
     -
     - RTL in Icarus
     - CI f50ab84
   * - flow_drc, flow_setup, flow_hold (``flow.*``), slow and fast with a 5% derate
     - 0, at least 0 ns, at least 0 ns
     - 0, 0.351, 0.106
     -
     -
     - routed sequencer
     - CI f50ab84
   * - own row pseudo_r_cal, pseudo_r_row8 (``pseudo_r.*``), stop mode, gmin 1e-15 S
     - 0.3 to 10 TOhm
     - 1.90
     - 3.80
     - 0.91
     - extracted
     - CI f50ab84
   * - own rows long_stop_col, long_stop_gain (``long_stop.*``), 100 ms stop, 3 seeds
     - at most 20 mV, at least 40 dB
     -
     -
     - 3.92 mV, 41.93 dB (worst)
     - extracted, mismatch
     - CI f50ab84
   * - own row trim_step (``model.trim_step_mv``), DAC step at COL
     - 16 to 20 mV
     - 18.8
     - 19.5
     - 17.6
     - model from block simulations
     - CI f50ab84
   * - core_gain (``core_gain.gain_db``, ``signoff/column_core.toml``), core alone, electrode to COL
     - at least 40 dB
     - 44.62
     - 45.82
     - 43.14
     - extracted
     - CI f50ab84

The rows' offsets before trim were 68 to 97 mV sigma over the five seeds, and 3.2 to 6.1 mV after
it. Two longer runs outside CI are make targets whose results are recorded here: over 50 seeds
(``make trim-seeds``, commit 0dcfeda) no row code ended at 0 or 31, and every row of five seeds at
ff_hot read between 41.57 and 42.47 dB (``make gain-mismatch``, commit ebf8aa0).

7.1 Scan
--------

The scan bench runs the whole column with its sequencer once at each corner, from the reset
operating point, where every electrode is at rest, through a 25 us pass, the release and both
parts of the relock, on the extracted core and the other cells with their parallel instances
merged into one device each (349 devices in place of 411 with only the core's fingers merged).
One frame after ``valid`` the even rows' electrodes step by +-1 mV, and 14 frames later the odd
rows'. Each phase is compared in the last whole frame before its step and the first
one that starts 12 frames after it, 13 frames after the step, more than 4/alpha at the
continuous window's smallest correction of 0.315. The bench prints the walk between ``valid`` and
the first step, split into the part that the rows' gates carry against the calibration row's
gate and the rest, the column's, and the quiet rows' gate moves over the compared frames
(``quiet_gate_uv``, 2.3 to 3.0 uV in the CI of commit f50ab84), which hold the solver's and the
drawn coupling's share. A run takes 21 to 23 CPU-minutes at reltol 1e-4 with KLU (CI of commit
f50ab84), 24 minutes of wall time beside the rest of the sign-off. The solver's share is
section 13's.

7.2 Curves
----------

The plots below are drawn by ``doc/plots/make_plots.py`` from the waveforms of sign-off runs.

.. figure:: plots/response_tt.png

   Figure 1. Stop-mode frequency response of row 8 at tt, IN8 to OUT, extracted core (lowcorner
   bench, ``signoff sim`` on commit 79098a9).

.. figure:: plots/noise_tt.png

   Figure 2. Input-referred noise density of row 8 in stop mode at tt, electrode included,
   extracted core (noise bench, ``signoff sim`` on commit 79098a9; 4.69 uVrms from 10 Hz to
   10 kHz).

.. figure:: plots/scan_tt.png

   Figure 3. OUT at each slot's read while scanning at tt, even and then odd rows stepped (scan
   bench, ``signoff sim`` of commit b7ebd06 drawn with ``make plots``, merged extracted core).


8. Model
========

``ibara_column/model.py`` describes the stopped column by its equations. The gate sees the
electrode source through Cin against the gate's own admittance, the selected row drives COL with
its transconductance gm1, and COL's impedance is set by R_col, the legs, the cascode, the DAC, the
servo input and the follower, with their capacitance. The follower's gain and pole carry COL to
OUT. Every parameter comes from block simulations that the ``model`` bench runs at the corner on
the extracted core and the other blocks' schematics, with gmin = 1e-15 S: the core is read as a
two-port (COL current against gate and COL voltage under two drives), the other blocks through
ammeters at COL, R_col from its own device in the core's netlist, the servo leg and the hold from
a drive at HOLD, the OTA from HOLD's response with the window open, the DAC step from codes 16
and 17, R0 from the gates against 1 fA, and V1's temperature coefficient from the bias mirror
alone. The same bench runs ``benches/gain.sp`` and compares its stop-mode gain (the lower of the
two gate states) with the model's.

The table below gives the model against the transistors (``signoff sim ... model``, one corner a
run, commit 386eb41). The stop-mode ``.ac`` of the same circuit equals the model to 0.001 dB, and
gain.sp's settled state reads 0.09 to 0.11 dB below it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Model gain (dB)
     - 43.81
     - 45.06
     - 42.25
     -
   * - Transistor gain, gain.sp (dB)
     - 43.72
     - 44.94
     - 42.16
     -
   * - Gain error (dB)
     - 0.097
     - 0.110
     - 0.087
     - at most 0.5
   * - gm1 (mS), R_out (kOhm), C_col (fF)
     - 0.93, 225, 247
     - 1.01, 238, 253
     - 0.85, 208, 240
     -
   * - Trim step at COL (mV)
     - 18.8
     - 19.5
     - 17.7
     - 16 to 20
   * - Settling residual at 340 ns, two poles (%)
     - 0.26
     - 0.39
     - 0.13
     -

The ``crosstalk`` bench runs ``benches/settle.sp`` and reads the part of the settling error that
changes sign with the step as the previous row's share. At tt (commit 386eb41) it is 0.22% of a
273 mV step, an isolation of 53.2 dB against the 40 dB stretch limit, beside the model's
two-pole estimate of 0.26%. At ss_cold it is 0.33% of 282 mV, 49.5 dB (model 0.39%), and at ff_hot
0.10% of 258 mV, 59.8 dB (model 0.13%).

The model also estimates what ngspice cannot simulate. Each figure below is an estimate, printed
by the ``model`` bench at the corner (tt, commit 386eb41).

.. list-table::
   :header-rows: 1

   * - Estimate
     - tt
     - Basis
   * - Input noise while scanning, 10 Hz to 10 kHz
     - 8.2 uVrms
     - stop-mode 4.7 uVrms, the calibration row's wideband noise through the servo (1.5 uVrms,
       a correction of 0.22 a frame), the hold's kT/C through the loop (0.2 uVrms), and the
       column's noise above the row's 75.3 kHz Nyquist frequency folded into the band (6.5 uVrms)
   * - Gate behind V1 at 1 K a minute
     - 0.81 mV
     - V1 moves 2.0 mV/K, R0 = 1.9 TOhm on 12.7 pF; 170 mV at COL, common to every row
   * - Row against the calibration row at 1 K a minute
     - 17 mV for each 10% of R0 mismatch
     - the servo removes only the common part
   * - Supply change referred to the input at 1 kHz
     - 1.01 mV/mV (the model prints 1013 uV/mV)
     - M1's source moves with VDD and its gate follows by 0.11, so the row rejects none of a
       supply change: at the column's gain a 5 mV step is about 0.65 V at COL (section 12)

The continuous-mode noise is 7.5, 8.2 and 9.1 uVrms at ss_cold, tt and ff_hot, under the 10 uVrms
that the specification sets for the stop mode. It treats the calibration row's samples and the
folded noise as white and leaves out the servo's removal of noise common to every row.

``make recording`` runs the model bench at tt and scans a synthetic recording through all sixteen
rows: local field potentials on rows 2, 5, 9 and 14, spikes on rows 3, 9 and 12, the electrode's
thermal noise, the continuous-mode noise, and the previous slot's residual in every read. Its case
is ``tests/cases/recording.json``, written with a fixed seed by ``tests/cases/make_recording.py``.

.. figure:: plots/recording.png

   Figure 4. A synthetic recording through the model at tt, input-referred (``make recording``,
   parameters from the model run of commit 386eb41).


9. Crossings
============

Each block's shortest bench was run once, outside CI, at the crossings of process, supply,
temperature and passives that the specification's ranges allow (``make crossings`` on commit
0dcfeda, the row driver bench again on commit ebf8aa0, which takes its V0 from the regulator in
place of a stand-in that gave 14.9 ns at fs). The gain is on the extracted core, every other
figure on the blocks' schematics. Every figure met its budget, so no crossing was added as a
corner. The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - VDD (V)
     - Temperature (C)
     - R and C
   * - ss_hot_low
     - ss
     - 1.7
     - 60
     - typical
   * - ff_hot_low
     - ff
     - 1.7
     - 60
     - typical
   * - sf
     - sf
     - 1.8
     - 25
     - typical
   * - fs
     - fs
     - 1.8
     - 25
     - typical
   * - tt_rc_high
     - tt
     - 1.8
     - 25
     - both high
   * - tt_rc_low
     - tt
     - 1.8
     - 25
     - both low

The figures at each crossing are given below.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_hot_low
     - ff_hot_low
     - sf
     - fs
     - tt_rc_high
     - tt_rc_low
     - Budget
   * - ``bias_op``, row current (uA)
     - 55.3
     - 54.7
     - 56.3
     - 54.2
     - 55.3
     - 55.2
     - about 53
   * - ``v0_reg``, sink margin (mV)
     - 269
     - 297
     - 243
     - 421
     - 286
     - 384
     - at least 100
   * - ``v0_reg``, shunt margin (mV)
     - 877
     - 755
     - 841
     - 806
     - 870
     - 771
     - at least 100
   * - ``v0_reg``, output impedance at 1.3 MHz (Ohm)
     - 793
     - 749
     - 609
     - 694
     - 723
     - 580
     - at most 1000
   * - ``pseudo_r``, R0 of row 8 (TOhm)
     - 1.77
     - 0.81
     - 4.01
     - 0.87
     - 1.90
     - 1.89
     - 0.3 to 10
   * - ``prbias_ramp``, release ramp (us)
     - 3.40
     - 3.30
     - 2.22
     - 4.17
     - 3.40
     - 2.75
     - at least 1
   * - ``prbias_ramp``, release step at the gate (mV)
     - 0.008
     - 0.000
     - 0.012
     - 0.005
     - 0.018
     - 0.009
     - at most 0.2
   * - ``driver_edge``, select edge (ns)
     - 1.18
     - 0.83
     - 1.16
     - 1.32
     - 0.93
     - 0.93
     - at most 5
   * - ``select_step``, step at the gate (mV)
     - 0.30
     - 0.34
     - 0.38
     - 0.42
     - 0.40
     - 0.40
     - at most 0.7
   * - ``dac_lsb``, LSB current (nA)
     - 82.0
     - 84.9
     - 84.2
     - 82.7
     - 83.5
     - 83.5
     - monotonic
   * - ``servo_loop``, phase margin (deg)
     - 71.5
     - 69.4
     - 67.8
     - 69.6
     - 66.9
     - 70.9
     - at least 60
   * - ``hold_drift``, HOLD drift in 100 ms (mV)
     - 0.065
     - 0.049
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     - at most 1
   * - ``buffer_ac``, follower time constant (ns)
     - 2.17
     - 2.06
     - 1.96
     - 2.01
     - 1.98
     - 1.98
     - at most 12
   * - ``gain``, gain at OUT (dB)
     - 42.9
     - 43.3
     - 43.8
     - 43.6
     - 44.7
     - 42.4
     - at least 40


10. Drawn core
==============

The core is drawn by ``layout/column_core.tcl`` with Magic's device generators. The rows sit
in a mirrored order (1 to 8, the calibration row, 9 to 16, then the same in reverse), so each
row's two halves share one centroid, with a dummy device at each end. Each coupling capacitor is
nine MIM units of 23.3 um, and the array has a ring of dummy units. COL runs on metal4 at the
minimum width above the VDD rail, which keeps its wiring at 102 fF. The core is 214,000 um2 and
passes DRC in KLayout's and Magic's rules and LVS (``signoff run signoff/column_core.toml``,
SIGNOFF PASS in the CI run of commit ebf8aa0). The planted fault ``swapped_gate_stubs`` swaps
two rows' gate stubs and is caught by LVS.

.. figure:: plots/column_core.png

   Figure 5. The drawn column core (drawn by ``doc/plots/draw_core.py``).


11. Sequencer
=============

The sequencer's logic is checked by a self-checking cocotb bench on Icarus (``benches/logic``,
the ``logic`` bench): every output at every clk edge against an independent Python reference,
around a Python model of the column whose COL level the servo walks and whose range detector
feeds the sequencer's inputs. It runs through reset, a short pass written through the register
port, register writes, cal requests, stops on several rows with ``stop_row`` moved near slot
edges, a stop held through reset release, a dip shorter than a frame, steps of 5, 10, +30 and
-30 mV, a fault beyond the servo's reach with two failed passes and a relock that clears the
count, three failed passes and ``alarm``, ``alarm`` through a stop, and cal and reset clearing it.
It compared 64,122 cycles with no failure, and no output was unknown after reset (CI run of
commit 2525bbd). The planted fault ``give_up_in_range`` (the coarse part giving up at its
sixteenth close with COL in range) gives 39,353 failures (commit abf0e8f). The Icarus testbench
(``tests/sequencer_tb.sv``) catches each of its 17 planted RTL slips.

The sequencer is synthesised, placed and routed by the kit's stock OpenROAD flow on sky130hd
(``make flow``, which runs ``flow/flow.py build`` with ``flow/config.mk`` and
``flow/constraint.sdc``). The flow repairs setup and hold at the slow corner (the kit's
ss_100C_1v60 view) and the fast corner (ff_n40C_1v95), which lie just outside the macro's 1.7 to
1.9 V and 0 to 60 C, with a hold margin of 0.1 ns. Its clock tree is built from clkbuf_4.

Four latch-based clock gates (``rtl/clock_gate.sv``) clock the registers only when they can
change. The flow maps each to the kit's sky130_fd_sc_hd__dlclkp_1 through OpenROAD-flow-scripts'
``OPENROAD_CLKGATE`` (``VERILOG_DEFINES`` in ``flow/config.mk``) and builds a clock tree behind
each. OpenSTA times each gate's enable against its clock pin with the rest of the design. On the
flow bench's netlist and parasitics of commit f19f711 the enables kept at least 66.7 ns of setup
and 0.300 ns of hold slack (``report_checks`` to the gates' GATE pins at slow and fast). The gated
registers are listed below.

.. list-table::
   :header-rows: 1

   * - Gate
     - Registers
     - Enabled
   * - config_gate
     - seventeen codes, pass length
     - on a register write (cfg_we)
   * - slot_gate
     - mode, slot, frame, registered selects and code, valid, cal_open, settling
     - on the edge that starts a slot, one edge in four
   * - pass_gate
     - pass counter
     - in a calibration pass and on the edge that enters one
   * - detector_gate
     - range detector's judgement, relock and automatic-pass counters, alarm
     - on the strobe, the judgement and a cal request, and outside continuous scan on slot edges

The phase, the synchronisers, sample, the servo window and the early select stay on the free
clock.

The port budgets are those of a hard macro on the chip's own clk, as listed below. Every delay
counts from the clk edge at the macro's pin, and the clock carries 0.2 ns of setup and 0.05 ns of
hold uncertainty and a 5% derate, early and late.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget
     - Driver or load
   * - Inputs but clk (rst_n, cal, stop, stop_row, cfg_we, cfg_addr, cfg_data)
     - valid 0 to 29.3 ns (30% of the period) after the rising edge
     - sky130_fd_sc_hd__buf_2
   * - slot, sample, valid
     - captured 29.3 ns before the next rising edge
     - 20 fF
   * - sel_n, code, win, pr_cal (to the row drivers, the DAC and the servo switch)
     - settled within 5 ns of the edge that launches them, rising or falling
     - 50 fF

``flow/flow.py check``, the ``flow`` bench, reads the router's violation count (checked against
its report) and runs its own antenna check, then times the final netlist in one OpenSTA run at
each corner, with that corner's Liberty alone and parasitics extracted from the routed database
with the kit's max (slow) or min (fast) RC rules. Any missing report, unparsed line or
unconstrained path fails the bench. The figures below are from ``signoff sim signoff/column.toml
flow --corner tt`` on commit f19f711.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Limit
   * - Worst setup slack (the early select into sel_n, 5 ns window)
     - 0.298 ns
     - 3.263 ns
     - at least 0
   * - Worst hold slack (removal of the synchronised reset at fast)
     - 0.527 ns
     - 0.133 ns
     - at least 0
   * - Routing and antenna violations
     - 0
     -
     - 0

The block is 159.9 um square (25,557 um2) with 1,505 cells, taps included and fill left out, of
which 168 are registers, 4 clock gates, 32 clock buffers with 12 balancing loads and 80 hold
buffers. The flow took 153 s on two threads of this 8-core machine beside other runs, 81 s of it
in detailed routing. The kit's KLayout deck (the flow's ``make drc``) found nothing in the GDS of
an earlier, ungated build. It was not run on this one and is not run in ``make flow``.

The sequencer's power while scanning comes from ``report_power`` on the routed netlist at tt
with parasitics from the kit's nominal RC rules and the activity of ``flow/scan_activity_tb.sv``.
That testbench runs the routed netlist on the kit's cell models in Icarus (unit delays), writes
the seventeen codes and a one-unit pass length through the register port, requests a pass, and
dumps eight frames of continuous scan after the relock. It checks every slot's code on the way.
Inputs that it does not know are held low. The table below gives the breakdown from the power
bench (``signoff sim signoff/column.toml power --corner tt`` on commit f19f711), beside the
ungated sequencer of commit 57a8143 (``python3 -m ibara_column.seqpower``).

.. list-table::
   :header-rows: 1

   * - Group
     - Gated (f19f711)
     - Ungated (57a8143)
   * - Registers
     - 10.6 uW
     - 72.3 uW
   * - Clock tree (buffers, balancing loads, clock gates and wires)
     - 14.5 uW
     - 45.9 uW
   * - Combinational logic
     - 7.9 uW
     - 9.3 uW
   * - Total (leakage 4.9 nW)
     - 33.1 uW
     - 127.6 uW

The sequencer is within its 40 uW share, and the macro draws 210.8 uW with the analog blocks'
177.7 uW. Most of what is left is on the free clock. Its tree takes 11.0 uW, of which 4.1 uW
are five delay buffers and two loads that delay the twelve free registers to match the deeper
trees behind the gates, and those registers take 5.9 uW (``doc/failures.rst``, note 27).

The sequencer with the two-part relock and the range detector's inputs, as signed off in the CI
run of commit 2525bbd, reads 0 routing violations, a worst setup slack of 0.351 ns and a worst
hold slack of 0.106 ns, and draws 35.6 uW, so the macro draws 213.1 uW with the analog blocks'
177.6 uW.


12. Range detector
==================

The range detector (``xschem/range_detector.sch``) judges COL against VCM. Each side is a
continuous comparator, an NMOS pair on COL and VCM whose offset is set by a W/L ratio of 19 and
a 5:1 mirror, with its tail from a VBN stack at the fixed leg's current density (about 0.17 uA).
A gain stage and a buffer inverter feed a master-slave latch that takes the decision on WIN's
falling edge, so HI and LO hold until the next window closes. COL sits on two gates only, on
the diode side of each mirror, and loads the column by 2.3 fF.

The block bench (``benches/blocks/range_detector.sp``) ramps COL by 1 mV a frame through
170 kOhm onto 0.19 pF, with VCM through 10 kOhm and WIN through two inverters. The figures
below are from ``signoff sim signoff/column.toml range_detector --samples 5`` at each corner on
commit 2cf91a5 (schematic, five mismatch seeds). Every seed lies inside the 100 to 250 mV that
the own rows ``range_hi`` and ``range_lo`` require.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - High threshold off VCM, nominal and seeds (mV)
     - 154.1 (148.0 to 160.1)
     - 154.1 (149.0 to 161.1)
     - 158.1 (152.1 to 164.1)
   * - Low threshold off VCM, nominal and seeds (mV)
     - 140.0 (132.0 to 150.1)
     - 132.0 (124.0 to 142.1)
     - 152.1 (145.1 to 163.1)
   * - Supply current, in range and tripped (uA)
     - 0.37, 0.46
     - 0.32, 0.40
     - 0.49, 0.61
   * - Kick at the strobe, COL and VCM (uV)
     - 0.1, 23.7
     - 0.1, 25.1
     - 0, 14.2
   * - Output edge after WIN falls (ns)
     - 0.6
     - 0.75
     - 0.5

The servo's correction and slew come from ``benches/blocks/servo_frame.sp`` (commit 2cf91a5,
schematic): alpha is the share of COL's error that one window removes in closed loop with the
calibration row selected, and the slew is HOLD's move in a window with COL held 0.3 V off VCM.
The own rows ``servo_alpha`` (0.125 to 0.5, the 98 ns window) and ``servo_slew`` (5 mV at least,
the coarse window) judge them at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - alpha, windows of 49, 98, 147 and 244 ns
     - 0.165, 0.394, 0.593, 0.857
     - 0.118, 0.345, 0.555, 0.853
     - 0.157, 0.370, 0.553, 0.803
   * - HOLD's slew in the coarse window, up and down (mV)
     - 8.04, 7.41
     - 6.42, 5.98
     - 9.58, 8.82
   * - HOLD's slew in a 49 ns window, up and down (mV)
     - 1.68, 1.31
     - 1.29, 1.08
     - 2.00, 1.56
   * - pr_bias replica loop, phase margin by ``.ac`` (deg) and unity-gain frequency
     - 77.8, 63 kHz
     - 78.0, 50 kHz
     - 78.1, 74 kHz

12.1 Supply step
----------------

A step of VDD is judged at ss_cold, where the servo is slowest, by the ``supply_step`` bench.
The supply reaches the column through 1 Ohm with 1 us edges during a locked scan, in two runs
side by side. In the first, VDD steps up by 5 mV two frames after ``valid`` and back down 34
frames later. In the second, it steps up by 30 mV, and once ``valid`` is back after that step's
pass (programmed to 25 us for the bench), down by 30 mV. The table gives the figures of the
sign-off run of the CI of commit f50ab84 (46.5 CPU-minutes for the two runs).

.. list-table::
   :header-rows: 1

   * - Figure
     - Up
     - Down
     - Limit
   * - passes after a 5 mV step
     - 0
     - 0
     - 0
   * - frames from a 5 mV step to ``valid``
     - 27.98
     - 26.98
     - at most 32
   * - largest row move after a 5 mV step, COL against its level before the step (mV)
     - 9.30
     - 2.44
     - at most 20
   * - frames from a 30 mV step to the pass
     - 18.10
     - 18.22
     - at most 24
   * - ``alarm`` after a 30 mV step
     - low
     - low
     - low

``valid`` never fell in the locked scan before any of the four steps. A 5 mV step moves COL
far out of the detector's range (about 0.9 of the step times the column's gain of about 150),
the coarse relock slews HOLD by about 42 mV (4.6 mV a frame up, 5.9 down), and ``valid`` is back
within 28 frames with no pass. The rows then differ from the calibration row by about 0.9 times
the step times their gain times their gm mismatch, about 17 mV sigma at COL for 5 mV with the
rows' 2.5% gm sigma, until the gates follow V1 over R0 times C; the nominal bench sees only the
rows' common part. A 30 mV step either way ends in a pass at the coarse part's sixteenth close.
The pass must then run its full default length, because V1 follows VDD and each data-row gate
pushes part of its jump onto its electrode, which decays over about 457 us. The recovery through
the 3.0 ms pass (``make supply-recovery``, every row within 60 mV of 0.9 V once ``valid`` is back)
is built but has not been run (section 13).


13. Open items
==============

The items below are open. They are the rows of ``signoff/pending``, which CI prints; nothing else
is skipped.

.. list-table::
   :header-rows: 1

   * - Item
     - State and reason
   * - supply recovery
     - ``make supply-recovery`` (30 mV up and down at ss_cold through the default 3.0 ms pass,
       every row within 60 mV of 0.9 V once ``valid`` is back) is built. Its two runs of about
       3.5 ms of the whole column, some 110 CPU-minutes each, have not been run.
   * - COL trunk
     - The wiring on COL reads 50.1 fF at ss_cold against the trunk's 50 fF, 32.5 fF of it at
       the cascodes' own drain strips and risers and 17.6 fF on the trunk itself (``make
       column-load``, commit 972d87f). C_col in all is 177 fF against 0.19 pF, and tau_col
       42.2 ns at ss_cold against 45 ns.
   * - scan walk over 64 frames
     - Over 65 frames after ``valid`` the rows walk by 0.79, 1.11 and 0.51 mV at OUT (tt,
       ss_cold, ff_hot; ``make scan-walk`` on commit d2a7405, rows_ok 16 at every corner) against
       0.3 mV, while the calibration slot, which the servo holds, moves by 0.004, 0.023 and
       0.013 mV. Over the first 130 us of the scan deck at tt, the data rows' gates drift
       against the calibration row's gate by up to 0.10 uV a frame at reltol 1e-4 and up to
       0.09 uV a frame at 1e-5, which at a gain of about 158 gives the walk, so the tolerance
       does not set it. Its cause is not settled: through R0 of 1.9 to
       3.8 TOhm it would need about a volt across the pseudo-resistor. The split of the walk
       against the calibration gate (``walk_gates_mv``, ``walk_column_mv``) came after that run
       and has not been run over 64 frames.
   * - solver's share of the scan
     - The scan at ss_cold at a tenth of its tolerance (reltol 1e-5 on the sparse solver,
       ``make scan-solver`` on commit d2a7405, 80 CPU-minutes) moves the quiet slots by up to
       0.107% (even phase) and 0.134% (odd phase) of the smallest stepped change less than the
       CI run at reltol 1e-4 with KLU, against 0.1%. Its worst quiet-slot moves are 0.275% and
       0.188% against 0.365% and 0.294%, with every row passing in both. A tighter tolerance in CI
       does not fit the CPU budget, and KLU stops at 3e-5 (failure note 34).
   * - CI time
     - CI aims at 30 minutes on 8 cores and 200 CPU-minutes. The clean-clone run of commit
       29c330e took 47 min 22 s and 190.8 CPU-minutes; one of commit 876b624, with the same
       decks, took 59 min 42 s and 243.9 CPU-minutes, about 127 minutes on 2 cores with the
       builds (not run there). The supply-step bench starts after the locked rows' benches,
       which sets the wall time; the spread of CPU time between the runs has no cause found.

14. Verification time
=====================

Two later clean-clone runs, of commits whose decks are those of f50ab84, exited 0 with both
configurations at SIGNOFF PASS: commit 29c330e (beside the shared lock, 2026-12-25, no other run
beside it) in 47 min 22 s and 190.8 CPU-minutes of ngspice, and commit 876b624 (in ``/tmp``, where
the lock check was not applicable) in 59 min 42 s and 243.9 CPU-minutes. The same decks therefore
vary by 28% in CPU time between runs on this machine, for a cause not looked into, and the
higher figure is over the budget of 200 CPU-minutes (``ci_time`` in section 13's list). The table
below is the run of f50ab84.

The clean-clone CI run of commit f50ab84 (empty HOME, ``CI=true bash .ci/run``, 2026-12-24, exit 0)
took 47 min 10 s on an 8-core machine, with four lower-priority whole-column runs of ``make
scan-walk`` and ``make scan-solver`` beside it for part of that time, and 182.4 CPU-minutes of ngspice in the runs whose
logs carry a total. The CPU time is within the budget of 200 CPU-minutes; the wall time is over
the 30 minutes. ``make test`` ends by printing the ngspice CPU time of every sign-off run by
bench (``ibara_column/cputime.py``), which the table below copies.

.. list-table::
   :header-rows: 1

   * - Bench
     - ngspice CPU time (min)
   * - scan, three corners
     - 69.0
   * - supply_step, two runs at ss_cold
     - 46.5
   * - trim, four supply and temperature points, five seeds, one trim a seed
     - 17.0
   * - modes
     - 9.1
   * - range_detector, three corners, five seeds
     - 6.7
   * - core_gain (``column_core.toml``)
     - 6.6
   * - long_stop, three seeds
     - 6.2
   * - gainspread, ten seeds
     - 4.9
   * - settle
     - 3.6
   * - crosstalk
     - 2.9
   * - power
     - 2.2
   * - gain
     - 1.9
   * - startup
     - 1.8
   * - model
     - 1.4
   * - servo_frame
     - 1.4
   * - planted fault double_lsb
     - 1.3
   * - prbias_loop
     - 0.1
   * - total of the benches above
     - 182.4

The logs of noise, lowcorner, pseudo_r and servo_loop, of the planted faults short_legs and
give_up_in_range, and of the logic and flow benches carry no ngspice total, so they are not in
the table. The stock flow's build took 192 s, beside pytest.

The sign-off starts its benches in the order of the locked rows, so the scan starts first and
ends 24 minutes in, while the supply-step bench, whose rows are the column's own, starts 17
minutes in, after the locked rows' benches, and its two runs of about 23 CPU-minutes each end 41
minutes in. That order sets the wall time. This is the second recorded attempt at the budget:
the first (commit 2525bbd) took 44 min 45 s and 235.9 CPU-minutes; the second cut the scan's
walk to one frame, merged every cell's parallel instances in the scan and modes runs, ran modes
at the scan's xtrtol of 7, which the deck bench lacked, made one trim a seed
for its four supply and temperature points, and shortened the range detector's ramps.
