import re
import resource
import sys

import numpy as np

from model import converter
from skybisar import array_netlist, bench, codes, planted, spice, trim, trim_bench

ARRAY_COPY = planted.ARRAY_COPY
RTL = spice.ROOT / "rtl" / "sar_logic.sv"

# The run starts from the settled state of the bias taps, as the trim bench does. The trim_load
# pulse straddles the release of rst_n, so the fill starts at the third edge after it.
RESET_LOW = trim_bench.RESET_LOW
TRIM_LOAD = (0.40e-6, 0.90e-6)
FIRST_FRAME_CYCLE = bench.edges_before_release(RESET_LOW) + 2
FIRST_WHOLE_CYCLE = bench.first_whole_cycle(FIRST_FRAME_CYCLE)
SLEEP_HIGH = 2.5e-6  # power_down follows three edges later, so it is high for about 2.5 us
SYNC_EDGES = 3  # sleep to power_down: two synchroniser flops and the power_down flop
MARGIN_LIMIT_LSB = 0.25  # least distance from the chosen input to a transition of any prediction
# The row allows one code of error, so a lost table must move the code by two.
TABLE_STEP_LSB = 2
SPAN_V = 0.8 * codes.FULL_SCALE_V

PROBES = {
    "power_down": "v(xsar.power_down)",
    "vbias": "v(xsar.vbias)",
    "vcm": "v(xsar.vcm)",
    "vlsb": "v(xsar.vlsb)",
    "bias": "v(xsar.xpre.bias)",
    "tail": "v(xsar.xpre.tail)",
    "gate_p": "v(xsar.xpre.gate_p)",
    "gate_n": "v(xsar.xpre.gate_n)",
    "pre_p": "v(xsar.pre_p)",
    "pre_n": "v(xsar.pre_n)",
    "top_p": "v(xsar.top_p)",
    "top_n": "v(xsar.top_n)",
}


def frame_start(frame):
    """Start of a conversion, counted from the first one after the table fill."""
    return bench.rise(FIRST_WHOLE_CYCLE + frame * bench.CYCLES)


def sampling_instant(frame):
    return frame_start(frame) + 4.5 * bench.CLOCK_PERIOD


def wake_cycles_parameter():
    """WAKE_CYCLES of the RTL, which sets how long the run goes on after the wake."""
    match = re.search(r"parameter\s+int\s+WAKE_CYCLES\s*=\s*(\d+)", RTL.read_text())
    if not match:
        raise spice.SimulationError(f"no WAKE_CYCLES parameter in {RTL}")
    return int(match.group(1))


def schedule():
    sleep_rise = frame_start(1) + 1.5 * bench.CLOCK_PERIOD
    sleep_fall = sleep_rise + SLEEP_HIGH
    # Wake: the synchroniser, WAKE_CYCLES of tracking, one conversion and its valid cycle
    cycles = SYNC_EDGES + wake_cycles_parameter() + bench.CYCLES + 3
    stop = sleep_fall + cycles * bench.CLOCK_PERIOD
    return sleep_rise, sleep_fall, stop


# INPUT
def choose_input(word_list, component_weights, model_weights):
    """An input whose code moves by at least one when the table is lost, away from every transition.

    The rule's prediction and the model's codes must agree, with the words and without, over the
    whole window either side of the input.
    """
    step = codes.LSB_V / planted.GRID
    grid = np.arange(-SPAN_V, SPAN_V, step)
    zero = [0] * len(trim.TRIMMED)
    rule_words = planted.predicted_codes(grid, word_list, component_weights)
    rule_zero = planted.predicted_codes(grid, zero, component_weights)
    model_words = converter.dc_codes(grid, model_weights, word_list)
    model_zero = converter.dc_codes(grid, model_weights, zero)
    agree = (rule_words == model_words) & (rule_zero == model_zero) & (np.abs(rule_words - rule_zero) >= TABLE_STEP_LSB)

    # Distance in grid steps to the nearest change of any of the four records, or to a disagreement
    bad = np.zeros(grid.size, dtype=bool)
    for record in (rule_words, rule_zero, model_words, model_zero):
        bad[1:] |= record[1:] != record[:-1]
    bad |= ~agree
    places = np.nonzero(bad)[0]
    index = np.arange(grid.size)
    position = np.searchsorted(places, index, side="right")
    following = np.where(position < places.size, places[np.minimum(position, places.size - 1)], 2 * grid.size)
    preceding = np.where(position > 0, places[np.maximum(position - 1, 0)], -2 * grid.size)
    distance = np.where(agree, np.minimum(following - index, index - preceding + 1), 0)
    best = int(np.argmax(distance))
    margin = distance[best] / planted.GRID
    if margin < MARGIN_LIMIT_LSB:
        raise trim.TrimError(f"no input moves by a code without the table with {MARGIN_LIMIT_LSB} LSB of margin")
    return float(grid[best]), int(rule_words[best]), int(rule_zero[best]), int(model_words[best]), margin


# DECK
def settled_state(levels, vdiff):
    """Initial conditions of a long reset, with the MSB plates on the inputs."""
    return trim_bench.settled_state(levels, f"{codes.COMMON_MODE_V + vdiff / 2:.6f}",
                                    f"{codes.COMMON_MODE_V - vdiff / 2:.6f}")


def deck(vdiff, word_list, logic_image, levels, netlist, table, after):
    sleep_rise, sleep_fall, stop = schedule()
    pins = {"vss": "0", "test_mode": "0", "vinp": "vinp", "vinn": "vinn"}
    pins.update(bench.trim_pins(word_list))
    for group in ("test_a", "test_b", "test_search"):
        pins.update({f"{group}{k}": "0" for k in range(18)})
    vectors = ["v(valid)"] + [f"v(code{k})" for k in range(10)] + ["i(vdd)"] + list(PROBES.values())
    return "\n".join([
        bench.header("skybisar sleep bench", logic_image, netlist=netlist, reset_low=RESET_LOW,
                     trim_load=TRIM_LOAD, sleep=[(sleep_rise, sleep_fall)]),
        settled_state(levels, vdiff),
        "* DC INPUT",
        f"vinp_source vinp_s 0 {codes.COMMON_MODE_V + vdiff / 2:.6f}",
        f"rinp vinp_s vinp {bench.INPUT_SOURCE_OHM}",
        f"vinn_source vinn_s 0 {codes.COMMON_MODE_V - vdiff / 2:.6f}",
        f"rinn vinn_s vinn {bench.INPUT_SOURCE_OHM}",
        "",
        bench.instance(pins),
        "",
        bench.transient(vectors, stop, table, after),
    ])


def main():
    folder = spice.run_folder()
    vdd = spice.corner_value("vdd")
    netlist = trim_bench.swapped_netlist(folder, ARRAY_COPY)
    array = array_netlist.read_array(netlist.read_text())
    prints = planted.capacitance_prints(array)

    # WEIGHTS, WORDS AND BIAS LEVELS
    log = spice.run(trim_bench.bias_deck(spice.logic_image(), netlist, "skybisar sleep bench weights", prints),
                    folder, "weights", timeout_s=600)
    reference = trim_bench.reference(log, array)
    component_weights = planted.weights(reference)
    word_list = planted.exact_words(reference)
    names = ["vcm", "vlsb", "vbias", "vref"]
    levels = dict(zip(names, spice.require(spice.figures(log), [f"{n}_dc" for n in names], "weights deck")))
    model_weights = converter.netlist_weights(folder, netlist)
    vdiff, predicted, untrimmed, modelled, margin = choose_input(word_list, component_weights, model_weights)

    # TRANSIENT
    sleep_rise, sleep_fall, stop = schedule()
    table = folder / "sleep.table"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_log = spice.run(deck(vdiff, word_list, spice.logic_image(), levels, netlist, table.name, prints),
                        folder, "sleep", timeout_s=3 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.require_logic(run_log)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    run_weights = planted.weights(trim_bench.reference(run_log, array))
    if not np.allclose(run_weights, component_weights, rtol=0, atol=1e-6):
        raise spice.SimulationError("the transient's weights differ from the weights deck's")

    time, columns = spice.read_table(table, 12 + len(PROBES))
    valid, bits, current = columns[:, 0], columns[:, 1:11], columns[:, 11]
    probe = {name: columns[:, 12 + k] for k, name in enumerate(PROBES)}

    # SLEEP WINDOW FROM POWER_DOWN
    down_rise = codes.rising_edges(time, probe["power_down"], vdd)
    down_fall = codes.falling_edges(time, probe["power_down"], vdd)
    if len(down_rise) != 1 or len(down_fall) != 1 or not sleep_rise < down_rise[0] < down_fall[0]:
        raise codes.MeasurementError(f"power_down rose at {down_rise} s and fell at {down_fall} s, "
                                     "expected one pulse after sleep rises")
    asleep_from, asleep_to = down_rise[0], down_fall[0]
    if asleep_to - asleep_from < 2e-6:
        raise codes.MeasurementError(f"power_down is high for only {(asleep_to - asleep_from) * 1e6:.2f} us")
    sleep_ua = 1e6 * codes.mean_delivered_current(time, current, asleep_to - 1e-6, asleep_to)

    # CODES BEFORE AND AFTER
    instants, values = codes.valid_codes(time, valid, bits, vdd, bench.CLOCK_PERIOD)
    earlier = [(t, c) for t, c in zip(instants, values) if frame_start(1) <= t < sleep_rise]
    later = [(t, c) for t, c in zip(instants, values) if t > asleep_to]
    if not earlier:
        raise codes.MeasurementError("no valid code between the end of the fill and sleep")
    if not later:
        raise codes.MeasurementError("no valid code after the wake")
    if any(asleep_from <= t <= asleep_to for t in instants):
        raise codes.MeasurementError("a code was flagged valid during sleep")
    code_before = earlier[-1][1]
    first_instant, first_code = later[0]
    valid_edge = first_instant - 0.5 * bench.CLOCK_PERIOD
    wake_cycles = sum(1 for k in range(int(stop / bench.CLOCK_PERIOD) + 2) if sleep_fall < bench.rise(k) <= valid_edge)

    # NODES WHILE ASLEEP AND AT THE SAMPLING INSTANTS
    asleep = (time >= asleep_from) & (time <= asleep_to)
    running = time >= bench.rise(FIRST_FRAME_CYCLE)
    wake_frame_start = bench.rise(int(round((valid_edge - bench.FIRST_RISE) / bench.CLOCK_PERIOD)) - bench.CYCLES)
    reference_instant = sampling_instant(0)
    first_instant_after = wake_frame_start + 4.5 * bench.CLOCK_PERIOD

    print(f"note: {ARRAY_COPY.name} replaces cdac_array; words exact from the netlist capacitances")
    print("words (1/16 LSB): " + " ".join(f"{n} {w:+d}" for n, w in zip(trim.TRIMMED, word_list)))
    print(f"input {vdiff * 1e3:+.3f} mV, {margin:.2f} LSB from the nearest transition; rule with the words "
          f"{predicted}, rule without {untrimmed}, model with the words {modelled}")
    print(f"power_down high from {asleep_from * 1e6:.4f} to {asleep_to * 1e6:.4f} us")
    for name in ("vbias", "bias", "tail", "gate_p", "gate_n", "vcm", "vlsb"):
        settled = np.interp(reference_instant, time, probe[name])
        woken = np.interp(first_instant_after, time, probe[name])
        print(f"{name:7s} at sampling: before sleep {settled:.5f} V, first after wake {woken:.5f} V, "
              f"difference {(woken - settled) * 1e3:+.3f} mV")
    print(f"code_before_sleep = {code_before}")
    print(f"code_predicted = {predicted}")
    print(f"code_untrimmed_table = {untrimmed}")
    print(f"code_after_wake = {first_code}")
    print(f"code_before_sleep_error_lsb = {abs(code_before - predicted)}")
    print(f"first_code_error_lsb = {abs(first_code - predicted)}")
    print(f"table_step_lsb = {abs(predicted - untrimmed)}")
    print(f"input_margin_lsb = {margin:.3f}")
    print(f"vdd_current_ua = {sleep_ua:.5f}")
    print(f"wake_cycles = {wake_cycles}")
    for name in ("gate_p", "gate_n", "pre_p", "pre_n", "vbias", "top_p", "top_n"):
        print(f"{name}_asleep_min_v = {probe[name][asleep].min():.4f}")
        print(f"{name}_asleep_max_v = {probe[name][asleep].max():.4f}")
    for name in ("gate_p", "gate_n", "top_p", "top_n"):
        print(f"{name}_min_v = {probe[name][running].min():.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_us = {cpu / (stop * 1e6):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, codes.MeasurementError, trim.TrimError, converter.ModelError) as error:
        print(f"sleep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
