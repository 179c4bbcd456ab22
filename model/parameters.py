import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from skybisar import array_netlist, decks, spectrum, spice, switch_distortion, trim

UNIT_COUNT = 1000
GEOMETRY = re.compile(r"\b([wl])\s*=\s*(\S+)")
PRINTED = re.compile(r"^@c\.xunit(\d+)\.c1\[capacitance\]\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
LSB_ROUTE_F = decks.LSB_ROUTE_F
SWITCH_JUNCTION_F = decks.SWITCH_JUNCTION_F
SECTION = [trim.INDEX[name] for name in array_netlist.SECTION]  # T, P0, P1, P2 on the LSB node
# Comparator offset at the top plates over 64 mismatch samples at tt (make offset). Each instance draws
# its own from these, because one sample's offset would stand for all 200.
OFFSET_MEAN_TOP_MV = -1.03
OFFSET_SIGMA_TOP_MV = 3.47


class ParameterError(spice.SimulationError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    group: str  # component name or "bridge"
    side: str
    width: float  # um
    length: float


@dataclass
class Extraction:
    """The extracted cdac_array: active MIM devices with their geometry, and the couplings by side."""
    devices: list
    couplings: dict  # side to Side with every MIM at zero, so it holds the couplings alone
    top_load: dict  # side to farad from the top node to nets that are no component of its own
    unit: tuple  # drawn unit (w, l) in um


@dataclass
class MimCorner:
    per_area: float  # F/um^2
    edge: float  # um added to w and l
    unit_sigma: float  # relative, at the drawn unit
    unit_mean: float  # F, mean of the simulated units


# EXTRACTED ARRAY
def microns(text):
    """A MIM size, in um when bare as the kit takes it, or with a scale suffix (2u)."""
    try:
        return float(text)
    except ValueError:
        return array_netlist.value(text) * 1e6


def read_extraction(text):
    array = array_netlist.read_array(text)
    start, end = array_netlist.subcircuit_span(text)
    geometry = {}
    for line in array_netlist.logical_lines(text[start:end]):
        fields = line.lower().split()
        if fields[0].startswith("x") and array_netlist.MIM_MODEL in fields:
            sizes = dict(GEOMETRY.findall(line.lower()))
            if set(sizes) != {"w", "l"}:
                raise ParameterError(f"no w and l on '{line}'")
            geometry[fields[0]] = (microns(sizes["w"]), microns(sizes["l"]))

    devices = []
    for mim in array.mims:
        for side in array_netlist.SIDES:
            group = array_netlist.classify({mim.top, mim.bottom}, side)
            if group is not None:
                width, length = geometry[mim.name]
                devices.append(Device(mim.name, group, side, width, length))
    active = set(array_netlist.mim_names(array))
    if {device.name for device in devices} != active:
        raise ParameterError("some active MIM device of cdac_array belongs to no component or bridge")

    zero = {name: 0.0 for name in active}
    couplings, top_load = {}, {}
    for side in array_netlist.SIDES:
        couplings[side] = array_netlist.side_values(array, zero, side)
        top = f"top_{side}"
        top_load[side] = sum(c.farad for c in array.couplings
                             if top in (c.first, c.second)
                             and array_netlist.classify({c.first, c.second}, side) is None)

    unit = Counter((d.width, d.length) for d in devices if d.group not in ("bridge",)).most_common(1)[0][0]
    return Extraction(devices, couplings, top_load, unit)


# MIM AT THE CORNER
def mim_deck(header, unit):
    """Kit units at the drawn size, with probes that read the corner's MIM parameters."""
    width, length = unit
    lines = [
        "model mim units: mismatch of the drawn unit and the corner's capacitance per area",
        f".include {header}",
        "vplate plate 0 0",
        # Plain capacitors read the kit's corner parameters, which carry no mismatch draw.
        "cprobe_area plate 0 {sw_cap_mim_ca}",
        "cprobe_edge plate 0 {sw_cap_mim_dw}",
    ]
    lines += [f"xunit{k} plate 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}" for k in range(UNIT_COUNT)]
    lines += [".control", "op",
              "let per_area = @cprobe_area[capacitance]",
              "let edge = @cprobe_edge[capacitance]",
              'echo "per_area = $&per_area"',
              'echo "edge = $&edge"']
    lines += [f"print @c.xunit{k}.c1[capacitance]" for k in range(UNIT_COUNT)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mim_corner(folder, header, unit):
    log = spice.run(mim_deck(header, unit), folder, "mim_units", timeout_s=600)
    per_area, edge = spice.require(spice.figures(log), ["per_area", "edge"], "mim_units")
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(UNIT_COUNT)):
        raise ParameterError(f"mim_units printed {len(values)} of {UNIT_COUNT} unit capacitances")
    units = np.array([values[k] for k in range(UNIT_COUNT)])
    edge_um = edge * 1e6
    area = (unit[0] + edge_um) * (unit[1] + edge_um)

    # The units' mean must match the area formula, or the corner was read wrong.
    formula = per_area * area
    if abs(units.mean() / formula - 1) > 2e-3:
        raise ParameterError(f"unit mean {units.mean():.4e} F against {formula:.4e} F from the corner's "
                             "MIM parameters")
    return MimCorner(per_area, edge_um, float(units.std(ddof=1) / units.mean()), float(units.mean()))


def effective_area(device, corner):
    return (device.width + corner.edge) * (device.length + corner.edge)


# BLOCK FIGURES
@dataclass
class Blocks:
    comparator_top_mv: float
    preamp_gain: float
    ktc_top_mv: float
    ktc_gate_mv: float
    input_to_top: float
    top_to_gate: float
    ktc_input_mv: float
    hd2_dbc: float
    hd3_dbc: float
    switch_sndr_db: float
    switch_record: np.ndarray  # differential plate voltage at the sampling instants


def block_figures(folder, header, netlist):
    noise = decks.run_bench("comparator_noise", folder, header, netlist)
    comparator, gain = spice.require(noise, ["input_noise_mv", "preamp_gain"], "comparator_noise")

    ktc = decks.run_bench("ktc_noise", folder, header, netlist)
    ktc_top, ktc_gate, to_top, to_gate, ktc_input = spice.require(
        ktc, ["ktc_top_mv", "ktc_gate_mv", "input_to_top", "top_to_gate", "ktc_input_mv"], "ktc_noise")

    decks.run_bench("switch_distortion", folder, header, netlist)
    vdd = spice.corner_value("vdd")
    time, columns = spice.read_table(folder / switch_distortion.TABLE, 3)
    record = switch_distortion.sample_record(time, columns[:, 0], columns[:, 1], columns[:, 2], vdd)
    result = spectrum.analyse(record, switch_distortion.SIGNAL_BIN)

    return Blocks(comparator, gain, ktc_top, ktc_gate, to_top, to_gate, ktc_input,
                  result["hd2_dbc"], result["hd3_dbc"], result["sndr_db"], record)


def read_netlist():
    header, netlist = spice.signoff_files()
    return header, netlist, read_extraction(Path(netlist).read_text())
