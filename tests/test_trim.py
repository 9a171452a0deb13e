# ----------------------------------------------------------------------------
# test_trim.py: the trim's decisions and its table
# ----------------------------------------------------------------------------
import pytest

from ibara_column import trim
from ibara_column.trim import TrimError


# ---- search ------------------------------------------------------------------------

def test_sar_keeps_a_bit_while_the_column_is_high():
    assert trim.sar_step(0, 4, 0.95, 0.9) == 16
    assert trim.sar_step(16, 3, 0.85, 0.9) == 16


def test_sar_finds_a_linear_code():
    # column falls 16 mV a code from 1.1 V, so code 12 leaves it nearest 0.9 V from above
    column = lambda code: 1.1 - 0.016 * code
    code = 0
    for bit in reversed(range(5)):
        code = trim.sar_step(code, bit, column(code | 1 << bit), 0.9)
    assert code == 12
    assert trim.nearer(code, column(code), column(code + 1), 0.9) == 13


@pytest.mark.parametrize("pair, chosen", [((0.905, 0.889), 10), ((0.911, 0.899), 11)])
def test_nearer_in_both_orders(pair, chosen):
    assert trim.nearer(10, pair[0], pair[1], 0.9) == chosen


def test_centre_code_moves_against_the_median_offset():
    assert trim.centre_code([0.048, 0.050, 0.052], 0.016) == 13
    assert trim.centre_code([-0.048, -0.050, -0.052], 0.016) == 19
    assert trim.centre_code([1.0], 0.016) == 0
    with pytest.raises(TrimError):
        trim.centre_code([0.0], -0.016)


# ---- table ------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    path = tmp_path / "table.txt"
    codes = list(range(16))
    trim.write_table(path, 17, codes, [0.01] * 16, [0.001] * 16)
    assert trim.read_table(path) == [17, *codes]


def test_table_refuses_bad_codes_and_leaves_no_file(tmp_path):
    path = tmp_path / "table.txt"
    with pytest.raises(TrimError):
        trim.write_table(path, 17, [40] + [0] * 15, [0.0] * 16, [0.0] * 16)
    with pytest.raises(TrimError):
        trim.write_table(path, 17, [0] * 15, [0.0] * 16, [0.0] * 16)
    assert not path.exists()


@pytest.mark.parametrize("text", ["", "0 16 0 0\n", "0 16 0 0\n1 x 0 0\n",
                                  "".join(f"{slot} 40 0 0\n" for slot in range(17))])
def test_unreadable_tables_fail(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(TrimError):
        trim.read_table(path)


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    assert trim.main(["--header", str(header), "--netlist", str(tmp_path / "none.spice"),
                      "--folder", str(tmp_path)]) == 1
    assert not (tmp_path / "trim_table.txt").exists()


def test_gain_spread_and_power_fail_on_missing_files(tmp_path):
    from ibara_column import gainspread, scanwave
    absent = str(tmp_path / "absent.spice")
    assert gainspread.main(["--header", absent, "--netlist", absent, "--folder", str(tmp_path)]) == 1
    assert scanwave.main(["power", "--header", absent, "--netlist", absent, "--folder", str(tmp_path)]) == 1


def write_inputs(folder, temp, vdd, model="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(f"* {model} temp={temp} vdd={vdd} sample 1\n.include corners/{model}.spice\n"
                      f".temp {temp}\n.param vdd={vdd}\n")
    cells.write_text(".subckt column_core a b\n.ends\n")
    return header, cells


def test_one_trim_serves_every_point_of_a_sample(tmp_path, monkeypatch):
    made = []

    def fake_trim(column):
        made.append(column.folder)
        return 17, [16 + row % 3 for row in range(trim.ROWS)], [0.01 * row for row in range(trim.ROWS)], \
            [0.001 * (row % 5 - 2) for row in range(trim.ROWS)]
    monkeypatch.setattr(trim, "trim", fake_trim)
    store = tmp_path / "store"
    cold = tmp_path / "cold"
    first, _ = trim.shared_trim(*write_inputs(cold, 0, 1.7), cold, cold / "table.txt", store)
    hot = tmp_path / "hot"
    second, made_in = trim.shared_trim(*write_inputs(hot, 60, 1.9), hot, hot / "table.txt", store)
    assert len(made) == 1 and made_in == str(cold.resolve())
    assert first == second and first["cal_code"] == 17
    assert (cold / "table.txt").read_text() == (hot / "table.txt").read_text()
    # another process corner is another trim
    ss = tmp_path / "ss"
    trim.shared_trim(*write_inputs(ss, 0, 1.7, model="ss"), ss, ss / "table.txt", store)
    assert len(made) == 2


def test_trim_key_follows_the_cells_and_the_models_only(tmp_path):
    base = trim.trim_key(*write_inputs(tmp_path / "a", 0, 1.7))
    assert trim.trim_key(*write_inputs(tmp_path / "b", 60, 1.9)) == base
    assert trim.trim_key(*write_inputs(tmp_path / "c", 0, 1.7, model="ff")) != base
    header, cells = write_inputs(tmp_path / "d", 0, 1.7)
    cells.write_text(".subckt column_core a b c\n.ends\n")
    assert trim.trim_key(header, cells) != base
    with pytest.raises(trim.TrimError):
        trim.trim_key(tmp_path / "none.spice", cells)


def test_garbled_trim_record_fails(tmp_path):
    header, cells = write_inputs(tmp_path / "a", 0, 1.7)
    store = tmp_path / "store"
    store.mkdir()
    key = trim.trim_key(header, cells)
    (store / f"{key}.txt").write_text("0 16 0.0 0.0\n")
    (store / f"{key}.json").write_text("{not json")
    with pytest.raises(trim.TrimError):
        trim.shared_trim(header, cells, tmp_path / "a", tmp_path / "a" / "t.txt", store)
