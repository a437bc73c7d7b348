#!/usr/bin/env python3
# Wake bench figures

import os
import sys

import measure

BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]
# Each code is read while the next sample tracks
INSTANTS = [4.1e-6, 5.1e-6, 6.1e-6, 7.1e-6]


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, bits = measure.read_wrdata(os.path.join(folder, "wake.txt"), BITS)
    codes = measure.codes_at(time, bits, INSTANTS, vdd / 2)
    for index, code in enumerate(codes):
        print(f"code{index} = {code}")
    error, settled = measure.wake_error(codes)
    print(f"settled_code = {settled:g}")
    print(f"error_lsb = {error:g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[-1]))
    except measure.MeasureError as error:
        sys.exit(f"wake: {error}")
