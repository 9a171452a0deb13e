# ----------------------------------------------------------------------------
# supplystep.py: VDD steps during a locked scan, and the recovery
# ----------------------------------------------------------------------------
import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, scanrun
from .merge_parallel import MergeError, merge_cells
from .ngspice import ROOT, SimulationError, add_run_arguments, conditions, parse_run_arguments

DECK = ROOT / "benches" / "supply_step.sp"
WAVES = "supply_waves.txt"
NAMES = ("col", "slot0", "slot1", "slot2", "slot3", "slot4", "valid", "alarm", "prcal", "vdd", "hold",
         "rhi", "rlo", "v1", *(f"gate{row}" for row in range(measure.SLOTS)))
FRAME_S = measure.FRAME_S
SLOT_S = measure.SLOT_S
CLOCK_S = scanrun.CLOCK_S
RAMP_S = 1e-6
SMALL_V = 5e-3
LARGE_V = 30e-3
LOCKED_FRAMES = 2
SMALL_FRAMES = 34
LARGE_FRAMES = 26
SLACK_FRAMES = 2
DETECT_FRAMES = 2
COARSE_LIMIT = 16
RELOCK_FRAMES = scanrun.RELEASE_FRAMES + scanrun.COARSE_FRAMES + scanrun.FINE_FRAMES
SETTLING_FRAMES = scanrun.RELEASE_FRAMES - 1
DEFAULT_PASS_S = 120 * 256 * CLOCK_S
RECOVERY_SLACK_FRAMES = 8
VCM = 0.9

# window close in slot 0, and the sequencer's read of the detector at the end of slot 1's phase 0
CLOSE_NS = 342.0
RANGE_READ_NS = 390.625 + 97.65625

# valid after the first 25 us pass, the release and a relock of its least length
VALID_S = scanrun.RESET_S + scanrun.PASS_S + RELOCK_FRAMES * FRAME_S
RECORD_S = VALID_S - 4 * FRAME_S

# The 30 mV step down follows the step up in the same run, once valid is back after the up
# step's pass (25 us, register 17 at 1): one run of about 680 us in place of two of about 360 us,
# because each whole-column run first spends 178 us on its reset, pass and relock, and the two
# runs of the bench then fit two cores side by side. The step's own frame holds the first close,
# so the pass is requested about DETECT_FRAMES + COARSE_LIMIT - 1 frames after the step.
REQUEST_FRAMES = DETECT_FRAMES + COARSE_LIMIT - 1
LARGE_DOWN_S = (REQUEST_FRAMES + RELOCK_FRAMES + LOCKED_FRAMES + SLACK_FRAMES) * FRAME_S + scanrun.PASS_S


class Case:
    """One run of the deck: its supply start offset, its steps [(time, volts)], end and register rewrite."""

    def __init__(self, name, offset, steps, stop, rewrite=None):
        self.name, self.offset, self.steps, self.stop, self.rewrite = name, offset, steps, stop, rewrite

    def labels(self):
        return ["up" if volts > 0 else "down" for _, volts in self.steps]


def cases(recovery=False):
    """{name: Case} of the CI runs, or with recovery the two runs through the default pass."""
    first = VALID_S + LOCKED_FRAMES * FRAME_S
    if recovery:
        pass_end = first + (DETECT_FRAMES + COARSE_LIMIT) * FRAME_S + DEFAULT_PASS_S
        stop = pass_end + (RELOCK_FRAMES + RECOVERY_SLACK_FRAMES) * FRAME_S
        rewrite = VALID_S + FRAME_S
        return {"recovery_up": Case("recovery_up", 0.0, [(first, LARGE_V)], stop, rewrite),
                "recovery_down": Case("recovery_down", LARGE_V, [(first, -LARGE_V)], stop, rewrite)}
    small_down = first + SMALL_FRAMES * FRAME_S
    large_down = first + LARGE_DOWN_S
    return {"small": Case("small", 0.0, [(first, SMALL_V), (small_down, -SMALL_V)],
                          small_down + SMALL_FRAMES * FRAME_S),
            "large": Case("large", 0.0, [(first, LARGE_V), (large_down, -LARGE_V)],
                          large_down + LARGE_FRAMES * FRAME_S)}


def deck(case, header, netlist, vdd, temp):
    """benches/supply_step.sp with the case's supply, register rewrite and run length."""
    steps = case.steps + [(case.stop + 1e-3, 0.0)] * (2 - len(case.steps))
    text = scanrun.corner_deck(DECK, header, netlist, vdd, temp)
    replacements = (
        (r"(?im)^\.param\s+v_start=.*$",
         f".param v_start={vdd + case.offset:.6f} t_first={steps[0][0]:.9e} first={steps[0][1]:g} "
         f"t_second={steps[1][0]:.9e} second={steps[1][1]:g}"),
        (r"(?im)^\.param\s+t_rewrite=.*$",
         f".param t_rewrite={case.rewrite if case.rewrite else case.stop + 1e-3:.9e}"),
        (r"(?im)^tran\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$", f"tran 10n {case.stop:.9e} {RECORD_S:.9e} 20n"),
    )
    for pattern, value in replacements:
        text, count = re.subn(pattern, value, text)
        if count != 1:
            raise SimulationError(f"{DECK} needs exactly one line matching {pattern}")
    return text


# ---- reading -----------------------------------------------------------------------

def load(path, vdd):
    """{name: wave} of one run's waveform file, with time and the decoded slot."""
    time, columns = measure.load_single(path, len(NAMES))
    waves = dict(zip(NAMES, columns))
    waves["time"] = time
    waves["slot"] = measure.decode_slots(time, [waves[f"slot{bit}"] for bit in range(5)], vdd)
    return waves


def rises(waves, name, vdd, rising=True):
    """Edges of a logic output, counting a start already high as a rise at the first time point."""
    found = measure.edges(waves["time"], waves[name], vdd / 2, rising)
    if rising and waves[name][0] > vdd / 2:
        found.insert(0, float(waves["time"][0]))
    return found


def inside(times, start, end):
    return [time for time in times if start < time <= end]


def supply_change(waves, step_s, end_s):
    """VDD at the pin after the step's edge less VDD over the frame before it (V)."""
    time, vdd = waves["time"], waves["vdd"]
    before = (time > step_s - FRAME_S) & (time < step_s)
    after = (time > step_s + 2 * RAMP_S) & (time < min(end_s, step_s + 2 * RAMP_S + FRAME_S))
    if not np.any(before) or not np.any(after):
        raise measure.MeasureError(f"no supply recorded around the step at {step_s * 1e6:.2f} us")
    return float(np.mean(vdd[after]) - np.mean(vdd[before]))


def step_figures(waves, whole, vdd, step_s, volts, since_s, until_s):
    """Figures of one supply step, and valid's return after it (s, or None).

    since_s is where the locked scan before the step may begin: the record's start, or valid's return
    after the previous step. until_s is the next step or the run's end. valid_falls: valid's falls from
    its rise at or after since_s to the step, in a scan that should stay locked. passes and pass_frames: PRCAL's rises after the step and the frames to the first.
    valid_frames: frames from the step to valid's return (0 when it never fell). row_mv: the largest
    change of a data row's COL between the last whole frame before the step and the first after valid's
    return. alarm: 1 when alarm was high after the step. A figure that the run cannot give is None."""
    change = supply_change(waves, step_s, until_s)
    if not math.isclose(change, volts, rel_tol=0.3):
        raise measure.MeasureError(f"the supply moved by {change * 1e3:.2f} mV at the step of "
                                   f"{volts * 1e3:g} mV at {step_s * 1e6:.2f} us")
    time = waves["time"]
    valid_up = rises(waves, "valid", vdd)
    valid_down = rises(waves, "valid", vdd, rising=False)
    if np.interp(since_s, time, waves["valid"]) > vdd / 2:
        locked = since_s
    else:
        locked = next(iter(inside(valid_up, since_s - 1e-12, step_s)), None)
    if locked is None:
        raise measure.MeasureError(f"valid did not rise between {since_s * 1e6:.2f} us and the step at "
                                   f"{step_s * 1e6:.2f} us")
    valid_falls = len(inside(valid_down, locked, step_s))

    starts = inside(rises(waves, "prcal", vdd), step_s, until_s)
    pass_frames = (starts[0] - step_s) / FRAME_S if starts else None

    falls = inside(valid_down, step_s, until_s)
    if not falls:
        back = step_s
    else:
        later = inside(valid_up, falls[0], until_s)
        back = later[0] if later else None
    valid_frames = (back - step_s) / FRAME_S if back is not None else None

    row_mv = None
    if back is not None:
        before = measure.frame_before(whole, step_s)
        after = next((frame[2] for frame in whole if frame[0] > back and frame[1] <= until_s), None)
        if after is not None:
            row_mv = 1e3 * max(abs(b - a) for a, b in zip(before[1:], after[1:]))

    window = (time > step_s) & (time <= until_s)
    alarm = int(bool(np.any(waves["alarm"][window] > vdd / 2)))
    return {"valid_falls": valid_falls, "passes": len(starts), "pass_frames": pass_frames,
            "valid_frames": valid_frames, "row_mv": row_mv, "alarm": alarm}, back


def closes(waves, step_s, until_s):
    """(close time, COL, HOLD and V1 at the close, RHI, RLO as the sequencer reads them, valid, PRCAL) of every
    frame's window close from the frame before the step on."""
    time = waves["time"]
    events = [start for start, slot in measure.selects(time, waves["slot"]) if slot == 0]
    rows = []
    for start in events:
        close = start + CLOSE_NS * 1e-9
        if close < step_s - FRAME_S or close > until_s:
            continue
        read = start + RANGE_READ_NS * 1e-9
        rows.append((close, *(float(np.interp(close, time, waves[name])) for name in ("col", "hold", "v1")),
                     *(float(np.interp(read, time, waves[name])) for name in ("rhi", "rlo", "valid", "prcal"))))
    return rows


def write_closes(path, run):
    lines = ["# close (s), COL, HOLD, V1, RHI and RLO as read, valid, PRCAL (V)"]
    for label, rows in run.items():
        lines.append(f"# {label}")
        lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def row_table(waves, whole, step_s, back_s):
    """Lines of slot, COL and the row's gate at its own read, in the last whole frame before the step
    and the first after valid's return (V)."""
    before = measure._frame_before(whole, step_s)
    after = next((frame for frame in whole if frame[0] > back_s), None) if back_s is not None else None
    if after is None:
        return ["# no whole frame after valid's return"]
    lines = [f"# frames from {before[0]:.9e} s and {after[0]:.9e} s"]
    for slot in range(measure.SLOTS):
        reads = [float(np.interp(frame[0] + slot * SLOT_S + measure.READ_NS * 1e-9, waves["time"],
                                 waves[f"gate{slot}"])) for frame in (before, after)]
        lines.append(f"{slot} {before[2][slot]:.6e} {after[2][slot]:.6e} {reads[0]:.6e} {reads[1]:.6e}")
    return lines


def read_case(place, case, vdd, keep_waves=True):
    """{label: step figures} of one run, labels "up" and "down"; the closes are written beside it."""
    waves_path = Path(place) / WAVES
    waves = load(waves_path, vdd)
    whole = measure.frames(measure.slot_reads(waves["time"], waves["col"], waves["slot"]))
    found, diagnosis = {}, {}
    rows = ["# slot, COL before and after, its row's gate before and after (V)"]
    since_s = float(waves["time"][0])
    ends = [time for time, _ in case.steps[1:]] + [case.stop]
    for (step_s, volts), label, end_s in zip(case.steps, case.labels(), ends):
        if since_s is None:
            raise measure.MeasureError(f"valid never returned before the step at {step_s * 1e6:.2f} us")
        until_s = min(end_s, float(waves["time"][-1]))
        found[label], since_s = step_figures(waves, whole, vdd, step_s, volts, since_s, until_s)
        diagnosis[f"{case.name} {label}"] = closes(waves, step_s, until_s)
        rows += [f"# {case.name} {label}", *row_table(waves, whole, step_s, since_s)]
    write_closes(Path(place) / "closes.txt", diagnosis)
    Path(place, "rows.txt").write_text("\n".join(rows) + "\n")
    if not keep_waves:
        waves_path.unlink()
    return found


def worst(values, key, figure, reason):
    """The larger of the up and down figures, or MeasureError naming the figure and the step without one."""
    missing = [label for label, found in values.items() if found[key] is None]
    if missing:
        raise measure.MeasureError(f"{figure}: {reason} after the step {', '.join(missing)}")
    return max(found[key] for found in values.values())


def verdict(small, large):
    """The judged figures from the small and large runs' {label: step figures}.

    Returns (figures, problems): a figure that a run could not give is left out and named in problems."""
    figures, problems = {}, []
    for figure, values, key, reason in (
            ("small_passes", small, "passes", ""),
            ("small_valid_frames", small, "valid_frames", "valid did not return before the run's end"),
            ("small_row_mv", small, "row_mv", "no whole frame after valid's return"),
            ("large_pass_frames", large, "pass_frames", "no pass was requested before the run's end"),
            ("large_alarm", large, "alarm", "")):
        try:
            figures[figure] = worst(values, key, figure, reason)
        except measure.MeasureError as error:
            problems.append(str(error))
    return figures, problems


# ---- recovery through the default pass --------------------------------------------------

def recovery(place, case, vdd, keep_waves=True):
    """Figures of one recovery run: the pass's length, valid's return, and every slot's COL off VCM
    in the first whole frame after it (mV)."""
    waves_path = Path(place) / WAVES
    waves = load(waves_path, vdd)
    (step_s, volts), = case.steps
    change = supply_change(waves, step_s, case.stop)
    if not math.isclose(change, volts, rel_tol=0.3):
        raise measure.MeasureError(f"the supply moved by {change * 1e3:.2f} mV at the step of {volts * 1e3:g} mV")
    starts = inside(rises(waves, "prcal", vdd), step_s, case.stop)
    if not starts:
        raise measure.MeasureError("no pass was requested after the step")
    ends = inside(rises(waves, "prcal", vdd, rising=False), starts[0], case.stop)
    if not ends:
        raise measure.MeasureError("the pass did not end before the run's end")
    back = inside(rises(waves, "valid", vdd), ends[0], case.stop)
    if not back:
        raise measure.MeasureError("valid did not return after the pass")
    whole = measure.frames(measure.slot_reads(waves["time"], waves["col"], waves["slot"]))
    frame = next((found for found in whole if found[0] > back[0]), None)
    if frame is None:
        raise measure.MeasureError("no whole frame after valid's return")
    window = (waves["time"] > step_s)
    if not keep_waves:
        waves_path.unlink()
    offsets = [1e3 * (value - VCM) for value in frame[2]]
    return {"pass_frames": (starts[0] - step_s) / FRAME_S,
            "pass_ms": 1e3 * (ends[0] - starts[0] - SETTLING_FRAMES * FRAME_S),
            "valid_us": 1e6 * (back[0] - step_s),
            "alarm": int(bool(np.any(waves["alarm"][window] > vdd / 2))),
            "offsets_mv": offsets,
            "worst_mv": max(abs(value) for value in offsets[1:])}


# ---- command ---------------------------------------------------------------------

def printed(value):
    return f"{value:.4f}" if isinstance(value, float) else f"{value}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.supplystep")
    parser.add_argument("--recovery", action="store_true", help="30 mV up and down through the default 3.0 ms pass")
    parser.add_argument("--read-only", action="store_true", help="read the runs already in the folder")
    parser.add_argument("--keep-waves", action="store_true", help="keep the waveform files once read")
    add_run_arguments(parser, "build/supply_step")
    args = parse_run_arguments(parser, argv)
    vdd, temp = conditions()
    folder = Path(args.folder).resolve()
    runs = cases(args.recovery)
    keep = args.keep_waves or args.read_only
    try:
        if not args.read_only:
            folder.mkdir(parents=True, exist_ok=True)
            merged = folder / "cells_merged.spice"
            merged.write_text(merge_cells(Path(args.netlist).read_text(), scanrun.CELLS))
            scanrun.run_side_by_side({name: deck(case, Path(args.header).resolve(), merged, vdd, temp)
                                      for name, case in runs.items()}, folder)
        if args.recovery:
            found = {name: recovery(folder / name, case, vdd, keep) for name, case in runs.items()}
        else:
            found = {name: read_case(folder / name, case, vdd, keep) for name, case in runs.items()}
    except (SimulationError, measure.MeasureError, MergeError, OSError) as error:
        print(f"supply step run failed: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    if args.recovery:
        print("COL off 0.9 V in the first whole frame after valid's return (mV):")
        print("slot " + "".join(f"{name:>15s}" for name in found))
        for slot in range(measure.SLOTS):
            print(f"{slot:4d} " + "".join(f"{figures['offsets_mv'][slot]:15.2f}" for figures in found.values()))
        for name, figures in found.items():
            for key in ("pass_frames", "pass_ms", "valid_us", "alarm", "worst_mv"):
                print(f"{name}_{key} = {printed(figures[key])}")
        print(f"recovery_worst_mv = {max(figures['worst_mv'] for figures in found.values()):.4f}")
        print(f"spice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
        return 0

    for name, steps in found.items():
        for label, figures in steps.items():
            for key, value in figures.items():
                if value is not None:
                    print(f"{name}_{label}_{key} = {printed(value)}")
    figures, problems = verdict(found["small"], found["large"])
    for name, value in figures.items():
        print(f"{name} = {printed(value)}")
    print(f"spice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    for problem in problems:
        print(f"supply step figure not read: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
