# ----------------------------------------------------------------------------
# test_sequencer.py: sequencer RTL on its Icarus testbench
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
CLOCK_GATE = ROOT / "rtl" / "clock_gate.sv"
BENCH = ROOT / "tests" / "sequencer_tb.sv"
SUMMARY = re.compile(r"^sequencer_tb: (\d+) checks, (\d+) mismatches$", re.MULTILINE)

# Deliberate test bugs. Each one is applied to a copy of the RTL, never to the
# product, and the testbench must report it.
PLANTED = {
    "window_closes_on_rising_edge": (
        "assign win    = cal_open | (window_rise & (window_coarse | window_late) & ~window_fall);",
        "assign win    = cal_open | (window_rise & (window_coarse | window_late));",
    ),
    "fine_part_of_nine_frames": (
        "LAST_FINE       = 4'd9",
        "LAST_FINE       = 4'd8",
    ),
    "stop_during_relock": (
        "            COARSE: begin\n                if (frame_end && coarse_done) begin",
        "            COARSE: begin\n"
        "                if (slot_end && stop_request) begin\n"
        "                    mode_next = STOP;\n"
        "                    slot_next = hold_slot;\n"
        "                end else if (frame_end && coarse_done) begin",
    ),
    "release_keeps_calibration_row": (
        "mode_next == RELEASE ? '1 :",
        "mode_next == RELEASE ? ~17'd1 :",
    ),
    "code_loaded_mid_slot": (
        "assign slot_edge = phase_next == 2'd0;",
        "assign slot_edge = 1'b1;",
    ),
    "calibration_row_selected_on_time": (
        "assign sel_n  = early_select ? ~17'd1 : sel_n_slot;",
        "assign sel_n  = sel_n_slot;",
    ),
    "single_flop_synchroniser": (
        "assign cal_request  = cal_sync[1];",
        "assign cal_request  = cal_sync[0];",
    ),
    "stop_row_taken_at_the_slot_edge": (
        "assign hold_slot = stop_row_held > LAST_SLOT ? LAST_SLOT : stop_row_held;",
        "assign hold_slot = stop_row > LAST_SLOT ? LAST_SLOT : stop_row;",
    ),
    "coarse_ends_after_seven_closes": (
        "IN_RANGE_CLOSES = 4'd8",
        "IN_RANGE_CLOSES = 4'd7",
    ),
    "coarse_limit_of_fifteen_closes": (
        "COARSE_LIMIT    = 5'd16",
        "COARSE_LIMIT    = 5'd15",
    ),
    "relock_after_one_close": (
        "OUT_OF_RANGE    = 2'd2",
        "OUT_OF_RANGE    = 2'd1",
    ),
    "give_up_in_range": (
        "assign give_up        = verdict && mode == COARSE && out_of_range && closes",
        "assign give_up        = verdict && mode == COARSE && closes",
    ),
    "coarse_window_from_phase_2": (
        "COARSE_START    = 2'd1",
        "COARSE_START    = 2'd2",
    ),
    "coarse_slot_16_on_row_16": (
        "assign select_row    = mode_next == COARSE && slot_next == LAST_SLOT ? 5'd0 : slot_next;",
        "assign select_row    = slot_next;",
    ),
    "count_kept_after_relock": (
        "            end else if (slot_edge && mode == COARSE && mode_next == FINE) begin\n"
        "                auto_passes <= 2'd0;\n",
        "",
    ),
    "alarm_after_two_passes": (
        "RETRIES         = 2'd3",
        "RETRIES         = 2'd2",
    ),
    "alarm_kept_through_cal": (
        "                auto_passes <= 2'd0;\n                alarm       <= 1'b0;",
        "                auto_passes <= 2'd0;",
    ),
}


def run_bench(rtl, folder):
    """Compile the testbench against one RTL file and return its summary."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not installed"
    image = folder / "sequencer_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "sequencer_tb", "-o", str(image), str(rtl), str(CLOCK_GATE), str(BENCH)],
        capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = SUMMARY.findall(run.stdout)
    assert len(found) == 1, "no summary line from the testbench:\n" + run.stdout[-2000:]
    checks, mismatches = (int(value) for value in found[0])
    return checks, mismatches, run.stdout


def test_sequencer_bench(tmp_path):
    checks, mismatches, output = run_bench(RTL, tmp_path)
    assert "MISMATCH" not in output, output[-4000:]
    assert mismatches == 0
    assert checks > 0


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_planted_bug_is_caught(tmp_path, name):
    old, new = PLANTED[name]
    source = RTL.read_text()
    assert source.count(old) == 1, f"the planted bug {name} no longer matches the RTL"
    faulty = tmp_path / "sequencer.sv"
    faulty.write_text(source.replace(old, new))
    checks, mismatches, output = run_bench(faulty, tmp_path)
    assert mismatches > 0 and "MISMATCH" in output, f"the testbench missed the planted bug {name}"
