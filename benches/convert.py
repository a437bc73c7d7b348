#!/usr/bin/env python3
# Convert bench: 16 conversions of a -1 dBFS coherent sine, ENOB and power

# A record is converted in parts of equal length, side by side, one ngspice process each, so that no
# single run of the whole ADC converts more than eight samples. Each part starts from reset and clocks
# once before its first sample, as the fixture does after power-up, and its sine starts where the part
# before it ends, so the codes are those of one record. benches/spectrum.py converts a longer record
# in the same way.

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import measure
import session

PERIOD = 1e-6
FIRST_FALL = 0.3e-6
CONVERSIONS = 16
PARTS = 2
PER_PART = CONVERSIONS // PARTS
CYCLES = 5
PHASE_DEG = 17.2
BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]
CURRENTS = ["i(vsupply)", "i(vreference)"]
ROOT = Path(__file__).resolve().parent.parent

DECK = """westfold-sar {name}: samples {first} to {last} of a {conversions}-sample -1 dBFS coherent sine at 1 MS/s
.include "{header}"
.include "{cells}"
.include "{fixture}"

* -1 dBFS of 2.4 Vpp differential, {cycles} cycles in {conversions} samples; this part's first sample falls at 0.3 us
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


@dataclass(frozen=True)
class Record:
    """A coherent sine record and the parts that it is converted in."""

    conversions: int
    parts: int
    cycles: int

    def __post_init__(self):
        if not all(isinstance(value, int) and value > 0 for value in (self.conversions, self.parts, self.cycles)):
            raise measure.MeasureError(f"record: conversions, parts and cycles must be positive whole numbers, not {self}")
        if self.conversions % self.parts:
            raise measure.MeasureError(f"record: {self.conversions} conversions do not split into {self.parts} equal parts")
        if self.cycles >= self.conversions / 2 or math.gcd(self.cycles, self.conversions) != 1:
            raise measure.MeasureError(f"record: {self.cycles} cycles in {self.conversions} samples is no coherent tone "
                                       "below Nyquist with every sample at its own phase")

    @property
    def per_part(self):
        return self.conversions // self.parts

    @property
    def tone(self):
        return self.cycles / (self.conversions * PERIOD)


SIGNOFF = Record(CONVERSIONS, PARTS, CYCLES)


def deck(part, header, cells, record=SIGNOFF, name="convert"):
    """The deck of one part: its sine shifted by the samples that the parts before it convert."""
    count = record.per_part
    phase = (PHASE_DEG + 360.0 * record.cycles * part * count / record.conversions) % 360.0
    saved = " ".join(BITS + CURRENTS)
    return DECK.format(name=name, first=part * count + 1, last=(part + 1) * count, conversions=record.conversions,
                       cycles=record.cycles, header=header, cells=cells, fixture=ROOT / "benches/adc_fixture.inc",
                       tone=f"{record.tone:.10g}", phase=phase, saved=saved,
                       stop=FIRST_FALL + (count + 0.05) * PERIOD, data=f"{name}_{part}.txt")


def read_part(folder, part, vdd, vref, record=SIGNOFF, name="convert"):
    """The codes of one part, read while the next sample tracks, and its mean power over its conversions."""
    count = record.per_part
    time, columns = measure.read_wrdata(Path(folder) / f"{name}_{part}.txt", BITS + CURRENTS)
    bits, supply, reference = columns[:10], columns[10], columns[11]
    instants = [FIRST_FALL + (index + 0.8) * PERIOD for index in range(count)]
    codes = measure.codes_at(time, bits, instants, vdd / 2)
    power = measure.mean_power(time, [supply, reference], [vdd, vref], FIRST_FALL, FIRST_FALL + count * PERIOD)
    return codes, power


def read_codes(folder, vdd, vref=1.2, record=SIGNOFF, name="convert"):
    """All codes in sample order and the mean power over every conversion."""
    codes, powers = [], []
    for part in range(record.parts):
        part_codes, power = read_part(folder, part, vdd, vref, record, name)
        codes += part_codes
        powers.append(power)
    return codes, sum(powers) / len(powers)


def run(record=SIGNOFF, name="convert"):
    """Convert the record at the corner that signoff sets, and return its codes and mean power."""
    unset = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if key not in os.environ]
    if unset:
        raise measure.MeasureError(f"{', '.join(unset)} not set; run the bench through signoff sim")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VREF", "1.2"))

    # Write one deck a part
    runs = []
    for part in range(record.parts):
        stem = f"{name}_{part}"
        (folder / f"{stem}.sp").write_text(deck(part, header, cells, record, name))
        runs.append((f"{stem}.sp", f"{stem}.log"))

    # Run the parts side by side
    print(f"{name}: running {', '.join(deck_name for deck_name, _ in runs)} side by side", flush=True)
    session.batches(runs, folder)
    return read_codes(folder, vdd, vref, record, name)


def main():
    codes, power = run()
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
