# ----------------------------------------------------------------------------
# scanrun.py: the scan bench, three runs of benches/scan.sp side by side
# ----------------------------------------------------------------------------
# The column with its sequencer scans from reset through a calibration pass.
# Run "even" steps the even rows' electrodes by +-1 mV at tstep, run "odd" the
# odd rows', and run "none" steps nothing. Each is read in the last whole frame
# before tstep and in the first whole frame that starts AFTER_FRAMES frames
# later, once the servo has acted on whatever of a step reached its window.
#
# rows_ok is the specification's reading of the stepped runs alone: a stepped
# row passes with 40 dB or more in its own slot and every quiet slot moved by
# under 1% of its change. The run without a step shows what the column does over
# the same frames by itself (the bench starts a few frames after a calibration
# pass); its figures are printed beside rows_ok, and step_rows_ok reads the
# stepped runs less that run, which is the steps' own share.
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .merge_parallel import MergeError, merge_cell
from .ngspice import ROOT, SimulationError

DECK = ROOT / "benches" / "scan.sp"
STEP_S = 125e-6
STEP_MV = 1.0
AFTER_FRAMES = 24
RUNS = {"none": (0.0, 0.0), "even": (STEP_MV, 0.0), "odd": (0.0, STEP_MV)}
VECTORS = 7 + measure.SLOTS
INIT = ("set xtrtol=7",)
CELL = "column_core"
NICE = 10


def steps_mv(run):
    """{row: electrode step in mV} of a run, signs as in benches/scan.sp (+, +, -, - by pairs)."""
    even, odd = RUNS[run]
    found = {}
    for row in range(1, measure.SLOTS):
        size = even if row % 2 == 0 else odd
        if size:
            found[row] = size if (row - 1) // 2 % 2 == 0 else -size
    return found


def inline(path, root=ROOT):
    """A deck's text with its .include lines replaced by the files' text and $ROOT by the project's root."""
    out = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if match:
            out.append(f"* ---- {match[1]} ----")
            out.append(inline(Path(path).parent / match[1], root))
        else:
            out.append(line.replace("$ROOT", str(root)))
    return "\n".join(out)


def corner_deck(path, header, netlist, vdd, temp):
    """A bench deck with its includes inlined, after the corner's header, temperature, supply and cells."""
    lines = inline(path).splitlines()
    return "\n".join([lines[0], f".include {header}", f".temp {temp}", f".param vdd={vdd}",
                      f".include {netlist}", *lines[1:], ""])


def deck(header, netlist, vdd, temp, run, step_s=STEP_S):
    """benches/scan.sp for one run, with the corner's header and the cells given."""
    even, odd = RUNS[run]
    body = inline(DECK)
    lines = body.splitlines()
    title, rest = lines[0], lines[1:]
    text = "\n".join(rest)
    text, count = re.subn(r"(?im)^\.param\s+tstep=.*$",
                          f".param tstep={step_s:.9e} step_even={even * 1e-3:g} step_odd={odd * 1e-3:g}", text)
    if count != 1:
        raise SimulationError(f"{DECK} has no single .param tstep line")
    return "\n".join([f"{title} ({run})", f".include {header}", f".temp {temp}", f".param vdd={vdd}",
                      f".include {netlist}", text, ""])


def spiceinit(init):
    """The start-up file for the runs: signoff's own where it gives one, then the bench's lines."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    base = ngspice.SPICEINIT
    if folder and (Path(folder) / ".spiceinit").is_file():
        base = (Path(folder) / ".spiceinit").read_text()
    return base.rstrip("\n") + "\n" + "".join(f"{line}\n" for line in init)


def run_side_by_side(decks, folder, init=INIT):
    """Start one ngspice for each {name: deck} in its own folder, wait for all, and return {name: folder}."""
    started = {}
    text = spiceinit(init)
    for name, content in decks.items():
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "scan.sp").write_text(content)
        (place / ".spiceinit").write_text(text)
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(place))
        log = open(place / "scan.log", "w")
        try:
            # at a lower priority, so that the sign-off's shorter benches keep their cores
            started[name] = (subprocess.Popen(["ngspice", "-b", "scan.sp"], cwd=place, stdout=log,
                                              stderr=subprocess.STDOUT, env=environment,
                                              preexec_fn=lambda: os.nice(NICE)), log, place)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not installed") from error
    failed = []
    for name, (process, log, place) in started.items():
        code = process.wait()
        log.close()
        text = (place / "scan.log").read_text()
        try:
            if code != 0:
                raise SimulationError(f"ngspice exited with {code}")
            ngspice.check(text)
        except SimulationError as error:
            failed.append(f"{name}: {error} ({place / 'scan.log'})")
    if failed:
        raise SimulationError("; ".join(failed))
    return {name: place for name, (_, _, place) in started.items()}


# ---- reading the runs ------------------------------------------------------------

def load(path, vdd):
    """(time, out, slot codes, valid, gates[17]) of one run's waveform file."""
    time, columns = measure.load_single(path, VECTORS)
    out, bits, valid, gates = columns[0], columns[1:6], columns[6], columns[7:]
    return time, out, measure.decode_slots(time, bits, vdd), valid, gates


def compared(reads, step_s, after_frames):
    """(before, after) frames of OUT around a step, from a run's slot reads, each as (first select, [17 values])."""
    return measure.step_frames(measure.frames(reads), step_s, after_frames, starts=True)


def gate_levels(time, gates, frame_start):
    """Each gate at its own slot's read in the frame that starts at frame_start (V)."""
    return [float(np.interp(frame_start + row * measure.SLOT_S + measure.READ_NS * 1e-9, time, gate))
            for row, gate in enumerate(gates)]


def verdicts(changes):
    """Figures of the three runs from each run's slot changes {run: [17 changes in V]}.

    Returns {name: value}: the raw verdict of each stepped run, the same less the run without a step, and
    that run's own largest move."""
    figures, gains = {}, {}
    raw_ok = step_ok = 0
    raw_worst = step_worst = 0.0
    zeros = [0.0] * measure.SLOTS
    for run in ("even", "odd"):
        steps = steps_mv(run)
        gain, leak, passed = measure.scan_verdict(zeros, changes[run], steps)
        own = [a - b for a, b in zip(changes[run], changes["none"])]
        _, step_leak, step_passed = measure.scan_verdict(zeros, own, steps)
        gains |= gain
        raw_ok += len(passed)
        step_ok += len(step_passed)
        raw_worst = max(raw_worst, leak)
        step_worst = max(step_worst, step_leak)
        figures[f"{run}_leak_pct"] = 100 * leak
        figures[f"{run}_step_leak_pct"] = 100 * step_leak
    figures["rows_ok"] = raw_ok
    figures["min_gain_db"] = min(gains.values())
    figures["row16_gain_db"] = gains[16]
    figures["worst_leak_pct"] = 100 * raw_worst
    figures["step_rows_ok"] = step_ok
    figures["step_worst_leak_pct"] = 100 * step_worst
    figures["none_move_mv"] = 1e3 * max(abs(change) for change in changes["none"])
    return figures


def write_reads(path, first, before, second, after, gates_before, gates_after):
    """The compared frames of one run as a small text table: slot, OUT before and after (V), gate before
    and after (V). The waveform file itself is tens of megabytes and is removed once read."""
    rows = [f"# frames from {first:.9e} s and {second:.9e} s: slot out_before out_after gate_before gate_after"]
    for slot in range(measure.SLOTS):
        rows.append(f"{slot} {before[slot]:.9e} {after[slot]:.9e} {gates_before[slot]:.9e} {gates_after[slot]:.9e}")
    Path(path).write_text("\n".join(rows) + "\n")


def read_runs(places, vdd, step_s=STEP_S, after_frames=AFTER_FRAMES, keep_waves=True):
    """Figures, each run's slot changes and the gates' moves in the run without a step (uV), from the
    runs' waveform files."""
    changes, starts = {}, {}
    for run in RUNS:
        waves = places[run] / "scan_waves.txt"
        time, out, slots, valid, gates = load(waves, vdd)
        reads = measure.slot_reads(time, out, slots)
        Path(places[run] / "slot_reads.txt").write_text(
            "# select time (s), slot, OUT 340 ns after the select (V)\n"
            + "".join(f"{start:.9e} {slot} {value:.9e}\n" for start, slot, value in reads))
        (first, before), (second, after) = compared(reads, step_s, after_frames)
        gates_before, gates_after = gate_levels(time, gates, first), gate_levels(time, gates, second)
        write_reads(places[run] / "scan_reads.txt", first, before, second, after, gates_before, gates_after)
        window = (time >= first) & (time <= second + measure.FRAME_S)
        if np.any(valid[window] < vdd / 2):
            raise measure.MeasureError(f"valid is low during the compared frames of run {run}")
        if not keep_waves:
            waves.unlink()
        changes[run] = [b - a for a, b in zip(before, after)]
        starts[run] = (first, second)
        if run == "none":
            gate_uv = [(b - a) * 1e6 for a, b in zip(gates_before, gates_after)]
    reference = starts["none"]
    for run, (first, second) in starts.items():
        if abs(first - reference[0]) > 5e-9 or abs(second - reference[1]) > 5e-9:
            raise measure.MeasureError(f"run {run} compares other frames than the run without a step")
    figures = verdicts(changes)
    figures["none_gate_drift_uv"] = max(abs(value) for value in gate_uv)
    figures["frames_apart"] = round((reference[1] - reference[0]) / measure.FRAME_S)
    return figures, changes, gate_uv


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.scanrun")
    parser.add_argument("--read-only", action="store_true", help="read the runs already in the folder")
    parser.add_argument("--keep-waves", action="store_true", help="keep each run's waveform file once read")
    ngspice.add_run_arguments(parser, "build/scan")
    args = ngspice.parse_run_arguments(parser, argv)
    vdd, temp = ngspice.conditions()
    folder = Path(args.folder).resolve()
    try:
        if args.read_only:
            places = {run: folder / run for run in RUNS}
        else:
            folder.mkdir(parents=True, exist_ok=True)
            merged = folder / "cells_merged.spice"
            merged.write_text(merge_cell(Path(args.netlist).read_text(), CELL))
            decks = {run: deck(args.header, merged, vdd, temp, run) for run in RUNS}
            places = run_side_by_side(decks, folder)
        figures, changes, gates = read_runs(places, vdd, keep_waves=args.keep_waves or args.read_only)
    except (SimulationError, measure.MeasureError, MergeError, OSError) as error:
        print(f"scan run failed: {error}", file=sys.stderr)
        return 1

    print(f"slot changes over {figures['frames_apart']} frames (mV at OUT), gate moves without a step (uV):")
    print("slot " + " ".join(f"{run:>9}" for run in RUNS) + "  even-none  odd-none   gate")
    for slot in range(measure.SLOTS):
        values = [changes[run][slot] * 1e3 for run in RUNS]
        less = [(changes[run][slot] - changes["none"][slot]) * 1e3 for run in ("even", "odd")]
        print(f"{slot:4d} " + " ".join(f"{value:9.4f}" for value in values)
              + " " + " ".join(f"{value:9.4f}" for value in less) + f" {gates[slot]:7.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
