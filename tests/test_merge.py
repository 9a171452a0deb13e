# ----------------------------------------------------------------------------
# test_merge.py: parallel fingers of an extracted cell merged into one device
# ----------------------------------------------------------------------------
import pytest

from ibara_column.merge_parallel import MergeError, merge, merge_cell

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def test_fingers_drawn_either_way_round_merge_with_their_areas_on_their_nets():
    lines = [f"X0 VDD g x VDD {PFET} ad=2 pd=10 as=6 ps=30 w=20 l=0.5",
             f"X1 x g VDD VDD {PFET} ad=4 pd=20 as=2 ps=10 w=20 l=0.5"]
    (line,) = merge(lines)
    tokens = line.split()
    params = dict(token.split("=") for token in tokens[6:])
    drain, source = tokens[1], tokens[3]
    assert {drain, source} == {"VDD", "x"}
    # VDD carries 2 + 2 um2 over two fingers, x carries 6 + 4
    area = {drain: float(params["ad"]), source: float(params["as"])}
    assert area["VDD"] == pytest.approx(2.0)
    assert area["x"] == pytest.approx(5.0)
    assert params["m"] == "2" and params["mult"] == "2"
    assert params["w"] == "20" and params["l"] == "0.5"


def test_other_gate_or_size_stays_apart():
    lines = [f"X0 VDD g1 x VDD {PFET} ad=2 pd=10 as=2 ps=10 w=20 l=0.5",
             f"X1 VDD g2 x VDD {PFET} ad=2 pd=10 as=2 ps=10 w=20 l=0.5",
             f"X2 VDD g1 x VDD {PFET} ad=2 pd=10 as=2 ps=10 w=10 l=0.5"]
    merged = merge(lines)
    assert len(merged) == 3
    assert not any(token.startswith(("m=", "mult=")) for line in merged for token in line.split())


def test_capacitors_of_the_kit_get_mf_and_wire_capacitors_add_up():
    lines = ["X0 g IN sky130_fd_pr__cap_mim_m3_1 l=23.3 w=23.3",
             "X1 g IN sky130_fd_pr__cap_mim_m3_1 l=23.3 w=23.3",
             "X2 IN g sky130_fd_pr__cap_mim_m3_1 l=23.3 w=23.3",
             "C0 a b 1f", "C1 b a 2e-15", "C2 a c 3f"]
    merged = merge(lines)
    assert "X0 g IN sky130_fd_pr__cap_mim_m3_1 l=23.3 w=23.3 mf=2 m=2" in merged
    # a capacitor the other way round has its plates on other nets
    assert "X2 IN g sky130_fd_pr__cap_mim_m3_1 l=23.3 w=23.3" in merged
    caps = {line.split()[0]: float(line.split()[3]) for line in merged if line.startswith("C")}
    assert caps["C0"] == pytest.approx(3e-15)
    assert caps["C2"] == pytest.approx(3e-15)


def test_suffixed_areas_and_a_shorted_dummy():
    (line,) = merge([f"X0 VDD VDD VDD VDD {PFET} ad=2.9 pd=20.29 as=1.3108k ps=9.17108k w=20 l=0.5"])
    params = dict(token.split("=") for token in line.split()[6:])
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(2.9 + 1310.8)


def test_refuses_what_it_cannot_read():
    with pytest.raises(MergeError):
        merge([f"X0 VDD g x VDD {PFET} ad=2 pd=10 as=2 ps=10 w=20 l=0.5 m=4"])
    with pytest.raises(MergeError):
        merge([f"X0 VDD g x VDD {PFET} ad=2x pd=10 as=2 ps=10 w=20 l=0.5"])
    with pytest.raises(MergeError):
        merge([f"X0 VDD g x {PFET} w=20 l=0.5"])
    with pytest.raises(MergeError):
        merge_cell(".subckt other a b\n.ends\n", "column_core")
    with pytest.raises(MergeError):
        merge_cell(".subckt column_core a b\nR1 a b 1k\n", "column_core")


def test_only_the_named_cell_is_merged():
    text = "\n".join([".subckt column_core a g", f"X0 a g a a {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=1",
                      f"+ ", f"X1 a g a a {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=1", ".ends",
                      ".subckt servo a g", f"X0 a g a a {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=1",
                      f"X1 a g a a {PFET} ad=1 pd=1 as=1 ps=1 w=1 l=1", ".ends"])
    out = merge_cell(text, "column_core").splitlines()
    core = out[out.index(".subckt column_core a g") + 1:out.index(".ends")]
    assert len(core) == 1 and "m=2" in core[0]
    assert sum(line.startswith("X") for line in out) == 3


def test_schematic_instances_with_expressions_merge_only_when_alike():
    junction = "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2 * (W/nf + 0.29)'"
    lines = [f"XMC2[{index}] c2 VCD s2 VSS {NFET} l=1 w=0.5 nf=1 {junction} mult=1 m=1" for index in range(4)]
    lines.append(f"XMC3 s2 VCD c2 VSS {NFET} l=1 w=0.5 nf=1 {junction} mult=1 m=1")
    out = merge(lines)
    assert len(out) == 2
    merged = next(line for line in out if line.startswith("XMC2"))
    assert merged.split()[1:5] == ["c2", "VCD", "s2", "VSS"]
    assert "mult=4 m=4" in merged and "ad='int((nf+1)/2) * W/nf * 0.29'" in merged
    assert merged.count(" m=") == 1
    # drawn the other way round, it stays its own instance with its text whole
    assert any(line.startswith("XMC3 s2 VCD c2") and "pd='2 * (W/nf + 0.29)'" in line for line in out)
