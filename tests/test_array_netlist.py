import pytest

from skybisar import array_netlist, spice, trim, trim_bench

UNIT = 9.26e-15
SCHEMATIC = (spice.ROOT / "cells" / "cdac_array.spice").read_text()


def extracted_style(text):
    """The schematic renamed as Magic names its devices, with couplings added before .ends."""
    lines = []
    count = 0
    for line in text.splitlines():
        if line.lower().startswith("x"):
            fields = line.split("$")[0].split()
            lines.append(f"X{count} {fields[1]} {fields[2]} {array_netlist.MIM_MODEL} l=2 w=2")
            count += 1
        elif line.startswith(".ends"):
            lines += ["Cw0 p11 top_p 1f", "Cw1 top_p lsb_p 0.5f", "Cw2 lsb_p untied_substrate 0.2f",
                      "Cw3 lsb_p p3 0.1f", "Cw4 p13 vss 3f", "Cw5 lsb_n top_n 0.4f",
                      "Rsubstrate untied_substrate 0 1m", line]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def unit_values(array, extra=None):
    values = {name: UNIT for name in array_netlist.mim_names(array)}
    values.update(extra or {})
    return values


def log_text(values, wires=(1e-15, 1e-15)):
    lines = [f"@c.xsar.xarray.{name}.c1[capacitance] = {value:.6e}" for name, value in values.items()]
    lines += [f"lsb_wire_{side}_f = {wire:.6e}" for side, wire in zip(array_netlist.SIDES, wires)]
    return "\n".join(lines) + "\n"


def test_schematic_groups_by_bottom_plate():
    array = array_netlist.read_array(SCHEMATIC)
    for side in array_netlist.SIDES:
        values = array_netlist.side_values(array, unit_values(array), side)
        assert values.components["P9"] == pytest.approx(32 * UNIT)
        assert values.components["P2"] == pytest.approx(4 * UNIT)
        assert values.components["U"] == pytest.approx(UNIT)
        assert values.load == 0
        assert values.bridge == UNIT  # one device, given the unit value here
    assert len(array_netlist.mim_names(array)) == 2 * (136 + 1)


def test_extracted_couplings_go_to_their_groups():
    array = array_netlist.read_array(extracted_style(SCHEMATIC))
    values = unit_values(array)
    plain = array_netlist.side_values(array_netlist.read_array(extracted_style(SCHEMATIC)), values, "n")
    p_side = array_netlist.side_values(array, values, "p")
    assert p_side.components["P7"] == pytest.approx(8 * UNIT + 1e-15)
    assert p_side.components["P2"] == pytest.approx(4 * UNIT + 0.1e-15)
    assert p_side.components["P8"] == pytest.approx(16 * UNIT)  # its strap to vss is no weight
    assert p_side.bridge == pytest.approx(values["x8"] + 0.5e-15)
    assert p_side.load == pytest.approx(0.2e-15)
    assert plain.bridge == pytest.approx(values["x8"] + 0.4e-15) and plain.load == 0


@pytest.mark.parametrize("side, other", [("p", "n"), ("n", "p")])
def test_unequal_arrays_give_their_mean(side, other):
    array = array_netlist.read_array(SCHEMATIC)
    planted = {f"x{side}_p7_0": 3 * UNIT}  # two extra units on one array only
    values = unit_values(array, planted)
    netlist_reference = trim_bench.reference(log_text(values), array)
    lsb = netlist_reference.lsb[side]
    assert netlist_reference.differences["P7"] == pytest.approx(UNIT / lsb, rel=1e-6)  # 2 units over 2 arrays
    assert netlist_reference.differences["P8"] == pytest.approx(-UNIT / lsb, rel=1e-6)
    assert netlist_reference.differences["S3"] == pytest.approx(0, abs=1e-9)
    assert netlist_reference.sides[other].components["P7"] == pytest.approx(8 * UNIT)


def test_lsb_weight_takes_both_nodes_and_their_loads():
    array = array_netlist.read_array(SCHEMATIC)
    values = unit_values(array)
    light = trim_bench.reference(log_text(values, (0.0, 0.0)), array)
    heavy_n = trim_bench.reference(log_text(values, (0.0, 8e-15)), array)
    heavy_p = trim_bench.reference(log_text(values, (8e-15, 0.0)), array)
    assert heavy_n.lsb["n"] < light.lsb["n"] and heavy_n.lsb["p"] == light.lsb["p"]
    assert heavy_p.lsb == {"p": heavy_n.lsb["n"], "n": heavy_n.lsb["p"]}
    planted = trim_bench.reference(log_text(unit_values(array, {"xp_p7_0": 2 * UNIT, "xn_p7_0": 2 * UNIT})), array)
    assert planted.differences["P7"] == pytest.approx(UNIT / planted.lsb["p"], rel=1e-6)


def test_missing_capacitance_print_fails():
    array = array_netlist.read_array(SCHEMATIC)
    values = unit_values(array)
    del values["xn_s4_3"]
    with pytest.raises(spice.SimulationError):
        trim_bench.reference(log_text(values), array)
    with pytest.raises(spice.SimulationError):
        trim_bench.reference(log_text(unit_values(array)).replace("lsb_wire_n_f", "lsb_wire_x"), array)


@pytest.mark.parametrize("old, new", [
    ("xp_p7_3 top_p p11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ unit\n", ""),  # a unit lost
    ("xn_bridge lsb_n top_n", "xn_bridge lsb_n"),  # a net lost
    ("xp_s3_2 top_p p12", "xp_s3_2 top_p p13"),  # a unit on the wrong plate
    ("xp_s3_2 top_p p12", "xp_s3_2 lsb_p p12"),  # a unit on the wrong node
    (".ends", "r1 lsb_p vss 1k\n.ends"),
    (".ends", "r2 lsb_p 0 1m\n.ends"),
    (".ends", "cw9 lsb_p vss x1f\n.ends"),
    (".ends", ""),
    ("n16 n17 vss", "n16 n17 vss extra"),
    (".subckt cdac_array", ".subckt cdac_other"),
])
def test_garbled_or_missing_lines_fail(old, new):
    assert old in SCHEMATIC
    text = SCHEMATIC.replace(old, new, 1)
    with pytest.raises(spice.SimulationError):
        array = array_netlist.read_array(text)
        for side in array_netlist.SIDES:
            array_netlist.side_values(array, unit_values(array), side)


@pytest.mark.parametrize("text, farad", [("0.68f", 0.68e-15), ("6.8e-16", 6.8e-16), ("1.2fF", 1.2e-15),
                                         ("2p", 2e-12), ("1meg", 1e6), ("3", 3.0)])
def test_spice_numbers(text, farad):
    assert array_netlist.value(text) == pytest.approx(farad)


def test_unreadable_number_fails():
    with pytest.raises(array_netlist.NetlistError):
        array_netlist.value("f1")


def test_replace_keeps_the_rest_of_the_netlist():
    netlist = "* cells\n.subckt other a b\nr1 a b 1k\n.ends\n" + SCHEMATIC + ".subckt last c\n.ends last\n"
    copy = SCHEMATIC.replace("xp_p7_0 top_p p11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
                             "xp_p7_0 top_p p11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.5")
    swapped = array_netlist.replace_array(netlist, copy)
    assert swapped.startswith("* cells\n.subckt other a b\nr1 a b 1k\n.ends\n")
    assert swapped.endswith(".subckt last c\n.ends last\n")
    assert "l=2.5" in swapped and swapped.count(".subckt cdac_array") == 1
    with pytest.raises(spice.SimulationError):
        array_netlist.replace_array(netlist, "* nothing here\n")


@pytest.mark.parametrize("errors, expected", [
    ({"P4": 0.1, "S0": -0.4, "P5": 0.3}, ("S0", -0.4)),
    ({"P5": 0.3, "S0": -0.4, "P4": 0.1}, ("S0", -0.4)),
    ({"P4": -0.2, "S0": 0.5}, ("S0", 0.5)),
    ({"S0": 0.5, "P4": -0.2}, ("S0", 0.5)),
])
def test_worst_in_either_order(errors, expected):
    assert trim.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(trim.TrimError):
        trim.worst({})


def settle_log(first, last):
    lines = []
    for node in trim_bench.SETTLED:
        lines.append(f"{node}_first_v = {first.get(node, 0.6):.6f}")
        lines.append(f"{node}_last_v = {last.get(node, 0.6):.6f}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, last", [({"vcm": 0.6}, {"vcm": 0.615}), ({"vcm": 0.615}, {"vcm": 0.6}),
                                         ({"vbias": 0.72}, {"vbias": 0.74})])
def test_a_start_that_drifts_fails(first, last):
    with pytest.raises(spice.SimulationError):
        trim_bench.check_settled(settle_log(first, last))


def test_a_settled_start_passes_and_a_missing_level_fails():
    drift = trim_bench.check_settled(settle_log({"top_p": 0.605}, {"top_p": 0.6}))
    assert drift["top_p"] == pytest.approx(5e-3)
    with pytest.raises(spice.SimulationError):
        trim_bench.check_settled(settle_log({}, {}).replace("vlsb_last_v", "vlsb_later"))
