# ----------------------------------------------------------------------------
# test_cputime.py: the sign-off run's CPU time by bench
# ----------------------------------------------------------------------------
import pytest

from ibara_column import cputime


def write(path, *totals):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"Total analysis time (seconds) = {value}\n" for value in totals))


def test_totals_by_bench_take_each_logs_last_cumulative_figure(tmp_path):
    write(tmp_path / "spec" / "scan" / "tt" / "scan" / "scan.log", 100.0, 210.0)
    write(tmp_path / "spec" / "scan" / "ss_cold" / "scan" / "scan.log", 90.0)
    write(tmp_path / "spec" / "settle" / "tt" / "run.log", 30.0)
    write(tmp_path / "faults" / "short_legs" / "noise" / "run.log", 12.0)
    (tmp_path / "spec" / "settle" / "tt" / "other.log").write_text("no figure here\n")
    totals = cputime.bench_seconds(tmp_path)
    assert totals == {"spec/scan": 300.0, "spec/settle": 30.0, "faults/short_legs": 12.0}


def test_missing_or_empty_output_fails(tmp_path, capsys):
    with pytest.raises(cputime.CpuTimeError):
        cputime.bench_seconds(tmp_path / "nowhere")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = garbled\n")
    with pytest.raises(cputime.CpuTimeError):
        cputime.bench_seconds(tmp_path)
    assert cputime.main([str(tmp_path)]) == 1
    assert "spice_cpu_min" not in capsys.readouterr().out


def test_whole_figure_in_minutes(tmp_path, capsys):
    write(tmp_path / "spec" / "gain" / "tt" / "run.log", 90.0)
    write(tmp_path / "spec" / "gain" / "ff_hot" / "run.log", 30.0)
    assert cputime.main([str(tmp_path)]) == 0
    assert "spice_cpu_min = 2.0" in capsys.readouterr().out
