#!/usr/bin/env python3
# Comparator trim sweep
#
# Run from benches/blocks with a .spiceinit that sets ngbehavior=hsa and num_threads=1.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from session import Session  # noqa: E402

CODES = range(32)
DRIFT_CONDITIONS = [(0, 1.8), (70, 1.8), (27, 1.62), (27, 1.98)]
SPAN = 0.025
BISECTIONS = 12
NOMINAL_STEP = 1.0e-3


def main():
    session = Session("comparator_trim.sp", Path(__file__).resolve().parent, "comparator_trim.log")
    condition = {"temp": 27}

    def decide(difference, code):
        # reset restores the deck's temperature, so it is set again after it
        bits = "\n".join(f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(5))
        session.command(f"alterparam x={difference}\n{bits}\nreset\noption temp={condition['temp']}\ntran 0.1n 40n")
        return session.value("vo", "meas tran vo find v(outp) at=39n\nprint vo") > 0.9

    def offset(code):
        return measure.bisect(lambda value: decide(value, code), -SPAN, SPAN, BISECTIONS)

    # Sweep every code at 27 C and 1.8 V
    offsets = []
    for code in CODES:
        offsets.append(offset(code))
        step = "" if code == 0 else f", step {(offsets[-2] - offsets[-1]) * 1e3:.3f} mV"
        print(f"comparator_trim: code {code:2d}: offset {offsets[-1] * 1e3:+7.3f} mV{step}", flush=True)
    steps = [(earlier - later) for earlier, later in zip(offsets, offsets[1:])]
    weight = (offsets[0] - offsets[-1]) / (len(offsets) - 1)
    print(f"step_min_mv = {min(steps) * 1e3:.3f}")
    print(f"step_max_mv = {max(steps) * 1e3:.3f}")
    print(f"monotonic = {int(min(steps) > 0)}")
    print(f"steps_within_half_code = {int(all(abs(step - NOMINAL_STEP) <= NOMINAL_STEP / 2 for step in steps))}")
    print(f"weight_27c_mv = {weight * 1e3:.4f}")
    print(f"range_mv = {offsets[0] * 1e3:+.2f} to {offsets[-1] * 1e3:+.2f}")

    # Weight at the other temperatures and supplies against 27 C, 1.8 V
    for temp, supply in DRIFT_CONDITIONS:
        condition["temp"] = temp
        session.command(f"alterparam vsup={supply}")
        bottom, top = offset(0), offset(31)
        drift = (bottom - top) / 31 / weight - 1
        print(f"comparator_trim: {temp} C, {supply} V: weight {(bottom - top) / 31 * 1e3:.4f} mV a code, {drift * 100:+.1f}% against 27 C, 1.8 V", flush=True)
    session.close()


if __name__ == "__main__":
    main()
