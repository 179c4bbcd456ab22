import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(?i)^\s*(error|fatal)\b|simulation interrupted|timestep too small|singular matrix")


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def signoff_files():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    return header, netlist


def run_folder():
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_value(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        if default is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(value)


def logic_image():
    image = ROOT / "build" / "rtl" / "sar_logic.vvp"
    if not image.is_file():
        raise SimulationError(f"{image} is missing: run 'make rtl' first")
    return image


def run(deck_text, folder, name, timeout_s):
    """Run one deck in batch mode and return its log; any ngspice failure raises."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice took longer than {timeout_s} s") from error
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    fatal = [line for line in log.splitlines() if FATAL.search(line)]
    if fatal:
        raise SimulationError(f"{name}: {fatal[0].strip()} (see {log_path})")
    return log


def require_logic(log):
    """d_cosim runs on with idle outputs when its image is missing, so the banner is the proof."""
    if "sar_logic_cosim: sar_logic loaded" not in log:
        raise SimulationError("the logic image did not report loading in d_cosim")


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def read_table(path, columns):
    """Read a wrdata file as (time, column...) with exactly the expected column count."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable waveform table {path}: {error}") from error
    # wrdata writes a time column before every vector
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path} has shape {data.shape}, expected {2 * columns} columns")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time is not monotonic")
    return time, data[:, 1::2]
