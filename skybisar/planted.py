import argparse
import sys
from pathlib import Path

import numpy as np

from model import converter, selection
from skybisar import array_netlist, bench, codes, conversion, spice, trim, trim_bench

ARRAY_COPY = spice.ROOT / "tests" / "cases" / "cdac_array_planted.spice"
MARGIN_LSB = 0.3  # inputs sit this far either side of a transition
TRANSITIONS = 4  # transitions moved by the words, the largest moves first
GRID = 64  # steps per LSB when the transitions are located


# WEIGHTS FROM THE NETLIST
def weights(netlist_reference):
    """Differential weight of every component in LSB, by component index, from both arrays."""
    sides = netlist_reference.sides
    lsb = 0.5 * (netlist_reference.lsb["p"] + netlist_reference.lsb["n"])
    result = []
    for index, name in enumerate(trim.NAMES):
        if name in array_netlist.SECTION:
            top = []
            for side in array_netlist.SIDES:
                section = sum(sides[side].components[n] for n in array_netlist.SECTION)
                top.append(sides[side].components[name] * 8 * netlist_reference.lsb[side] / section)
            result.append(0.5 * sum(top) / lsb)
        else:
            result.append(0.5 * (sides["p"].components[name] + sides["n"].components[name]) / lsb)
    return result


def ideal_weights():
    return [1.0] + [float(w) for w in selection.WEIGHTS[1:17]] + [8.0]


def effective_input(vdiff, component_weights):
    """Input on the scale of the DAC: the P array takes the assembly and the N array its complement."""
    dac_total = sum(component_weights[:17])
    sampled = sum(component_weights[4:])
    return 0.5 * dac_total + 0.5 * sampled * vdiff / codes.FULL_SCALE_V


def dac_values(word_list, component_weights):
    """DAC value in LSB of every trial code's assembly."""
    result = np.empty(1024)
    for trial in range(1024):
        plates = selection.assembly(trial, word_list)
        result[trial] = sum(w for w, p in zip(component_weights, plates) if p)
    return result


def predicted_codes(vdiff, word_list, component_weights):
    """Codes that the selection rule gives for inputs (V), with the netlist's weights."""
    level = effective_input(np.asarray(vdiff, dtype=float), component_weights)
    dac = dac_values(word_list, component_weights)
    code = np.zeros(level.shape, dtype=int)
    for k in range(codes.BITS - 1, -1, -1):
        trial = code | (1 << k)
        code = np.where(level >= dac[trial], trial, code)
    return code


def transitions(word_list, component_weights):
    """Input (V) at which each code from 1 to 1023 is first reached."""
    step = codes.LSB_V / GRID
    grid = np.arange(-codes.FULL_SCALE_V - 2 * codes.LSB_V, codes.FULL_SCALE_V + 2 * codes.LSB_V, step)
    reached = np.maximum.accumulate(predicted_codes(grid, word_list, component_weights))
    first = np.searchsorted(reached, np.arange(1, 1024), side="left")
    if reached[-1] < 1023 or reached[0] > 0:
        raise trim.TrimError("the input range does not reach every code")
    return grid[first]


def worst_dnl(levels):
    steps = np.diff(levels) / codes.LSB_V
    return float(np.max(np.abs(steps - 1)))


def straddling_inputs(word_list, component_weights):
    """Inputs either side of the transitions that the words move the most."""
    trimmed = transitions(word_list, component_weights)
    untrimmed = transitions([0] * len(trim.TRIMMED), component_weights)
    moved = np.abs(trimmed - untrimmed)
    inputs = []
    for index in np.argsort(-moved)[:TRANSITIONS]:
        if moved[index] < MARGIN_LSB * codes.LSB_V:
            break
        for level in (trimmed[index], untrimmed[index]):
            inputs += [level - MARGIN_LSB * codes.LSB_V, level + MARGIN_LSB * codes.LSB_V]
    if not inputs:
        raise trim.TrimError("the words move no transition: the planted pattern shows nothing")
    return sorted(inputs)


def exact_words(netlist_reference):
    """Words that the trim procedure gives with every difference measured exactly."""
    estimate, _ = trim.integrate(netlist_reference.differences)
    return trim.words(trim.remove_bias(estimate))


# CONVERSIONS ON TRANSISTORS
def capacitance_prints(array):
    lines = [f"print @c.xsar.xarray.{name}.c1[capacitance]" for name in array_netlist.mim_names(array)]
    for side in array_netlist.SIDES:
        lines.append(f"let lsb_wire_{side} = @c.xsar.cwire_lsb_{side}[capacitance]")
        lines.append(f'echo "lsb_wire_{side}_f = $&lsb_wire_{side}"')
    return lines


def main():
    parser = argparse.ArgumentParser(description="Convert on a planted array with and without its trim words.")
    parser.add_argument("--words", type=Path, required=True, help="trim words of the planted array")
    parser.add_argument("--array", type=Path, default=ARRAY_COPY)
    args = parser.parse_args()
    folder = spice.run_folder()
    netlist = trim_bench.swapped_netlist(folder, args.array)
    array = array_netlist.read_array(netlist.read_text())
    word_list = bench.read_trim_words(args.words)
    zero = [0] * len(trim.TRIMMED)

    log = spice.run(trim_bench.bias_deck(spice.logic_image(), netlist, "skybisar planted array weights",
                                         capacitance_prints(array)), folder, "weights", timeout_s=600)
    component_weights = weights(trim_bench.reference(log, array))
    inputs = straddling_inputs(word_list, component_weights)
    print(f"note: {args.array} replaces cdac_array; words from {args.words}")
    print("component weights (LSB): " + " ".join(f"{n} {w:.3f}" for n, w in zip(trim.NAMES, component_weights)))
    print(f"predicted worst DNL: {worst_dnl(transitions(zero, component_weights)):.3f} LSB with zero words, "
          f"{worst_dnl(transitions(word_list, component_weights)):.3f} LSB with the words")

    model_weights = converter.netlist_weights(folder, netlist)

    cpu = 0.0
    misses = {}
    model_differences = {}
    for label, words in (("words", word_list), ("zero", zero)):
        results, run_log, _, run_cpu, _ = conversion.convert(inputs, words, folder, f"conversion_{label}",
                                                             netlist, capacitance_prints(array))
        cpu += run_cpu
        run_weights = weights(trim_bench.reference(run_log, array))
        if not np.allclose(run_weights, component_weights, rtol=0, atol=1e-6):
            raise spice.SimulationError(f"the {label} run's weights differ from the weights deck's")
        applied = [vdiff for vdiff, _, _ in results]
        predictions = predicted_codes(applied, words, component_weights)
        modelled = converter.dc_codes(applied, model_weights, words)
        misses[label] = 0
        model_differences[label] = 0
        for (vdiff, code, _), predicted, model_code in zip(results, predictions, modelled):
            miss = "" if code == predicted else "  miss"
            misses[label] += code != predicted
            model_differences[label] = max(model_differences[label], abs(int(model_code) - code))
            print(f"{label:5s} input {vdiff * 1e3:+9.3f} mV  code {code:4d}  predicted {predicted:4d}  "
                  f"model {int(model_code):4d}{miss}")
    print(f"misses_with_words = {misses['words']}")
    print(f"misses_with_zero_words = {misses['zero']}")
    print(f"model_difference_with_words_lsb = {model_differences['words']}")
    print(f"model_difference_with_zero_words_lsb = {model_differences['zero']}")
    print(f"conversions = {len(inputs)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, codes.MeasurementError, trim.TrimError, converter.ModelError) as error:
        print(f"planted array bench failed: {error}", file=sys.stderr)
        sys.exit(1)
