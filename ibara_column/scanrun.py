# ----------------------------------------------------------------------------
# scanrun.py: the scan bench, one run of benches/scan.sp
# ----------------------------------------------------------------------------
# The column with its sequencer scans from reset through a short calibration
# pass, the release and both parts of the relock. Once valid has risen the
# column runs WALK_FRAMES frames alone; then the even rows' electrodes step by
# +-1 mV, and AFTER_FRAMES frames later the odd rows'. Each phase is read in the
# last whole frame before its step and the first whole frame that starts
# AFTER_FRAMES frames later (13 frames after the step, past 4/alpha = 12.7 at the
# smallest alpha, 0.315 at ss_cold), once the servo has acted on whatever of the
# step reached its window.
#
# The walk between valid and the first step is printed whole and split into the
# part that the rows' gates carry against the calibration row's gate (their
# charge drifting, which the servo cannot see) and the rest, the column's. In
# CI the walk spans one or two frames, to keep the run short; make scan-walk
# runs 64 frames at every corner.
#
# rows_ok is the specification's reading: a stepped row passes with 40 dB or
# more in its own slot and every quiet slot moved by under 1% of its change.
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, ngspice
from .merge_parallel import MergeError, merge_cells
from .ngspice import ROOT, SimulationError

DECK = ROOT / "benches" / "scan.sp"
STEP_MV = 1.0
CLOCK_S = 1 / 10.24e6
PASS_S = 256 * CLOCK_S
RESET_S = 0.5e-6
RELEASE_FRAMES = 5
COARSE_FRAMES = 8
FINE_FRAMES = 10
WALK_FRAMES = 1
AFTER_FRAMES = 12
SLACK_FRAMES = 2
VECTORS = 7 + measure.SLOTS
INIT = ("set xtrtol=7",)
# every cell with its parallel instances merged: a scan at a corner has no mismatch, and the
# merged trim DAC and bias mirror cut the run's time by about a tenth
CELLS = ("column_core", "row_driver", "trim_dac", "pr_bias", "bias_mirror", "servo", "out_buffer", "range_detector")


def schedule(walk_frames=WALK_FRAMES, after_frames=AFTER_FRAMES):
    """(even step, odd step, end of the run, start of the record) in seconds.

    valid is expected after the pass, the release and a coarse relock that ends at its least length; a
    relock that needs longer leaves valid low in the compared frames, which the reading refuses."""
    frame = measure.FRAME_S
    valid = RESET_S + PASS_S + (RELEASE_FRAMES + COARSE_FRAMES + FINE_FRAMES) * frame
    even = valid + (walk_frames + SLACK_FRAMES) * frame
    odd = even + (after_frames + SLACK_FRAMES) * frame
    return even, odd, odd + (after_frames + SLACK_FRAMES) * frame, valid - SLACK_FRAMES * frame


def steps_mv(run):
    """{row: electrode step in mV} of the "even" or "odd" phase, signs as in benches/scan.sp (+, +, -, - by pairs)."""
    if run not in ("even", "odd"):
        raise ValueError(f"no step phase {run!r}")
    parity = 0 if run == "even" else 1
    return {row: STEP_MV if (row - 1) // 2 % 2 == 0 else -STEP_MV
            for row in range(1, measure.SLOTS) if row % 2 == parity}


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


def deck(header, netlist, vdd, temp, walk_frames=WALK_FRAMES, after_frames=AFTER_FRAMES):
    """benches/scan.sp with its step times and record set, the corner's header and the cells given."""
    even, odd, stop, record = schedule(walk_frames, after_frames)
    text = corner_deck(DECK, header, netlist, vdd, temp)
    text, count = re.subn(r"(?im)^\.param\s+t_even=.*$",
                          f".param t_even={even:.9e} t_odd={odd:.9e} step={STEP_MV * 1e-3:g}", text)
    text, found = re.subn(r"(?im)^tran\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$",
                          lambda match: f"tran 10n {stop:.9e} {record:.9e} {match[1]}", text)
    if count != 1 or found != 1:
        raise SimulationError(f"{DECK} needs one .param t_even line and one tran line")
    return text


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
            started[name] = (subprocess.Popen(["ngspice", "-b", "scan.sp"], cwd=place, stdout=log,
                                              stderr=subprocess.STDOUT, env=environment), log, place)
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


def gate_levels(time, gates, frame_start):
    """Each gate at its own slot's read in the frame that starts at frame_start (V)."""
    return [float(np.interp(frame_start + row * measure.SLOT_S + measure.READ_NS * 1e-9, time, gate))
            for row, gate in enumerate(gates)]


def phase(time, whole, gates, step_s, after_frames, run):
    """One step phase: scan_verdict's figures, the frames compared and the quiet gates' share.

    The gates' share is the largest quiet gate move times the stepped rows' gain from gate to OUT,
    against the smallest stepped change: what the solver and the drawn coupling leave on the gates."""
    steps = steps_mv(run)
    (first, before), (second, after) = measure.step_frames(whole, step_s, after_frames, starts=True)
    gain, leak, passed = measure.scan_verdict(before, after, steps)
    gates_before, gates_after = gate_levels(time, gates, first), gate_levels(time, gates, second)
    change = [b - a for a, b in zip(before, after)]
    moved = [b - a for a, b in zip(gates_before, gates_after)]
    stepped = [abs(change[row]) for row in steps]
    gains = {row: change[row] / moved[row] for row in steps if moved[row] != 0}
    ratios = [abs(gain) for gain in gains.values()]
    if not ratios or min(stepped) == 0:
        raise measure.MeasureError(f"the {run} rows' gates or slots did not move with their step")
    quiet = max(abs(moved[row]) for row in range(measure.SLOTS) if row not in steps)
    return {"run": run, "gate_gains": gains, "gain": gain, "leak": leak, "passed": passed, "first": first, "second": second,
            "before": before, "after": after, "gates_before": gates_before, "gates_after": gates_after,
            "quiet_gate_uv": quiet * 1e6, "gate_share": quiet * float(np.mean(ratios)) / min(stepped)}


def walk_split(time, whole, gates, valid_s, even_s, phases):
    """The walk between valid and the even step split into the rows' own gates and the column (V at OUT).

    The servo holds the calibration slot, so a drift common to every gate is taken out through HOLD,
    and a row keeps its gate's move against the calibration row's: its gain from gate to OUT, as its
    own step phase measured it (signed), times its gate's move, less the calibration row's (which has
    no step and takes the rows' mean gain). The rest of a slot's move is the column's, the calibration
    slot's own move among it. Returns (largest gate part, largest column part) over the 17 slots."""
    (first, _, before), (second, _, after) = measure._frame_after(whole, valid_s), measure._frame_before(whole, even_s)
    moved = [b - a for a, b in zip(gate_levels(time, gates, first), gate_levels(time, gates, second))]
    gains = {}
    for found in phases.values():
        missing = set(steps_mv(found["run"])) - set(found["gate_gains"])
        if missing:
            raise measure.MeasureError(f"rows {sorted(missing)}' gates did not move with their step")
        gains |= found["gate_gains"]
    mean = float(np.mean(list(gains.values())))
    gate_part = [gains.get(slot, mean) * moved[slot] - mean * moved[0] for slot in range(measure.SLOTS)]
    column_part = [(b - a) - part for a, b, part in zip(before, after, gate_part)]
    return max(abs(part) for part in gate_part), max(abs(part) for part in column_part)


def write_reads(path, phases):
    """The compared frames of both phases as a small text table: phase, slot, OUT before and after (V),
    gate before and after (V). The waveform file itself is tens of megabytes and is removed once read."""
    rows = ["# phase slot out_before out_after gate_before gate_after"]
    for run, found in phases.items():
        rows.append(f"# {run}: frames from {found['first']:.9e} s and {found['second']:.9e} s")
        for slot in range(measure.SLOTS):
            rows.append(f"{run} {slot} {found['before'][slot]:.9e} {found['after'][slot]:.9e} "
                        f"{found['gates_before'][slot]:.9e} {found['gates_after'][slot]:.9e}")
    Path(path).write_text("\n".join(rows) + "\n")


def read_run(place, vdd, walk_frames=WALK_FRAMES, after_frames=AFTER_FRAMES, keep_waves=True):
    """Figures and both phases' slot changes {phase: [17 changes in V]} from the run's waveform file."""
    even_s, odd_s, _, _ = schedule(walk_frames, after_frames)
    waves = Path(place) / "scan_waves.txt"
    time, out, slots, valid, gates = load(waves, vdd)
    reads = measure.slot_reads(time, out, slots)
    Path(place, "slot_reads.txt").write_text(
        "# select time (s), slot, OUT 340 ns after the select (V)\n"
        + "".join(f"{start:.9e} {slot} {value:.9e}\n" for start, slot, value in reads))
    whole = measure.frames(reads)

    # walk from the first whole frame after valid to the last before the even step
    rises = [time[0]] if valid[0] > vdd / 2 else measure.edges(time, valid, vdd / 2)
    if not rises:
        raise measure.MeasureError("valid never rises")
    walk_first = next((frame[0] for frame in whole if frame[0] > rises[0]), None)
    if walk_first is None or walk_first > even_s:
        raise measure.MeasureError("no whole frame lies between valid's rise and the even rows' step")
    walk = max(abs(b - a) for a, b in zip(measure.frame_after(whole, rises[0]),
                                          measure.frame_before(whole, even_s)))

    phases = {run: phase(time, whole, gates, step_s, after_frames, run)
              for run, step_s in (("even", even_s), ("odd", odd_s))}
    walk_gates, walk_column = walk_split(time, whole, gates, rises[0], even_s, phases)
    if phases["even"]["second"] + measure.FRAME_S > odd_s:
        raise measure.MeasureError("the even phase's compared frame reaches the odd rows' step")
    window = (time >= walk_first) & (time <= phases["odd"]["second"] + measure.FRAME_S)
    if np.any(valid[window] < vdd / 2):
        raise measure.MeasureError("valid is low between its rise and the last compared frame")
    write_reads(Path(place) / "scan_reads.txt", phases)
    if not keep_waves:
        waves.unlink()

    gains = phases["even"]["gain"] | phases["odd"]["gain"]
    figures = {
        "rows_ok": len(phases["even"]["passed"]) + len(phases["odd"]["passed"]),
        "min_gain_db": min(gains.values()),
        "row16_gain_db": gains[16],
        "worst_leak_pct": 100 * max(found["leak"] for found in phases.values()),
        "even_leak_pct": 100 * phases["even"]["leak"],
        "odd_leak_pct": 100 * phases["odd"]["leak"],
        "walk_mv": 1e3 * walk,
        "walk_gates_mv": 1e3 * walk_gates,
        "walk_column_mv": 1e3 * walk_column,
        "walk_frames": round((max(frame[0] for frame in whole if frame[1] < even_s) - walk_first)
                             / measure.FRAME_S),
        "valid_us": rises[0] * 1e6,
        "frames_apart": round((phases["even"]["second"] - phases["even"]["first"]) / measure.FRAME_S),
        "quiet_gate_uv": max(found["quiet_gate_uv"] for found in phases.values()),
        "gate_share_pct": 100 * max(found["gate_share"] for found in phases.values()),
    }
    changes = {run: [b - a for a, b in zip(found["before"], found["after"])] for run, found in phases.items()}
    return figures, changes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.scanrun")
    parser.add_argument("--read-only", action="store_true", help="read the run already in the folder")
    parser.add_argument("--keep-waves", action="store_true", help="keep the waveform file once read")
    parser.add_argument("--walk-frames", type=int, default=WALK_FRAMES, help="frames between valid and the first step")
    parser.add_argument("--after-frames", type=int, default=AFTER_FRAMES, help="frames from a step to its comparison")
    parser.add_argument("--reltol", type=float, default=None, help="the solver's reltol in place of the deck's")
    parser.add_argument("--sparse", action="store_true", help="ngspice's own sparse solver in place of KLU")
    ngspice.add_run_arguments(parser, "build/scan")
    args = ngspice.parse_run_arguments(parser, argv)
    vdd, temp = ngspice.conditions()
    folder = Path(args.folder).resolve()
    place = folder / "scan"
    try:
        if not args.read_only:
            folder.mkdir(parents=True, exist_ok=True)
            merged = folder / "cells_merged.spice"
            merged.write_text(merge_cells(Path(args.netlist).read_text(), CELLS))
            text = deck(Path(args.header).resolve(), merged, vdd, temp, args.walk_frames, args.after_frames)
            if args.reltol:
                text, count = re.subn(r"(?m)reltol=\S+", f"reltol={args.reltol:g}", text)
                if count != 1:
                    raise SimulationError("the scan deck has no single reltol to replace")
            if args.sparse:
                text, count = re.subn(r"(?m)^(\.option .*reltol=\S+) klu$", r"\1", text)
                if count != 1:
                    raise SimulationError("the scan deck has no KLU option to remove")
            run_side_by_side({"scan": text}, folder)
        figures, changes = read_run(place, vdd, args.walk_frames, args.after_frames,
                                    keep_waves=args.keep_waves or args.read_only)
    except (SimulationError, measure.MeasureError, MergeError, OSError) as error:
        print(f"scan run failed: {error}", file=sys.stderr)
        return 1

    print(f"slot changes {figures['frames_apart']} frames after each step (mV at OUT):")
    print("slot      even       odd")
    for slot in range(measure.SLOTS):
        print(f"{slot:4d} {changes['even'][slot] * 1e3:9.4f} {changes['odd'][slot] * 1e3:9.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
