#!/usr/bin/env python3
# Comparator offset after a decision
#
# Run from benches/blocks with a .spiceinit that sets ngbehavior=hsa and num_threads=1.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from session import Session  # noqa: E402

FIRST = 0.3
GAP = 3e-9
SPAN = 0.01
BISECTIONS = 13


def main():
    session = Session("comparator_history.sp", Path(__file__).resolve().parent, "comparator_history.log")
    session.command(f"alterparam gap={GAP}")
    second = 40e-9 + GAP

    def second_high(first, difference):
        session.command(f"alterparam first={first}\nalterparam x={difference}\nreset\ntran 0.1n {second + 28e-9:.4e}")
        return session.value("vo", f"meas tran vo find v(outp) at={second + 27e-9:.4e}\nprint vo") > 0.9

    # Bisect the second decision's offset after a large decision of each sign
    offsets = {}
    for first in (FIRST, -FIRST):
        offsets[first] = measure.bisect(lambda value: second_high(first, value), -SPAN, SPAN, BISECTIONS)
        print(f"comparator_history: after {first * 1e3:+.0f} mV and {GAP * 1e9:.1f} ns of reset: offset {offsets[first] * 1e3:+.4f} mV", flush=True)
    session.close()

    print(f"offset_after_positive_mv = {offsets[FIRST] * 1e3:.4f}")
    print(f"offset_after_negative_mv = {offsets[-FIRST] * 1e3:.4f}")
    print(f"history_mv = {(offsets[FIRST] - offsets[-FIRST]) * 1e3:.4f}")


if __name__ == "__main__":
    main()
