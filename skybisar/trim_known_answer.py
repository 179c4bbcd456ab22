import sys

from skybisar import codes, spice, trim, trim_bench

ARRAY_COPY = spice.ROOT / "tests" / "cases" / "cdac_array_known_answer.spice"
PLANTED = "P7"
OTHERS = ("S3", "P8")  # S3 shares P7's predecessors; P8 is measured against P7
LEAST_PLANTED_LSB = 1.0


def main():
    folder = spice.run_folder()
    plan = [d for d in trim.differences() if d.component in (PLANTED,) + OTHERS]
    netlist = trim_bench.swapped_netlist(folder, ARRAY_COPY)
    trim_run = trim_bench.run(plan, folder, "known_answer", netlist,
                              "skybisar trim bench on an array with a planted error")
    measured, reference = trim_bench.known_answer(plan, trim_run, PLANTED, LEAST_PLANTED_LSB, ARRAY_COPY.name)

    print(f"note: {ARRAY_COPY.name} replaces cdac_array; the other cells are those of the run")
    trim_bench.print_known_answer(plan, trim_run, measured, reference, PLANTED)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, codes.MeasurementError, trim.TrimError) as error:
        print(f"known-answer trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
