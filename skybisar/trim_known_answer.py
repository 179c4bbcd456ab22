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
    results = trim_run.results
    reference = trim_bench.reference(trim_run.log, trim_run.array).differences
    measured = {d.component: trim.measured_difference(results[d.component][1], results[d.component][-1], d)
                for d in plan}
    if abs(reference[PLANTED]) < LEAST_PLANTED_LSB:
        raise trim.TrimError(f"{PLANTED} differs by {reference[PLANTED]:+.3f} LSB in {ARRAY_COPY.name}: "
                             "the copy holds no planted error")

    print(f"note: {ARRAY_COPY.name} replaces cdac_array; the other cells are those of the run")
    print(f"{'component':9s} {'search +':>8s} {'search -':>8s} {'measured':>9s} {'netlist':>9s}")
    for difference in plan:
        name = difference.component
        plus, minus = (trim.search_value(results[name][p], difference) for p in (1, -1))
        print(f"{name:9s} {plus:8.1f} {minus:8.1f} {measured[name]:+9.3f} {reference[name]:+9.3f}")
    worst = trim.worst({d.component: measured[d.component] - reference[d.component] for d in plan})
    print(f"worst difference {worst[0]}")
    trim_bench.print_run(trim_run)
    print(f"max_difference_error_lsb = {abs(worst[1]):.4f}")
    print(f"planted_measured_lsb = {measured[PLANTED]:.4f}")
    print(f"planted_netlist_lsb = {reference[PLANTED]:.4f}")
    print(f"cpu_s = {trim_run.cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, codes.MeasurementError, trim.TrimError) as error:
        print(f"known-answer trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
