import re
from dataclasses import dataclass, field

from skybisar import spice, trim

SUBCIRCUIT = "cdac_array"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SIDES = ("p", "n")
PORTS = (["top_p", "top_n", "lsb_p", "lsb_n"] + [f"p{k}" for k in range(18)] + [f"n{k}" for k in range(18)]
         + ["vss"])
SECTION = ("T", "P0", "P1", "P2")  # components on the LSB node
UNITS = {"T": 1, "P0": 1, "P1": 2, "P2": 4, **trim.UNITS}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(spice.SimulationError):
    pass


@dataclass(frozen=True)
class Mim:
    name: str
    top: str  # first terminal (c0, the capm plate in an extraction)
    bottom: str


@dataclass(frozen=True)
class Coupling:
    name: str
    first: str
    second: str
    farad: float


@dataclass
class Array:
    ports: list
    mims: list = field(default_factory=list)
    couplings: list = field(default_factory=list)


@dataclass
class Side:
    """One array's capacitances in farad, by component name, with its bridge and LSB-node load."""
    components: dict
    bridge: float
    load: float  # LSB node to nets other than top and LSB plates, inside the array
    units: dict  # MIM names by component, for the printout


def value(text):
    """A SPICE number with an optional scale suffix and unit (0.68f, 6.8e-16, 1.2fF)."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: '{raw.strip()}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_span(text, name=SUBCIRCUIT):
    """Start and end offsets of '.subckt name' through its '.ends' line."""
    start = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s", text)
    if not start:
        raise NetlistError(f"no .subckt {name} in the netlist")
    end = re.compile(r"(?im)^\s*\.ends\b.*$").search(text, start.end())
    if not end:
        raise NetlistError(f".subckt {name} has no .ends")
    return start.start(), end.end()


def read_array(text, name=SUBCIRCUIT):
    start, end = subcircuit_span(text, name)
    lines = logical_lines(text[start:end])
    ports = [port.lower() for port in lines[0].split()[2:]]
    if ports != PORTS:
        raise NetlistError(f"{name} ports are {' '.join(ports)}, expected {' '.join(PORTS)}")
    array = Array(ports)
    for line in lines[1:-1]:
        fields = line.lower().split()
        kind = fields[0][0]
        if kind == "x":
            positional = [f for f in fields[1:] if "=" not in f]
            if len(positional) != 3 or positional[2] != MIM_MODEL:
                raise NetlistError(f"unexpected subcircuit line in {name}: '{line}'")
            array.mims.append(Mim(fields[0], positional[0], positional[1]))
        elif kind == "c":
            positional = [f for f in fields[1:] if "=" not in f]
            if len(positional) != 3:
                raise NetlistError(f"unreadable capacitor line in {name}: '{line}'")
            array.couplings.append(Coupling(fields[0], positional[0], positional[1], value(positional[2])))
        elif kind == "r" and len(fields) >= 4 and "0" in fields[1:3] and not set(fields[1:3]) & set(PORTS):
            continue  # substrate tie of the extraction
        else:
            raise NetlistError(f"unexpected element in {name}: '{line}'")
    if not array.mims:
        raise NetlistError(f"{name} holds no {MIM_MODEL} devices")
    return array


def classify(nets, side):
    """Component name, 'bridge', or None for a pair of nets on one array."""
    top, lsb = f"top_{side}", f"lsb_{side}"
    for index, component in enumerate(trim.NAMES):
        own = lsb if component in SECTION else top
        if nets == {own, f"{side}{index}"}:
            return component
    if nets == {lsb, top}:
        return "bridge"
    return None


def side_values(array, capacitance, side):
    """Group MIM devices by bottom-plate net and add each net's coupling to its own top node."""
    components = {name: 0.0 for name in trim.NAMES}
    units = {name: [] for name in trim.NAMES}
    bridge = 0.0
    bridges = 0
    own = {f"top_{side}", f"lsb_{side}"} | {f"{side}{k}" for k in range(18)}
    for mim in array.mims:
        nets = {mim.top, mim.bottom}
        group = classify(nets, side)
        if group is None:
            if nets & own:
                raise NetlistError(f"{mim.name} joins {mim.top} and {mim.bottom}, which no component does")
            continue
        if mim.name not in capacitance:
            raise NetlistError(f"no capacitance printed for {mim.name}")
        if group == "bridge":
            bridge += capacitance[mim.name]
            bridges += 1
        else:
            components[group] += capacitance[mim.name]
            units[group].append(mim.name)

    load = 0.0
    for coupling in array.couplings:
        nets = {coupling.first, coupling.second}
        group = classify(nets, side)
        if group == "bridge":
            bridge += coupling.farad
        elif group is not None:
            components[group] += coupling.farad
        elif f"lsb_{side}" in nets:
            load += coupling.farad

    if bridges == 0:
        raise NetlistError(f"no bridge between lsb_{side} and top_{side}")
    for name, members in units.items():
        if len(members) != UNITS[name]:
            raise NetlistError(f"{name} of the {side.upper()} array has {len(members)} units, expected {UNITS[name]}")
    return Side(components, bridge, load, units)


def mim_names(array):
    """Every MIM device except dummies, whose plates both sit on vss."""
    return [mim.name for mim in array.mims if {mim.top, mim.bottom} != {"vss"}]


def replace_array(netlist, array_text, name=SUBCIRCUIT):
    """The netlist with its own subcircuit 'name' swapped for the one in array_text."""
    start, end = subcircuit_span(netlist, name)
    copy_start, copy_end = subcircuit_span(array_text, name)
    read_array(array_text, name)
    return netlist[:start] + array_text[copy_start:copy_end] + netlist[end:]
