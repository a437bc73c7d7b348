#!/usr/bin/env python3
# Capture bench: the input pairs that lost a decision in the first cut, every decision read from the transient
#
# Pair one converts +452 mV and then -601 mV, pair two -601 mV twice. Each pair runs from reset in its
# own ngspice process, side by side, so the bench takes the time of two conversions rather than three.

import os
import sys
from pathlib import Path

import numpy as np

import measure
import session

PERIOD = 1e-6
FIRST_FALL = 0.3e-6
PAIRS = ((0.452, -0.601), (-0.601, -0.601))
BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]
PROBES = ["v(xadc.start)", "v(xadc.outp)", "v(xadc.outn)", "v(xadc.top_p)", "v(xadc.top_n)"]
WEIGHTS = (480, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1)
ROOT = Path(__file__).resolve().parent.parent

DECK = """westfold-sar capture, pair {pair}: {first:+.0f} mV, then {second:+.0f} mV
.include "{header}"
.include "{cells}"
.include "{fixture}"

* one sample a microsecond from 0.3 us; the input steps while the second sample tracks
.param vcm=0.9
vinput_p input_p 0 pwl(0 {{vcm+{half_first}}} 1.05u {{vcm+{half_first}}} 1.06u {{vcm+{half_second}}})
vinput_n input_n 0 pwl(0 {{vcm-{half_first}}} 1.05u {{vcm-{half_first}}} 1.06u {{vcm-{half_second}}})
vpowerdown pd_source 0 0

.control
set wr_singlescale
set wr_vecnames
save {saved}
tran 0.5n {stop:.4e} 0 5n
wrdata {data} {saved}
.endc

.end
"""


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


def deck(pair, header, cells):
    first, second = PAIRS[pair]
    return DECK.format(pair=pair + 1, first=first * 1e3, second=second * 1e3, half_first=f"{first / 2:.5g}",
                       half_second=f"{second / 2:.5g}", header=header, cells=cells,
                       fixture=ROOT / "benches/adc_fixture.inc", saved=" ".join(BITS + PROBES),
                       stop=FIRST_FALL + (len(PAIRS[pair]) - 0.1) * PERIOD, data=f"capture_{pair}.txt")


def read_pair(folder, pair, half):
    """Codes of one pair and its misses, each decision printed with the residue at its start."""
    time, columns = measure.read_wrdata(Path(folder) / f"capture_{pair}.txt", BITS + PROBES)
    bits, (start, outp, outn, top_p, top_n) = columns[:10], columns[10:]
    top = top_p - top_n

    # Read each code while the next sample tracks
    count = len(PAIRS[pair])
    codes = measure.codes_at(time, bits, [FIRST_FALL + (index + 0.8) * PERIOD for index in range(count)], half)
    total = 0
    for index, code in enumerate(codes):
        begin = FIRST_FALL + index * PERIOD
        decisions = read_decisions(time, start, outp, outn, top, begin, begin + 0.7 * PERIOD, half)
        wrong, decoded = misses(decisions, code)
        total += wrong
        signs = "".join("1" if higher else "0" for _, higher in decisions)
        residues = " ".join(f"{residue * 1e3:.1f}" for residue, _ in decisions)
        print(f"capture: pair {pair + 1} conversion {index + 1} ({PAIRS[pair][index] * 1e3:+.0f} mV): decisions {signs}, "
              f"decoded {decoded}, dout {code}, residues (mV) {residues}")
        print(f"code_pair{pair + 1}_{index + 1} = {code}")
    return codes, total


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    runs = []
    for pair in range(len(PAIRS)):
        (folder / f"capture_{pair}.sp").write_text(deck(pair, header, cells))
        runs.append((f"capture_{pair}.sp", f"capture_{pair}.log"))
    print(f"capture: running {', '.join(name for name, _ in runs)} side by side", flush=True)
    session.batches(runs, folder)

    results = [read_pair(folder, pair, vdd / 2) for pair in range(len(PAIRS))]
    print(f"misses = {sum(total for _, total in results)}")
    repeated = results[1][0]
    print(f"repeat_lsb = {abs(repeated[1] - repeated[0])}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"capture: {error}")
