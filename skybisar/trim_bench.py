import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from skybisar import array_netlist, bench, codes, decks, spice, trim

# The run starts from the settled state of the bias taps (see settled_state), so a short reset
# does what the conversion bench's 3 us power-up does.
RESET_LOW = (2e-9, 0.51e-6)
TRIM_LOAD = (0.4e-6, 0.45e-6)
# The logic leaves reset on the third edge after rst_n rises; that edge samples test_mode and the
# next one begins the first t0.
FIRST_TEST_CYCLE = bench.edges_before_release(RESET_LOW) + 3
PARKED_V = 0.6  # both inputs during trim
SETTLE_LIMIT_V = 10e-3  # first test conversion against the last; test conversions alone move vcm a few mV
CAPACITANCE = re.compile(r"^@c\.xsar\.xarray\.(\S+)\.c1\[capacitance\]\s*=\s*([-+0-9.eE]+)")
SETTLED = ["vcm", "vlsb", "vbias", "top_p", "top_n", "lsb_p", "lsb_n"]
PROBED = ["top_p", "top_n", "lsb_p", "lsb_n"]  # extremes printed against the node limits
CODE_BITS = 10


@dataclass
class Reference:
    differences: dict
    sides: dict
    loads: dict
    lsb: dict


@dataclass
class TrimRun:
    results: dict  # component to polarity to code
    offset_code: int
    pedestal: int  # LSB
    log: str
    array: object
    cpu: float  # s, both decks
    extremes: dict  # node to (lowest, highest) in V


def test_start(number):
    return bench.rise(FIRST_TEST_CYCLE + number * bench.TEST_CYCLES)


def result_instant(number):
    return bench.rise(FIRST_TEST_CYCLE + number * bench.TEST_CYCLES + 9) + bench.CLOCK_PERIOD / 2


def schedule(plan=None, pedestal=8):
    """Test conversions: each difference in both polarities about one pedestal."""
    plan = trim.differences() if plan is None else plan
    return [(difference, polarity, pedestal) for difference in plan for polarity in (1, -1)]


def mask_sources(tests):
    """Masks change half a cycle before each t0, where the logic registers them."""
    lines = []
    for group, position in (("test_a", 0), ("test_b", 1), ("test_search", 2)):
        for bit in range(18):
            points = [(0, 0)]
            for number, (difference, polarity, pedestal) in enumerate(tests):
                level = (trim.test_masks(difference, polarity, pedestal)[position] >> bit) & 1
                points.append((test_start(number) - bench.CLOCK_PERIOD / 2, "{vdd}" if level else 0))
            lines.append(f"v{group}{bit} {group}{bit} 0 " + bench.pwl(points))
    return "\n".join(lines)


def settled_state(levels, positive=None, negative=None):
    """Initial conditions at the levels that a long reset reaches.

    vcm, vlsb and vbias are set by resistors, so the operating point finds them. The plates, the
    preamplifier gates and the LSB nodes hang on capacitors and start where reset puts them: MSB
    plates on the parked inputs, P LSB plates at vss, N LSB plates at vref.
    """
    msb = range(4, 18)
    positive = PARKED_V if positive is None else positive
    negative = PARKED_V if negative is None else negative
    return "\n".join([
        f".ic v(xsar.top_p)={levels['vcm']:.6f} v(xsar.top_n)={levels['vcm']:.6f}",
        f".ic v(xsar.lsb_p)={levels['vlsb']:.6f} v(xsar.lsb_n)={levels['vref']:.6f}",
        f".ic v(xsar.xpre.gate_p)={levels['vbias']:.6f} v(xsar.xpre.gate_n)={levels['vbias']:.6f}",
        ".ic " + " ".join(f"v(xsar.p{k})=0" for k in range(4)),
        ".ic " + " ".join(f"v(xsar.n{k})={levels['vref']:.6f}" for k in range(4)),
        ".ic " + " ".join(f"v(xsar.p{k})={positive}" for k in msb),
        ".ic " + " ".join(f"v(xsar.n{k})={negative}" for k in msb),
    ])


def bias_deck(logic_image, netlist=None, title="skybisar production trim bench", after=()):
    """Operating point alone, for the levels of the bias taps."""
    lines = [bench.header(title, logic_image, netlist=netlist, reset_low=RESET_LOW, trim_load=TRIM_LOAD),
             f"vcm_source vcm_s 0 {PARKED_V}",
             f"rcm vcm_s vcm_in {bench.INPUT_SOURCE_OHM / 2}",
             bench.instance(pins()),
             ".control",
             "op"]
    for node in ("vcm", "vlsb", "vbias", "vref"):
        lines.append(f"let {node}_dc = v(xsar.{node})" if node != "vref" else "let vref_dc = v(vref)")
        lines.append(f'echo "{node}_dc = $&{node}_dc"')
    return "\n".join(lines + list(after) + [".endc", ".end", ""])


def bias_levels(folder, netlist=None, title="skybisar production trim bench"):
    log = spice.run(bias_deck(spice.logic_image(), netlist, title), folder, "bias", timeout_s=600)
    names = ["vcm", "vlsb", "vbias", "vref"]
    return dict(zip(names, spice.require(spice.figures(log), [f"{n}_dc" for n in names], "bias deck")))


def pins():
    result = {"vss": "0", "test_mode": "tie_high", "vinp": "vcm_in", "vinn": "vcm_in"}
    result.update(bench.trim_pins([0] * len(trim.TRIMMED)))
    return result


def deck(tests, logic_image, stop, table, mims, levels, netlist=None, title="skybisar production trim bench"):
    vectors = [f"v(code{k})" for k in range(CODE_BITS)] + [f"v(xsar.{node})" for node in PROBED]
    before_sample = 2.25 * bench.CLOCK_PERIOD  # a test conversion samples at 2.5 cycles
    after = [f"print @c.xsar.xarray.{name}.c1[capacitance]" for name in mims]
    for side in array_netlist.SIDES:
        after.append(f"let lsb_wire_{side} = @c.xsar.cwire_lsb_{side}[capacitance]")
        after.append(f'echo "lsb_wire_{side}_f = $&lsb_wire_{side}"')
    return "\n".join([
        bench.header(title, logic_image, netlist=netlist, reset_low=RESET_LOW, trim_load=TRIM_LOAD),
        ".options reltol=1e-4",
        settled_state(levels),
        "* INPUTS PARKED AT COMMON MODE",
        f"vcm_source vcm_s 0 {PARKED_V}",
        f"rcm vcm_s vcm_in {bench.INPUT_SOURCE_OHM / 2}",
        "* TEST MASKS",
        mask_sources(tests),
        "",
        bench.instance(pins()),
        "",
        "* BIAS LEVELS BEFORE THE FIRST AND THE LAST SAMPLE",
        *[f".meas tran {node}_{which}_v find v(xsar.{node}) at={test_start(number) + before_sample:.4e}"
          for node in SETTLED for which, number in (("first", 0), ("last", len(tests) - 1))],
        "",
        bench.transient(vectors, stop, table, after, [f"v(xsar.{node})" for node in SETTLED if node not in PROBED]),
    ])


def swapped_netlist(folder, array_copy):
    """The cells that signoff gives, with a bench copy in place of cdac_array."""
    return decks.swapped_netlist(folder, [array_copy])


def capacitances(log, names):
    values = {}
    for line in log.splitlines():
        match = CAPACITANCE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"no capacitance printed for {len(missing)} units, first {missing[0]}")
    return values


def simulate(tests, folder, name, levels, netlist=None, title="skybisar production trim bench", mims=()):
    """One deck of test conversions; return their codes, the log, the CPU seconds and the node extremes."""
    vdd = spice.corner_value("vdd")
    stop = test_start(len(tests)) + bench.CLOCK_PERIOD
    table = folder / f"{name}.table"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck(tests, spice.logic_image(), stop, table.name, mims, levels, netlist, title),
                    folder, name, timeout_s=3 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.require_logic(log)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    time, columns = spice.read_table(table, CODE_BITS + len(PROBED))
    bits, probes = columns[:, :CODE_BITS], columns[:, CODE_BITS:]
    found = [codes.code_at(time, bits, result_instant(number), vdd, f"test code {number}")
             for number in range(len(tests))]

    # Extremes from the first test conversion on: before it the logic's outputs are still unknown.
    running = time >= test_start(0)
    extremes = {node: (probes[running, k].min(), probes[running, k].max()) for k, node in enumerate(PROBED)}
    return found, log, cpu, extremes


def run(plan, folder, name, netlist=None, title="skybisar production trim bench"):
    """Offset test conversion, then each difference of plan in both polarities about the pedestal it picks."""
    netlist_path = netlist if netlist is not None else spice.signoff_files()[1]
    array = array_netlist.read_array(netlist_path.read_text())
    levels = bias_levels(folder, netlist, title)

    # OFFSET AND PEDESTAL
    offset_found, _, offset_cpu, offset_extremes = simulate([(trim.OFFSET_TEST, 1, 0)], folder, f"{name}_offset",
                                                            levels, netlist, title)
    pedestal = trim.choose_pedestal(offset_found[0])

    # DIFFERENCES
    tests = schedule(plan, pedestal)
    found, log, cpu, extremes = simulate(tests, folder, name, levels, netlist, title, array_netlist.mim_names(array))
    worst_node, worst_drift = trim.worst(check_settled(log))
    print(f"note: {name} starts settled; {worst_node} moves most, {worst_drift * 1e3:+.3f} mV "
          "from the first test conversion to the last")
    results = {}
    for (difference, polarity, _), code in zip(tests, found):
        results.setdefault(difference.component, {})[polarity] = code
    both = {node: (min(extremes[node][0], offset_extremes[node][0]), max(extremes[node][1], offset_extremes[node][1]))
            for node in PROBED}
    return TrimRun(results, offset_found[0], pedestal, log, array, offset_cpu + cpu, both)


def known_answer(plan, trim_run, planted, least_lsb, copy_name):
    """Measured and netlist differences of a run on a bench copy, which must hold its planted error."""
    results = trim_run.results
    netlist_values = reference(trim_run.log, trim_run.array).differences
    measured = {d.component: trim.measured_difference(results[d.component][1], results[d.component][-1], d)
                for d in plan}
    if abs(netlist_values[planted]) < least_lsb:
        raise trim.TrimError(f"{planted} differs by {netlist_values[planted]:+.3f} LSB in {copy_name}: "
                             "the copy holds no planted error")
    return measured, netlist_values


def print_known_answer(plan, trim_run, measured, netlist_values, planted):
    """Table of both searches, measured and netlist values, and the figures of the run."""
    print(f"{'component':9s} {'search +':>8s} {'search -':>8s} {'measured':>9s} {'netlist':>9s}")
    for difference in plan:
        name = difference.component
        plus, minus = (trim.search_value(trim_run.results[name][p], difference) for p in (1, -1))
        print(f"{name:9s} {plus:8.1f} {minus:8.1f} {measured[name]:+9.3f} {netlist_values[name]:+9.3f}")
    worst = trim.worst({d.component: measured[d.component] - netlist_values[d.component] for d in plan})
    print(f"worst difference {worst[0]}")
    print_run(trim_run)
    print(f"max_difference_error_lsb = {abs(worst[1]):.4f}")
    print(f"planted_measured_lsb = {measured[planted]:.4f}")
    print(f"planted_netlist_lsb = {netlist_values[planted]:.4f}")
    print(f"cpu_s = {trim_run.cpu:.1f}")


def print_run(trim_run):
    """Offset, pedestal and node extremes of a run, as figures."""
    offset = trim.offset_lsb(trim_run.offset_code)
    clipped = trim.search_value(trim_run.offset_code, trim.OFFSET_TEST) in (0, trim.SEARCH_TOP)
    print(f"note: the offset test conversion reads {offset:+.1f} LSB{' (clipped)' if clipped else ''}, "
          f"so the differences are searched about a pedestal of {trim_run.pedestal} LSB")
    print(f"offset_lsb = {offset:.1f}")
    print(f"pedestal_lsb = {trim_run.pedestal}")
    for node in PROBED:
        print(f"{node}_min_v = {trim_run.extremes[node][0]:.4f}")
        print(f"{node}_max_v = {trim_run.extremes[node][1]:.4f}")


def check_settled(log):
    """The short reset must leave the bias taps and top plates where the later test conversions find them."""
    values = spice.figures(log)
    drift = {}
    for node in SETTLED:
        first, last = spice.require(values, [f"{node}_first_v", f"{node}_last_v"], "trim deck")
        drift[node] = first - last
    worst_node, worst_drift = trim.worst(drift)
    if abs(worst_drift) > SETTLE_LIMIT_V:
        raise spice.SimulationError(f"{worst_node} moves {worst_drift * 1e3:+.2f} mV from the first test "
                                    "conversion to the last: the start is not settled")
    return drift


def reference(log, array):
    """Reference differences from the capacitances printed in the same run, both arrays."""
    value = capacitances(log, array_netlist.mim_names(array))
    wires = spice.require(spice.figures(log), [f"lsb_wire_{side}_f" for side in array_netlist.SIDES], "trim deck")
    sides, loads, lsb = {}, {}, {}
    for side, wire in zip(array_netlist.SIDES, wires):
        sides[side] = array_netlist.side_values(array, value, side)
        loads[side] = sides[side].load + wire + decks.SWITCH_JUNCTION_F
        section = {name: sides[side].components[name] for name in array_netlist.SECTION}
        lsb[side] = trim.lsb_capacitance(section, sides[side].bridge, loads[side])
    differences = trim.differential_reference(sides["p"].components, sides["n"].components, lsb["p"], lsb["n"])
    return Reference(differences, sides, loads, lsb)


def print_arrays(netlist_reference):
    sides = netlist_reference.sides
    print(f"{'group':9s} {'P (fF)':>9s} {'N (fF)':>9s}")
    for name in trim.NAMES:
        print(f"{name:9s} {sides['p'].components[name] * 1e15:9.3f} {sides['n'].components[name] * 1e15:9.3f}")
    print(f"{'bridge':9s} {sides['p'].bridge * 1e15:9.3f} {sides['n'].bridge * 1e15:9.3f}")
    print(f"{'LSB load':9s} {netlist_reference.loads['p'] * 1e15:9.3f} {netlist_reference.loads['n'] * 1e15:9.3f}")
    print(f"{'1 LSB':9s} {netlist_reference.lsb['p'] * 1e15:9.4f} {netlist_reference.lsb['n'] * 1e15:9.4f}")


def main():
    parser = argparse.ArgumentParser(description="Production trim on transistors.")
    parser.add_argument("--array", type=Path, help="a bench copy of cdac_array to trim in place of the design's")
    args = parser.parse_args()
    folder = spice.run_folder()
    netlist = None
    if args.array:
        netlist = swapped_netlist(folder, args.array)
    trim_run = run(trim.differences(), folder, "trim", netlist)
    results, log, array, cpu = trim_run.results, trim_run.log, trim_run.array, trim_run.cpu

    # MEASURED DIFFERENCES
    measured = {d.component: trim.measured_difference(results[d.component][1], results[d.component][-1], d)
                for d in trim.differences()}

    # NETLIST VALUES, SAME RUN
    netlist_reference = reference(log, array)
    reference_values = netlist_reference.differences

    # INTEGRATION AND WORDS
    estimate, summed = trim.integrate(measured)
    truth, _ = trim.integrate(reference_values)
    errors = trim.remove_bias(estimate)
    word_list = trim.words(errors)
    seed = os.environ.get("SIGNOFF_SEED")
    devices = f"mismatch seed {seed}" if seed else "nominal devices"
    origin = (f"at {os.environ.get('SIGNOFF_CORNER')}, {devices}, pedestal {trim_run.pedestal} LSB, "
              f"one test conversion a polarity where production averages {trim.REPEATS}")
    if args.array:
        origin = f"python3 -m skybisar.trim_bench --array {args.array} ({origin})"
    else:
        origin = f"make trim (python3 -m skybisar.trim_bench {origin})"
    bench.write_trim_words(folder / "trim_words.txt", word_list, origin)
    if args.array:
        print(f"note: {args.array} replaces cdac_array")

    print(f"note: one repeat per polarity on transistors, because ngspice devices make no noise in a transient; "
          f"production averages {trim.REPEATS} with the noise as dither")
    print(f"note: LSB node loads hold the array's own coupling, the top level's route estimate and "
          f"{decks.SWITCH_JUNCTION_F * 1e15:.2f} fF of estimated reset-switch junction")
    print_arrays(netlist_reference)
    print(f"{'component':9s} {'search +':>8s} {'search -':>8s} {'measured':>9s} {'netlist':>9s} "
          f"{'integrated':>10s} {'netlist':>9s} {'word':>5s}")
    for difference in trim.differences():
        name = difference.component
        plus, minus = (trim.search_value(results[name][p], difference) for p in (1, -1))
        print(f"{name:9s} {plus:8.1f} {minus:8.1f} {measured[name]:+9.3f} {reference_values[name]:+9.3f} "
              f"{estimate[name]:+10.3f} {truth[name]:+9.3f} {word_list[trim.TRIMMED.index(name)]:+5d}")
    difference_error = trim.worst({n: measured[n] - reference_values[n] for n in reference_values})
    integrated_error = trim.worst({n: (estimate[n] - truth[n]) / summed[n] for n in reference_values})
    largest = trim.worst(reference_values)
    print(f"worst difference {difference_error[0]}, worst integrated {integrated_error[0]}, "
          f"largest netlist difference {largest[0]}")
    print_run(trim_run)
    print(f"max_difference_error_lsb = {abs(difference_error[1]):.4f}")
    print(f"max_integrated_error_per_difference_lsb = {abs(integrated_error[1]):.4f}")
    print(f"largest_netlist_difference_lsb = {abs(largest[1]):.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, codes.MeasurementError, trim.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
