import re
import sys

import numpy as np

from skybisar import decks, spice, trim

CODES = 1024
FREQUENCY = 10e6  # the off reset switches leak far below the array's susceptance here
DRIVE_OHM = 100
LSB_ROUTE_F = decks.LSB_ROUTE_F
TOP_ROUTE_F = 10e-15  # array edge to the preamplifier, the top level's estimate
WEIGHT = re.compile(r"^weight\s+([pn])(\d+)\s*=\s*(\S+)\s*$")


class ArrayError(ValueError):
    pass


# WEIGHTS TO DNL
def bit_weights(weights):
    """The ten bit weights of the canonical assembly from 18 component weights in index order."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (len(trim.NAMES),) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ArrayError(f"expected {len(trim.NAMES)} positive weights, got {weights!r}")
    index = trim.INDEX
    bits = [weights[index["P0"]], weights[index["P1"]], weights[index["P2"]], weights[index["P3"]]]
    for k in range(4, 10):
        bits.append(weights[index[f"P{k}"]] + weights[index[f"S{k - 4}"]])
    return np.array(bits)


def code_weights(bits):
    codes = np.arange(CODES)
    return np.array([sum(bits[k] for k in range(10) if (code >> k) & 1) for code in codes])


def dnl(bits):
    """DNL of codes 1 to 1023 in LSB of the end-point line."""
    levels = code_weights(bits)
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    return np.diff(levels) / lsb - 1


def worst(values):
    """Index and value of the largest magnitude; the first one wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ArrayError("no finite values to pick a worst from")
    position = int(np.argmax(np.abs(values)))
    return position, float(values[position])


def bridge_error(weights):
    """7 delta in LSB: the LSB section's P0 to P2 against 7/8 of the mean MSB-section unit."""
    weights = np.asarray(weights, dtype=float)
    msb = sum(weights[trim.INDEX[name]] for name in trim.TRIMMED) / trim.MEASURED_UNITS
    section = sum(weights[trim.INDEX[name]] for name in ("P0", "P1", "P2"))
    return section / (msb / trim.LSB_PER_UNIT) - 7


def parse_weights(log):
    """Component weights of both arrays from the deck's log, in component index order."""
    found = {"p": {}, "n": {}}
    for line in log.splitlines():
        match = WEIGHT.match(line.strip())
        if not match:
            continue
        side, index, text = match.group(1), int(match.group(2)), match.group(3)
        try:
            value = float(text)
        except ValueError as error:
            raise ArrayError(f"unreadable weight line '{line.strip()}'") from error
        if index >= len(trim.NAMES) or index in found[side]:
            raise ArrayError(f"unexpected weight line '{line.strip()}'")
        found[side][index] = value
    result = {}
    for side, values in found.items():
        missing = [k for k in range(len(trim.NAMES)) if k not in values]
        if missing:
            raise ArrayError(f"no weight printed for {side}{missing[0]} ({len(missing)} missing)")
        result[side] = np.array([values[k] for k in range(len(trim.NAMES))])
    return result["p"], result["n"]


# DECK
def deck(header, netlist):
    plates = [f"{side}{k}" for side in "pn" for k in range(len(trim.NAMES))]
    lines = [
        "cdac_array component weights",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.ROOT / 'cells' / 'top_switch.spice'}",
        "",
        "xdut top_p top_n lsb_p lsb_n " + " ".join(plates) + " 0 cdac_array",
        "",
        "* BIAS, RESET HELD OPEN",
        "vdd vdd 0 {vdd}",
        "vref_source vref_s 0 {vref}",
        "rvref vref_s vref 50",
        "vcm_source vcm_s 0 0.6",
        "rvcm vcm_s vcm 50",
        "vlsb_source vlsb_s 0 0.3",
        "rvlsb vlsb_s vlsb 50",
        "xreset top_p top_n lsb_p lsb_n vcm vlsb vref 0 vdd 0 top_switch",
        "",
        "* LOADS AS IN THE CONVERTER",
        "xcouple_p top_p gate_p sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6",
        "xcouple_n top_n gate_n sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6",
        "rgate_p gate_p vcm 1meg",
        "rgate_n gate_n vcm 1meg",
        f"croute_top_p top_p 0 {TOP_ROUTE_F:.3e}",
        f"croute_top_n top_n 0 {TOP_ROUTE_F:.3e}",
        f"croute_lsb_p lsb_p 0 {LSB_ROUTE_F:.3e}",
        f"croute_lsb_n lsb_n 0 {LSB_ROUTE_F:.3e}",
        "",
        "* DRIVERS",
    ]
    for plate in plates:
        lines.append(f"vdrive_{plate} {plate}_s 0 dc 0 ac 0")
        lines.append(f"rdrive_{plate} {plate}_s {plate} {DRIVE_OHM}")
    lines += ["", ".control"]
    for plate in plates:
        top = "top_p" if plate[0] == "p" else "top_n"
        lines += [
            f"alter @vdrive_{plate}[acmag] = 1",
            f"ac lin 1 {FREQUENCY:.3e} {FREQUENCY:.3e}",
            f"let share = mag(v({top}))",
            f'echo "weight {plate} = $&share"',
            f"alter @vdrive_{plate}[acmag] = 0",
            "destroy",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    folder = spice.run_folder()
    header, netlist = spice.signoff_files()
    log = spice.run(deck(header, netlist), folder, "array", timeout_s=600)
    weight_p, weight_n = parse_weights(log)
    weights = weight_p + weight_n

    print(f"{'component':9s} {'P weight':>10s} {'N weight':>10s} {'units':>8s}")
    unit = sum(weights[trim.INDEX[name]] for name in trim.TRIMMED) / trim.MEASURED_UNITS
    for index, name in enumerate(trim.NAMES):
        print(f"{name:9s} {weight_p[index]:10.6f} {weight_n[index]:10.6f} {weights[index] / unit:8.4f}")
    values = dnl(bit_weights(weights))
    position, value = worst(values)
    print(f"worst step: code {position} to {position + 1}")
    print(f"bridge_error_p_lsb = {bridge_error(weight_p):.4f}")
    print(f"bridge_error_n_lsb = {bridge_error(weight_n):.4f}")
    print(f"bridge_error_lsb = {bridge_error(weights):.4f}")
    print(f"dnl_lsb = {abs(value):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ArrayError) as error:
        print(f"array bench failed: {error}", file=sys.stderr)
        sys.exit(1)
