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

The figures below come from the CI run of commit d4ecb35 (clean clone, empty HOME,
`CI=true bash .ci/run`, 2026-12-24, exit 0): column_core SIGNOFF PASS, and column SIGNOFF OPEN
with the scan row alone open and its three planted faults caught. column_core is simulated from
its Magic extraction and the other blocks from their schematics, with junction areas on every
device; the scan uses the same extraction with its parallel fingers merged. The model rows come
from the model bench's block simulations and are marked so. Mismatch rows use signoff's fixed
seeds. The datasheet (`doc/datasheet.rst`, section 7) gives the same rows with the figure that
the sign-off command judges.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| gain at 1 kHz, stop mode, lower of two gate states (dB) | >= 40 | 43.72 | 44.94 | 42.16 | met, extracted core |
| input noise 10 Hz to 10 kHz, `.noise` estimate (uVrms) | <= 10 (stretch 6) | 4.69 | 4.40 | 5.02 | met, stretch met, extracted core |
| low-frequency corner (Hz) | <= 2 | 0.0071 | 0.0031 | 0.0166 | met, extracted core |
| settling 340 ns after a select, 258 to 282 mV step (mV) | <= 2 | 0.83 | 0.97 | 0.56 | met, extracted core |
| column level after trim, 0 and 60 C, 1.7 and 1.9 V, 5 seeds (mV) | <= 60 | 31.0 worst | | | met, extracted core |
| row-to-row gain sigma, 10 seeds (dB) | <= 0.5 | 0.219 worst | | | met, extracted core |
| power while scanning (uW) | <= 260 | 210.8 (analog 177.7, sequencer 33.1) | | | met, extracted core and the routed sequencer; sequencer within its 40 uW share with its registers clock-gated (datasheet, section 11) |
| scan: rows passing, compared 24 frames after each step (worst quiet-slot move, %) | 16 (under 1) | 16 (0.997) | 0 (2.83) | 0 (2.81) | pending, three attempts; extracted core with its fingers merged |
| modes: checks passed | 6 | 6 | | | met, extracted core |
| servo phase margin (deg) | >= 60 | 68.5 | 65.1 | 71.6 | met, extracted core |
| start-up lock (us) | <= 100 | 34.1 | 43.2 | 35.4 | met, extracted core |
| data row ready after the 3.0 ms pass (us) | <= 4000 | 3050.5 | 3050.5 | 3050.5 | met, extracted core |
| own row `pseudo_r_cal`, `pseudo_r_row8` (TOhm) | 0.3 to 10 | 1.90 | 3.80 | 0.91 | met, extracted core |
| own rows `long_stop_col` (mV) and `long_stop_gain` (dB), 3 seeds | <= 20, >= 40 | | | 3.31 worst, 41.71 worst | met, extracted core |
| core_gain, drawn core alone, electrode to COL (dB) | >= 40 | 44.65 | 45.84 | 43.20 | met, extracted (`column_core.toml`, SIGNOFF PASS) |
| sequencer flow: routing violations, worst setup and hold slack at slow and fast with a 5% derate (ns) | 0, >= 0, >= 0 | | slow 0, 0.298, 0.527 | fast 0, 3.263, 0.133 | met, routed netlist (datasheet, section 11) |
| model gain error against gain.sp (dB) | <= 0.5 | 0.097 | 0.110 | 0.087 | met, model from block simulations |
| own row `trim_step`, model (mV) | 16 to 20 | 18.8 | 19.5 | 17.7 | met, model from block simulations |
| crosstalk, adjacent-row isolation (dB) | >= 40 (stretch) | 53.2 | 49.5 | 59.8 | met, extracted core |
| logic bench: failures, compared cycles, outputs unknown after reset | 0, >= 10000, 0 | 0, 57528, 0 | | | met, RTL in Icarus |
| limit detector alone: thresholds as the servo leg's current, of the fixed leg (design 1.2 and 0.15); supply current (uA) | budget < 1 uA | 1.157, 0.161; 0.60 | 1.121, 0.151; 0.52 | 1.205, 0.168; 0.72 | block bench, schematic, `signoff sim` of commit bac0e76 (block benches run outside CI); not wired into the column, `supply_step` open (datasheet, section 12) |

Before trim the rows' offsets from the calibration row were 68 to 97 mV sigma over the five seeds,
and after trim 3.2 to 6.1 mV (the trim bench's own `spread_before_mv` and `spread_after_mv`).
The drawn core passes DRC in KLayout's and Magic's rules and LVS, and is 214,000 um2.

Runs outside CI, each recorded with its commit: `make trim-seeds` (commit 0dcfeda) left no row
code at 0 or 31 in 50 seeds, with the spread after trim 3.2 to 7.6 mV sigma; `make gain-mismatch`
(commit ebf8aa0) read every row of five seeds at ff_hot between 41.57 and 42.47 dB; `make
crossings` (commit 0dcfeda) met every budget at the six crossings (datasheet, section 9).

## Tools

The sign-off is the machine's `signoff` command, which this project needs and does not contain.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, with its reason. The project also uses ngspice 45 with
XSPICE `d_cosim`, xschem, Icarus Verilog, Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts
under `$FLOW_HOME`, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`, as installed on
the machine, and Python 3 with numpy, pytest and cocotb 2.1.0 from PyPI (matplotlib
for the plots).

## Commands

| Command | What it does |
|---|---|
| `make sim` | Netlists the leaf cells, draws the core, compiles the sequencer and runs the scan bench at tt (`signoff sim signoff/column.toml scan --corner tt`): one ngspice run of `benches/scan.sp` from reset through both step phases. |
| `make bench BENCH=gain CORNER=ff_hot` | Runs one bench at one corner. |
| `make flow` | Takes the sequencer through the kit's stock OpenROAD flow on sky130hd into `build/flow/` (`flow/flow.py build`, two OpenROAD threads, about 4 minutes). `make all` includes it. |
| `make test` | Builds everything from source, runs pytest, runs `signoff run` on every configuration in `signoff/` side by side (logs in `build/logs/`), prints the logs and `signoff/pending`. |
| `make column-load CORNER=ss_cold` | Prints where COL's capacitance comes from in the extracted core, by part, and row 1's coupling to the other gates. |
| `make trim` | Runs the production trim at tt. `python -m ibara_column.trim --header H --netlist N` runs it on any header and netlist. |
| `make crossings` | Runs each block's shortest bench at the six crossings of `crossings/crossings.toml` (outside CI). |
| `make trim-seeds` | Runs the production trim over 50 mismatch seeds at tt and counts the row codes that end at 0 or 31 (outside CI). |
| `make gain-mismatch` | Runs every row's gain under mismatch at ff_hot, five seeds (outside CI). |
| `make recording` | Runs the model bench at tt and scans the synthetic recording of `tests/cases/recording.json` through all sixteen rows, drawing `doc/plots/recording.png`. |
| `make plots` | Draws the datasheet's plots from the last sign-off run's waveforms (needs matplotlib). `$PYTHON_EXE doc/plots/draw_core.py` draws the core. |

`.ci/run` installs what the tests use and calls `make test`. The clean-clone run of commit
d4ecb35 (empty HOME, `CI=true bash .ci/run`, 2026-12-24) ended with exit 0 in 107 minutes on
this 8-core machine, with two other whole-column simulations running beside it for most of that
time; the landing CI run of commit 9c49c04 took 71 min 22 s. Both are far over the 30 minutes
aimed at: the nine scan runs (each 38 to 40 minutes alone at reltol 3e-5, 64 to 71 minutes
beside the other benches) set the length, and the scan row needs all three corners. On a
2-core machine it will take far longer.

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
