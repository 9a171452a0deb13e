# ----------------------------------------------------------------------------
# measure.py: figures read from transient waveforms
# ----------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

SLOTS = 17
RELEASE_FRAMES = 5
RELOCK_FRAMES = 8 + 10      # coarse part at its least length, then the fine part
READ_NS = 340.0
GAIN_DB_MIN = 40.0
LEAK_MAX = 0.01
SLOT_S = 4 / 10.24e6
FRAME_S = SLOTS * SLOT_S


class MeasureError(RuntimeError):
    pass


# ---- waveform files ------------------------------------------------------------

def _table(path, columns):
    """A waveform file's finite table of the given width, or MeasureError."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read waveform file {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: expected {columns} finite columns, found {table.shape[1]}")
    return table


def load_columns(path, count):
    """Columns of an ngspice wrdata file (time then values, each vector with its own time column)."""
    table = _table(path, 2 * count)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(count)]


def load_single(path, count):
    """Columns of an ngspice wrdata file written with wr_singlescale: one time column, then the values."""
    table = _table(path, count + 1)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # a breakpoint can print two points at one time (to the printed digits): keep the later one
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], [table[keep, index + 1] for index in range(count)]


# ---- slot decoding ---------------------------------------------------------------

def decode_slots(time, bits, vdd):
    """Slot number in force at each time point from the slot[4:0] outputs, bit 0 first."""
    code = np.zeros(len(time), dtype=int)
    for weight, wave in enumerate(bits):
        code |= (np.asarray(wave) > vdd / 2).astype(int) << weight
    return code


def selects(time, slots):
    """(time, slot) of every change of slot after the first time point."""
    changes = np.nonzero(np.diff(slots))[0] + 1
    return [(float(time[index]), int(slots[index])) for index in changes]


def slot_reads(time, out, slots, read_ns=READ_NS):
    """OUT read at read_ns after each select, as a list of (select time, slot, value).

    A select whose read time falls beyond the record, or is cut short by the next select, is dropped."""
    events = selects(time, slots)
    reads = []
    for index, (start, slot) in enumerate(events):
        at = start + read_ns * 1e-9
        end = events[index + 1][0] if index + 1 < len(events) else time[-1]
        if at <= end and at <= time[-1]:
            reads.append((start, slot, float(np.interp(at, time, out))))
    return reads


def frames(reads, read_ns=READ_NS):
    """Whole frames (slots 0 to 16 in order) as (first select, last read time, [17 values])."""
    found = []
    for index in range(len(reads) - SLOTS + 1):
        window = reads[index:index + SLOTS]
        if [slot for _, slot, _ in window] == list(range(SLOTS)):
            found.append((window[0][0], window[-1][0] + read_ns * 1e-9, [value for _, _, value in window]))
    return found


def _frame_after(whole, time):
    for frame in whole:
        if frame[0] > time:
            return frame
    raise MeasureError(f"no whole frame starts after {time * 1e6:.2f} us")


def _frame_before(whole, time):
    chosen = [frame for frame in whole if frame[1] < time]
    if not chosen:
        raise MeasureError(f"no whole frame ends before {time * 1e6:.2f} us")
    return chosen[-1]


def frame_after(whole, time):
    """The first whole frame whose first select comes after the given time."""
    return _frame_after(whole, time)[2]


def frame_before(whole, time):
    """The last whole frame whose every read comes before the given time."""
    return _frame_before(whole, time)[2]


# ---- scan verdict ------------------------------------------------------------------

def step_frames(whole, step_time, after_frames, starts=False):
    """The last whole frame before a step and the first one that starts after_frames frames past it.

    Each is its 17 values, or with starts (first select, 17 values)."""
    if after_frames < 0:
        raise MeasureError(f"a comparison cannot come {after_frames} frames after its step")
    frames = _frame_before(whole, step_time), _frame_after(whole, step_time + after_frames * FRAME_S)
    return tuple((frame[0], frame[2]) if starts else frame[2] for frame in frames)


def scan_verdict(before, after, steps_mv, gain_db_min=GAIN_DB_MIN, leak_max=LEAK_MAX):
    """Rows that pass in one step phase.

    before, after: the 17 slot values (V) of a frame before and after the step. steps_mv: {row: step at its
    electrode in mV}. A stepped row passes when its own change reaches gain_db_min and every slot without a
    step moved by less than leak_max of that change. Returns ({row: gain_db}, worst leak ratio, passed rows)."""
    if len(before) != SLOTS or len(after) != SLOTS:
        raise MeasureError("a frame needs 17 slot values")
    if not steps_mv or any(step == 0 for step in steps_mv.values()):
        raise MeasureError("every stepped row needs a nonzero step")
    change = [b - a for a, b in zip(before, after)]
    quiet = [slot for slot in range(SLOTS) if slot not in steps_mv]
    if not quiet:
        raise MeasureError("no slot is left without a step to show the leakage")
    leak = max(abs(change[slot]) for slot in quiet)
    gains, passed, worst = {}, [], 0.0
    for row, step in steps_mv.items():
        own = abs(change[row]) * 1e3
        gains[row] = 20 * math.log10(own / abs(step)) if own > 0 else -math.inf
        ratio = leak * 1e3 / own if own > 0 else math.inf
        worst = max(worst, ratio)
        if gains[row] >= gain_db_min and ratio < leak_max:
            passed.append(row)
    return gains, worst, passed


# ---- noise contributions ---------------------------------------------------------

NOISE_LINE = re.compile(r"^(inoise_total(?:\.m|_r))\.(\S+)\s*=\s*(\S+)\s*$")


def noise_parts(text):
    """Input-referred rms noise of each device, from ngspice's integrated noise2 vectors, and the total.

    A MOS counts once under its model instance (its sub-sources are left out), a resistor as the squared
    sum of its body and head. Returns ({device path: volts rms}, total volts rms)."""
    total, squares = None, {}
    for line in text.splitlines():
        if line.startswith("inoise_total ") or line.startswith("inoise_total="):
            total = float(line.split("=", 1)[1])
            continue
        match = NOISE_LINE.match(line)
        if not match:
            continue
        kind, name, value = match[1], match[2], float(match[3])
        parts = name.split(".")
        if kind.endswith(".m"):
            if not parts[-1].startswith("msky130"):
                continue
        elif parts[-1].endswith(("_thermal", "_1overf")):
            continue
        device = ".".join(parts[:-1])
        squares[device] = squares.get(device, 0.0) + value * value
    if total is None or not squares or not math.isfinite(total) or total <= 0:
        raise MeasureError("no integrated input noise (inoise_total) with its device parts")
    return {device: math.sqrt(square) for device, square in squares.items()}, total


def noise_groups(parts):
    """Rms noise by block: the electrode, or the block under the column instance."""
    groups = {}
    for device, volts in parts.items():
        top = [part for part in device.split(".") if part != "xdut"][0]
        block = "electrode" if re.fullmatch(r"xe\d+", top) else top.removeprefix("x")
        groups[block] = groups.get(block, 0.0) + volts * volts
    return {block: math.sqrt(square) for block, square in groups.items()}


# ---- mode sequence ---------------------------------------------------------------

def edges(time, wave, threshold, rising=True):
    """Times at which a wave crosses the threshold upwards (or downwards), by linear interpolation."""
    above = np.asarray(wave) > threshold
    found = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in found:
        if above[index + 1] == rising:
            low, high = wave[index], wave[index + 1]
            share = (threshold - low) / (high - low) if high != low else 0.0
            times.append(float(time[index] + share * (time[index + 1] - time[index])))
    return times


def first_after(times, moment, what):
    later = [time for time in times if time > moment]
    if not later:
        raise MeasureError(f"no {what} after {moment * 1e6:.2f} us")
    return later[0]


def mode_checks(time, waves, vdd, stop_at, stop_end, stop_row=7, written_row=5):
    """The six checks of the mode sequence, as {name: (passed, figure)}.

    waves holds out, col, slot0 to slot4, valid, cal, win and selected (rows selected at once)."""
    half = vdd / 2
    out, col, valid, cal, win, selected = (waves[name] for name in ("out", "col", "valid", "cal", "win", "selected"))
    slots = decode_slots(time, [waves[f"slot{bit}"] for bit in range(5)], vdd)
    whole = frames(slot_reads(time, out, slots))
    frame_s = SLOTS * 4 / 10.24e6
    checks = {}

    # calibration pass locks the calibration row
    pass_end = first_after(edges(time, win, half, rising=False), 0.0, "end of the calibration pass")
    error_mv = abs(float(np.interp(pass_end - 100e-9, time, col)) - 0.9) * 1e3
    checks["pass_locked"] = (error_mv < 5.0, error_mv)

    # release deselects every row, with the pseudo-resistors low until its last frame
    inside = (time > pass_end + 20e-9) & (time < pass_end + RELEASE_FRAMES * frame_s - 20e-9)
    most = float(np.max(selected[inside])) if np.any(inside) else math.inf
    ramp = first_after(edges(time, cal, half, rising=False), pass_end, "pseudo-resistor release")
    ramp_error = abs((ramp - pass_end) / frame_s - (RELEASE_FRAMES - 1))
    checks["release_deselected"] = (most < 0.5 and ramp_error < 0.1, most)

    # relock lasts its least length after the release when it starts in range
    valid_at = first_after(edges(time, valid, half), pass_end, "valid")
    frames_taken = (valid_at - pass_end) / frame_s
    checks["relock_frames"] = (abs(frames_taken - RELEASE_FRAMES - RELOCK_FRAMES) < 0.25, frames_taken)

    # written code lowers its row
    scan = frame_after(whole, valid_at)
    drop_mv = ((scan[written_row - 1] + scan[written_row + 1]) / 2 - scan[written_row]) * 1e3
    checks["write_applied"] = (drop_mv > 50.0, drop_mv)

    # stop holds one row with the window shut
    before = frame_before(whole, stop_at)
    slot_s = 4 / 10.24e6
    hold = (time > stop_at + 3 * slot_s + READ_NS * 1e-9) & (time < stop_end)
    held = slots[hold]
    wander_mv = float(np.max(np.abs(out[hold] - before[stop_row]))) * 1e3 if np.any(hold) else math.inf
    ok = bool(np.any(hold)) and np.all(held == stop_row) and float(np.max(win[hold])) < half and wander_mv < 5.0
    checks["stop_held"] = (bool(ok), wander_mv)

    # resume through a pass, then every row back at its level
    second_pass = first_after(edges(time, cal, half), stop_end, "calibration pass after the stop")
    second_valid = first_after(edges(time, valid, half), second_pass, "valid after resume")
    early = (time > second_pass + 20e-9) & (time < second_valid - 20e-9)
    again = frame_after(whole, second_valid)
    shift_mv = max(abs(a - b) for a, b in zip(again[1:], before[1:])) * 1e3
    ok = second_pass - stop_end < 2e-6 and float(np.max(valid[early])) < half and shift_mv < 20.0
    checks["resume"] = (bool(ok), shift_mv)
    return checks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.measure")
    sub = parser.add_subparsers(dest="what", required=True)
    modes = sub.add_parser("modes", help="passed checks of the modes bench")
    modes.add_argument("waves", help="wrdata file: out, col, slot0 to slot4, valid, cal, win, selected")
    modes.add_argument("--vdd", type=float, required=True)
    modes.add_argument("--stop-at", type=float, required=True, help="time stop is raised (s)")
    modes.add_argument("--stop-end", type=float, required=True, help="time stop is dropped (s)")
    noise = sub.add_parser("noise", help="noise contributions of the noise bench")
    noise.add_argument("parts", help="ngspice 'print all' of the noise2 plot")
    noise.add_argument("--top", type=int, default=8)
    args = parser.parse_args(argv)
    if args.what == "noise":
        return main_noise(args)
    return main_modes(args)


def main_noise(args):
    try:
        parts, total = noise_parts(Path(args.parts).read_text())
    except (OSError, ValueError) as error:
        print(f"noise contributions failed: {error}", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"noise contributions failed: {error}", file=sys.stderr)
        return 1
    for device, volts in sorted(parts.items(), key=lambda item: -item[1])[:args.top]:
        print(f"noise part {device}: {volts * 1e6:.3f} uVrms, {100 * (volts / total) ** 2:.1f}% of the power")
    for block, volts in sorted(noise_groups(parts).items()):
        print(f"part_{block}_uvrms = {volts * 1e6:.4f}")
    covered = sum(volts * volts for volts in parts.values()) / (total * total)
    print(f"parts_cover_pct = {100 * covered:.2f}")
    return 0


def main_modes(args):
    names = ["out", "col", *[f"slot{bit}" for bit in range(5)], "valid", "cal", "win", "selected"]
    try:
        time, columns = load_columns(args.waves, len(names))
        checks = mode_checks(time, dict(zip(names, columns)), args.vdd, args.stop_at, args.stop_end)
    except MeasureError as error:
        print(f"modes measurement failed: {error}", file=sys.stderr)
        return 1
    for name, (passed, figure) in checks.items():
        print(f"{name}_ok = {int(passed)}")
        print(f"{name}_figure = {figure:.4f}")
    print(f"passed = {sum(passed for passed, _ in checks.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
