#!/usr/bin/env python3
# Comparator trim sweep
#
# Finds the offset at trim codes 0 and 31 by bisection on the input of comparator_trim.sp, at 27,
# 0 and 70 C and at 1.62, 1.8 and 1.98 V, in one ngspice process, and prints the weight a code.
# Run from benches/blocks with a .spiceinit that sets ngbehavior=hsa and num_threads=1.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from session import Session  # noqa: E402

CONDITIONS = [(27, 1.8), (0, 1.8), (70, 1.8), (27, 1.62), (27, 1.98)]
SPAN = 0.04
BISECTIONS = 11


def main():
    session = Session("comparator_trim.sp", Path(__file__).resolve().parent, "comparator_trim.log")
    temp = [27]

    def decide(difference, code):
        # reset restores the deck's temperature, so it is set again after it
        bits = "\n".join(f"alterparam b{bit}={(code >> bit) & 1}" for bit in range(5))
        session.command(f"alterparam x={difference}\n{bits}\nreset\noption temp={temp[0]}\ntran 0.2n 40n")
        return session.value("vo", "meas tran vo find v(outp) at=39n\nprint vo") > 0.9

    def offset(code):
        low, high = -SPAN, SPAN
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if decide(middle, code):
                high = middle
            else:
                low = middle
        return (low + high) / 2

    for temp[0], supply in CONDITIONS:
        session.command(f"alterparam vsup={supply}")
        bottom, top = offset(0), offset(31)
        print(f"comparator_trim: {temp[0]} C, {supply} V: code 0 {bottom * 1e3:.2f} mV, code 31 {top * 1e3:.2f} mV, "
              f"weight {(bottom - top) / 31 * 1e3:.3f} mV a code", flush=True)
    session.close()


if __name__ == "__main__":
    main()
