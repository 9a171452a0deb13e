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
from reference import (ADDR_LENGTH, CALIBRATE, CONTINUOUS, RELEASE, RELOCK,  # noqa: E402
                       Inputs, SequencerReference)


# ---- reference: known answers from the datasheet's timing ------------------------------
def run_reference(reference, inputs, edges):
    """Ports after each rising and each falling edge."""
    trace = []
    for _ in range(edges):
        reference.rising_edge(inputs)
        trace.append(("rising", reference.position.mode, reference.outputs()))
        reference.falling_edge(inputs)
        trace.append(("falling", reference.position.mode, reference.outputs()))
    return trace


def scanning_reference(length=1):
    reference = SequencerReference()
    inputs = Inputs(rst_n=1)
    run_reference(reference, inputs, 3)
    run_reference(reference, Inputs(cfg_we=1, cfg_addr=ADDR_LENGTH, cfg_data=length), 1)
    return reference, inputs


def test_reference_pass_release_and_relock_lengths():
    reference, inputs = scanning_reference(length=1)
    modes = [mode for edge, mode, _ in run_reference(reference, inputs, 2000) if edge == "rising"]
    # two active edges of the pass already spent, one of them by the write
    assert modes.index(RELEASE) == 256 - 2 - 1
    assert modes.index(RELOCK) - modes.index(RELEASE) == 5 * 68
    assert modes.index(CONTINUOUS) - modes.index(RELOCK) == 8 * 68


def test_reference_window_is_half_a_clk_in_phase_3_of_slot_0():
    reference, inputs = scanning_reference()
    run_reference(reference, inputs, 2000)
    assert reference.position.mode == CONTINUOUS
    trace = run_reference(reference, inputs, 68 * 3)
    opened = [(index, edge) for index, (edge, _, ports) in enumerate(trace) if ports["win"]]
    assert len(opened) == 3
    for index, edge in opened:
        assert edge == "rising"
        assert trace[index][2]["slot"] == 0 and trace[index][2]["sample"] == 1


def test_reference_selects_calibration_row_after_slot_16_read():
    reference, inputs = scanning_reference()
    run_reference(reference, inputs, 2000)
    trace = run_reference(reference, inputs, 68)
    early = [ports for edge, _, ports in trace if ports["slot"] == 16 and ports["sel_n"] == 0x1FFFE]
    assert len(early) == 1 and early[0]["sample"] == 0


def test_reference_trips_on_the_fourth_window_at_either_limit():
    for limit in ("lim_hi", "lim_lo"):
        reference, inputs = scanning_reference()
        run_reference(reference, inputs, 2000)
        at_limit = Inputs(rst_n=1, **{limit: 1})
        rising = [mode for edge, mode, _ in run_reference(reference, at_limit, 4 * 68) if edge == "rising"]
        calibrating = rising.index(CALIBRATE)
        assert 3 * 68 < calibrating < 4 * 68
        assert reference.auto_passes == 1 and not reference.alarm


def test_reference_alarm_after_three_passes_and_cal_clears_it():
    reference, inputs = scanning_reference()
    run_reference(reference, inputs, 2000)
    at_limit = Inputs(rst_n=1, lim_hi=1)
    passes = 0
    for _ in range(4 * 1500):
        before = reference.position.mode
        run_reference(reference, at_limit, 1)
        passes += before == CONTINUOUS and reference.position.mode == CALIBRATE
    assert passes == 3 and reference.alarm and reference.position.mode == CONTINUOUS
    run_reference(reference, Inputs(rst_n=1, cal=1), 3)
    assert not reference.alarm and reference.auto_passes == 0


def test_reference_relock_needs_sixteen_clear_windows():
    reference, inputs = scanning_reference()
    run_reference(reference, inputs, 2000)
    run_reference(reference, Inputs(rst_n=1, lim_lo=1), 4 * 68)
    assert reference.auto_passes == 1
    while reference.position.mode != CONTINUOUS:
        run_reference(reference, inputs, 1)
    run_reference(reference, inputs, 15 * 68)
    assert reference.auto_passes == 1
    run_reference(reference, inputs, 68)
    assert reference.auto_passes == 0


# ---- column model ------------------------------------------------------------------------------
def column_after_step(step_mv, windows):
    column = ColumnModel()
    column.supply_mv += step_mv
    for _ in range(windows):
        column.half_period(window_open=True, pseudo_resistors_low=False)
        column.strobe()
    return column


def test_column_30mv_step_reaches_the_limit_of_its_sign():
    assert column_after_step(30.0, 12).lim_hi == 1 and column_after_step(30.0, 12).lim_lo == 0
    assert column_after_step(-30.0, 12).lim_lo == 1 and column_after_step(-30.0, 12).lim_hi == 0
    assert column_after_step(30.0, 3).lim_hi == 0


def test_column_5mv_step_stays_clear_and_a_pass_removes_a_step():
    column = column_after_step(5.0, 200)
    assert column.lim_hi == 0 and column.lim_lo == 0
    assert column.hold == pytest.approx(5.0 / 19.0, rel=1e-3)
    column = column_after_step(30.0, 20)
    column.half_period(window_open=True, pseudo_resistors_low=True)
    for _ in range(200):
        column.half_period(window_open=True, pseudo_resistors_low=False)
    column.strobe()
    assert abs(column.hold) < 1e-3 and column.lim_hi == 0


# ---- the bench on the RTL, a planted copy and a missing input ----------------------------
def run_bench(rtl, build):
    run = subprocess.run([sys.executable, str(LOGIC / "run.py"), "--rtl", str(rtl), "--build", str(build)],
                         capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in run.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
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
    assert figures == {"failures": 0, "cycles": figures["cycles"], "x_outputs": 0}
    assert figures["cycles"] >= 10000


def test_bench_counts_a_planted_window_slip(tmp_path):
    # Deliberate test bug: the servo window closes on the rising edge after phase 3.
    rtl = patched_rtl(tmp_path, "assign win    = cal_open | (window_rise & ~window_fall);",
                      "assign win    = cal_open | window_rise;")
    code, figures, output = run_bench(rtl, tmp_path / "build")
    assert code == 0, output[-3000:]
    assert figures["failures"] > 0 and figures["x_outputs"] == 0


def test_reset_test_counts_an_unreset_output(tmp_path):
    # Deliberate test bug: alarm is left out of the reset.
    rtl = patched_rtl(tmp_path, "            alarm       <= 1'b0;\n        end else begin",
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
