# ibara-column

ibara-column is a trimmed 16-row time-multiplexed recording column, a hard macro for a SKY130
neural microelectrode array. Each row is an AC-coupled PMOS input device whose cascode is also its
row-select switch, so only the selected row draws current. All rows share one column node and
load. A sampled servo holds the column at 0.9 V from a calibration row, a 5-bit DAC trims each
row, and a native follower drives 2 pF. A SystemVerilog sequencer scans seventeen slots of
390.6 ns, 2.56 MS/s on the column and 150.6 kS/s a row, and a Python production trim writes the row codes.

```
 IN_k --[Cin 10p]-+-- gate_k --[M0 pseudo-R, well at V1]-- V1
                  |
            VDD --M1_k-- x_k --M2_k (gate SEL_k: V0 on, VDD off) --+
                                                                   |
 calibration row: same, Cin to VSS, no electrode ------------------+
                                                                   |
          trim_dac (code) ------------------------------------- COL ---- out_buffer -- OUT (2 pF)
          R_col to VSS, fixed leg (VBN), servo leg (HOLD) ---------+
                                                                   |
          servo: OTA(COL, VCM) -- switch (window) -- HOLD (C_H 10 pF), guarded in hold
          range detector: COL sampled in the window, against VCM +-150 mV at its close
          bias_mirror (IREF 5 uA): V1, regulated V0, VBN, DAC, OTA and buffer biases
          pr_bias: VPR from an M0 replica loop, or VSS under calibration, with a release ramp
          row_driver: SEL_k between VDD and V0, and ON_k to each row's select-step cancelling pair
          sequencer: slots, codes, window, modes, two-part relock, recovery and alarm
```

## Results

The figures below come from the clean-clone CI run of commit f50ab84 (empty HOME,
`CI=true bash .ci/run`, 2026-12-24, exit 0): column SIGNOFF PASS and column_core SIGNOFF PASS,
with every planted fault caught. column_core is simulated from its Magic extraction and the other
blocks from their schematics, with junction areas on every device; the scan uses the same
extraction with its parallel fingers merged. The model rows come from the model bench's block
simulations and are marked so. Mismatch rows use signoff's fixed seeds. The datasheet
(`doc/datasheet.rst`, section 7) gives the same rows with the figure that the sign-off command
judges.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| gain at 1 kHz, stop mode, lower of two gate states (dB) | >= 40 | 43.70 | 44.94 | 42.10 | met, extracted core |
| input noise 10 Hz to 10 kHz, `.noise` estimate (uVrms) | <= 10 (stretch 6) | 4.76 | 4.44 | 5.16 | met, stretch met, extracted core |
| low-frequency corner (Hz) | <= 2 | 0.0071 | 0.0031 | 0.0166 | met, extracted core |
| settling 340 ns after a select, 260 to 284 mV step (mV) | <= 2 | 0.15 | 0.17 | 0.12 | met, extracted core |
| column level after trim, 0 and 60 C, 1.7 and 1.9 V, 5 seeds (mV) | <= 60 | 46.4 worst | | | met, extracted core |
| row-to-row gain sigma, 10 seeds (dB) | <= 0.5 | 0.206 worst | | | met, extracted core |
| power while scanning (uW) | <= 260 | 213.1 (analog 177.6, sequencer 35.6) | | | met, extracted core and the routed sequencer |
| scan: rows passing, each phase compared 13 frames after its step (worst quiet-slot move, %) | 16 (under 1) | 16 (0.41) | 16 (0.36) | 16 (0.29) | met, extracted core, every cell's parallel instances merged |
| scan: walk over the 2 frames after `valid` (mV at OUT) | | 0.022 | 0.018 | 0.014 | printed, same runs |
| own rows `supply_step_*` at ss_cold: 5 mV up and down (passes, frames to `valid`, row move in mV); 30 mV up and down (frames to the pass, `alarm`) | 0, <= 32, <= 20; <= 24, low | | 0, 27.98, 9.30; 18.22, low | | met, extracted core |
| own row `servo_row16_share`, model (%) | <= 0.05 | 0.020 | 0.037 | 0.008 | met, model from block simulations |
| modes: checks passed | 6 | 6 | | | met, extracted core |
| servo phase margin (deg) | >= 60 | 72.5 | 69.1 | 75.1 | met, extracted core |
| start-up lock (us) | <= 100 | 34.1 | 43.2 | 35.6 | met, extracted core |
| data row ready after the 3.0 ms pass (us) | <= 4000 | 3050.5 | 3050.5 | 3050.5 | met, extracted core |
| own rows `pseudo_r_cal`, `pseudo_r_row8` (TOhm) | 0.3 to 10 | 1.90 | 3.80 | 0.91 | met, extracted core |
| own rows `long_stop_col` (mV) and `long_stop_gain` (dB), 3 seeds | <= 20, >= 40 | | | 3.92 worst, 41.93 worst | met, extracted core |
| own rows `range_hi`, `range_lo`: range detector's thresholds off VCM, 5 seeds (mV) | 100 to 250 | 151 to 163, 119 to 142 | 151 to 163, 113 to 136 | 154 to 167, 131 to 153 | met, schematic |
| own row `range_idd`: range detector's supply current (uA) | <= 1 | 0.46 | 0.40 | 0.61 | met, schematic |
| own rows `servo_alpha` (continuous window's correction a frame) and `servo_slew` (HOLD in a coarse window, mV) | 0.125 to 0.5, >= 5 | 0.348, 7.41 | 0.315, 5.98 | 0.332, 8.82 | met, schematic |
| own row `prbias_stability`: pseudo-resistor bias loop's phase margin (deg) | >= 60 | 77.8 | 78.0 | 78.1 | met, schematic |
| column time constant, model bench (ns) | <= 45 at ss_cold | 39.0 | 42.2 | 34.9 | met, extracted core |
| core_gain, drawn core alone, electrode to COL (dB) | >= 40 | 44.62 | 45.82 | 43.14 | met, extracted (`column_core.toml`, SIGNOFF PASS) |
| sequencer flow: routing violations, worst setup and hold slack at slow and fast with a 5% derate (ns) | 0, >= 0, >= 0 | 0, 0.351, 0.106 | | | met, routed netlist |
| model gain error against gain.sp (dB) | <= 0.5 | 0.067 | 0.084 | 0.054 | met, model from block simulations |
| own row `trim_step`, model (mV) | 16 to 20 | 18.8 | 19.5 | 17.6 | met, model from block simulations |
| crosstalk, adjacent-row isolation (dB) | >= 40 (stretch) | 67.4 | 65.2 | 76.8 | met, extracted core |
| logic bench: failures, compared cycles, outputs unknown after reset | 0, >= 10000, 0 | 0, 64122, 0 | | | met, RTL in Icarus |

The drawn core passes DRC in KLayout's and Magic's rules and LVS, and is 237,600 um2. Its
column capacitance is 177 fF at ss_cold (94.5 fF in the cascode drains, 50.1 fF in wiring,
`make column-load`, commit 972d87f), and row 1's gate couples 0.005% of its capacitance to each
neighbour.

Runs outside CI, each recorded with its commit: `make trim-seeds` (commit 0dcfeda) left no row
code at 0 or 31 in 50 seeds, with the spread after trim 3.2 to 7.6 mV sigma; `make gain-mismatch`
(commit ebf8aa0) read every row of five seeds at ff_hot between 41.57 and 42.47 dB; `make
crossings` (commit 0dcfeda) met every budget at the six crossings (datasheet, section 9). These
three were not repeated on the present core and sequencer. `make scan-walk` (commit d2a7405) read
rows_ok 16 at every corner with 65 frames between `valid` and the first step, and a walk of
0.79, 1.11 and 0.51 mV at OUT over those frames (tt, ss_cold, ff_hot) against the design's 0.3 mV,
while the calibration slot, which the servo holds, moved by 0.004, 0.023 and 0.013 mV; the rows'
gates drifting against the calibration row's gate carry the walk (`scan_walk` in
`signoff/pending`). `make scan-solver` (commit d2a7405, the scan at ss_cold at reltol 1e-5, 80
CPU-minutes) moved the quiet slots by up to 0.134% of a stepped change less than the CI run,
over the solver's 0.1% (`scan_solver` in `signoff/pending`). `make supply-recovery` is built and
has not been run.

## Tools

The sign-off is the machine's `signoff` command, which this project needs and does not contain.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, with its reason. The project also uses ngspice 45 with
XSPICE `d_cosim`, xschem, Icarus Verilog, Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts
under `$FLOW_HOME`, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`, as installed on
the machine, and Python 3 with numpy, pytest and cocotb 2.1.0 from PyPI (matplotlib
for the plots).

## Commands

On a fresh machine with the tools above, two commands cover the main job and the tests. Each
installs what it uses (apt packages and the Python packages from PyPI) and needs no HOME of its
own.

| Command | What it does | Time in a fresh clone, empty HOME |
|---|---|---|
| `bash tools/scan-tt` | Builds the leaf cells, the drawn core and the sequencer, and runs the scan at tt, printing its figures (rows passing, gain, quiet-slot moves, walk, CPU time). | 32 min (commit 33080dd, with six other whole-column runs beside it) |
| `bash .ci/run` | The tests: builds everything, runs pytest and both sign-offs, prints the logs, the CPU time by bench and `signoff/pending`. | 47 min 22 s (commit 29c330e, the CI run below) |

The other commands, once those have run:

| Command | What it does |
|---|---|
| `make sim` | Netlists the leaf cells, draws the core, compiles the sequencer and runs the scan bench at tt (`signoff sim signoff/column.toml scan --corner tt`): one ngspice run of `benches/scan.sp` from reset through both step phases. |
| `make bench BENCH=gain CORNER=ff_hot` | Runs one bench at one corner. |
| `make flow` | Takes the sequencer through the kit's stock OpenROAD flow on sky130hd into `build/flow/` (`flow/flow.py build`, two OpenROAD threads, about 4 minutes). `make all` includes it. |
| `make test` | Builds everything from source with pytest beside the builds (`make -j4`), then runs `signoff run` on every configuration in `signoff/` side by side (logs in `build/logs/`), prints the logs, the ngspice CPU time by bench and `signoff/pending`. |
| `make column-load CORNER=ss_cold` | Prints where COL's capacitance comes from in the extracted core, by part, and row 1's coupling to the other gates. |
| `make trim` | Runs the production trim at tt. `python -m ibara_column.trim --header H --netlist N` runs it on any header and netlist. |
| `make crossings` | Runs each block's shortest bench at the six crossings of `crossings/crossings.toml` (outside CI). |
| `make trim-seeds` | Runs the production trim over 50 mismatch seeds at tt and counts the row codes that end at 0 or 31 (outside CI). |
| `make gain-mismatch` | Runs every row's gain under mismatch at ff_hot, five seeds (outside CI). |
| `make scan-walk` | Runs the scan at every corner with 64 frames between `valid` and the first step, and prints the walk with its split into the rows' gates and the column (outside CI). |
| `make scan-solver` | Runs the scan at ss_cold at a tenth of its reltol on ngspice's own sparse solver, for the solver's share (outside CI). |
| `make supply-recovery` | Runs the 30 mV supply steps up and down at ss_cold through the default 3.0 ms pass and prints every row against 0.9 V once `valid` is back (outside CI, about 110 CPU-minutes a run). |
| `make recording` | Runs the model bench at tt and scans the synthetic recording of `tests/cases/recording.json` through all sixteen rows, drawing `doc/plots/recording.png`. |
| `make plots` | Draws the datasheet's plots from the last sign-off run's waveforms (needs matplotlib). `$PYTHON_EXE doc/plots/draw_core.py` draws the core. |

`.ci/run` installs what the tests use (`.ci/install`) and calls `make test`, which ends by
printing the ngspice CPU time of every sign-off run by bench. The last clean-clone run, of commit
29c330e (`../ci-clone` beside `../shared`, empty HOME, `CI=true bash .ci/run`, 2026-12-25, no other
run beside it), ended with exit 0 in 47 min 22 s on this 8-core machine and used 190.8
CPU-minutes of ngspice (scan 71.9, supply_step 40.7, trim 20.9), with column and column_core
SIGNOFF PASS and every planted fault caught. A clean clone of commit 876b624, which differs from
it only in the datasheet, ran in `/tmp` with no `../shared` beside it (so its lock check was not
applicable) and took 59 min 42 s and 243.9 CPU-minutes (scan 91.6, supply_step 54.3, trim 28.3),
also with exit 0. The same decks thus vary by 28% in CPU time between runs on this
machine; the cause has not been looked into. On a 2-core machine the simulations alone would
need about 95 minutes at 190.8 CPU-minutes and about 122 at 243.9 (not run there), plus about 5
minutes of builds, so the 120 minutes of CI hold for the first and not for the second
(`ci_time` in `signoff/pending`). The clean-clone run of commit
f50ab84 (empty HOME, `CI=true bash .ci/run`, 2026-12-24) ended with exit 0 in 47 min 10 s on this
8-core machine, with four lower-priority whole-column runs beside it for part of that time, and
used 182.4 CPU-minutes of ngspice in the runs whose logs carry a total. The CPU time is within the
budget of 200 CPU-minutes; the wall time is over the 30 minutes on 8 cores. The sign-off starts
its benches in the order of the locked rows: the three scan runs (69 CPU-minutes) start first and
end 24 minutes in, while the supply-step bench (46.5 CPU-minutes in two runs), whose rows are the
column's own, starts 17 minutes in and ends 41 minutes in. This is the second recorded attempt;
the first (commit 2525bbd) took 44 min 45 s and 235.9 CPU-minutes. On a 2-core machine the
simulations alone need about 91 minutes (182.4 CPU-minutes over two cores, not run there), plus
about 5 minutes of builds. The commits from f50ab84 to 29c330e change only documents, the
scan's walk split (a printed figure) and `signoff/pending`; the commit after 29c330e changes
only this README, the datasheet's section 14 and `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: column_core, row_driver, trim_dac, pr_bias, bias_mirror, servo, out_buffer, range_detector |
| `layout/` | `column_core.tcl`, the Magic script that draws the core with the kit's device generators |
| `crossings/` | `crossings.toml`, the crossings and the 50-seed trim run, outside CI |
| `spice/` | `column_analog.spice` (every analog block), `column.spice` (with the sequencer), `sequencer.spice` (d_cosim bridge) |
| `rtl/` | `sequencer.sv`, its clock gate `clock_gate.sv` and its d_cosim wrapper |
| `flow/` | the sequencer's stock OpenROAD flow: `config.mk`, `constraint.sdc`, `flow.py` (build, and the flow bench's routing and timing check), OpenSTA and OpenROAD scripts, and `scan_activity_tb.sv`, the scan activity for its power |
| `benches/` | ngspice decks of every row, block benches in `blocks/`, the cocotb logic bench in `logic/` |
| `ibara_column/` | column model (`model.py`), crosstalk bench, synthetic recording, production trim, waveform measurements, scan waveforms, gain spread, long stop, the flow's reports and the sequencer's power (`sta.py`, `seqpower.py`), the scan bench (`scanrun.py`) and the merge of the extracted core's parallel fingers (`merge_parallel.py`) |
| `signoff/` | `column.toml` and `column_core.toml`, their locked limits files, `pending` |
| `tests/` | pytest, the sequencer testbench, planted faults |
| `doc/` | datasheet, design review, design failures, `plots/` and the script that draws them |
