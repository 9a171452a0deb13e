# ----------------------------------------------------------------------------
# test_longstop.py: known answers for the long-stop figures
# ----------------------------------------------------------------------------
import math

import pytest

from ibara_column import longstop


def test_gain_from_quadrature_integrals():
    # 0.1 V at OUT for 1 mV in, over two periods: the sine product integrates to A / 2 * 2 ms
    outsin = 0.1 / 2 * 2e-3
    assert longstop.gain_db(outsin, 0.0, 2) == pytest.approx(40.0, abs=1e-9)
    assert longstop.gain_db(0.0, -outsin, 2) == pytest.approx(40.0, abs=1e-9)
    assert longstop.gain_db(outsin * math.cos(0.3), outsin * math.sin(0.3), 2) == pytest.approx(40.0)
    assert longstop.gain_db(2 * outsin, 0.0, 2) == pytest.approx(46.02, abs=0.01)


def test_gain_refuses_an_empty_record():
    with pytest.raises(ValueError):
        longstop.gain_db(0.0, 0.0, 2)
    with pytest.raises(ValueError):
        longstop.gain_db(1e-4, 0.0, 0)


@pytest.mark.parametrize("start, end", [(0.90, 0.915), (0.915, 0.90)])
def test_col_move_in_both_directions(start, end):
    assert longstop.col_move_mv(start, end) == pytest.approx(15.0)


def test_command_fails_without_a_netlist(capsys):
    with pytest.raises(SystemExit):
        longstop.main(["--header", "header.spice"])
