# ----------------------------------------------------------------------------
# test_column_load.py: COL's load split by part in an extracted core
# ----------------------------------------------------------------------------
import pytest

from ibara_column.column_load import (LoadError, conditions, core_body, gate_coupling, part_of,
                                      split_core, table)

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
CORE = f"""* extracted
.subckt column_core VDD VSS COL SEL1 SEL2
X0 COL SEL1 x1 VDD {PFET} ad=1 pd=5 as=2 ps=10 w=8 l=0.35
X1 x2 SEL2 COL VDD {PFET} ad=2 pd=10 as=1 ps=5 w=8 l=0.35
X2 VSS VBN COL VSS {NFET} ad=3 pd=24 as=3 ps=24 w=12 l=8
X3 VSS COL VSS sky130_fd_pr__res_high_po_0p35 l=300
C0 COL VSS 2f
C1 VSS COL 1f
C2 COL x1 3f
C3 x2 COL 1f
C4 COL net9 0.5f
C5 gate1 gate2 2f
C6 gate0 gate1 1f
C7 gate1 VDD 7f
.ends
"""


def test_parts_are_grouped_by_the_far_net_either_way_round():
    start, end = core_body(CORE)
    lines = CORE.splitlines()[start + 1:end]
    parts = [part_of(line) for line in lines]
    assert parts[:4] == ["cascode drains", "cascode drains", "legs", None]
    assert parts[4:9] == ["wiring to VSS", "wiring to VSS", "wiring to x", "wiring to x",
                          "wiring to other nets"]
    assert parts[9:] == [None, None, None]


def test_split_puts_each_part_behind_its_ammeter_and_leaves_r_col_on_col():
    text, ammeters = split_core(CORE)
    assert list(ammeters) == ["cascode drains", "legs", "wiring to VSS", "wiring to x", "wiring to other nets"]
    assert "X0 COL_cascode_drains SEL1 x1 VDD" in text
    assert "X1 x2 SEL2 COL_cascode_drains VDD" in text
    assert "C1 VSS COL_wiring_to_VSS 1f" in text
    assert "X3 VSS COL VSS sky130_fd_pr__res_high_po_0p35" in text
    assert "vpart0 COL COL_cascode_drains 0" in text
    # the subcircuit's own port keeps its name
    assert ".subckt column_core VDD VSS COL SEL1 SEL2" in text


def test_gate_coupling_sums_other_gates_only():
    assert gate_coupling(CORE, 1) == {"gate2": pytest.approx(2e-15), "gate0": pytest.approx(1e-15)}
    assert gate_coupling(CORE, 2) == {"gate1": pytest.approx(2e-15)}


def test_table_orders_largest_first_and_sums():
    rows = table([("small", 1e-15), ("large", 3e-15)])
    assert rows[0].startswith("large") and "75.0 %" in rows[0]
    assert rows[-1].split()[1] == "4.00"


def test_header_gives_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_cold\n.temp 0\n.param vdd=1.7\n")
    assert conditions(header) == (1.7, 0.0)
    header.write_text("* no conditions\n")
    with pytest.raises(LoadError):
        conditions(header)


def test_missing_or_garbled_input_fails():
    with pytest.raises(LoadError):
        split_core("* nothing\n.subckt other A B\n.ends\n")
    with pytest.raises(LoadError):
        split_core(".subckt column_core COL VSS\nC0 COL VSS 2x\n.ends\n")
    with pytest.raises(LoadError):
        split_core(".subckt column_core COL VSS\nC0 COL VSS 2f\n")
    with pytest.raises(LoadError):
        split_core(".subckt column_core COL VSS\nX3 VSS COL VSS sky130_fd_pr__res_high_po_0p35 l=300\n.ends\n")
    with pytest.raises(LoadError):
        table([])
