#!/usr/bin/env python3
# Spectrum bench: 64 conversions of a -1 dBFS coherent sine, SNDR from the FFT

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import convert
import measure

CONVERSIONS = 64
PARTS = 8
CYCLES = 29
FLOOR_DBFS = -140.0


def analyse(codes, cycles, bits=10):
    """Power of every bin from DC to Nyquist in dBFS, and the SNDR of a coherent record.

    The tone's bin and DC are left out of the noise, and no window is applied, because a coherent
    tone falls into one bin. A full-scale sine has a peak of half the code range.
    """
    try:
        data = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError("analyse: the codes are not numbers") from None
    if data.ndim != 1 or data.size < 8:
        raise measure.MeasureError(f"analyse: need a record of at least 8 codes, got {data.size}")
    if not np.all(np.isfinite(data)) or np.any((data < 0) | (data > 2 ** bits - 1)):
        raise measure.MeasureError(f"analyse: a code is no number from 0 to {2 ** bits - 1}")
    if not isinstance(cycles, (int, np.integer)) or not 0 < cycles < data.size / 2:
        raise measure.MeasureError(f"analyse: {cycles} cycles in {data.size} samples is no tone below Nyquist")

    # Mean-square power of each bin, so the bins add up to the record's mean square
    transform = np.fft.rfft(data) / data.size
    power = 2 * np.abs(transform) ** 2
    power[0] /= 2
    if data.size % 2 == 0:
        power[-1] /= 2

    # Take the tone and DC out of the noise
    noise = np.delete(power, [0, cycles]).sum()
    if noise <= 1e-12 * power[cycles]:
        raise measure.MeasureError("analyse: the record holds no noise, so it is no quantised signal")
    sndr = 10 * math.log10(power[cycles] / noise)

    full_scale = (2 ** (bits - 1)) ** 2 / 2
    dbfs = 10 * np.log10(np.maximum(power / full_scale, 10 ** (FLOOR_DBFS / 10)))
    return {"dbfs": dbfs, "sndr_db": sndr, "enob_bits": (sndr - 1.76) / 6.02, "tone_dbfs": float(dbfs[cycles])}


def plot(result, count, path, title):
    """Write the spectrum without DC as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.arange(len(result["dbfs"])) / (count * convert.PERIOD) / 1e3
    figure, axes = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    axes.vlines(frequency[1:], FLOOR_DBFS, result["dbfs"][1:], linewidth=1.2)
    axes.plot(frequency[1:], result["dbfs"][1:], "o", markersize=2.5)
    axes.set(xlabel="frequency (kHz)", ylabel="power (dBFS)", ylim=(FLOOR_DBFS, 5))
    axes.set_title(title, fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Convert a coherent sine on transistors and print its spectrum.")
    parser.add_argument("--conversions", type=int, default=CONVERSIONS)
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    options = parser.parse_args(argv)
    record = convert.Record(options.conversions, options.parts, options.cycles)
    print(f"spectrum: {record.conversions} conversions, {record.cycles} cycles, "
          f"{record.parts} parts of {record.per_part}", flush=True)

    # Convert the record
    codes, power = convert.run(record, "spectrum")
    for index, code in enumerate(codes):
        print(f"code{index:02d} = {code}")

    # Analyse and print the spectrum
    result = analyse(codes, record.cycles)
    print("spectrum: bin, frequency (kHz), power (dBFS)")
    for index, level in enumerate(result["dbfs"]):
        marker = "  tone" if index == record.cycles else "  dc" if index == 0 else ""
        print(f"  {index:4d} {index / (record.conversions * convert.PERIOD) / 1e3:10.3f} {level:9.2f}{marker}")
    print(f"tone_dbfs = {result['tone_dbfs']:.3f}")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"enob_bits = {result['enob_bits']:.3f}")
    print(f"power_uw = {power * 1e6:.3f}")

    # Plot into the run folder
    path = Path(os.environ["SIGNOFF_DIR"]) / "spectrum.png"
    corner = os.environ.get("SIGNOFF_CORNER", "an unknown corner")
    plot(result, record.conversions, path,
         f"Whole ADC at {corner}, {record.conversions} conversions, SNDR {result['sndr_db']:.1f} dB")
    print(f"spectrum: plot written to {path}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"spectrum: {error}")
