#!/usr/bin/env python3
# Noise bench figures

import os
import re
import sys
from pathlib import Path

import numpy as np

import measure
import session

DECK = Path(__file__).resolve().parent / "noise.sp"


def integration_time(log_text):
    found = re.findall(r"(?m)^integration_ns\s*=\s*(\S+)", log_text)
    if not found:
        raise measure.MeasureError("the noise run printed no integration_ns")
    return float(found[-1]) * 1e-9


def sigma(folder, log_text):
    """RMS input noise from the density that the deck wrote and the integration time it printed."""
    frequency, (density,) = measure.read_wrdata(Path(folder) / "noise.txt", ["inoise_spectrum"])
    span = integration_time(log_text)
    return measure.integrated_noise(frequency, np.abs(density), span), span, frequency, np.abs(density)


def estimate(folder, header, cells, temp, edits=(), name="noise_run"):
    """Run the noise deck at a given temperature with sign-off's header and cells, and return the rms noise.

    Each edit replaces one line of the deck's text, which must be there.
    """
    folder = Path(folder)
    header_text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", Path(header).read_text())
    (folder / "noise_header.spice").write_text(header_text)
    body = DECK.read_text().split("\n", 1)[1]
    for old, new in edits:
        if body.count(old) != 1:
            raise measure.MeasureError(f"the noise deck holds '{old}' {body.count(old)} times, not once")
        body = body.replace(old, new)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* noise estimate at {temp} C\n.include \"{folder / 'noise_header.spice'}\"\n.include \"{cells}\"\n{body}")
    return sigma(folder, session.batch(deck.name, folder, f"{name}.log"))[0]


def main(folder):
    log = Path(folder) / "run.log"
    if not log.exists():
        raise measure.MeasureError(f"no {log}")
    value, span, frequency, density = sigma(folder, log.read_text())
    print(f"density_nv_1mhz = {np.interp(1e6, frequency, density) * 1e9:.3f}")
    print(f"integration_ns = {span * 1e9:.3f}")
    print(f"ln_noise_mv = {value * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[-1]))
    except measure.MeasureError as error:
        sys.exit(f"noise: {error}")
