# ----------------------------------------------------------------------------
# test_flow_reports.py: readings of the flow's timing, routing and power reports
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from ibara_column import seqpower, sta
from ibara_column.sta import ReportError

ROOT = Path(__file__).resolve().parent.parent

# ---- report texts ---------------------------------------------------------------
POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.669530e-05 5.512549e-07 1.719647e-09 6.724827e-05  45.1%
Combinational        2.721713e-06 6.584174e-06 2.604581e-09 9.308492e-06   6.2%
Clock                4.519325e-05 2.729559e-05 3.021232e-10 7.248914e-05  48.6%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.146102e-04 3.443102e-05 4.626346e-09 1.490459e-04 100.0%
                            76.9%        23.1%         0.0%
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 38.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
"""

MARKER = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"

NETLIST = """\
module other (a);
 input a;
endmodule
module sequencer (clk, rst_n, cal, stop, stop_row, cfg_we, cfg_addr, cfg_data, code, slot, valid, range_hi, alarm);
 input clk;
 input rst_n;
 input cal;
 input stop;
 input [4:0] stop_row;
 input cfg_we;
 input [4:0] cfg_addr;
 input [7:0] cfg_data;
 output [4:0] code;
 output [4:0] slot;
 output valid;
 input range_hi;
 output alarm;
 wire _000_;
endmodule
"""


def timing_log(setup, hold, problems=""):
    return (f"check_setup begin\n{problems}check_setup end\npulse_width begin\npulse_width end\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


# ---- slack ------------------------------------------------------------------------
def test_worst_slacks_known_answer():
    assert sta.worst_slacks(timing_log("0.9925", "0.0967")) == (0.9925, 0.0967)


def test_worst_slacks_keep_sign_and_order():
    text = "worst slack min -0.0312\nworst slack max 12.5\n"
    assert sta.worst_slacks(text) == (12.5, -0.0312)


@pytest.mark.parametrize("text", [
    "", "worst slack max 1.0\n", "worst slack min 1.0\n", "worst slack max INF\nworst slack min 1.0\n",
    "worst slack max 1.0\nworst slack min 1,5\n", "worst slack max 1.0\nworst slack max 2.0\nworst slack min 1\n",
])
def test_worst_slacks_missing_or_garbled_fail(text):
    with pytest.raises(ReportError):
        sta.worst_slacks(text)


def test_section_needs_both_markers():
    assert sta.section("a begin\nx\na end\n", "a") == "x\n"
    with pytest.raises(ReportError):
        sta.section("a begin\nx\n", "a")


# ---- power ------------------------------------------------------------------------
def test_power_known_answer():
    rows = sta.power_groups(POWER)
    assert rows["Total"][3] == pytest.approx(149.0459e-6)
    assert rows["Clock"][3] == pytest.approx(72.48914e-6)
    assert rows["Sequential"][0] == pytest.approx(66.6953e-6)
    assert rows["Total"][2] == pytest.approx(4.626346e-9)


def test_power_printed_in_microwatts(capsys):
    seqpower.print_power(sta.power_groups(POWER), ["range_hi"])
    printed = capsys.readouterr()
    assert "seq_uw = 149.046\n" in printed.out
    assert "seq_clock_uw = 72.489\n" in printed.out
    assert "seq_sequential_uw = 67.248\n" in printed.out
    assert "range_hi" in printed.err


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("Total                1.146102e-04", "Total                2.292204e-04"),
    lambda text: text.replace("Clock                4.519325e-05", "Clock                9.038650e-05"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Total")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("Combinational")),
    lambda text: text.replace("6.724827e-05  45.1%", "6.724827e-05"),
    lambda text: text + "Clock 0 0 0 0 0.0%\n",
    lambda text: "",
])
def test_power_garbled_fails(damage):
    with pytest.raises(ReportError):
        sta.power_groups(damage(POWER))


# ---- routing and antennas ------------------------------------------------------------
def test_route_last_count_wins():
    assert sta.route_violations(ROUTE_LOG.format(count=0), "") == 0


def test_route_count_matches_markers():
    assert sta.route_violations(ROUTE_LOG.format(count=2), MARKER * 2) == 2


@pytest.mark.parametrize("log,report", [
    (ROUTE_LOG.format(count=0), MARKER),
    (ROUTE_LOG.format(count=2), ""),
    (ROUTE_LOG.format(count=0).replace("Complete detail routing", "Started detail routing"), ""),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("", ""),
])
def test_route_missing_or_inconsistent_fails(log, report):
    with pytest.raises(ReportError):
        sta.route_violations(log, report)


def test_antenna_count():
    text = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
    assert sta.antenna_violations(text) == 3


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found x net violations.\n",
                                  "[INFO ANT-0002] Found 0 net violations.\n" * 2])
def test_antenna_missing_or_garbled_fails(text):
    with pytest.raises(ReportError):
        sta.antenna_violations(text)


# ---- the activity bench's ports and summary -----------------------------------------------
def test_ports_of_one_module():
    found = sta.ports(NETLIST, "sequencer")
    assert ("input", "cfg_data", 8) in found
    assert ("output", "alarm", 1) in found
    assert all(name != "a" for _, name, _ in found)
    with pytest.raises(ReportError):
        sta.ports(NETLIST, "column")


def test_new_inputs_tied_low_and_new_outputs_open():
    text, tied = seqpower.port_connections(sta.ports(NETLIST, "sequencer"))
    assert tied == ["range_hi"]
    assert ".range_hi(1'd0)" in text
    assert ".alarm()" in text
    assert ".cfg_data(cfg_data)" in text


@pytest.mark.parametrize("netlist", [
    NETLIST.replace(" input cfg_we;\n", " output cfg_we;\n"),
    NETLIST.replace(" output valid;\n", ""),
])
def test_unexpected_ports_fail(netlist):
    with pytest.raises(ReportError):
        seqpower.port_connections(sta.ports(netlist, "sequencer"))


def summary(frames=8, unknown=0, wrong=0, checked=136):
    return (f"scan_activity_tb: {frames} frames dumped from 116358.1 ns, {unknown} unknown or invalid samples, "
            f"{wrong} of {checked} codes wrong\n")


def test_scan_summary_accepted():
    seqpower.scan_summary(summary(), 8)


@pytest.mark.parametrize("text", [summary(unknown=3), summary(wrong=1), summary(frames=4, checked=68),
                                  summary(checked=135), "", summary() * 2])
def test_scan_summary_rejected(text):
    with pytest.raises(ReportError):
        seqpower.scan_summary(text, 8)


def test_activity_counts():
    assert seqpower.activity("activity begin\nvcd 3552\nunannotated 0\nactivity end\n") == 3552
    for block in ("vcd 3552\nunannotated 2\n", "vcd 0\nunannotated 0\n", "unannotated 0\n"):
        with pytest.raises(ReportError):
            seqpower.activity(f"activity begin\n{block}activity end\n")


# ---- the flow script's worst over corners ---------------------------------------------------
def load_flow():
    spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("slow,fast", [(("3.5", "0.2"), ("1.25", "0.4")), (("1.25", "0.4"), ("3.5", "0.2"))])
def test_check_prints_worst_of_both_corners(tmp_path, monkeypatch, capsys, slow, fast):
    flow = load_flow()
    (tmp_path / "5_2_route.log").write_text(ROUTE_LOG.format(count=1))
    (tmp_path / "5_route_drc.rpt").write_text(MARKER)
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        (tmp_path / name).write_text("x")
    monkeypatch.setattr(flow, "RESULTS", tmp_path)
    monkeypatch.setattr(flow, "LOGS", tmp_path)
    monkeypatch.setattr(flow, "REPORTS", tmp_path)
    liberty = tmp_path / "corner.lib"
    liberty.write_text("x")
    monkeypatch.setattr(flow, "config_value", lambda name: str(liberty))
    logs = {"timing_slow": timing_log(*slow), "timing_fast": timing_log(*fast),
            "antenna": "[INFO ANT-0002] Found 2 net violations.\n"}
    monkeypatch.setattr(flow.sta, "run", lambda tool, script, folder, name, environment=None: logs[name])
    monkeypatch.setattr(flow.sta, "extract", lambda folder, corner: tmp_path / f"rc_{corner}.spef")
    assert flow.check(tmp_path) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 1.2500\n" in out
    assert "hold_slack_ns = 0.2000\n" in out
    assert "drc_violations = 3\n" in out


def test_check_fails_on_unconstrained_paths(tmp_path, monkeypatch):
    flow = load_flow()
    (tmp_path / "5_2_route.log").write_text(ROUTE_LOG.format(count=0))
    (tmp_path / "5_route_drc.rpt").write_text("")
    for name in ("6_final.v", "6_final.spef", "6_final.odb", "corner.lib"):
        (tmp_path / name).write_text("x")
    for name in ("RESULTS", "LOGS", "REPORTS"):
        monkeypatch.setattr(flow, name, tmp_path)
    monkeypatch.setattr(flow, "config_value", lambda name: str(tmp_path / "corner.lib"))
    problems = "Warning: There are 2 input ports missing set_input_delay.\n"
    logs = {"timing_slow": timing_log("1", "1", problems), "timing_fast": timing_log("1", "1"),
            "antenna": "[INFO ANT-0002] Found 0 net violations.\n"}
    monkeypatch.setattr(flow.sta, "run", lambda tool, script, folder, name, environment=None: logs[name])
    monkeypatch.setattr(flow.sta, "extract", lambda folder, corner: tmp_path / f"rc_{corner}.spef")
    with pytest.raises(ReportError):
        flow.check(tmp_path)


def test_check_fails_without_a_build(tmp_path, monkeypatch):
    flow = load_flow()
    for name in ("RESULTS", "LOGS", "REPORTS"):
        monkeypatch.setattr(flow, name, tmp_path)
    assert flow.main(["check", "--folder", str(tmp_path / "run")]) == 1
