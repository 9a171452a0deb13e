# ----------------------------------------------------------------------------
# test_measure.py: known answers for the waveform measurements
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ibara_column import measure
from ibara_column.measure import MeasureError

SLOT = 390.625e-9
VDD = 1.8


def scan_record(frames, value_of, step=1e-9):
    """Slot bits and OUT for whole frames. value_of(frame, slot) gives OUT's settled level in that slot."""
    time = np.arange(0, frames * 17 * SLOT, step)
    index = (time // SLOT).astype(int)
    slots = index % 17
    bits = [np.where(slots >> bit & 1, VDD, 0.0) for bit in range(5)]
    out = np.array([value_of(i // 17, i % 17) for i in index])
    return time, out, bits


# ---- slot reads ------------------------------------------------------------------

def test_reads_take_each_slot_value_340ns_after_select():
    time, out, bits = scan_record(3, lambda frame, slot: 0.9 + 0.001 * slot + 0.1 * frame)
    whole = measure.frames(measure.slot_reads(time, out, measure.decode_slots(time, bits, VDD)))
    assert len(whole) == 2
    start, last, values = whole[0]
    assert values[5] == pytest.approx(1.005)
    assert start == pytest.approx(17 * SLOT, abs=2e-9)
    assert last == pytest.approx(start + 16 * SLOT + 340e-9, abs=2e-9)


def test_read_time_is_340ns_not_the_slot_start():
    # OUT ramps inside each slot, so a read at the select or at the slot end gives another value
    time, out, bits = scan_record(2, lambda frame, slot: 0.0)
    out = (time % SLOT) * 1e6
    reads = measure.slot_reads(time, out, measure.decode_slots(time, bits, VDD))
    assert reads[3][2] == pytest.approx(0.340, abs=0.002)


def test_frames_before_and_after_a_step():
    time, out, bits = scan_record(4, lambda frame, slot: float(frame))
    whole = measure.frames(measure.slot_reads(time, out, measure.decode_slots(time, bits, VDD)))
    step = 2.2 * 17 * SLOT
    assert measure.frame_before(whole, step)[0] == 1.0
    assert measure.frame_after(whole, step)[0] == 3.0
    with pytest.raises(MeasureError):
        measure.frame_after(whole, 10 * 17 * SLOT)


def test_step_frames_wait_for_the_servo():
    # Row 2 steps by 0.2 V in frame 2, and the servo carries 3% of it into every
    # other slot over the frames after, 1/8 of the remainder each frame.
    def level(frame, slot):
        after = max(frame - 2, 0)
        if slot == 2:
            return 0.9 + (0.2 if frame >= 2 else 0.0)
        return 0.9 + 0.006 * (1 - (7 / 8) ** after)
    time, out, bits = scan_record(30, level, step=5e-9)
    whole = measure.frames(measure.slot_reads(time, out, measure.decode_slots(time, bits, VDD)))
    step = 2 * 17 * SLOT + 100e-9
    _, soon_leak, soon = measure.scan_verdict(*measure.step_frames(whole, step, 0), {2: 1.0})
    _, late_leak, late = measure.scan_verdict(*measure.step_frames(whole, step, 24), {2: 1.0})
    assert soon_leak == pytest.approx(0.006 * (1 - 7 / 8) / 0.2, rel=0.05)
    assert late_leak == pytest.approx(0.006 * (1 - (7 / 8) ** 25) / 0.2, rel=0.05)
    assert list(soon) == [2] and not late
    with pytest.raises(MeasureError):
        measure.step_frames(whole, step, -1)
    with pytest.raises(MeasureError):
        measure.step_frames(whole, step, 40)
    (first, _), (second, _) = measure.step_frames(whole, step, 24, starts=True)
    assert round((second - first) / (17 * SLOT)) == 26


# ---- scan verdict ------------------------------------------------------------------

def frames_with(changes):
    before = [0.9] * 17
    return before, [level + changes.get(slot, 0.0) for slot, level in enumerate(before)]


def test_verdict_known_gain():
    before, after = frames_with({2: -0.101, 4: 0.101, 1: 0.0005})
    gains, leak, passed = measure.scan_verdict(before, after, {2: 1.0, 4: -1.0})
    assert gains[2] == pytest.approx(40.086, abs=1e-3)
    assert leak == pytest.approx(0.0005 / 0.101)
    assert passed == [2, 4]


def test_verdict_catches_half_gain():
    before, after = frames_with({2: -0.05})
    gains, _, passed = measure.scan_verdict(before, after, {2: 1.0})
    assert gains[2] == pytest.approx(20 * math.log10(50))
    assert passed == []


@pytest.mark.parametrize("leaks", [(0.0002, 0.0015), (0.0015, 0.0002)])
def test_verdict_takes_the_worst_leak_in_either_order(leaks):
    before, after = frames_with({2: -0.1, 3: leaks[0], 9: leaks[1]})
    _, leak, passed = measure.scan_verdict(before, after, {2: 1.0})
    assert leak == pytest.approx(0.015)
    assert passed == []


def test_verdict_refuses_bad_frames():
    with pytest.raises(MeasureError):
        measure.scan_verdict([0.9] * 16, [0.9] * 17, {2: 1.0})
    with pytest.raises(MeasureError):
        measure.scan_verdict([0.9] * 17, [0.9] * 17, {2: 0.0})


# ---- files ------------------------------------------------------------------------

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_columns(tmp_path / "absent.txt", 6)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.9 0 1.8\n1e-9 nonsense 1e-9 1.8\n")
    with pytest.raises(MeasureError):
        measure.load_columns(path, 2)
    path.write_text("0 0.9 0 1.8\n1e-9 0.9 1e-9 1.8\n")
    with pytest.raises(MeasureError):
        measure.load_columns(path, 6)


# ---- mode sequence ---------------------------------------------------------------

FRAME = 17 * SLOT


def mode_record(relock_frames=18, written_drop=0.1, resume_shift=0.0):
    """A clean mode sequence: pass, release, relock, scan, stop on row 7, resume. Times in frames."""
    step = 5e-9
    stop_at, stop_end = 26.3 * FRAME, 28.1 * FRAME
    time = np.arange(0, 60 * FRAME, step)
    waves = {name: np.zeros(len(time)) for name in ("out", "col", "valid", "cal", "win", "selected")}
    slots = np.zeros(len(time), dtype=int)

    def scan_from(start, shift):
        inside = time >= start
        index = ((time[inside] - start) // SLOT).astype(int) % 17
        slots[inside] = index
        waves["selected"][inside] = 1
        waves["out"][inside] = 0.9 + shift - np.where(index == 5, written_drop, 0.0)
        waves["win"][inside] = np.where((index == 0) & ((time[inside] - start) % SLOT > 293e-9)
                                        & ((time[inside] - start) % SLOT < 342e-9), VDD, 0.0)

    def calibrate(start, end):
        inside = (time >= start) & (time < end)
        for name, level in (("cal", VDD), ("win", VDD), ("selected", 1), ("valid", 0)):
            waves[name][inside] = level
        slots[inside] = 0
        release = (time >= end) & (time < end + 5 * FRAME)
        for name, level in (("win", 0), ("selected", 0), ("valid", 0)):
            waves[name][release] = level
        waves["cal"][release] = np.where(time[release] < end + 4 * FRAME, VDD, 0.0)
        return end + 5 * FRAME

    waves["col"][:] = 0.9
    first = calibrate(0.0, 2 * FRAME)
    scan_from(first, 0.0)
    waves["valid"][time >= first + relock_frames * FRAME] = VDD

    held = (time >= stop_at + 2 * SLOT) & (time < stop_end)
    slots[held], waves["win"][held] = 7, 0.0
    waves["out"][held] = 0.9
    second = calibrate(stop_end + 0.3e-6, stop_end + 0.3e-6 + 2 * FRAME)
    waves["valid"][time >= second] = 0.0
    scan_from(second, resume_shift)
    waves["valid"][time >= second + 18 * FRAME] = VDD

    for bit in range(5):
        waves[f"slot{bit}"] = np.where(slots >> bit & 1, VDD, 0.0)
    return time, waves, stop_at, stop_end


def test_modes_clean_sequence_passes_every_check():
    time, waves, stop_at, stop_end = mode_record()
    checks = measure.mode_checks(time, waves, VDD, stop_at, stop_end)
    assert {name: passed for name, (passed, _) in checks.items()} == dict.fromkeys(checks, True)
    assert checks["relock_frames"][1] == pytest.approx(23.0, abs=0.01)
    assert checks["write_applied"][1] == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("change, failed", [
    ({"relock_frames": 17}, "relock_frames"),
    ({"written_drop": 0.04}, "write_applied"),
    ({"resume_shift": 0.03}, "resume"),
])
def test_modes_catch_each_fault(change, failed):
    time, waves, stop_at, stop_end = mode_record(**change)
    checks = measure.mode_checks(time, waves, VDD, stop_at, stop_end)
    assert [name for name, (passed, _) in checks.items() if not passed] == [failed]


def test_modes_catch_a_row_selected_in_release():
    time, waves, stop_at, stop_end = mode_record()
    waves["selected"][(time > 2.5 * FRAME) & (time < 3 * FRAME)] = 1
    checks = measure.mode_checks(time, waves, VDD, stop_at, stop_end)
    assert not checks["release_deselected"][0]


def test_modes_fail_without_a_pass_end():
    time, waves, stop_at, stop_end = mode_record()
    waves["win"][:] = VDD
    with pytest.raises(MeasureError):
        measure.mode_checks(time, waves, VDD, stop_at, stop_end)


# ---- noise contributions -------------------------------------------------------------

NOISE_TEXT = """inoise_total = 5.0e-06
inoise_total.m.xdut.xcore.xm1_8.msky130_fd_pr__pfet_01v8 = 3.0e-06
inoise_total.m.xdut.xcore.xm1_8.msky130_fd_pr__pfet_01v8.1overf = 2.9e-06
inoise_total_r.xe8.rct = 3.0e-06
inoise_total_r.xe8.rct_thermal = 3.0e-06
inoise_total_r.xe8.rspread = 1.0e-06
inoise_total_r.xdut.xcore.xrcol.rbody = 1.0e-06
inoise_total_r.xdut.xcore.xrcol.rhead = 1.0e-06
onoise_total = 5.0e-04
"""


def test_noise_parts_known_answer():
    parts, total = measure.noise_parts(NOISE_TEXT)
    assert total == pytest.approx(5e-6)
    assert parts["xdut.xcore.xm1_8"] == pytest.approx(3e-6)
    assert parts["xe8"] == pytest.approx(math.sqrt(10) * 1e-6)
    assert parts["xdut.xcore.xrcol"] == pytest.approx(math.sqrt(2) * 1e-6)
    groups = measure.noise_groups(parts)
    assert groups["core"] == pytest.approx(math.sqrt(11) * 1e-6)
    assert groups["electrode"] == pytest.approx(math.sqrt(10) * 1e-6)


def test_noise_parts_refuse_missing_total_or_parts():
    with pytest.raises(MeasureError):
        measure.noise_parts(NOISE_TEXT.replace("inoise_total = 5.0e-06\n", ""))
    with pytest.raises(MeasureError):
        measure.noise_parts("inoise_total = 5.0e-06\n")


def test_noise_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text("inoise_total = nonsense\n")
    assert measure.main(["noise", str(path)]) == 1
    assert measure.main(["noise", str(tmp_path / "absent.txt")]) == 1
