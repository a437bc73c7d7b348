#!/usr/bin/env python3
# Model against transistors on one segment

import os
import sys
from pathlib import Path

import numpy as np

import measure
import session

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import adc, netlist  # noqa: E402

SEGMENT_LENGTH = 8
LSB = 2.4 / 1024
PERIOD = 1e-6
FIRST_FALL = 0.3e-6
BITS = [f"v(dout{bit})" for bit in range(9, -1, -1)]
SEQUENCE = ROOT / "tests/cases/agree_sequence.txt"

# Top-plate levels at which move 3 starts in the gain run; its step of about 73 mV ends each run halfway to the next
GAIN_LEVELS = (0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30, 1.45, 1.60)
GAIN_MOVE = 3

GAIN_DECK = """* array gain and top-plate parasitic at this corner, over the top plate's swing
.include "{header}"
.include "{cells}"
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 20
vinput input 0 0.9
rinput input vin 200
vtrack track 0 pwl(0 {vdd} 50n {vdd} 51n 0)
vtrack_b track_b 0 pwl(0 0 50n 0 51n {vdd})
vmove move 0 pwl(0 0 100n 0 101n {vdd})
vlow low 0 0
vhigh high 0 {vdd}
xtgate_p vin top_p track track_b vdd vss tgate
xtgate_n vin top_n track track_b vdd vss tgate
xdac_p top_p vref vss {moves} high high high high high high high high high low cdac
xdac_n top_n vref vss low low low low low low low low low high high high high high high high high high low cdac
xcomparator top_p top_n low low low low high low low low low outp outn valid vmid vdd vdd vss comparator
xdelay low low ln_en trig vmid vdd vss delay_gen
coutp outp 0 20f
coutn outn 0 20f
cvalid valid 0 40f
.option klu bypass=1
.control
foreach level {levels}
alter vinput dc = $level
echo "gain_run $level"
tran 1n 200n
meas tran before find v(top_p) at=95n
meas tran after find v(top_p) at=195n
print before after
destroy all
end
.endc
.end
"""

ADC_DECK = """* westfold-sar agreement segment {segment}
.include "{header}"
.include "{cells}"
.include "{fixture}"
.param vcm=0.9
vinput_p input_p 0 pwl({positive})
vinput_n input_n 0 pwl({negative})
vpowerdown pd_source 0 0
.control
set wr_singlescale
set wr_vecnames
save {bits}
tran 0.5n {stop} 0 5n
wrdata agree.txt {bits}
.endc
.end
"""


def run(deck, folder, name, bench="agree"):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"{bench}: running {path.name}", flush=True)
    return session.batch(path.name, folder, f"{name}.log")


def printed(text, name):
    for line in text.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            return float(words[2])
    raise measure.MeasureError(f"ngspice printed no {name}")


def gain_steps(text):
    """Top-plate level before and after move GAIN_MOVE in each gain run, in the order of GAIN_LEVELS."""
    runs, current = [], None
    for line in text.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) == 2 and words[0] == "gain_run":
            current = {}
            runs.append(current)
        elif current is not None and len(words) >= 3 and words[0] in ("before", "after") and words[1] == "=":
            current[words[0]] = float(words[2])
    if len(runs) != len(GAIN_LEVELS) or any(set(run) != {"before", "after"} for run in runs):
        raise measure.MeasureError(f"the gain runs printed {len(runs)} of {len(GAIN_LEVELS)} before-and-after pairs")
    return [(run["before"], run["after"]) for run in runs]


def array_parasitic(folder, header, cells, vdd, vref, bench="agree"):
    """Capacitance of each array group from the netlist, and the top plate's parasitic over its swing from block runs.

    Each run tracks one level, then moves group A3 by vref: C_p = C_A3*vref/step - C_array holds at the middle of
    the step. Returns the groups, the middle levels and C_p at each.
    """
    moves = " ".join("move" if index == GAIN_MOVE else "low" for index in range(1, 10))
    text = run(GAIN_DECK.format(header=header, cells=cells, vdd=vdd, vref=vref, moves=moves,
                                levels=" ".join(f"{level:.2f}" for level in GAIN_LEVELS)), folder, "gain", bench)
    groups, _ = netlist.array_groups(Path(cells).read_text(), corner_cap=os.environ.get("SIGNOFF_CAP", "nom"))
    array = sum(groups.values())
    levels, parasitic = [], []
    for before, after in gain_steps(text):
        step = before - after
        if step <= 0:
            raise measure.MeasureError(f"move {GAIN_MOVE} from {before:.3f} V gives a step of {step * 1e3:.2f} mV, which is no move")
        levels.append((before + after) / 2)
        parasitic.append(groups[f"sw_a{GAIN_MOVE}"] * vref / step - array)
        print(f"top_parasitic_ff_at_{levels[-1]:.2f}_v = {parasitic[-1] * 1e15:.1f}")
    print(f"array_ff = {array * 1e15:.1f}")
    print(f"top_parasitic_ff = {float(np.interp(adc.COMMON, levels, parasitic)) * 1e15:.1f}")
    if not all(0 <= value < 0.5 * array for value in parasitic) or not all(np.diff(levels) > 0):
        raise measure.MeasureError("the gain runs give a top-plate parasitic that is no parasitic")
    return groups, levels, parasitic


def segment_inputs(segment):
    values = np.loadtxt(SEQUENCE, comments="#")
    if values.ndim != 1 or values.size != 4 * SEGMENT_LENGTH:
        raise measure.MeasureError(f"{SEQUENCE.name} must hold {4 * SEGMENT_LENGTH} inputs")
    if not 0 <= segment < 4:
        raise measure.MeasureError(f"segment {segment} is not 0 to 3")
    return values[segment * SEGMENT_LENGTH:(segment + 1) * SEGMENT_LENGTH]


def staircase(values, sign, vcm=0.9):
    """PWL points that hold each input through its tracking phase and step while the ADC converts."""
    points = [(0.0, vcm + sign * values[0] / 2)]
    for index in range(1, len(values)):
        change = FIRST_FALL + (index - 0.5) * PERIOD
        points += [(change, vcm + sign * values[index - 1] / 2), (change + 1e-9, vcm + sign * values[index] / 2)]
    return " ".join(f"{time:.4e} {level:.6f}" for time, level in points)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VREF", "1.2"))
    segment = float(os.environ.get("SIGNOFF_SEGMENT", "0"))
    if segment != int(segment):
        raise measure.MeasureError(f"segment {segment} is no whole number")
    segment = int(segment)
    inputs = segment_inputs(segment)

    # Measure the array's gain in a block run
    groups, levels, parasitic = array_parasitic(folder, header, cells, vdd, vref)
    side = netlist.side_from_groups(groups, parasitic, levels)

    # Convert the segment on transistors
    deck = ADC_DECK.format(segment=segment, header=header, cells=cells, fixture=ROOT / "benches/adc_fixture.inc",
                           positive=staircase(inputs, 1), negative=staircase(inputs, -1),
                           bits=" ".join(BITS), stop=f"{FIRST_FALL + (SEGMENT_LENGTH + 0.05) * PERIOD:.4e}")
    run(deck, folder, "adc")
    time, bits = measure.read_wrdata(folder / "agree.txt", BITS)
    instants = [FIRST_FALL + (index + 0.8) * PERIOD for index in range(SEGMENT_LENGTH)]
    transistor = np.array(measure.codes_at(time, bits, instants, vdd / 2))

    # Convert the same inputs in the noiseless model
    modelled = adc.convert_all(inputs, side, side, vref)
    for index, (value, ours, theirs) in enumerate(zip(inputs, transistor, modelled)):
        print(f"sample{index}: input {value * 1e3:9.3f} mV, transistors {ours:4d}, model {theirs:4d}")
    print(f"rms_lsb = {float(np.sqrt(np.mean((transistor - modelled) ** 2))):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError) as error:
        sys.exit(f"agree: {error}")
