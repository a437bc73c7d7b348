#!/usr/bin/env python3
# Convert bench plot
#
# Writes doc/convert_typical.png from a convert run's convert.txt: the 16 codes of the sine and
# the three-parameter fit through them. Usage: plot_convert.py RUN_FOLDER OUTPUT.png

import math
import os
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import convert_post  # noqa: E402
import measure  # noqa: E402


def main(folder, output):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    time, columns = measure.read_wrdata(Path(folder) / "convert.txt", convert_post.BITS)
    instants = [convert_post.FIRST_FALL + (index + 0.8) * convert_post.PERIOD for index in range(convert_post.CONVERSIONS)]
    codes = np.array(measure.codes_at(time, columns, instants, vdd / 2))
    fit = measure.sine_fit(codes, convert_post.CYCLES)
    bits, sinad = measure.enob(codes, convert_post.CYCLES)

    # Draw the codes over the fitted tone
    fine = np.linspace(0, codes.size, 400, endpoint=False)
    tone = fit["offset"] + fit["amplitude"] * np.cos(2 * math.pi * convert_post.CYCLES * fine / codes.size + fit["phase"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(fine, tone, color="0.6", label="three-parameter fit")
    upper.plot(np.arange(codes.size), codes, "o", color="C0", label="transistor ADC")
    upper.set_ylabel("code")
    upper.set_title(f"-1 dBFS sine, 1 MS/s, typical: ENOB {bits:.2f} bits")
    upper.legend(loc="lower left", fontsize=8)
    residual = codes - (fit["offset"] + fit["amplitude"] * np.cos(2 * math.pi * convert_post.CYCLES * np.arange(codes.size) / codes.size + fit["phase"]))
    lower.stem(np.arange(codes.size), residual)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("sample")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"plot_convert: {output} written, ENOB {bits:.3f}, SINAD {sinad:.2f} dB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
