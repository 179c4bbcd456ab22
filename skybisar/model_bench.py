import argparse
import os
import resource
import sys

import numpy as np

from model import converter, measure, parameters
from skybisar import array_bench, codes, spectrum, spice, switch_distortion, trim

INSTANCES = 200
REACHED = 190  # of INSTANCES
AMPLITUDE_DBFS = -0.2
PHASE = 0.3
SAVED = "model.npz"
LEVEL_MARGIN_LSB = 100  # sweep from this far below code 0 to this far above the last code


def generators(seed):
    return [np.random.default_rng([seed, instance]) for instance in range(INSTANCES)]


def normal(rngs, shape, sigma):
    """One draw of the given shape per instance, (INSTANCES, *shape), scaled to sigma."""
    return sigma * np.stack([rng.standard_normal(shape) for rng in rngs])


def transition_levels(dac):
    """Noiseless transition levels of every instance's DAC levels (n, 1024)."""
    return measure.transition_levels(lambda level: converter.convert(level, dac),
                                     -LEVEL_MARGIN_LSB, converter.CODES + LEVEL_MARGIN_LSB, len(dac))


def worst_linearity(dac):
    dnl, inl = measure.linearity(transition_levels(dac))
    return np.abs(dnl).max(axis=1), np.abs(inl).max(axis=1)


def ranked(values, count):
    """Index of the instance at rank count (1 is the lowest)."""
    return int(np.argsort(values, kind="stable")[count - 1])


def save(path, corner_name, seed, dnl_trimmed, dnl_untrimmed, inl_trimmed, sndr, trimmed, noisy):
    typical = ranked(dnl_trimmed, INSTANCES // 2)
    worst = ranked(dnl_trimmed, REACHED)
    record = ranked(-sndr, REACHED)
    levels = transition_levels(trimmed[[typical, worst]])
    np.savez_compressed(
        path, corner=corner_name, temp=spice.corner_value("temp"), vdd=spice.corner_value("vdd"), seed=seed,
        dnl_trimmed=dnl_trimmed, dnl_untrimmed=dnl_untrimmed, inl_trimmed=inl_trimmed, sndr=sndr,
        typical_instance=typical, p95_instance=worst, levels_typical=levels[0], levels_p95=levels[1],
        record_instance=record, record=noisy[record], record_sndr=sndr[record])


def main():
    parser = argparse.ArgumentParser(description="Behavioural model of 200 capacitor-mismatch instances.")
    parser.add_argument("--repeats", type=int, default=trim.REPEATS, help="test conversions a polarity in the trim")
    args = parser.parse_args()
    if args.repeats < 1:
        parser.error("--repeats must be 1 or more")
    before = resource.getrusage(resource.RUSAGE_SELF)
    folder = spice.run_folder()
    header, netlist, extraction = parameters.read_netlist()
    # A nominal run has no seed and no mismatch; its noise still needs one.
    sample = os.environ.get("SIGNOFF_SEED")
    seed = int(sample) if sample else 0
    vref = spice.corner_value("vref")

    # BLOCK SIMULATIONS
    corner = parameters.mim_corner(folder, header, extraction.unit)
    blocks = parameters.block_figures(folder, header, netlist)
    array = converter.Array(extraction, corner, 0.0)
    array.external_f = converter.external_load(array, blocks.input_to_top)

    # REFERRED TO THE INPUT
    to_top = blocks.input_to_top
    comparator_v = 1e-3 * blocks.comparator_top_mv / to_top
    ktc_v = 1e-3 * np.hypot(blocks.ktc_top_mv / to_top, blocks.ktc_gate_mv / (blocks.top_to_gate * to_top))
    comparator_lsb, ktc_lsb = (value / codes.LSB_V for value in (comparator_v, ktc_v))
    switch = converter.switch_error(blocks.switch_record, switch_distortion.SIGNAL_BIN)

    # INSTANCES
    rngs = generators(seed)
    devices = array.nominal() * (1 + array.sigma() * normal(rngs, (len(extraction.devices),), 1.0))
    weights = array.weights(devices, to_top, vref)
    nominal = array.weights(array.nominal()[None, :], to_top, vref)
    offset_top_mv = parameters.OFFSET_MEAN_TOP_MV + normal(rngs, (), parameters.OFFSET_SIGMA_TOP_MV)
    offset_v = 1e-3 * offset_top_mv / to_top
    offset_lsb = offset_v / codes.LSB_V

    # PRODUCTION TRIM
    words, measured, pedestal = converter.production_trim(
        weights, offset_lsb, lambda shape: normal(rngs, shape, ktc_lsb),
        lambda shape: normal(rngs, shape, comparator_lsb), args.repeats)
    exact_errors = converter.errors_from(converter.exact_differences(weights), len(weights))
    exact = np.array([trim.words(errors) for errors in exact_errors], dtype=np.int64)
    unrounded = np.array([[errors[name] for name in trim.TRIMMED] for errors in exact_errors])
    word_error = np.sqrt(np.mean(((words - exact) / trim.WORD_SCALE) ** 2))
    unrounded_error = np.sqrt(np.mean((words / trim.WORD_SCALE - unrounded) ** 2))
    trimmed = converter.dac_levels(weights, np.stack([converter.assembly_table(w) for w in words]))
    exactly_trimmed = converter.dac_levels(weights, np.stack([converter.assembly_table(w) for w in exact]))
    untrimmed = converter.dac_levels(weights, converter.assembly_table([0] * len(trim.TRIMMED)))

    # LINEARITY, NOISE OFF
    dnl_trimmed, inl_trimmed = worst_linearity(trimmed)
    dnl_exact, _ = worst_linearity(exactly_trimmed)
    dnl_untrimmed, _ = worst_linearity(untrimmed)

    # SPECTRUM
    amplitude = codes.FULL_SCALE_V * 10 ** (AMPLITUDE_DBFS / 20)
    phase = 2 * np.pi * measure.SIGNAL_BIN * np.arange(measure.RECORD) / measure.RECORD + PHASE
    sine = amplitude * np.sin(phase)[None, :]
    distorted = sine + amplitude / switch.amplitude * switch.at(phase)[None, :]
    level = converter.input_level(weights, distorted, offset_lsb) + normal(rngs, (measure.RECORD,), ktc_lsb)
    noisy = converter.convert(level, trimmed, lambda step: normal(rngs, (measure.RECORD,), comparator_lsb))
    static = converter.convert(converter.input_level(weights, sine, offset_lsb), trimmed)
    sndr = np.array([measure.sndr(record) for record in noisy])

    # NOISE SPLIT
    quantization = measure.noise_rms(converter.ideal_codes(sine[0]))
    static_noise = np.array([measure.noise_rms(record) for record in static])
    mismatch = np.sqrt(np.maximum(static_noise**2 - quantization**2, 0))
    distortion_v = amplitude / switch.amplitude * switch.rms()

    # REPORT
    bridge = array_bench.bridge_error(nominal.component[0])
    after = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    model_cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    corner_name = os.environ.get("SIGNOFF_CORNER", "?")
    devices_text = f"mismatch sample {sample}" if sample else "nominal devices"
    print(f"model: {INSTANCES} capacitor-mismatch instances of the extracted array, {devices_text}, seed {seed}, "
          f"{corner_name} at {spice.corner_value('temp'):g} C and {spice.corner_value('vdd'):g} V")
    print(f"model: MIM {corner.per_area * 1e15:.4f} fF/um^2 with {corner.edge:.3f} um edge bias, unit "
          f"{corner.unit_mean * 1e15:.3f} fF, sigma {100 * corner.unit_sigma:.4f} % from {parameters.UNIT_COUNT} "
          "kit units of this run")
    print(f"model: top node load outside the array {array.external_f * 1e15:.1f} fF, input to top "
          f"{to_top:.4f}, top to gate {blocks.top_to_gate:.4f}")
    print(f"model: comparator {blocks.comparator_top_mv:.4f} mV (estimate, preamplifier gain "
          f"{blocks.preamp_gain:.2f}) at the top plates; offsets drawn with mean {parameters.OFFSET_MEAN_TOP_MV:+.2f} "
          f"and sigma {parameters.OFFSET_SIGMA_TOP_MV:.2f} mV there, {offset_top_mv.min():+.2f} to "
          f"{offset_top_mv.max():+.2f} mV")
    print(f"model: kT/C {blocks.ktc_top_mv:.4f} mV on the top plates and {blocks.ktc_gate_mv:.4f} mV on the gates, "
          f"{1e3 * ktc_v:.4f} mV at the input (ktc bench {blocks.ktc_input_mv:.4f} mV)")
    print(f"model: switch HD2 {blocks.hd2_dbc:.1f} dBc, HD3 {blocks.hd3_dbc:.1f} dBc, SNDR "
          f"{blocks.switch_sndr_db:.1f} dB at {switch.amplitude:.4f} V, applied by the sine's phase")
    print(f"model: trim of 12 differences, {args.repeats} repeats a polarity; largest word "
          f"{np.abs(words).max()} sixteenths, largest measured difference "
          f"{max(np.abs(v).max() for v in measured.values()):.2f} LSB; pedestals of 0, 8 and 16 LSB in "
          f"{np.sum(pedestal == 0)}, {np.sum(pedestal == 8)} and {np.sum(pedestal == 16)} instances")
    print(f"model: words {word_error:.4f} LSB rms from the exact words and {unrounded_error:.4f} LSB from the "
          "unrounded exact errors")
    print(f"model: worst instance DNL {dnl_trimmed.max():.3f} LSB trimmed, {dnl_untrimmed.max():.3f} LSB "
          f"untrimmed; lowest SNDR {sndr.min():.2f} dB")
    print(f"model: CPU {model_cpu:.1f} s in Python, {children.ru_utime + children.ru_stime:.1f} s in ngspice")
    print(f"dnl_p95_lsb = {measure.reached_by(dnl_trimmed, REACHED, 'low'):.4f}")
    print(f"dnl_p95_untrimmed_lsb = {measure.reached_by(dnl_untrimmed, REACHED, 'low'):.4f}")
    print(f"inl_p95_lsb = {measure.reached_by(inl_trimmed, REACHED, 'low'):.4f}")
    print(f"sndr_p5_db = {measure.reached_by(sndr, REACHED, 'high'):.3f}")
    print(f"worse_after_trim = {int(np.sum(dnl_trimmed > dnl_untrimmed))}")
    print(f"worse_after_trim_exact = {int(np.sum(dnl_exact > dnl_untrimmed))}")
    print(f"word_error_lsb = {word_error:.4f}")
    print(f"noise_quantization_mv = {1e3 * quantization * codes.LSB_V:.4f}")
    print(f"noise_comparator_mv = {1e3 * comparator_v:.4f}")
    print(f"noise_ktc_mv = {1e3 * ktc_v:.4f}")
    print(f"noise_mismatch_mv = {1e3 * codes.LSB_V * measure.reached_by(mismatch, REACHED, 'low'):.4f}")
    print(f"noise_distortion_mv = {1e3 * distortion_v:.4f}")
    print(f"offset_mv = {1e3 * np.mean(offset_v):.4f}")
    print(f"offset_sigma_mv = {1e3 * np.std(offset_v, ddof=1):.4f}")
    print(f"unit_sigma_percent = {100 * corner.unit_sigma:.4f}")
    print(f"bridge_error_lsb = {bridge:.4f}")

    # PER-INSTANCE FIGURES FOR THE DATASHEET PLOTS
    save(folder / SAVED, corner_name, seed, dnl_trimmed, dnl_untrimmed, inl_trimmed, sndr, trimmed, noisy)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, converter.ModelError, trim.TrimError,
            spectrum.SpectrumError, array_bench.ArrayError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
