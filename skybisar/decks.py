import re
from pathlib import Path

from skybisar import array_netlist, spice

BENCHES = spice.ROOT / "benches"
LSB_ROUTE_F = 0.5e-15  # array edge to top_switch, the top level's estimate
SWITCH_JUNCTION_F = 0.3e-15  # reset device on each LSB node, from an AC run of the top switch at tt
SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)(.*)$")


# BLOCK DECKS
def with_includes(body, header, netlist):
    """A bench deck with the run's header and cells after its title line."""
    title, _, rest = body.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def run_bench(name, folder, header, netlist, timeout_s=900):
    text = (BENCHES / f"{name}.sp").read_text()
    log = spice.run(with_includes(text, header, netlist), folder, name, timeout_s)
    return spice.figures(log)


# BENCH COPIES OF CELLS
def ports(text, name):
    for match in SUBCKT.finditer(text):
        if match.group(1).lower() == name:
            return match.group(2).lower().split()
    raise array_netlist.NetlistError(f"no .subckt {name}")


def replace_cell(netlist, copy_text):
    """The netlist with the one subcircuit of copy_text in place of its own of that name."""
    names = [match.group(1).lower() for match in SUBCKT.finditer(copy_text)]
    if len(names) != 1:
        raise array_netlist.NetlistError(f"a bench copy holds one subcircuit, this one holds {len(names)}")
    name = names[0]
    if ports(copy_text, name) != ports(netlist, name):
        raise array_netlist.NetlistError(f"the copy of {name} has other ports than the netlist's {name}")
    if name == array_netlist.SUBCIRCUIT:
        array_netlist.read_array(copy_text)
    start, end = array_netlist.subcircuit_span(netlist, name)
    copy_start, copy_end = array_netlist.subcircuit_span(copy_text, name)
    return netlist[:start] + copy_text[copy_start:copy_end] + netlist[end:]


def swapped_netlist(folder, copies):
    """The cells that signoff gives, with each bench copy in place of its cell."""
    text = spice.signoff_files()[1].read_text()
    stems = []
    for copy in copies:
        copy = Path(copy)
        if not copy.is_absolute():
            copy = spice.ROOT / copy
        if not copy.is_file():
            raise spice.SimulationError(f"missing bench copy {copy}")
        text = replace_cell(text, copy.read_text())
        stems.append(copy.stem)
    if not stems:
        raise spice.SimulationError("no bench copy to swap in")
    path = Path(folder) / f"cells_{'_'.join(stems)}.spice"
    path.write_text(text)
    return path
