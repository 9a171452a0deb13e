# ----------------------------------------------------------------------------
# test_scanrun.py: known answers for the scan bench's three-run reading
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ibara_column import measure, scanrun
from ibara_column.measure import MeasureError

VDD = 1.8
SLOT = measure.SLOT_S
FRAME = measure.FRAME_S
START = 112.5e-6
STOP = 300e-6
FIRST = 113.0e-6          # first select of the recorded scan


def write_run(folder, level, gate=None, step=10e-9, first=FIRST, valid_low=None):
    """A wr_singlescale file as benches/scan.sp writes it.

    level(frame start, slot) is OUT's settled level in a slot; gate(time, row) a gate's voltage."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(START, STOP, step)
    index = np.floor((time - first) / SLOT).astype(int)
    slots = np.where(index >= 0, index % 17, 16)
    starts = first + (index // 17) * FRAME
    bits = [np.where(slots >> bit & 1, VDD, 0.0) for bit in range(5)]
    out = np.array([level(start, slot) for start, slot in zip(starts, slots)])
    valid = np.full(len(time), VDD)
    if valid_low is not None:
        valid[(time > valid_low[0]) & (time < valid_low[1])] = 0.0
    gates = [np.array([gate(t, row) for t in time]) if gate else np.full(len(time), 0.84) for row in range(17)]
    table = np.column_stack([time, out, *bits, valid, *gates])
    np.savetxt(folder / "scan_waves.txt", table, fmt="%.10e")
    return folder


def runs(tmp_path, drift_mv=0.1, gain=150.0, leak_mv=0.75, leak_slot=3, gate=None, shift=0.0):
    """none, even and odd runs: every slot drifts by drift_mv over the record, stepped rows move by
    gain times their step after STEP_S, and leak_slot moves by leak_mv more in the run whose neighbour stepped."""
    def make(run):
        steps = scanrun.steps_mv(run)

        def level(start, slot):
            value = 0.9 + 1e-3 * drift_mv * (start - FIRST) / (STOP - FIRST)
            if start > scanrun.STEP_S:
                value += 1e-3 * gain * steps.get(slot, 0.0)
                if slot == leak_slot and (leak_slot - 1) in steps:
                    value += 1e-3 * leak_mv
            return value
        return level
    return {run: write_run(tmp_path / run, make(run), gate, first=FIRST + (shift if run == "odd" else 0.0))
            for run in scanrun.RUNS}


def test_step_signs_follow_the_deck():
    assert scanrun.steps_mv("even") == {2: 1, 4: -1, 6: 1, 8: -1, 10: 1, 12: -1, 14: 1, 16: -1}
    assert scanrun.steps_mv("odd") == {1: 1, 3: -1, 5: 1, 7: -1, 9: 1, 11: -1, 13: 1, 15: -1}
    assert scanrun.steps_mv("none") == {}


def test_known_leak_and_gain_with_a_small_drift(tmp_path):
    figures, changes, _ = scanrun.read_runs(runs(tmp_path), VDD)
    assert figures["frames_apart"] >= scanrun.AFTER_FRAMES
    assert figures["min_gain_db"] == pytest.approx(20 * math.log10(150), abs=0.01)
    assert figures["row16_gain_db"] == pytest.approx(20 * math.log10(150), abs=0.01)
    # quiet slot 3 of the even run: 0.75 mV of leak and the drift, against 150 mV
    assert figures["step_worst_leak_pct"] == pytest.approx(0.5, abs=0.01)
    assert 0.5 < figures["worst_leak_pct"] < 0.6
    assert figures["rows_ok"] == 16 and figures["step_rows_ok"] == 16
    assert figures["none_move_mv"] < 0.1


def test_a_drift_of_the_run_without_a_step_fails_rows_ok_only(tmp_path):
    figures, _, _ = scanrun.read_runs(runs(tmp_path, drift_mv=2.0), VDD)
    assert figures["rows_ok"] < 16
    assert figures["step_rows_ok"] == 16
    assert figures["none_move_mv"] > 1.0


def test_leak_twice_the_limit_fails_both(tmp_path):
    figures, _, _ = scanrun.read_runs(runs(tmp_path, leak_mv=3.0), VDD)
    assert figures["step_worst_leak_pct"] == pytest.approx(2.0, abs=0.02)
    assert figures["rows_ok"] == 8 and figures["step_rows_ok"] == 8
    assert figures["odd_step_leak_pct"] < 0.01 < figures["even_step_leak_pct"]


def test_half_the_gain_fails_the_40db(tmp_path):
    figures, _, _ = scanrun.read_runs(runs(tmp_path, gain=75.0, leak_mv=0.0), VDD)
    assert figures["min_gain_db"] == pytest.approx(20 * math.log10(75), abs=0.02)
    assert figures["rows_ok"] == 0


def test_gate_drift_is_read_at_the_same_slot_phase(tmp_path):
    # each gate carries 1 mV during its own slot and drifts 3 uV a frame
    def gate(time, row):
        phase = (time - FIRST) % FRAME
        own = row * SLOT <= phase < (row + 1) * SLOT
        return 0.84 + (1e-3 if own else 0.0) + 3e-6 * (time - FIRST) / FRAME
    figures, _, gates = scanrun.read_runs(runs(tmp_path, gate=gate), VDD)
    frames = figures["frames_apart"]
    assert all(value == pytest.approx(3.0 * frames, rel=0.01) for value in gates)
    assert figures["none_gate_drift_uv"] == pytest.approx(3.0 * frames, rel=0.01)


def test_runs_on_other_frames_are_refused(tmp_path):
    with pytest.raises(MeasureError):
        scanrun.read_runs(runs(tmp_path, shift=SLOT), VDD)


def test_valid_low_in_the_compared_frames_is_refused(tmp_path):
    places = runs(tmp_path)
    write_run(tmp_path / "even", lambda start, slot: 0.9, valid_low=(150e-6, 151e-6))
    with pytest.raises(MeasureError):
        scanrun.read_runs(places, VDD)


def test_missing_or_garbled_files_are_refused(tmp_path):
    places = runs(tmp_path)
    (places["odd"] / "scan_waves.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(MeasureError):
        scanrun.read_runs(places, VDD)
    (places["odd"] / "scan_waves.txt").unlink()
    with pytest.raises(MeasureError):
        scanrun.read_runs(places, VDD)


def test_deck_sets_the_run_and_inlines_its_includes(tmp_path):
    text = scanrun.deck("/h.spice", "/cells.spice", 1.7, 0, "odd")
    assert ".param tstep=1.250000000e-04 step_even=0 step_odd=0.001" in text
    assert ".include /h.spice" in text and ".include /cells.spice" in text
    assert "$ROOT" not in text and ".include ../" not in text and ".include common/" not in text
    assert ".subckt sequencer" in text and ".subckt electrode" in text
    assert text.count(".end\n") == 1


def test_command_fails_without_its_runs(tmp_path, capsys):
    assert scanrun.main(["--read-only", "--header", "h", "--netlist", "n", "--folder", str(tmp_path)]) == 1
    assert "rows_ok" not in capsys.readouterr().out


def test_reads_are_kept_and_waves_removed_when_asked(tmp_path):
    places = runs(tmp_path)
    scanrun.read_runs(places, VDD, keep_waves=False)
    for place in places.values():
        assert not (place / "scan_waves.txt").exists()
        rows = [line.split() for line in (place / "scan_reads.txt").read_text().splitlines()[1:]]
        assert [int(row[0]) for row in rows] == list(range(17))
        assert all(len(row) == 5 for row in rows)
