#!/usr/bin/env python3
# Convert bench figures

import os
import sys

import measure

PERIOD = 1e-6
FIRST_FALL = 0.3e-6
CONVERSIONS = 16
CYCLES = 5
BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]


def main(folder):
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VREF", "1.2"))
    time, columns = measure.read_wrdata(os.path.join(folder, "convert.txt"), BITS + ["i(vsupply)", "i(vreference)"])
    bits, supply, reference = columns[:10], columns[10], columns[11]

    # Read each code while the next sample tracks
    instants = [FIRST_FALL + (index + 0.8) * PERIOD for index in range(CONVERSIONS)]
    codes = measure.codes_at(time, bits, instants, vdd / 2)
    for index, code in enumerate(codes):
        print(f"code{index:02d} = {code}")

    bits_enob, sinad = measure.enob(codes, CYCLES)
    power = measure.mean_power(time, [supply, reference], [vdd, vref], FIRST_FALL, FIRST_FALL + CONVERSIONS * PERIOD)
    print(f"sinad_db = {sinad:.3f}")
    print(f"enob_bits = {bits_enob:.3f}")
    print(f"power_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[-1]))
    except measure.MeasureError as error:
        sys.exit(f"convert: {error}")
