import argparse
import re
import sys

from skybisar import array_netlist, codes, decks, spice, trim, trim_bench

ARRAY_COPY = spice.ROOT / "tests" / "cases" / "cdac_array_known_answer.spice"
PLAN = ("P4", "P7", "P8")  # a level-1 difference, the planted 2 LSB and its successor
PLANTED = "P7"
LEAST_PLANTED_LSB = 1.0
# With the gate_n side 34 % wider the comparator offset bench reads -18.41 mV at tt with nominal
# devices on the drawn preamplifier, beyond the 64-sample mean (+0.80 mV) less 5 sigma (3.45 mV) and
# about 8.7 LSB at the input. The pair's 5 um fingers stay below 7 um, the next width bin of the model.
GATE = "gate_n"
DRAIN = {"gate_n": "out_p", "gate_p": "out_n"}
PAIR_RATIO = 1.34
LEAST_OFFSET_MV = 15.0
SIZE = re.compile(r"\b(w|as|ad|ps|pd)=([-+0-9.eE]+)", re.IGNORECASE)


def unbalanced(netlist, gate=GATE, ratio=PAIR_RATIO):
    """The netlist with one side of the preamplifier's input pair widened by ratio, junctions to suit.

    The side is found by its nets, the PMOS on the gate node with the output on one diffusion, so that
    the schematic and its extraction (renumbered devices, the pair drawn as fingers) are widened alike."""
    start, end = array_netlist.subcircuit_span(netlist, "preamp")
    lines = array_netlist.logical_lines(netlist[start:end])
    widened = 0
    for k, line in enumerate(lines):
        fields = line.split()
        positional = [field for field in fields[1:] if "=" not in field]
        if fields[0][0].lower() not in "xm" or len(positional) != 5 or "pfet" not in positional[4].lower():
            continue
        # Extraction names either diffusion of a finger first.
        ends, device_gate = {positional[0].lower(), positional[2].lower()}, positional[1].lower()
        if device_gate != gate or DRAIN[gate] not in ends:
            continue
        sizes = {key.lower(): float(value) for key, value in SIZE.findall(line)}
        if set(sizes) != {"w", "as", "ad", "ps", "pd"}:
            raise spice.SimulationError(f"the {gate} device lacks one of w, as, ad, ps and pd: '{line}'")
        added = sizes["w"] * (ratio - 1)
        scaled = {"w": sizes["w"] * ratio, "as": sizes["as"] * ratio, "ad": sizes["ad"] * ratio,
                  "ps": sizes["ps"] + 2 * added, "pd": sizes["pd"] + 2 * added}
        lines[k] = SIZE.sub(lambda match: f"{match.group(1)}={scaled[match.group(1).lower()]:.4g}", line)
        widened += 1
    if not widened:
        raise spice.SimulationError(f"the preamp holds no PMOS from {DRAIN[gate]} to {gate}")
    return netlist[:start] + "\n".join(lines) + netlist[end:]


def main():
    parser = argparse.ArgumentParser(description="Trim with a planted comparator offset and array error.")
    parser.add_argument("--gate", choices=("gate_n", "gate_p"), default=GATE,
                        help="the side widened, by its gate node; gate_p plants the offset with the other sign")
    args = parser.parse_args()
    folder = spice.run_folder()
    header = spice.signoff_files()[0]

    # BENCH COPY: PLANTED ARRAY AND UNBALANCED PAIR
    netlist = trim_bench.swapped_netlist(folder, ARRAY_COPY)
    netlist.write_text(unbalanced(netlist.read_text(), args.gate))

    # PLANTED OFFSET, COMPARATOR OFFSET BENCH
    offset_mv, = spice.require(decks.run_bench("comparator_offset", folder, header, netlist), ["offset_mv"],
                               "comparator_offset on the unbalanced preamplifier (trip point beyond 20 mV?)")
    if abs(offset_mv) < LEAST_OFFSET_MV:
        raise trim.TrimError(f"the unbalanced preamplifier reads {offset_mv:+.2f} mV, less than the "
                             f"{LEAST_OFFSET_MV:g} mV that this case plants at tt")

    # TRIM
    plan = [d for d in trim.differences() if d.component in PLAN]
    trim_run = trim_bench.run(plan, folder, "offset_known_answer", netlist,
                              "skybisar trim bench with a planted comparator offset and array error")
    measured, reference = trim_bench.known_answer(plan, trim_run, PLANTED, LEAST_PLANTED_LSB, ARRAY_COPY.name)

    print(f"note: {ARRAY_COPY.name} replaces cdac_array and the preamp's pair device on {args.gate} is "
          f"{PAIR_RATIO:.4f} times its width; the other cells are those of the run")
    trim_bench.print_known_answer(plan, trim_run, measured, reference, PLANTED)
    print(f"planted_offset_mv = {offset_mv:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, codes.MeasurementError, trim.TrimError) as error:
        print(f"offset known-answer trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
