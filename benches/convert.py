#!/usr/bin/env python3
# Convert bench: 16 conversions of a -1 dBFS coherent sine, ENOB and power

# The 16 samples are converted in two transients of eight, side by side, one ngspice process each,
# so that no single run of the whole ADC takes longer than about half the sine. Each transient starts
# from reset and clocks once before its first sample, as the fixture does after power-up, and its sine
# starts where the other transient's ends, so the codes are those of one 16-sample record.

import os
import sys
from pathlib import Path

import measure
import session

PERIOD = 1e-6
FIRST_FALL = 0.3e-6
CONVERSIONS = 16
PARTS = 2
PER_PART = CONVERSIONS // PARTS
CYCLES = 5
TONE = 312.5e3
PHASE_DEG = 17.2
BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]
CURRENTS = ["i(vsupply)", "i(vreference)"]
ROOT = Path(__file__).resolve().parent.parent

DECK = """westfold-sar convert: samples {first} to {last} of a 16-sample -1 dBFS coherent sine at 1 MS/s
.include "{header}"
.include "{cells}"
.include "{fixture}"

* -1 dBFS of 2.4 Vpp differential, 5 cycles in 16 samples; this part's first sample falls at 0.3 us
.param vcm=0.9 amplitude=0.5348 tone={tone}
vinput_p input_p 0 sin({{vcm}} {{amplitude}} {{tone}} 0 0 {phase:.4f})
vinput_n input_n 0 sin({{vcm}} {{-amplitude}} {{tone}} 0 0 {phase:.4f})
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


def deck(part, header, cells):
    """The deck of one part: its sine shifted by the samples that the parts before it convert."""
    count = PER_PART
    phase = (PHASE_DEG + 360.0 * TONE * part * count * PERIOD) % 360.0
    saved = " ".join(BITS + CURRENTS)
    return DECK.format(first=part * count + 1, last=(part + 1) * count, header=header, cells=cells,
                       fixture=ROOT / "benches/adc_fixture.inc", tone=f"{TONE:g}", phase=phase, saved=saved,
                       stop=FIRST_FALL + (count + 0.05) * PERIOD, data=f"convert_{part}.txt")


def read_part(folder, part, vdd, vref):
    """The codes of one part, read while the next sample tracks, and its mean power over its conversions."""
    count = PER_PART
    time, columns = measure.read_wrdata(Path(folder) / f"convert_{part}.txt", BITS + CURRENTS)
    bits, supply, reference = columns[:10], columns[10], columns[11]
    instants = [FIRST_FALL + (index + 0.8) * PERIOD for index in range(count)]
    codes = measure.codes_at(time, bits, instants, vdd / 2)
    power = measure.mean_power(time, [supply, reference], [vdd, vref], FIRST_FALL, FIRST_FALL + count * PERIOD)
    return codes, power


def read_codes(folder, vdd, vref=1.2):
    """All 16 codes in sample order and the mean power over every conversion."""
    codes, powers = [], []
    for part in range(PARTS):
        part_codes, power = read_part(folder, part, vdd, vref)
        codes += part_codes
        powers.append(power)
    return codes, sum(powers) / len(powers)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VREF", "1.2"))

    runs = []
    for part in range(PARTS):
        name = f"convert_{part}"
        (folder / f"{name}.sp").write_text(deck(part, header, cells))
        runs.append((f"{name}.sp", f"{name}.log"))
    print(f"convert: running {', '.join(name for name, _ in runs)} side by side", flush=True)
    session.batches(runs, folder)

    codes, power = read_codes(folder, vdd, vref)
    for index, code in enumerate(codes):
        print(f"code{index:02d} = {code}")
    bits_enob, sinad = measure.enob(codes, CYCLES)
    print(f"sinad_db = {sinad:.3f}")
    print(f"enob_bits = {bits_enob:.3f}")
    print(f"power_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"convert: {error}")
