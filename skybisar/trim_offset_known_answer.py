import argparse
import re
import sys

from skybisar import array_netlist, codes, decks, spice, trim, trim_bench

ARRAY_COPY = spice.ROOT / "tests" / "cases" / "cdac_array_known_answer.spice"
PLAN = ("P4", "P7", "P8")  # a level-1 difference, the planted 2 LSB and its successor
PLANTED = "P7"
LEAST_PLANTED_LSB = 1.0
# With xpair_n 26 % wider than xpair_p the comparator offset bench reads -18.55 mV at tt with nominal
# devices. That is the 64-sample mean (-1.03 mV) less 5.05 sigma (3.47 mV), about 8.8 LSB at the input.
PAIR = "xpair_n"
PAIR_RATIO = 100.9 / 80
LEAST_OFFSET_MV = 15.0
SIZE = re.compile(r"\b(w|as|ad|ps|pd)=([-+0-9.eE]+)", re.IGNORECASE)


def unbalanced(netlist, device=PAIR, ratio=PAIR_RATIO):
    """The netlist with one device of the preamplifier's input pair widened by ratio, junctions to suit."""
    start, end = array_netlist.subcircuit_span(netlist, "preamp")
    lines = netlist[start:end].split("\n")
    found = [k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == device]
    if len(found) != 1:
        raise spice.SimulationError(f"the preamp holds {len(found)} devices named {device}, expected one")
    line = lines[found[0]]
    sizes = {key.lower(): float(value) for key, value in SIZE.findall(line)}
    if set(sizes) != {"w", "as", "ad", "ps", "pd"}:
        raise spice.SimulationError(f"{device} lacks one of w, as, ad, ps and pd: '{line}'")
    added = sizes["w"] * (ratio - 1)
    scaled = {"w": sizes["w"] * ratio, "as": sizes["as"] * ratio, "ad": sizes["ad"] * ratio,
              "ps": sizes["ps"] + 2 * added, "pd": sizes["pd"] + 2 * added}
    lines[found[0]] = SIZE.sub(lambda match: f"{match.group(1)}={scaled[match.group(1).lower()]:.4g}", line)
    return netlist[:start] + "\n".join(lines) + netlist[end:]


def main():
    parser = argparse.ArgumentParser(description="Trim with a planted comparator offset and array error.")
    parser.add_argument("--pair", choices=("xpair_n", "xpair_p"), default=PAIR,
                        help="the device widened; xpair_p plants the offset with the other sign")
    args = parser.parse_args()
    folder = spice.run_folder()
    header = spice.signoff_files()[0]

    # BENCH COPY: PLANTED ARRAY AND UNBALANCED PAIR
    netlist = trim_bench.swapped_netlist(folder, ARRAY_COPY)
    netlist.write_text(unbalanced(netlist.read_text(), args.pair))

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

    print(f"note: {ARRAY_COPY.name} replaces cdac_array and {args.pair} of the preamp is {PAIR_RATIO:.4f} times "
          "its width; the other cells are those of the run")
    trim_bench.print_known_answer(plan, trim_run, measured, reference, PLANTED)
    print(f"planted_offset_mv = {offset_mv:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, codes.MeasurementError, trim.TrimError) as error:
        print(f"offset known-answer trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
