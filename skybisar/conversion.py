import resource
import sys

from skybisar import bench, codes, spice

FIRST_FRAME_CYCLE = bench.edges_before_release() + 2  # third rising edge after rst_n rises
FIRST_WHOLE_CYCLE = bench.first_whole_cycle(FIRST_FRAME_CYCLE)
PROBES = {
    "top_p": "v(xsar.top_p)",
    "top_n": "v(xsar.top_n)",
    "lsb_p": "v(xsar.lsb_p)",
    "lsb_n": "v(xsar.lsb_n)",
    "gate_p": "v(xsar.xpre.gate_p)",
    "gate_n": "v(xsar.xpre.gate_n)",
}


def frame_start(frame):
    """Start of a conversion, counted from the first one after the table fill."""
    return bench.rise(FIRST_WHOLE_CYCLE + frame * bench.CYCLES)


def input_sources(inputs):
    """Each input is applied one cycle into its frame's track phase, through the bench's source impedance."""
    positive = [(0, f"{codes.COMMON_MODE_V + inputs[0] / 2:.6f}")]
    negative = [(0, f"{codes.COMMON_MODE_V - inputs[0] / 2:.6f}")]
    for frame, vdiff in enumerate(inputs[1:], 1):
        at = frame_start(frame) + bench.CLOCK_PERIOD / 4
        positive.append((at, f"{codes.COMMON_MODE_V + vdiff / 2:.6f}"))
        negative.append((at, f"{codes.COMMON_MODE_V - vdiff / 2:.6f}"))
    return "\n".join([
        "vinp_source vinp_s 0 " + bench.pwl(positive),
        f"rinp vinp_s vinp {bench.INPUT_SOURCE_OHM}",
        "vinn_source vinn_s 0 " + bench.pwl(negative),
        f"rinn vinn_s vinn {bench.INPUT_SOURCE_OHM}",
    ])


def deck(inputs, word_list, logic_image, stop, table, netlist=None, after=()):
    pins = {"vss": "0", "test_mode": "0"}
    pins.update(bench.trim_pins(word_list))
    for group in ("test_a", "test_b", "test_search"):
        pins.update({f"{group}{k}": "0" for k in range(18)})
    vectors = ["v(valid)"] + [f"v(code{k})" for k in range(10)] + ["i(vdd)"] + list(PROBES.values()) + ["i(vref_source)"]
    return "\n".join([
        bench.header("skybisar conversion bench", logic_image, netlist=netlist),
        "* DC INPUTS",
        input_sources(inputs),
        "",
        bench.instance(pins),
        "",
        bench.transient(vectors, stop, table, after),
    ])


def convert(inputs, word_list, folder, name="conversion", netlist=None, after=()):
    """Run the conversions after the table fill; return the codes, the log, the probe table, the CPU seconds and the stop time."""
    vdd = spice.corner_value("vdd")
    frames = [(frame_start(frame + 1), vdiff) for frame, vdiff in enumerate(inputs)]
    stop = frame_start(len(inputs)) + 2 * bench.CLOCK_PERIOD
    table = folder / f"{name}.table"

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck(inputs, word_list, spice.logic_image(), stop, table.name, netlist, after), folder, name,
                    timeout_s=3 * 3600)
    spice.require_logic(log)
    after_run = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after_run.ru_utime + after_run.ru_stime - before.ru_utime - before.ru_stime
    time, columns = spice.read_table(table, 13 + len(PROBES))
    valid, bits = columns[:, 0], columns[:, 1:11]
    instants, values = codes.valid_codes(time, valid, bits, vdd, bench.CLOCK_PERIOD)
    return codes.match_codes(instants, values, frames), log, (time, columns), cpu, stop


def main():
    folder = spice.run_folder()
    vdd = spice.corner_value("vdd")
    inputs = codes.bench_inputs()
    word_list = bench.read_trim_words()
    results, _, (time, columns), cpu, stop = convert(inputs, word_list, folder)
    current, probes, reference = columns[:, 11], columns[:, 12:-1], columns[:, -1]

    for vdiff, code, expected in results:
        print(f"input {vdiff * 1e3:+9.3f} mV  code {code:4d}  ideal {expected:4d}  error {code - expected:+d}")
    errors = [code - expected for _, code, expected in results]
    counted = (frame_start(1), frame_start(len(inputs)))
    power = codes.average_power_mw(time, current, vdd, *counted)

    print(f"max_code_error_lsb = {max(abs(e) for e in errors)}")
    offset = sum(errors) / len(errors)
    print(f"offset_lsb = {offset:.3f}")
    print(f"offset_magnitude_lsb = {abs(offset):.3f}")
    print(f"power_mw = {power:.4f}")
    reference_ua = 1e6 * codes.mean_delivered_current(time, reference, *counted)
    print(f"reference_current_ua = {reference_ua:.3f}")
    # Extremes from the first cycle 0 on: before it the logic's outputs are still unknown.
    running = time >= bench.rise(FIRST_FRAME_CYCLE)
    for index, name in enumerate(PROBES):
        print(f"{name}_min_v = {probes[running, index].min():.4f}")
        print(f"{name}_max_v = {probes[running, index].max():.4f}")
    print(f"cpu_s_per_us = {cpu / (stop * 1e6):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, codes.MeasurementError) as error:
        print(f"conversion bench failed: {error}", file=sys.stderr)
        sys.exit(1)
