# ----------------------------------------------------------------------------
# test_scanrun.py: known answers for the scan bench's reading
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ibara_column import measure, scanrun
from ibara_column.measure import MeasureError

VDD = 1.8
SLOT = measure.SLOT_S
FRAME = measure.FRAME_S
EVEN, ODD, STOP, RECORD = scanrun.schedule()
VALID = RECORD + 1.5 * FRAME
FIRST = RECORD + 0.2 * SLOT          # first select of the record


def write_run(folder, level, gate=None, step=10e-9, first=FIRST, valid_rise=VALID, valid_low=None):
    """A wr_singlescale file as benches/scan.sp writes it.

    level(frame start, slot) is OUT's settled level in a slot; gate(time, row) a gate's voltage."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(RECORD, STOP, step)
    index = np.floor((time - first) / SLOT).astype(int)
    slots = np.where(index >= 0, index % 17, 16)
    starts = first + (index // 17) * FRAME
    bits = [np.where(slots >> bit & 1, VDD, 0.0) for bit in range(5)]
    out = np.array([level(start, slot) for start, slot in zip(starts, slots)])
    valid = np.where(time > valid_rise, VDD, 0.0)
    if valid_low is not None:
        valid[(time > valid_low[0]) & (time < valid_low[1])] = 0.0
    gates = [np.array([gate(t, row) for t in time]) if gate else 0.84 + 1e-3 * (time > EVEN) * (row % 2 == 0)
             + 1e-3 * (time > ODD) * (row % 2 == 1) for row in range(17)]
    table = np.column_stack([time, out, *bits, valid, *gates])
    np.savetxt(folder / "scan_waves.txt", table, fmt="%.10e")
    return folder


def column(drift_mv=0.1, gain=150.0, leak_mv=0.75, leak_slot=3, walk_mv=0.0):
    """OUT's levels: every slot drifts by drift_mv over the record, steps by walk_mv a frame after valid
    (before the even step), stepped rows move by gain times their step after their phase, and leak_slot moves by leak_mv
    more once its lower neighbour (an even row) has stepped."""
    even, odd = scanrun.steps_mv("even"), scanrun.steps_mv("odd")

    def level(start, slot):
        value = 0.9 + 1e-3 * drift_mv * (start - FIRST) / (STOP - FIRST)
        value += 1e-3 * walk_mv * (start > VALID + FRAME)
        if start > EVEN:
            value += 1e-3 * gain * even.get(slot, 0.0)
            if slot == leak_slot and (leak_slot - 1) in even:
                value += 1e-3 * leak_mv
        if start > ODD:
            value += 1e-3 * gain * odd.get(slot, 0.0)
        return value
    return level


def test_step_signs_follow_the_deck():
    assert scanrun.steps_mv("even") == {2: 1, 4: -1, 6: 1, 8: -1, 10: 1, 12: -1, 14: 1, 16: -1}
    assert scanrun.steps_mv("odd") == {1: 1, 3: -1, 5: 1, 7: -1, 9: 1, 11: -1, 13: 1, 15: -1}
    with pytest.raises(ValueError):
        scanrun.steps_mv("none")


def test_schedule_leaves_the_comparisons_apart():
    assert EVEN < ODD < STOP and RECORD < EVEN
    assert ODD - EVEN >= (scanrun.AFTER_FRAMES + 1) * FRAME
    assert STOP - ODD >= (scanrun.AFTER_FRAMES + 1) * FRAME


def test_known_leak_and_gain(tmp_path):
    figures, changes = scanrun.read_run(write_run(tmp_path, column()), VDD)
    assert figures["frames_apart"] >= scanrun.AFTER_FRAMES
    assert figures["min_gain_db"] == pytest.approx(20 * math.log10(150), abs=0.01)
    assert figures["row16_gain_db"] == pytest.approx(20 * math.log10(150), abs=0.01)
    # quiet slot 3 of the even phase: 0.75 mV of leak against 150 mV, and a little drift
    assert 0.5 < figures["even_leak_pct"] < 0.53
    assert figures["odd_leak_pct"] < 0.03
    assert figures["rows_ok"] == 16
    assert changes["even"][3] == pytest.approx(0.75e-3, abs=0.05e-3)


def test_leak_twice_the_limit_fails_the_even_rows_only(tmp_path):
    figures, _ = scanrun.read_run(write_run(tmp_path, column(leak_mv=3.0)), VDD)
    assert figures["even_leak_pct"] == pytest.approx(2.0, abs=0.03)
    assert figures["rows_ok"] == 8


def test_half_the_gain_fails_the_40db(tmp_path):
    figures, _ = scanrun.read_run(write_run(tmp_path, column(gain=75.0, leak_mv=0.0)), VDD)
    assert figures["min_gain_db"] == pytest.approx(20 * math.log10(75), abs=0.02)
    assert figures["rows_ok"] == 0


def test_walk_is_read_between_valid_and_the_first_step(tmp_path):
    figures, _ = scanrun.read_run(write_run(tmp_path, column(walk_mv=0.6, drift_mv=0.0)), VDD)
    assert figures["walk_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures["walk_frames"] >= scanrun.WALK_FRAMES
    assert figures["valid_us"] == pytest.approx(VALID * 1e6, abs=0.02)
    still, _ = scanrun.read_run(write_run(tmp_path / "still", column(walk_mv=0.0, drift_mv=0.0)), VDD)
    assert still["walk_mv"] < 1e-6


def stepped_gate(drift_v_per_frame=0.0, calibration_drift_v_per_frame=0.0):
    """Each row's gate: its own step (+-1 mV) in its phase, plus a drift from valid on."""
    even, odd = scanrun.steps_mv("even"), scanrun.steps_mv("odd")

    def gate(time, row):
        stepped = 1e-3 * (even.get(row, 0) * (time > EVEN) + odd.get(row, 0) * (time > ODD))
        rate = calibration_drift_v_per_frame if row == 0 else drift_v_per_frame
        return 0.84 + stepped + rate * max(time - VALID, 0.0) / FRAME
    return gate


def drifting_column(gate_drift_v_per_frame, out_per_gate=150.0, walk_mv=0.0, calibration_drift_v_per_frame=0.0):
    """column() whose data slots also follow their gates' drift against the calibration gate's at
    out_per_gate (150 is the rows' own gain), as the servo holds the calibration slot."""
    base = column(leak_mv=0.0, drift_mv=0.0, walk_mv=walk_mv)

    def level(start, slot):
        rate = 0.0 if slot == 0 else gate_drift_v_per_frame - calibration_drift_v_per_frame
        return base(start, slot) + out_per_gate * rate * max(start + slot * SLOT - VALID, 0.0) / FRAME
    return level


def test_walk_carried_by_the_gates_is_not_the_columns(tmp_path):
    # data gates drift 2 uV a frame; OUT follows at the rows' gain of 150: the walk is all the gates'
    figures, _ = scanrun.read_run(write_run(tmp_path, drifting_column(2e-6), gate=stepped_gate(2e-6)), VDD)
    frames = figures["walk_frames"]
    assert figures["walk_mv"] == pytest.approx(0.3 * frames, rel=0.1)
    assert figures["walk_gates_mv"] == pytest.approx(figures["walk_mv"], rel=0.02)
    assert figures["walk_column_mv"] < 0.02 * figures["walk_mv"]


def test_drift_common_with_the_calibration_gate_is_nobodys(tmp_path):
    # every gate drifts alike and the servo holds OUT: no walk, and neither part is charged with it
    figures, _ = scanrun.read_run(write_run(tmp_path, drifting_column(2e-6, calibration_drift_v_per_frame=2e-6),
                                            gate=stepped_gate(2e-6, calibration_drift_v_per_frame=2e-6)), VDD)
    assert figures["walk_mv"] < 1e-6
    assert figures["walk_gates_mv"] < 0.01 and figures["walk_column_mv"] < 0.01


def test_walk_of_the_column_with_still_gates_is_the_columns(tmp_path):
    figures, _ = scanrun.read_run(write_run(tmp_path, drifting_column(0.0, walk_mv=0.6), gate=stepped_gate()), VDD)
    assert figures["walk_column_mv"] == pytest.approx(0.6, abs=1e-4)
    assert figures["walk_gates_mv"] < 1e-6


def test_walk_against_its_gates_sign_is_counted_twice(tmp_path):
    # OUT moves opposite to what its gates give: the column's part is twice the walk's size
    figures, _ = scanrun.read_run(write_run(tmp_path, drifting_column(2e-6, out_per_gate=-150.0),
                                            gate=stepped_gate(2e-6)), VDD)
    assert figures["walk_column_mv"] == pytest.approx(2 * figures["walk_mv"], rel=0.03)


def test_quiet_gates_share_is_read_at_the_same_slot_phase(tmp_path):
    # each stepped gate moves 1 mV with its step; every gate carries 1 mV in its own slot
    # and the quiet ones drift 3 uV a frame
    def gate(time, row):
        phase = (time - FIRST) % FRAME
        own = 1e-3 if row * SLOT <= phase < (row + 1) * SLOT else 0.0
        stepped = 1e-3 * ((row % 2 == 0 and row > 0 and time > EVEN) or (row % 2 == 1 and time > ODD))
        return 0.84 + own + stepped + 3e-6 * (time - FIRST) / FRAME
    figures, _ = scanrun.read_run(write_run(tmp_path, column(leak_mv=0.0), gate=gate), VDD)
    frames = figures["frames_apart"]
    assert figures["quiet_gate_uv"] == pytest.approx(3.0 * frames, rel=0.01)
    # 3 uV a frame against 1 mV at the gate for 150 mV at OUT
    assert figures["gate_share_pct"] == pytest.approx(100 * 3e-3 * frames / (1 + 3e-3 * frames), rel=0.02)


def test_valid_late_or_low_in_the_compared_frames_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        scanrun.read_run(write_run(tmp_path / "low", column(), valid_low=(ODD + FRAME, ODD + 2 * FRAME)), VDD)
    with pytest.raises(MeasureError):
        scanrun.read_run(write_run(tmp_path / "late", column(), valid_rise=EVEN + FRAME), VDD)
    with pytest.raises(MeasureError):
        scanrun.read_run(write_run(tmp_path / "never", column(), valid_rise=STOP + FRAME), VDD)


def test_missing_or_garbled_files_are_refused(tmp_path):
    place = write_run(tmp_path, column())
    (place / "scan_waves.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(MeasureError):
        scanrun.read_run(place, VDD)
    (place / "scan_waves.txt").unlink()
    with pytest.raises(MeasureError):
        scanrun.read_run(place, VDD)


def test_deck_sets_the_steps_and_inlines_its_includes():
    text = scanrun.deck("/h.spice", "/cells.spice", 1.7, 0)
    assert f".param t_even={EVEN:.9e} t_odd={ODD:.9e} step=0.001" in text
    assert f"tran 10n {STOP:.9e} {RECORD:.9e} 20n" in text
    assert ".include /h.spice" in text and ".include /cells.spice" in text
    assert "$ROOT" not in text and ".include ../" not in text and ".include common/" not in text
    assert ".subckt sequencer" in text and ".subckt electrode" in text
    assert text.count(".end\n") == 1


def test_command_fails_without_its_run(tmp_path, capsys):
    assert scanrun.main(["--read-only", "--header", "h", "--netlist", "n", "--folder", str(tmp_path)]) == 1
    assert "rows_ok" not in capsys.readouterr().out


def test_reads_are_kept_and_waves_removed_when_asked(tmp_path):
    place = write_run(tmp_path, column())
    scanrun.read_run(place, VDD, keep_waves=False)
    assert not (place / "scan_waves.txt").exists()
    rows = [line.split() for line in (place / "scan_reads.txt").read_text().splitlines() if line[0] != "#"]
    assert [int(row[1]) for row in rows] == list(range(17)) * 2
    assert all(len(row) == 6 for row in rows)
