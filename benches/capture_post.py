#!/usr/bin/env python3
# Capture bench figures

import os
import sys

import numpy as np

import measure

PERIOD = 1e-6
FIRST_FALL = 0.3e-6
CONVERSIONS = 3
BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]
WEIGHTS = (480, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1)

# A decision counts as wrong only where its residue lies beyond the comparator's offset:
# the low-power redundancy in decisions 1 to 5, a few mV in low-noise mode.
MARGIN_LOW_POWER = 0.0375
MARGIN_LOW_NOISE = 0.005


def read_decisions(time, start, outp, outn, top, begin, end, half):
    """Residue at each rising start in a window and the output that rose after it."""
    decisions, after = [], begin
    while True:
        try:
            rise = measure.crossing(time, start, half, after)
        except measure.MeasureError:
            break
        if rise >= end:
            break
        positive = first_or_inf(time, outp, half, rise)
        negative = first_or_inf(time, outn, half, rise)
        fall = first_or_inf(time, start, half, rise, rising=False)
        if min(positive, negative) > min(fall, end):
            raise measure.MeasureError(f"no decision after start rose at {rise * 1e9:.1f} ns")
        residue = float(np.interp(rise, time, top))
        decisions.append((residue, positive < negative))
        after = min(fall, end)
    return decisions


def first_or_inf(time, signal, level, after, rising=True):
    try:
        return measure.crossing(time, signal, level, after, rising)
    except measure.MeasureError:
        return float("inf")


def misses(decisions, code):
    """Decisions that contradict a clear residue, and a code that is not the decode of the decisions."""
    wrong = 0
    for index, (residue, higher) in enumerate(decisions):
        margin = MARGIN_LOW_POWER if index < 5 else MARGIN_LOW_NOISE
        if abs(residue) > margin and (residue > 0) != higher:
            wrong += 1
    if len(decisions) != len(WEIGHTS):
        wrong += 1
    decoded = sum(weight for weight, (_, higher) in zip(WEIGHTS, decisions) if higher)
    return wrong + int(decoded != code), decoded


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = BITS + ["v(xadc.start)", "v(xadc.outp)", "v(xadc.outn)", "v(xadc.top_p)", "v(xadc.top_n)"]
    time, columns = measure.read_wrdata(os.path.join(folder, "capture.txt"), names)
    bits, (start, outp, outn, top_p, top_n) = columns[:10], columns[10:]
    top = top_p - top_n
    half = vdd / 2

    # Read each code while the next sample tracks
    instants = [FIRST_FALL + (index + 0.8) * PERIOD for index in range(CONVERSIONS)]
    codes = measure.codes_at(time, bits, instants, half)

    total = 0
    for index, code in enumerate(codes):
        begin = FIRST_FALL + index * PERIOD
        decisions = read_decisions(time, start, outp, outn, top, begin, begin + 0.7 * PERIOD, half)
        wrong, decoded = misses(decisions, code)
        total += wrong
        signs = "".join("1" if higher else "0" for _, higher in decisions)
        residues = " ".join(f"{residue * 1e3:.1f}" for residue, _ in decisions)
        print(f"capture: conversion {index}: decisions {signs}, decoded {decoded}, dout {code}, residues (mV) {residues}")
        print(f"code{index} = {code}")

    print(f"misses = {total}")
    print(f"repeat_lsb = {abs(codes[2] - codes[1])}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[-1]))
    except measure.MeasureError as error:
        sys.exit(f"capture: {error}")
