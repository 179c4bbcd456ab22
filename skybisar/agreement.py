import sys

import numpy as np

from model import converter
from skybisar import bench, codes, conversion, spice


def main():
    folder = spice.run_folder()
    inputs = codes.bench_inputs()
    word_list = bench.read_trim_words()

    # TRANSISTORS
    results, _, _, cpu, stop = conversion.convert(inputs, word_list, folder, name="agreement")

    # MODEL, NOMINAL DEVICES
    weights = converter.netlist_weights(folder)
    modelled = converter.dc_codes(inputs, weights, word_list)

    print("note: model codes from the extracted array's nominal weights and the typical trim words, noise off")
    print(f"{'input mV':>10s} {'transistor':>10s} {'model':>6s} {'ideal':>6s}")
    differences = []
    for (vdiff, code, ideal), model_code in zip(results, modelled):
        differences.append(int(model_code) - code)
        print(f"{vdiff * 1e3:+10.3f} {code:10d} {int(model_code):6d} {ideal:6d}")
    print(f"max_code_difference_lsb = {max(abs(d) for d in differences)}")
    print(f"mean_code_difference_lsb = {np.mean(differences):.3f}")
    print(f"cpu_s_per_us = {cpu / (stop * 1e6):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, codes.MeasurementError, converter.ModelError) as error:
        print(f"agreement bench failed: {error}", file=sys.stderr)
        sys.exit(1)
