#!/usr/bin/env python3
# Datasheet plots
#
# Usage: plot_datasheet.py SIGNOFF_SPEC_FOLDER TRIM_SWEEP_LOG OUTPUT_FOLDER
# SIGNOFF_SPEC_FOLDER is a sign-off run's spec folder (build/signoff/adc/spec after signoff run),
# TRIM_SWEEP_LOG the output of benches/blocks/comparator_trim.py.

import importlib.util
import json
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import convert  # noqa: E402
import measure  # noqa: E402
from model import corner, netlist  # noqa: E402

CORNERS = ("typical", "slow", "fast")
ENERGY_INPUTS = (("0p5mv", 0.5), ("25mv", 25), ("60mv", 60), ("100mv", 100))


def small_figure():
    return plt.subplots(figsize=(5.2, 3.2), dpi=100)


def printed(text, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if not match:
        raise SystemExit(f"plot_datasheet: {name} is missing")
    return float(match.group(1))


def spectrum(spec, output):
    folder = spec / "model" / "typical"
    parameters = corner.Parameters.from_mapping(json.loads((folder / "parameters.json").read_text()))
    units = netlist.array_units((folder / "cells.spice").read_text(), corner_cap="nom")
    # Load the model bench by path, because the model package has the same name
    loader = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    model_bench = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(model_bench)
    record = corner.sine_record(parameters, units, model_bench.SAMPLES, model_bench.CYCLES,
                                model_bench.AMPLITUDE, model_bench.RATE, model_bench.SEED)
    codes = np.asarray(record.codes, float)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * np.hanning(len(codes)))) ** 2
    decibels = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(len(decibels)) / len(codes) * model_bench.RATE / 1e3
    bits, sinad = measure.enob(codes, model_bench.CYCLES)
    figure, axes = small_figure()
    axes.plot(frequency, decibels, linewidth=0.6)
    axes.set(xlabel="frequency (kHz)", ylabel="dB below the tone", ylim=(-140, 5),
             title=f"Model at typical, {len(codes)} points, SNDR {sinad:.1f} dB")
    figure.tight_layout()
    figure.savefig(output / "model_spectrum.png")
    print(f"plot_datasheet: model spectrum, SNDR {sinad:.2f} dB")


def codes(spec, output):
    figure, axes = small_figure()
    for name in CORNERS:
        folder = spec / "convert" / name
        vdd = {"typical": 1.8, "slow": 1.62, "fast": 1.98}[name]
        values, _ = convert.read_codes(folder, vdd)
        bits, _ = measure.enob(np.array(values), convert.CYCLES)
        axes.plot(range(len(values)), values, "o-", markersize=3, linewidth=0.6, label=f"{name}, {bits:.2f} bits")
    axes.set(xlabel="sample", ylabel="code", title="Transistor ADC, -1 dBFS sine, 16 conversions")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "convert_codes.png")
    print("plot_datasheet: convert codes")


def energy(spec, output):
    figure, axes = small_figure()
    for name in CORNERS:
        text = (spec / "energy" / name / "post.log").read_text()
        values = [printed(text, f"energy_fj_{key}") for key, _ in ENERGY_INPUTS]
        axes.plot([level for _, level in ENERGY_INPUTS], values, "o-", label=name)
    axes.set(xscale="log", xlabel="input (mV)", ylabel="FIA energy a decision (fJ)",
             title="Preamplifier energy against input")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "energy_input.png")
    print("plot_datasheet: energy against input")


def trim(log, output):
    pairs = re.findall(r"code\s+(\d+): offset\s+([-+]?\d+\.\d+) mV", Path(log).read_text())
    if len(pairs) != 32:
        raise SystemExit(f"plot_datasheet: {log} holds {len(pairs)} trim codes, not 32")
    figure, axes = small_figure()
    axes.plot([int(code) for code, _ in pairs], [float(value) for _, value in pairs], "o-", markersize=3)
    axes.set(xlabel="trim code", ylabel="input offset (mV)", title="Comparator offset against trim code, typical")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output / "trim_offset.png")
    print("plot_datasheet: offset against trim code")


def main(spec, log, output):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    spec = Path(spec)
    spectrum(spec, output)
    codes(spec, output)
    energy(spec, output)
    trim(log, output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_datasheet.py SIGNOFF_SPEC_FOLDER TRIM_SWEEP_LOG OUTPUT_FOLDER")
    main(*sys.argv[1:])
