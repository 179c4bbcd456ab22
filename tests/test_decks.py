import pytest

from skybisar import array_netlist, decks, spice, trim_offset_known_answer

NETLIST = """* cells
.subckt preamp in_p in_n out_p out_n vdd vss
xpair_p out_n in_p tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.18 as=23.2 ad=23.2 ps=160.58 pd=160.58
xpair_n out_p in_n tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.18 as=23.2 ad=23.2 ps=160.58 pd=160.58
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


def test_unbalanced_pair_widens_one_device():
    text = trim_offset_known_answer.unbalanced(NETLIST, "xpair_n", 1.25)
    line = next(line for line in text.splitlines() if line.startswith("xpair_n"))
    assert "w=100 " in line and "as=29 " in line and "ad=29 " in line
    assert "ps=200.6 " in line and line.endswith("pd=200.6")
    assert "xpair_p out_n in_p tail tail sky130_fd_pr__pfet_01v8 w=80 " in text


def test_unbalanced_pair_needs_the_device_and_its_sizes():
    with pytest.raises(spice.SimulationError):
        trim_offset_known_answer.unbalanced(NETLIST, "xpair_x", 1.25)
    with pytest.raises(spice.SimulationError):
        trim_offset_known_answer.unbalanced(NETLIST.replace(" as=23.2 ad=23.2", "", 1), "xpair_p", 1.25)
