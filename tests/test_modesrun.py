# ----------------------------------------------------------------------------
# test_modesrun.py: the modes command without its inputs
# ----------------------------------------------------------------------------
from ibara_column import modesrun


def test_missing_netlist_fails_before_any_run(tmp_path, capsys):
    code = modesrun.main(["--header", str(tmp_path / "h.spice"), "--netlist", str(tmp_path / "none.spice"),
                          "--folder", str(tmp_path / "run")])
    assert code == 1
    assert "passed" not in capsys.readouterr().out
    assert not (tmp_path / "run" / "modes").exists()
