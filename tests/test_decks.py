import pytest

from skybisar import array_netlist, decks, spice, trim_offset_known_answer

NETLIST = """* cells
.subckt preamp in_p in_n out_p out_n vdd vss
xpair_p out_n gate_p tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.18 as=23.2 ad=23.2 ps=160.58 pd=160.58
xpair_n out_p gate_n tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.18 as=23.2 ad=23.2 ps=160.58 pd=160.58
xload out_p out_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends preamp
.subckt latch a b q vdd vss
r1 a q 1k
.ends latch
"""


def test_a_copy_replaces_its_own_cell_only():
    copy = ".subckt latch a b q vdd vss\nr1 a q 2k\n.ends latch\n"
    swapped = decks.replace_cell(NETLIST, copy)
    assert "r1 a q 2k" in swapped and "r1 a q 1k" not in swapped
    assert swapped.split(".subckt latch")[0] == NETLIST.split(".subckt latch")[0]


def test_a_copy_with_other_ports_or_two_cells_is_refused():
    with pytest.raises(array_netlist.NetlistError):
        decks.replace_cell(NETLIST, ".subckt latch a b q vdd vss sleep\nr1 a q 2k\n.ends latch\n")
    with pytest.raises(array_netlist.NetlistError):
        decks.replace_cell(NETLIST, ".subckt latch a b q vdd vss\n.ends latch\n.subckt x a\n.ends x\n")
    with pytest.raises(array_netlist.NetlistError):
        decks.replace_cell(NETLIST, ".subckt other a\n.ends other\n")


EXTRACTED = """.subckt preamp in_p in_n out_p out_n vdd vss
X0 out_p gate_n tail tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=10.58 as=2.9 ps=10.58 w=10 l=0.18
X1 out_n gate_p tail tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=10.58 as=2.9 ps=10.58 w=10 l=0.18
X2 tail gate_n out_p tail sky130_fd_pr__pfet_01v8
+ ad=2.9 pd=10.58 as=2.9 ps=10.58 w=10 l=0.18
X3 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=10.58 as=2.9 ps=10.58 w=10 l=0.18
.ends
"""


def test_unbalanced_pair_widens_one_device():
    text = trim_offset_known_answer.unbalanced(NETLIST, "gate_n", 1.25)
    line = next(line for line in text.splitlines() if line.startswith("xpair_n"))
    assert "w=100 " in line and "as=29 " in line and "ad=29 " in line
    assert "ps=200.6 " in line and line.endswith("pd=200.6")
    assert "xpair_p out_n gate_p tail tail sky130_fd_pr__pfet_01v8 w=80 " in text
    assert "xload out_p out_p vss vss sky130_fd_pr__nfet_01v8 w=4 " in text


def test_unbalanced_pair_widens_every_finger_of_the_side_by_its_nets():
    lines = trim_offset_known_answer.unbalanced(EXTRACTED, "gate_p", 1.5).splitlines()
    assert lines[2] == "X1 out_n gate_p tail tail sky130_fd_pr__pfet_01v8 ad=4.35 pd=20.58 as=4.35 ps=20.58 w=15 l=0.18"
    lines = trim_offset_known_answer.unbalanced(EXTRACTED, "gate_n", 1.5).splitlines()
    assert [line.split()[0] for line in lines if "w=15 " in line] == ["X0", "X2"]
    assert lines[4].endswith("w=10 l=0.18")


def test_unbalanced_pair_needs_the_device_and_its_sizes():
    with pytest.raises(spice.SimulationError):
        trim_offset_known_answer.unbalanced(NETLIST.replace("gate_n", "gate_x"), "gate_n", 1.25)
    with pytest.raises(spice.SimulationError):
        trim_offset_known_answer.unbalanced(NETLIST.replace(" as=23.2 ad=23.2", "", 1), "gate_p", 1.25)
