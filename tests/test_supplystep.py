# ----------------------------------------------------------------------------
# test_supplystep.py: known answers for the supply-step bench's reading
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ibara_column import measure, supplystep
from ibara_column.measure import MeasureError
from ibara_column.ngspice import SimulationError
from ibara_column.supplystep import FRAME_S, RECORD_S, SLOT_S, Case

VDD = 1.7
FIRST = RECORD_S + 0.2 * SLOT_S      # first select of the record
CASES = supplystep.cases()
SMALL, LARGE = CASES["small"], CASES["large"]


def high(time, edges):
    """1 between each (rise, fall) pair, a fall of None meaning to the end."""
    wave = np.zeros(len(time))
    for rise, fall in edges:
        wave[(time > rise) & (time < (fall if fall is not None else np.inf))] = 1.0
    return wave


def write_waves(folder, case, valid, prcal=(), alarm=None, level=None, supply_sign=1.0, step=20e-9):
    """A wr_singlescale file as benches/supply_step.sp writes it.

    valid, prcal: (rise, fall) pairs in s. level(frame start, slot) is COL in a slot (default 0.9 V)."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(RECORD_S, case.stop, step)
    index = np.floor((time - FIRST) / SLOT_S).astype(int)
    slots = np.where(index >= 0, index % 17, 16)
    starts = FIRST + (index // 17) * FRAME_S
    bits = [np.where(slots >> bit & 1, VDD, 0.0) for bit in range(5)]
    col = np.array([level(start, slot) if level else 0.9 for start, slot in zip(starts, slots)])
    supply = np.full(len(time), VDD + case.offset)
    for at, volts in case.steps:
        supply += supply_sign * volts * np.clip((time - at) / supplystep.RAMP_S, 0.0, 1.0)
    waves = [col, *bits, VDD * high(time, valid), VDD * high(time, [(alarm, None)] if alarm else []),
             VDD * high(time, prcal), supply, np.full(len(time), 1.1), np.zeros(len(time)), np.zeros(len(time)),
             supply - 0.6, *[np.full(len(time), 0.84)] * measure.SLOTS]
    np.savetxt(folder / supplystep.WAVES, np.column_stack([time, *waves]), fmt="%.10e")
    return folder


def frames_after(moment, frames):
    return moment + frames * FRAME_S


def small_run(folder, up_back, down_back, up_row=(5, 12e-3), down_row=(7, -7e-3), trip=None):
    """The 5 mV run: valid falls two frames after each step and returns up_back or down_back frames after
    it; one data row then sits off its level before the step by the given volts (row, volts)."""
    (up, _), (down, _) = SMALL.steps
    valid = [(supplystep.VALID_S, frames_after(up, 2.1)), (frames_after(up, up_back), frames_after(down, 2.1)),
             (frames_after(down, down_back), None)]
    if trip is not None:
        valid = [(supplystep.VALID_S, trip), (trip + 3 * FRAME_S, frames_after(up, 2.1))] + valid[1:]

    def level(start, slot):
        value = 0.9
        if slot == up_row[0] and start > frames_after(up, up_back):
            value += up_row[1]
        if slot == down_row[0] and start > frames_after(down, down_back):
            value += down_row[1]
        return value
    return write_waves(folder, SMALL, valid, level=level)


def large_run(folder, up_pass, down_pass, alarm=None, supply_sign=1.0):
    """The 30 mV run: a 25 us pass requested up_pass frames after the step up (and down_pass after the
    step down, None for no pass), with valid back 23 frames after the pass."""
    (up, _), (down, _) = LARGE.steps
    prcal, valid = [], [(supplystep.VALID_S, frames_after(up, 2.1))]
    request = frames_after(up, up_pass)
    prcal.append((request, request + 25e-6 + 4 * FRAME_S))
    valid.append((request + 25e-6 + 23 * FRAME_S, frames_after(down, 2.1) if down_pass else None))
    if down_pass:
        request = frames_after(down, down_pass)
        prcal.append((request, request + 25e-6 + 4 * FRAME_S))
    return write_waves(folder, LARGE, valid, prcal=prcal, alarm=alarm, supply_sign=supply_sign)


def test_schedule_keeps_each_case_apart():
    (up, small_up), (down, small_down) = SMALL.steps
    assert small_up == pytest.approx(5e-3) and small_down == pytest.approx(-5e-3)
    assert up == pytest.approx(supplystep.VALID_S + 2 * FRAME_S)
    assert down - up == pytest.approx(34 * FRAME_S) and SMALL.stop - down == pytest.approx(34 * FRAME_S)
    (up, large_up), (down, large_down) = LARGE.steps
    assert large_up == pytest.approx(0.03) and large_down == pytest.approx(-0.03)
    # the step down comes after valid's least return (pass at frame 17, 25 us, release and relock)
    assert down - up > (17 + 23 + 2) * FRAME_S + 25e-6
    assert LARGE.stop - down == pytest.approx(26 * FRAME_S)
    for case in supplystep.cases(recovery=True).values():
        assert case.rewrite > supplystep.VALID_S and case.rewrite < case.steps[0][0]
        assert case.stop - case.steps[0][0] > 3.0e-3 + 40 * FRAME_S
    assert supplystep.cases(True)["recovery_down"].offset == pytest.approx(0.03)


def test_deck_takes_the_case(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = supplystep.deck(LARGE, header, netlist, VDD, 0)
    assert f".param v_start={VDD:.6f} t_first={LARGE.steps[0][0]:.9e} first=0.03 " in text
    assert "second=-0.03" in text
    assert f"tran 10n {LARGE.stop:.9e} {RECORD_S:.9e} 20n" in text
    assert f".param t_rewrite={LARGE.stop + 1e-3:.9e}" in text
    down = supplystep.deck(supplystep.cases(True)["recovery_down"], header, netlist, VDD, 0)
    assert f".param v_start={VDD + 0.03:.6f}" in down and "first=-0.03" in down


def test_deck_without_its_lines_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sp"
    broken.write_text("* title\n.param vdd=1.8\n.end\n")
    monkeypatch.setattr(supplystep, "DECK", broken)
    with pytest.raises(SimulationError):
        supplystep.deck(SMALL, "h", "n", VDD, 0)


def test_small_steps_up_worse(tmp_path):
    folder = small_run(tmp_path, 28.5, 20.0)
    found = supplystep.read_case(folder, SMALL, VDD)
    assert found["up"]["valid_frames"] == pytest.approx(28.5, abs=0.05)
    assert found["down"]["valid_frames"] == pytest.approx(20.0, abs=0.05)
    assert found["up"]["row_mv"] == pytest.approx(12.0, abs=1e-6)
    assert found["down"]["row_mv"] == pytest.approx(7.0, abs=1e-6)
    assert found["up"]["passes"] == 0 and found["down"]["passes"] == 0
    assert found["up"]["valid_falls"] == 0 and found["down"]["valid_falls"] == 0
    assert found["up"]["pass_frames"] is None
    assert (folder / "closes.txt").read_text().count("small up") == 1
    figures, problems = supplystep.verdict(found, found)
    assert figures["small_valid_frames"] == pytest.approx(28.5, abs=0.05)
    assert figures["small_row_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["small_passes"] == 0


def test_small_steps_down_worse(tmp_path):
    found = supplystep.read_case(small_run(tmp_path, 15.0, 31.0, up_row=(4, -3e-3), down_row=(9, 18e-3)),
                                 SMALL, VDD)
    figures, _ = supplystep.verdict(found, found)
    assert figures["small_valid_frames"] == pytest.approx(31.0, abs=0.05)
    assert figures["small_row_mv"] == pytest.approx(18.0, abs=1e-6)
    assert found["up"]["row_mv"] == pytest.approx(3.0, abs=1e-6)


def test_trip_in_the_locked_scan_is_counted(tmp_path):
    found = supplystep.read_case(small_run(tmp_path, 28.5, 20.0, trip=supplystep.VALID_S + 0.5 * FRAME_S),
                                 SMALL, VDD)
    assert found["up"]["valid_falls"] == 1
    assert found["down"]["valid_falls"] == 0


def test_large_pass_frames_both_orders(tmp_path):
    found = supplystep.read_case(large_run(tmp_path / "a", 17.1, 19.3), LARGE, VDD)
    assert found["up"]["pass_frames"] == pytest.approx(17.1, abs=0.02)
    assert found["down"]["pass_frames"] == pytest.approx(19.3, abs=0.02)
    assert found["up"]["passes"] == 1 and found["down"]["passes"] == 1
    figures, problems = supplystep.verdict(found, found)
    assert figures["large_pass_frames"] == pytest.approx(19.3, abs=0.02)
    assert figures["large_alarm"] == 0 and not [problem for problem in problems if "large" in problem]
    found = supplystep.read_case(large_run(tmp_path / "b", 20.4, 11.0), LARGE, VDD)
    figures, _ = supplystep.verdict(found, found)
    assert figures["large_pass_frames"] == pytest.approx(20.4, abs=0.02)


def test_no_pass_leaves_the_figure_out(tmp_path):
    found = supplystep.read_case(large_run(tmp_path, 17.1, None), LARGE, VDD)
    assert found["down"]["pass_frames"] is None and found["down"]["passes"] == 0
    figures, problems = supplystep.verdict(found, found)
    assert "large_pass_frames" not in figures
    assert any("large_pass_frames" in problem and "down" in problem for problem in problems)


def test_alarm_after_the_step_down(tmp_path):
    (_, _), (down, _) = LARGE.steps
    found = supplystep.read_case(large_run(tmp_path, 17.1, 18.0, alarm=down + 20 * FRAME_S), LARGE, VDD)
    assert found["up"]["alarm"] == 0 and found["down"]["alarm"] == 1
    figures, _ = supplystep.verdict(found, found)
    assert figures["large_alarm"] == 1


def test_supply_stepping_the_wrong_way_fails(tmp_path):
    with pytest.raises(MeasureError):
        supplystep.read_case(large_run(tmp_path, 17.1, 18.0, supply_sign=-1.0), LARGE, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        supplystep.read_case(tmp_path / "none", SMALL, VDD)
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / supplystep.WAVES).write_text("0 1 2\n1e-9 x 3\n")
    with pytest.raises(MeasureError):
        supplystep.read_case(garbled, SMALL, VDD)
    short = tmp_path / "short"
    short.mkdir()
    np.savetxt(short / supplystep.WAVES, np.ones((10, 8)))
    with pytest.raises(MeasureError):
        supplystep.read_case(short, SMALL, VDD)


def test_valid_never_rising_fails(tmp_path):
    with pytest.raises(MeasureError):
        supplystep.read_case(write_waves(tmp_path, SMALL, valid=[]), SMALL, VDD)


def test_recovery_reads_the_pass_and_the_rows(tmp_path):
    first = supplystep.VALID_S + 2 * FRAME_S
    case = Case("recovery_up", 0.0, [(first, 0.03)], first + 60 * FRAME_S)
    request = first + 17.1 * FRAME_S
    pass_end = request + 100e-6 + 4 * FRAME_S
    back = request + 100e-6 + 23 * FRAME_S

    def level(start, slot):
        if start < back:
            return 1.6
        return 0.9 + {3: 0.045, 9: -0.052, 0: 0.08}.get(slot, 0.001)
    waves = write_waves(tmp_path, case, valid=[(supplystep.VALID_S, first + 2.1 * FRAME_S), (back, None)],
                        prcal=[(request, pass_end)], level=level)
    found = supplystep.recovery(waves, case, VDD)
    assert found["pass_frames"] == pytest.approx(17.1, abs=0.02)
    assert found["pass_ms"] == pytest.approx(0.1, abs=1e-4)
    assert found["offsets_mv"][3] == pytest.approx(45.0, abs=1e-6)
    assert found["offsets_mv"][9] == pytest.approx(-52.0, abs=1e-6)
    # the calibration slot is printed, not judged
    assert found["worst_mv"] == pytest.approx(52.0, abs=1e-6)
    assert found["alarm"] == 0


def test_recovery_without_a_pass_fails(tmp_path):
    first = supplystep.VALID_S + 2 * FRAME_S
    case = Case("recovery_down", 0.03, [(first, -0.03)], first + 40 * FRAME_S)
    waves = write_waves(tmp_path, case, valid=[(supplystep.VALID_S, None)])
    with pytest.raises(MeasureError):
        supplystep.recovery(waves, case, VDD)
