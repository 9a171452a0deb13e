# ----------------------------------------------------------------------------
# test_logic_bench.py: the logic bench, its reference and its column model
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "sequencer.sv"
sys.path.insert(0, str(LOGIC))

from column import ColumnModel                          # noqa: E402
from reference import (ADDR_LENGTH, CALIBRATE, COARSE, CONTINUOUS, FINE, RELEASE,  # noqa: E402
                       STOP, UNLOCKED, Inputs, SequencerReference)

FRAME = 68


# ---- reference: known answers from the datasheet's timing ------------------------------
def run_reference(reference, inputs, edges):
    """Position and ports after each rising and each falling edge."""
    trace = []
    for _ in range(edges):
        for edge, step in (("rising", reference.rising_edge), ("falling", reference.falling_edge)):
            step(inputs)
            where = reference.position
            trace.append((edge, where.mode, where.slot, where.phase, reference.outputs()))
    return trace


def rising_modes(reference, inputs, edges):
    return [mode for edge, mode, *_ in run_reference(reference, inputs, edges) if edge == "rising"]


def scanning_reference(length=1):
    reference = SequencerReference()
    inputs = Inputs(rst_n=1)
    run_reference(reference, inputs, 3)
    run_reference(reference, Inputs(cfg_we=1, cfg_addr=ADDR_LENGTH, cfg_data=length), 1)
    while reference.position.mode != CONTINUOUS:
        run_reference(reference, inputs, 1)
    run_reference(reference, inputs, 2 * FRAME)
    return reference, inputs


def until_slot(reference, inputs, slot, phase=0):
    while not (reference.position.slot == slot and reference.position.phase == phase):
        run_reference(reference, inputs, 1)


def test_reference_pass_release_coarse_and_fine_lengths():
    reference = SequencerReference()
    inputs = Inputs(rst_n=1)
    run_reference(reference, inputs, 3)
    run_reference(reference, Inputs(cfg_we=1, cfg_addr=ADDR_LENGTH, cfg_data=1), 1)
    modes = rising_modes(reference, inputs, 3000)
    # two active edges of the pass already spent, one of them by the write
    assert modes.index(RELEASE) == 256 - 2 - 1
    assert modes.index(COARSE) - modes.index(RELEASE) == 5 * FRAME
    assert modes.index(FINE) - modes.index(COARSE) == 8 * FRAME
    assert modes.index(CONTINUOUS) - modes.index(FINE) == 10 * FRAME


def test_reference_windows_of_the_coarse_part_and_of_continuous_scan():
    reference = SequencerReference()
    inputs = Inputs(rst_n=1)
    run_reference(reference, inputs, 3)
    run_reference(reference, Inputs(cfg_we=1, cfg_addr=ADDR_LENGTH, cfg_data=1), 1)
    while reference.position.mode != COARSE:
        run_reference(reference, inputs, 1)
    coarse = [(edge, slot, phase) for edge, _, slot, phase, ports in run_reference(reference, inputs, FRAME)
              if ports["win"]]
    assert coarse == [("rising", 0, 1), ("falling", 0, 1), ("rising", 0, 2), ("falling", 0, 2), ("rising", 0, 3)]
    reference, inputs = scanning_reference()
    scan = [(edge, slot, phase) for edge, _, slot, phase, ports in run_reference(reference, inputs, FRAME)
            if ports["win"]]
    assert scan == [("falling", 0, 2), ("rising", 0, 3)]


def test_reference_coarse_part_selects_the_calibration_row_in_slot_16():
    reference = SequencerReference()
    inputs = Inputs(rst_n=1)
    run_reference(reference, inputs, 3)
    run_reference(reference, Inputs(cfg_we=1, cfg_addr=ADDR_LENGTH, cfg_data=1), 1)
    while reference.position.mode != COARSE:
        run_reference(reference, inputs, 1)
    slot16 = [ports for edge, mode, slot, *_, ports in run_reference(reference, inputs, FRAME) if slot == 16]
    assert len(slot16) == 8 and all(ports["sel_n"] == 0x1FFFE for ports in slot16)
    reference, inputs = scanning_reference()
    trace = run_reference(reference, inputs, FRAME)
    early = [ports for _, _, slot, _, ports in trace if slot == 16 and ports["sel_n"] == 0x1FFFE]
    assert len(early) == 1 and early[0]["sample"] == 0


def test_reference_relock_after_two_closes_out_of_range_not_one():
    for limit in ("range_hi", "range_lo"):
        reference, inputs = scanning_reference()
        until_slot(reference, inputs, 5)
        out = Inputs(rst_n=1, **{limit: 1})
        assert COARSE not in rising_modes(reference, out, FRAME) + rising_modes(reference, inputs, 4 * FRAME)
        until_slot(reference, inputs, 5)
        modes = rising_modes(reference, out, 3 * FRAME)
        start = modes.index(COARSE)
        # from slot 5 to slot 2 of the second frame after it
        assert start == 12 * 4 + FRAME + 2 * 4 - 1
        assert CALIBRATE not in modes and reference.outputs()["valid"] == 0


def test_reference_gives_up_at_the_sixteenth_close_out_of_range():
    reference, inputs = scanning_reference()
    out = Inputs(rst_n=1, range_lo=1)
    modes = rising_modes(reference, out, 20 * FRAME)
    start = modes.index(COARSE)
    assert modes.index(CALIBRATE) - start == 16 * FRAME
    assert reference.auto_passes == 1 and not reference.alarm


def test_reference_in_range_at_its_limit_relocks_with_no_pass():
    reference, inputs = scanning_reference()
    out = Inputs(rst_n=1, range_hi=1)
    until_slot(reference, inputs, 5)
    modes = rising_modes(reference, out, 14 * FRAME)
    modes += rising_modes(reference, inputs, 30 * FRAME)
    assert CALIBRATE not in modes
    assert modes.index(FINE) - modes.index(COARSE) > 16 * FRAME


def test_reference_alarm_after_three_failed_relocks_and_cal_clears_it():
    reference, inputs = scanning_reference()
    out = Inputs(rst_n=1, range_hi=1)
    passes = 0
    for _ in range(4 * 3000):
        before = reference.position.mode
        run_reference(reference, out, 1)
        passes += before != CALIBRATE and reference.position.mode == CALIBRATE
    assert passes == 3 and reference.alarm and reference.position.mode == UNLOCKED
    assert reference.outputs()["valid"] == 0
    run_reference(reference, Inputs(rst_n=1, cal=1), 3)
    assert not reference.alarm and reference.auto_passes == 0


def test_reference_relock_in_range_clears_the_count():
    reference, inputs = scanning_reference()
    run_reference(reference, Inputs(rst_n=1, range_hi=1), 20 * FRAME)
    assert reference.auto_passes == 1
    while reference.position.mode != FINE:
        run_reference(reference, inputs, 1)
    assert reference.auto_passes == 0


def test_reference_takes_stop_row_with_the_synchronised_request():
    reference, inputs = scanning_reference()
    until_slot(reference, inputs, 3)
    run_reference(reference, Inputs(rst_n=1, stop=1, stop_row=9), 3)
    assert reference.held_row == 9
    while reference.position.mode != STOP:
        run_reference(reference, Inputs(rst_n=1, stop=1, stop_row=2), 1)
    run_reference(reference, Inputs(rst_n=1, stop=1, stop_row=2), FRAME)
    assert reference.position.slot == 9 and reference.outputs()["valid"] == 1


# ---- column model ------------------------------------------------------------------------------
def column_after(step_mv, half_periods, fault_mv=0.0):
    column = ColumnModel()
    column.supply_mv += step_mv
    column.fault_mv = fault_mv
    for _ in range(half_periods):
        column.half_period(window_open=True, pseudo_resistors_low=False)
    column.strobe()
    return column


def test_column_slews_out_of_range_and_corrects_within_it():
    assert column_after(5.0, 1).hold == pytest.approx(1.4)
    assert column_after(-5.0, 1).hold == pytest.approx(-1.4)
    # 10 mV of HOLD error, a tenth of it a half period
    assert column_after(0.0, 1, fault_mv=10.0).hold == pytest.approx(1.0)


def test_column_range_detector_of_either_sign():
    column = column_after(5.0, 3)
    assert (column.range_hi, column.range_lo) == (1, 0)
    assert column.col() == pytest.approx(15.0 * (45.0 - 4.2))
    column = column_after(-5.0, 3)
    assert (column.range_hi, column.range_lo) == (0, 1)
    column = column_after(5.0, 200)
    assert (column.range_hi, column.range_lo) == (0, 0)
    assert column.hold == pytest.approx(45.0, abs=1e-3)


def test_column_30mv_down_is_beyond_reach_until_a_pass():
    column = column_after(-30.0, 2000)
    assert column.hold == -150.0 and column.range_lo == 1
    column.half_period(window_open=True, pseudo_resistors_low=True)
    for _ in range(400):
        column.half_period(window_open=True, pseudo_resistors_low=False)
    column.strobe()
    assert abs(column.hold) < 1e-3 and column.range_lo == 0 and column.range_hi == 0


# ---- the bench on the RTL, a planted copy and a missing input ----------------------------
def run_bench(rtl, build):
    run = subprocess.run([sys.executable, str(LOGIC / "run.py"), "--rtl", str(rtl), "--build", str(build)],
                         capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in run.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value) if name == "cpu_s" else int(value)
    return run.returncode, figures, run.stdout + run.stderr


def patched_rtl(folder, old, new):
    source = RTL.read_text()
    assert source.count(old) == 1, "the planted change no longer matches the RTL"
    path = folder / "sequencer.sv"
    path.write_text(source.replace(old, new))
    return path


def test_bench_passes_on_the_rtl(tmp_path):
    code, figures, output = run_bench(RTL, tmp_path / "build")
    assert code == 0, output[-3000:]
    assert figures == {"failures": 0, "cycles": figures["cycles"], "x_outputs": 0, "cpu_s": figures["cpu_s"]}
    assert figures["cycles"] >= 10000 and figures["cpu_s"] > 0


def test_bench_counts_a_planted_window_slip(tmp_path):
    # Deliberate test bug: the servo window closes on the rising edge after phase 3.
    rtl = patched_rtl(tmp_path, "assign win    = cal_open | (window_rise & (window_coarse | window_late) & ~window_fall);",
                      "assign win    = cal_open | (window_rise & (window_coarse | window_late));")
    code, figures, output = run_bench(rtl, tmp_path / "build")
    assert code == 0, output[-3000:]
    assert figures["failures"] > 0 and figures["x_outputs"] == 0


def test_reset_test_counts_an_unreset_output(tmp_path):
    # Deliberate test bug: alarm is left out of the reset.
    rtl = patched_rtl(tmp_path, "            alarm            <= 1'b0;\n        end else begin",
                      "        end else begin")
    code, figures, output = run_bench(rtl, tmp_path / "build")
    assert code == 0, output[-3000:]
    assert figures["x_outputs"] == 1


def test_bench_fails_without_rtl(tmp_path):
    code, figures, output = run_bench(tmp_path / "missing.sv", tmp_path / "build")
    assert code != 0 and figures == {}, output


def test_bench_fails_on_rtl_that_does_not_compile(tmp_path):
    rtl = patched_rtl(tmp_path, "endmodule", "endmodul")
    code, figures, output = run_bench(rtl, tmp_path / "build")
    assert code != 0 and figures == {}, output
