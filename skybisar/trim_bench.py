import os
import re
import sys

from skybisar import bench, codes, spice, trim

# The logic leaves reset on the third edge after rst_n rises; that edge samples test_mode and the
# next one begins the first t0.
FIRST_TEST_CYCLE = bench.edges_before_release() + 3
BRIDGE = "xp_bridge"
SWITCH_JUNCTION_F = 0.3e-15  # reset NMOS on lsb_p, from an AC run of the top switch at tt
CAPACITANCE = re.compile(r"^@c\.xsar\.xarray\.(\S+)\.c1\[capacitance\]\s*=\s*([-+0-9.eE]+)")


def test_start(number):
    return bench.rise(FIRST_TEST_CYCLE + number * bench.TEST_CYCLES)


def schedule():
    """The 24 test conversions: each difference in both polarities."""
    return [(difference, polarity) for difference in trim.differences() for polarity in (1, -1)]


def mask_sources(plan):
    """Masks change half a cycle before each t0, where the logic registers them."""
    lines = []
    for group, position in (("test_a", 0), ("test_b", 1), ("test_search", 2)):
        for bit in range(18):
            points = [(0, 0)]
            for number, (difference, polarity) in enumerate(plan):
                level = (trim.test_masks(difference, polarity)[position] >> bit) & 1
                points.append((test_start(number) - bench.CLOCK_PERIOD / 2, "{vdd}" if level else 0))
            lines.append(f"v{group}{bit} {group}{bit} 0 " + bench.pwl(points))
    return "\n".join(lines)


def unit_instances():
    """Names of the array's unit capacitors, grouped by the bottom-plate node each one hangs on."""
    text = (spice.ROOT / "cells" / "cdac_array.spice").read_text()
    groups = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("x") and "cap_mim_m3_1" in line:
            groups.setdefault(fields[2], []).append(fields[0].lower())
    if not groups:
        raise spice.SimulationError("no cap_mim_m3_1 units found in cells/cdac_array.spice")
    return groups


def deck(plan, logic_image, stop, table, instances):
    pins = {"vss": "0", "test_mode": "tie_high", "vinp": "vcm_in", "vinn": "vcm_in"}
    pins.update(bench.trim_pins([0] * len(trim.TRIMMED)))
    vectors = [f"v(code{k})" for k in range(10)]
    prints = [f"print @c.xsar.xarray.{name}.c1[capacitance]" for name in instances]
    prints.append("let lsb_wire = @c.xsar.cwire_lsb_p[capacitance]")
    prints.append('echo "lsb_wire_f = $&lsb_wire"')
    return "\n".join([
        bench.header("skybisar production trim bench", logic_image),
        ".options reltol=1e-4",
        "* INPUTS PARKED AT COMMON MODE",
        "vcm_source vcm_s 0 0.6",
        f"rcm vcm_s vcm_in {bench.INPUT_SOURCE_OHM / 2}",
        "* TEST MASKS",
        mask_sources(plan),
        "",
        bench.instance(pins),
        "",
        bench.transient(vectors, stop, table, prints),
    ])


def capacitances(log, groups):
    values = {}
    for line in log.splitlines():
        match = CAPACITANCE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for plate, names in groups.items() if plate != "vss" for name in names if name not in values]
    if missing:
        raise spice.SimulationError(f"no capacitance printed for {len(missing)} units, first {missing[0]}")
    return values


def main():
    folder = spice.run_folder()
    vdd = spice.corner_value("vdd")
    plan = schedule()
    stop = test_start(len(plan)) + bench.CLOCK_PERIOD
    table = folder / "trim.table"
    groups = unit_instances()
    names = [name for plate, members in groups.items() if plate != "vss" for name in members]

    log = spice.run(deck(plan, spice.logic_image(), stop, table.name, names), folder, "trim",
                    timeout_s=3 * 3600)
    spice.require_logic(log)
    time, bits = spice.read_table(table, 10)

    # MEASURED DIFFERENCES
    results = {}
    for number, (difference, polarity) in enumerate(plan):
        instant = bench.rise(FIRST_TEST_CYCLE + number * bench.TEST_CYCLES + 9) + bench.CLOCK_PERIOD / 2
        code = codes.code_at(time, bits, instant, vdd, f"test code {number}")
        results.setdefault(difference.component, {})[polarity] = code
    measured = {d.component: trim.measured_difference(results[d.component][1], results[d.component][-1], d)
                for d in trim.differences()}

    # NETLIST VALUES, SAME RUN
    value = capacitances(log, groups)
    component = {}
    for plate, members in groups.items():
        if plate.startswith("p") and plate[1:].isdigit():
            component[trim.NAMES[int(plate[1:])]] = sum(value[m] for m in members)
    lsb_units = [value[m] for k in range(4) for m in groups[f"p{k}"]]
    wire = spice.require(spice.figures(log), ["lsb_wire_f"], "trim deck")[0]
    load = wire + SWITCH_JUNCTION_F
    lsb = trim.lsb_capacitance(lsb_units, value[BRIDGE], load)
    reference = trim.reference_differences(component, lsb)

    # INTEGRATION AND WORDS
    estimate, summed = trim.integrate(measured)
    truth, _ = trim.integrate(reference)
    errors = trim.remove_bias(estimate)
    word_list = trim.words(errors)
    seed = os.environ.get("SIGNOFF_SEED")
    devices = f"mismatch seed {seed}" if seed else "nominal devices"
    bench.write_trim_words(folder / "trim_words.txt", word_list,
                           f"make trim (python3 -m skybisar.trim_bench at {os.environ.get('SIGNOFF_CORNER')}, {devices})")

    print("note: one repeat per polarity on transistors; production averages 16 with noise as dither")
    print(f"note: LSB node load {load * 1e15:.2f} fF ({wire * 1e15:.2f} fF wiring from the netlist and "
          f"{SWITCH_JUNCTION_F * 1e15:.2f} fF estimated reset-switch junction)")
    print(f"{'component':9s} {'search +':>8s} {'search -':>8s} {'measured':>9s} {'netlist':>9s} "
          f"{'integrated':>10s} {'netlist':>9s} {'word':>5s}")
    for difference in trim.differences():
        name = difference.component
        plus, minus = (trim.search_value(results[name][p], difference) for p in (1, -1))
        print(f"{name:9s} {plus:8.1f} {minus:8.1f} {measured[name]:+9.3f} {reference[name]:+9.3f} "
              f"{estimate[name]:+10.3f} {truth[name]:+9.3f} {word_list[trim.TRIMMED.index(name)]:+5d}")
    difference_error = max(abs(measured[n] - reference[n]) for n in reference)
    integrated_error = max(abs(estimate[n] - truth[n]) / summed[n] for n in reference)
    print(f"max_difference_error_lsb = {difference_error:.4f}")
    print(f"max_integrated_error_per_difference_lsb = {integrated_error:.4f}")
    print(f"largest_netlist_difference_lsb = {max(abs(v) for v in reference.values()):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, codes.MeasurementError, trim.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
