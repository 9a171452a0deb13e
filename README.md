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
          bias_mirror (IREF 5 uA): V1, regulated V0, VBN, DAC, OTA and buffer biases
          pr_bias: VPR from an M0 replica loop, or VSS under calibration, with a release ramp
          row_driver: SEL_k between VDD and V0, and ON_k to each row's select-step cancelling pair
          sequencer: slots, codes, window, modes, early calibration select
```

## Results

Every figure below comes from the CI run of commit 861c0bc (clean clone, `CI=true bash .ci/run`,
2026-12-22), and the CI run of commit 6d70210 printed the same figures. All are simulated on the
schematic with junction areas and estimated wire loads. No figure is from an extracted layout or from the model yet. Mismatch rows use
signoff's fixed seeds.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| gain at 1 kHz, stop mode (dB) | >= 40 | 42.23 | 43.49 | 40.62 | met |
| input noise 10 Hz to 10 kHz, `.noise` estimate (uVrms) | <= 10 (stretch 6) | 4.29 | 4.07 | 4.55 | met, stretch met |
| low-frequency corner (Hz) | <= 2 | 0.014 | 0.013 | 0.019 | met |
| settling 340 ns after a 200 mV select (mV) | <= 2 | 3.24 | 2.99 | 3.35 | missed, pending |
| column level after trim, 0 and 60 C, 1.7 and 1.9 V, 5 seeds (mV) | <= 60 | 29.3 worst | | | met |
| row-to-row gain sigma, 10 seeds (dB) | <= 0.5 | 0.256 worst | | | met |
| power while scanning (uW) | <= 260 | 204.8 analog only | | | pending, the sequencer's share comes with the flow |
| scan: rows passing | 16 | 16 | 16 | 16 | met |
| modes: checks passed | 6 | 5 | | | missed, pending |
| servo phase margin (deg) | >= 60 | 69.0 | 66.8 | 71.8 | met |
| start-up lock (us) | <= 100 | 31.9 | 40.9 | 32.6 | met |
| data row ready after the 3.0 ms pass (us) | <= 4000 | 3050.5 | 3050.5 | 3050.5 | met |
| model gain error, crosstalk, logic bench, flow | | | | | not built, pending |

Before trim the rows' offsets from the calibration row were 51 to 72 mV sigma over the five seeds,
and after trim 3.3 to 4.3 mV (the trim bench's own `spread_before_mv` and `spread_after_mv`).

## Tools

The sign-off is the machine's `signoff` command, which this project needs and does not contain.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, with its reason. The project also uses ngspice 45 with
XSPICE `d_cosim`, xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the sky130A kit under
`$PDK_ROOT`, as installed on the machine, and Python 3 with numpy and pytest from PyPI (matplotlib
for the plots).

## Commands

| Command | What it does |
|---|---|
| `make sim` | Netlists the leaf cells, draws the core, compiles the sequencer and runs the column scanning at tt (`signoff sim signoff/column.toml scan --corner tt`, about 12 CPU-minutes). |
| `make bench BENCH=gain CORNER=ff_hot` | Runs one bench at one corner. |
| `make test` | Builds everything from source, runs pytest, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. |
| `make trim` | Runs the production trim at tt. `python -m ibara_column.trim --header H --netlist N` runs it on any header and netlist. |
| `make crossings` | Runs each block's shortest bench at the six crossings of `crossings/crossings.toml` (outside CI). |
| `make trim-seeds` | Runs the production trim over 50 mismatch seeds at tt and counts the row codes that end at 0 or 31 (outside CI). |
| `make gain-mismatch` | Runs every row's gain under mismatch at ff_hot, five seeds (outside CI). |
| `make plots` | Draws the datasheet's plots from the last sign-off run's waveforms (needs matplotlib). `$PYTHON_EXE doc/plots/draw_core.py` draws the core. |

`.ci/run` installs what the tests use and calls `make test`. One whole run on a clean clone took
21 min 59 s on this 8-core machine, 123 CPU-minutes (the CI run of commit 6d70210). On a 2-core
machine it will take about three times as long.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: column_core, row_driver, trim_dac, pr_bias, bias_mirror, servo, out_buffer |
| `layout/` | `column_core.tcl`, the Magic script that draws the core with the kit's device generators |
| `crossings/` | `crossings.toml`, the crossings and the 50-seed trim run, outside CI |
| `spice/` | `column_analog.spice` (every analog block), `column.spice` (with the sequencer), `sequencer.spice` (d_cosim bridge) |
| `rtl/` | `sequencer.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks of every row, block benches in `blocks/` |
| `ibara_column/` | production trim, waveform measurements, scan waveforms, gain spread, long stop |
| `signoff/` | `column.toml` and `column_core.toml`, their locked limits files, `pending` |
| `tests/` | pytest, the sequencer testbench, planted faults |
| `doc/` | datasheet, design review, design failures, `plots/` and the script that draws them |
