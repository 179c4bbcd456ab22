import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, parameters  # noqa: E402
from skybisar import array_netlist, codes, model_bench, spectrum, spice, trim  # noqa: E402

WIDTH_IN = 7.5
DPI = 110  # 825 px wide
SAMPLE_RATE_HZ = 1e6
SAMPLED_COMPONENTS = trim.NAMES[trim.INDEX["P3"]:]  # P3 to U
SAMPLED_NETS = {f"p{trim.INDEX[name]}" for name in SAMPLED_COMPONENTS}  # their bottom plates on the P array
CONVERSION = re.compile(r"^input\s+([-+0-9.]+) mV\s+code\s+(\d+)\s+ideal\s+(\d+)")
PLANTED = re.compile(r"^(words|zero)\s+input\s+([-+0-9.]+) mV\s+code\s+(\d+)\s+predicted\s+(\d+)"
                     r"(?:\s+model\s+(\d+))?(\s+miss)?\s*$")
CORNER_COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class DatasheetError(ValueError):
    pass


# RUN FOLDERS
def figures(log):
    if not log.is_file():
        raise DatasheetError(f"missing {log}")
    return spice.figures(log.read_text())


def model_run(folder):
    path = folder / "model.npz"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run the model bench, which writes it")
    with np.load(path) as data:
        run = {name: data[name] for name in data.files}
    run["folder"] = folder
    sample = re.search(r"sample_(\d+)$", folder.name)
    run["label"] = f"{run['corner']}, {float(run['temp']):g} C" + (f", sample {sample.group(1)}" if sample else "")
    run["sndr_p5"] = measure.reached_by(run["sndr"], model_bench.REACHED, "high")
    return run


def model_runs(folder):
    runs = [model_run(path) for path in sorted(folder.iterdir()) if (path / "command.log").is_file()]
    if not runs:
        raise DatasheetError(f"no model run under {folder}")
    return runs


def conversion_run(folder):
    rows = []
    for line in (folder / "command.log").read_text().splitlines():
        match = CONVERSION.match(line)
        if match:
            rows.append((float(match.group(1)), int(match.group(2)), int(match.group(3))))
    if not rows:
        raise DatasheetError(f"no conversion lines in {folder / 'command.log'}")
    return np.array(rows)


def planted_run(folder):
    rows = {"words": [], "zero": []}
    for line in (folder / "command.log").read_text().splitlines():
        match = PLANTED.match(line)
        if match:
            label, vdiff, code, predicted, model, miss = match.groups()
            rows[label].append((float(vdiff), int(code), int(predicted), int(model) if model else -1, bool(miss)))
    if not rows["words"] or not rows["zero"]:
        raise DatasheetError(f"no finished planted conversions in {folder / 'command.log'}")
    return {label: np.array(values) for label, values in rows.items()}


# INPUT CAPACITANCE FROM THE EXTRACTION
def sampled_input_f(folder):
    """MIM of P3 to U on the P array, and that plus their couplings to every net that vinp does not drive."""
    corner = figures(folder / "mim_units.log")
    per_area, edge_um = corner["per_area"], corner["edge"] * 1e6
    text = (folder / "cells.spice").read_text()
    mim = sum(per_area * (device.width + edge_um) * (device.length + edge_um)
              for device in parameters.read_extraction(text).devices
              if device.side == "p" and device.group in SAMPLED_COMPONENTS)
    couplings = sum(coupling.farad for coupling in array_netlist.read_array(text).couplings
                    if len({coupling.first, coupling.second} & SAMPLED_NETS) == 1)
    return mim, mim + couplings


# PLOTS
def figure(height_in, columns=1):
    fig, axes = plt.subplots(1, columns, figsize=(WIDTH_IN, height_in), dpi=DPI, squeeze=False)
    return fig, axes[0]


def finish(fig, path, rect=(0, 0, 1, 1)):
    fig.tight_layout(rect=rect)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"{path}: {path.stat().st_size / 1024:.0f} kB")


def linearity_plot(run, path):
    fig, axes = plt.subplots(2, 1, figsize=(WIDTH_IN, 4.6), dpi=DPI, sharex=True)
    for key, name, color in (("typical", "typical", "tab:blue"), ("p95", "p95", "tab:red")):
        dnl, inl = measure.linearity(run[f"levels_{key}"])
        instance = int(run[f"{key}_instance"])
        label = f"{name} instance ({instance}), worst DNL {np.abs(dnl).max():.3f} LSB"
        # Dense lines are drawn without antialiasing to keep the PNG small.
        axes[0].plot(np.arange(1, len(dnl) + 1), dnl, color=color, lw=0.8, label=label, antialiased=False)
        axes[1].plot(np.arange(1, len(inl) + 1), inl, color=color, lw=0.8, label=name, antialiased=False)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=7, loc="upper right")
    axes[0].set_title(f"Model after trim, {run['label']}", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.set_xlim(0, 1024)
    finish(fig, path)


def spectrum_plot(run, path):
    record = run["record"].astype(float)
    power = spectrum.power_spectrum(record)
    full_scale = (2**codes.BITS / 2) ** 2 / 2  # power of a full-scale sine in codes
    frequency_khz = np.arange(len(power)) * SAMPLE_RATE_HZ / len(record) / 1e3
    result = spectrum.analyse(record, measure.SIGNAL_BIN)
    fig, (axis,) = figure(3.2)
    axis.plot(frequency_khz[1:], 10 * np.log10(np.maximum(power[1:], 1e-20) / full_scale), lw=0.5, color="tab:blue")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_xlim(0, SAMPLE_RATE_HZ / 2e3)
    axis.set_ylim(-140, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"Model, {run['label']}, instance {int(run['record_instance'])} (the p5 instance): "
                   f"SNDR {result['sndr_db']:.2f} dB, 4096 samples, no window", fontsize=9)
    finish(fig, path)


def distribution_plot(run, worst, path):
    fig, axes = figure(3.0, 2)
    bins = np.linspace(0, max(run["dnl_untrimmed"].max(), run["dnl_trimmed"].max()) * 1.05, 30)
    axes[0].hist(run["dnl_untrimmed"], bins=bins, histtype="step", color="tab:gray", lw=1.2, label="before trim")
    axes[0].hist(run["dnl_trimmed"], bins=bins, histtype="step", color="tab:blue", lw=1.2, label="after trim")
    axes[0].set_xlabel("worst |DNL| of an instance (LSB)")
    axes[0].set_ylabel("instances of 200")
    axes[0].set_title(run["label"], fontsize=9)
    axes[0].legend(fontsize=7)
    for source, color in ((run, "tab:blue"), (worst, "tab:red")):
        axes[1].hist(source["sndr"], bins=25, histtype="step", color=color, lw=1.2,
                     label=f"{source['label']}, p5 {source['sndr_p5']:.2f} dB")
    axes[1].set_xlabel("SNDR after trim (dB)")
    axes[1].set_title("SNDR over 200 instances", fontsize=9)
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    finish(fig, path)


def conversion_plot(runs, path):
    fig, (axis,) = figure(3.0)
    # Corners sit 15 mV apart so that equal errors stay visible.
    for shift, (corner, rows) in enumerate(runs.items()):
        axis.plot(rows[:, 0] + (shift - 1) * 15, rows[:, 1] - rows[:, 2], "o", ms=5,
                  color=CORNER_COLORS.get(corner), label=corner)
    for limit in (-2, 2):
        axis.axhline(limit, color="tab:gray", ls="--", lw=0.8)
    axis.set_ylim(-2.5, 2.5)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("code - ideal (LSB)")
    axis.set_title("Transistor-level conversions, extracted array, typical trim words", fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="lower right")
    axis.grid(alpha=0.3)
    finish(fig, path)


def planted_plot(runs, path):
    fig, axes = figure(3.8, len(runs))
    for axis, (corner, rows) in zip(axes, runs.items()):
        for label, color, text in (("words", "tab:blue", "with its words"), ("zero", "tab:gray", "zero words")):
            data = rows[label]
            axis.plot(data[:, 0], data[:, 2], "_", ms=12, mew=1.5, color=color, label=f"{text}, rule's prediction")
            axis.plot(data[:, 0], data[:, 1], "o", ms=4, mfc="none", color=color, label=f"{text}, transistors")
            if np.all(data[:, 3] >= 0):
                axis.plot(data[:, 0], data[:, 3], "+", ms=6, color=color, label=f"{text}, model")
            missed = data[:, 4] > 0
            if missed.any():
                axis.plot(data[missed, 0], data[missed, 1], "x", ms=8, color="tab:red", label="miss")
        axis.set_xlabel("differential input (mV)")
        axis.set_ylabel("code")
        axis.set_title(f"Planted array, {corner}", fontsize=9)
        axis.grid(alpha=0.3)
    legend = {}
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            legend.setdefault(label, handle)
    fig.legend(legend.values(), legend.keys(), loc="lower center", ncol=4, fontsize=7, frameon=False)
    finish(fig, path, rect=(0, 0.14, 1, 1))


# SUMMARY
def summary(runs, typical, conversions, folders):
    print("model runs: dnl_p95 after and before trim, inl_p95, sndr_p5, noise_comparator_mv, offset_mv")
    for run in [typical] + runs:
        found = figures(run["folder"] / "command.log")
        print(f"  {run['label']:28s} {found['dnl_p95_lsb']:.3f} {found['dnl_p95_untrimmed_lsb']:.3f} "
              f"{found['inl_p95_lsb']:.3f} {found['sndr_p5_db']:.2f} {found['noise_comparator_mv']:.3f} "
              f"{found['offset_mv']:+.3f}")
    first = {}
    for run in runs:
        first.setdefault(str(run["corner"]), run)
    for corner, run in first.items():
        mim, total = sampled_input_f(run["folder"])
        print(f"sampled input capacitance, {corner}: {total * 1e12:.3f} pF, of which MIM {mim * 1e12:.3f} pF")
    for corner, rows in conversions.items():
        print(f"conversion {corner}: largest code error {int(np.abs(rows[:, 1] - rows[:, 2]).max())} LSB")
    for folder in folders:
        found = figures(folder / "command.log")
        print(f"conversion {folder.name}: power {found['power_mw']:.4f} mW, "
              f"reference current {found['reference_current_ua']:.3f} uA")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from run folders.")
    parser.add_argument("--typical", type=Path, required=True, help="one model run folder, with model.npz")
    parser.add_argument("--corners", type=Path, required=True, help="folder of model runs, each with model.npz")
    parser.add_argument("--conversion", type=Path, nargs="+", required=True, help="conversion run folders")
    parser.add_argument("--planted", type=Path, nargs="+", required=True, help="planted_conversion run folders")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    typical = model_run(args.typical)
    runs = model_runs(args.corners)
    worst = min(runs, key=lambda run: run["sndr_p5"])
    conversions = {folder.name: conversion_run(folder) for folder in args.conversion}
    planted = {folder.name: planted_run(folder) for folder in args.planted}

    args.out.mkdir(parents=True, exist_ok=True)
    linearity_plot(typical, args.out / "datasheet_linearity.png")
    spectrum_plot(worst, args.out / "datasheet_spectrum.png")
    distribution_plot(typical, worst, args.out / "datasheet_distribution.png")
    conversion_plot(conversions, args.out / "datasheet_conversion.png")
    planted_plot(planted, args.out / "datasheet_planted.png")
    summary(runs, typical, conversions, args.conversion)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, measure.MeasurementError, spectrum.SpectrumError, OSError, KeyError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
