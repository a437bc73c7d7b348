#!/usr/bin/env python3
# Model SNDR from block runs

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import agree
import measure
import noise_post
import trim

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import adc, corner, netlist  # noqa: E402

SAMPLES = 4096
CYCLES = 1279
RATE = 1e6
AMPLITUDE = 1.2 * 10 ** (-1 / 20)
SOURCE_RESISTANCE = 200
SEED = 1
SWEEP = tuple(step * 12.5e-3 for step in range(-3, 4))
EDGE_SPAN = 0.6
EDGE_BISECTIONS = 11
LN_TIMING_INPUT = 0.5e-3
LP_TIMING_MARGIN = 5e-3
SWITCH_LEVELS = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
SWITCH_PROBE = 1e-3

# A low-noise decision near its flip point takes over 35 ns at the slow corner, longer than the trim search's
# requests of 30 ns leave it.
REQUEST_PERIOD = 80e-9

# The noise deck holds its state halfway between ln_en and trig; these edits hold it halfway to ln_en with
# ln_en low, and integrate from start to ln_en, as a decision near the self-trigger level does.
LOW_POWER_NOISE = (
    ("vln ln_en 0 dc {vdd}", "vln ln_en 0 dc 0"),
    ("let middle = start_again + ($t1_value + $t2_value) / 2", "let middle = start_again + $t1_value / 2"),
    ("let integration_ns = ($t2_value - $t1_value) * 1e9", "let integration_ns = $t1_value * 1e9"),
)

SWITCH_DECK = """* sampling switch on-resistance at each input level
.include "{header}"
.include "{cells}"
vsupply vdd 0 {vdd}
vground vss 0 0
vtrack track 0 pwl(0 0 50n 0 51n {vdd})
vtrack_b track_b 0 pwl(0 {vdd} 50n {vdd} 51n 0)
{copies}
* The 1 mV probe needs a tighter reltol than the sign-off default, and no bypass, or the currents scatter by 10%.
.option reltol=1e-5
.control
tran 0.5n 150n
{measures}
.endc
.end
"""

SWITCH_COPY = """vin{index} in{index} 0 {level}
xswitch{index} in{index} out{index} track track_b vdd vss tgate
vout{index} out{index} 0 {probe}"""


def switch_resistance(folder, header, cells, vdd):
    """On-resistance at each level, from the current that 1 mV across the tracking switch drives."""
    copies = "\n".join(SWITCH_COPY.format(index=index, level=level, probe=level + SWITCH_PROBE) for index, level in enumerate(SWITCH_LEVELS))
    measures = "\n".join(f"meas tran current{index} find i(vout{index}) at=148n" for index in range(len(SWITCH_LEVELS)))
    text = agree.run(SWITCH_DECK.format(header=header, cells=cells, vdd=vdd, copies=copies, measures=measures), folder, "switch", "model")
    return on_resistance([agree.printed(text, f"current{index}") for index in range(len(SWITCH_LEVELS))])


def on_resistance(currents):
    """Resistance from the currents into each probe source, which must deliver current into the switch."""
    currents = np.asarray(currents, dtype=float)
    if currents.size != len(SWITCH_LEVELS) or not np.all(np.isfinite(currents)):
        raise measure.MeasureError(f"need {len(SWITCH_LEVELS)} finite switch currents, got {currents}")
    if np.any(currents >= 0):
        raise measure.MeasureError("a probe source takes current from the switch, so the switch does not conduct or the probe is reversed")
    return SWITCH_PROBE / -currents


def firing_edge(front_end, sign):
    """Input beyond which the latch fires by itself in the direction of `sign`, or infinity where it never does within the span.

    A low-power decision fires towards one side above one edge and towards the other below another. Each edge is
    found by bisection over the whole span, because a large low-power offset can put it on either side of zero.
    """
    def fires(level):
        front_end.set(test_offset=level)
        higher, fired = front_end.decide(1)[0]
        return fired and higher == (sign > 0)

    front_end.set(test_sigma=0, lp_level=1)
    if not fires(sign * EDGE_SPAN):
        return sign * math.inf
    if fires(-sign * EDGE_SPAN):
        raise measure.MeasureError(f"the latch fires {'up' if sign > 0 else 'down'} by itself at both ends of +/-{EDGE_SPAN * 1e3:.0f} mV")
    return measure.bisect(fires, -sign * EDGE_SPAN, sign * EDGE_SPAN, EDGE_BISECTIONS)


def low_power_mode(upper, lower):
    """Low-power offset and the two trigger levels about it, from the firing edges of the input.

    The offset adds to the input, as in the model. Where one side never fires, the offset is taken as zero unless
    the other edge lies on the wrong side of zero, which then becomes the offset with a level of zero.
    """
    if not upper > lower:
        raise measure.MeasureError(f"the upward edge {upper * 1e3:+.1f} mV lies below the downward edge {lower * 1e3:+.1f} mV")
    if math.isfinite(upper) and math.isfinite(lower):
        return -(upper + lower) / 2, (upper - lower) / 2, (upper - lower) / 2
    if math.isfinite(upper):
        return (0.0, upper, math.inf) if upper >= 0 else (-upper, 0.0, math.inf)
    if math.isfinite(lower):
        return (0.0, math.inf, -lower) if lower <= 0 else (-lower, math.inf, 0.0)
    return 0.0, math.inf, math.inf


def worst(values):
    """Lowest SNDR of a sweep and the offset that gave it."""
    if not values:
        raise measure.MeasureError("the sweep gave no SNDR")
    for offset, value in values.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"the SNDR at {offset * 1e3:+.1f} mV is not finite")
    return min(values.items(), key=lambda item: item[1])


def comparator_parameters(folder, header, cells, vdd, vref, temp):
    """Offsets, trigger levels, noise and decision times of the comparator on the front end at this corner."""
    noise_ln = noise_post.estimate(folder, header, cells, temp)
    noise_lp = noise_post.estimate(folder, header, cells, temp, LOW_POWER_NOISE, "noise_low_power")
    dither = noise_ln if temp == trim.TRIM_TEMP else noise_post.estimate(folder, header, cells, trim.TRIM_TEMP)
    print(f"model: noise {noise_ln * 1e3:.4f} mV rms low-noise, {noise_lp * 1e3:.4f} mV rms low-power; trim dither {dither * 1e3:.4f} mV", flush=True)

    front_end = trim.FrontEnd(folder, header, cells, vdd, vref, REQUEST_PERIOD)
    try:
        # Trim at 27 C as a tester would
        front_end.set_temp(trim.TRIM_TEMP)
        code, _ = trim.search(front_end, dither)
        print(f"trim_code = {code}", flush=True)

        # Measure both modes at the corner's temperature
        front_end.set_temp(temp)
        front_end.set_code(code)
        flip = front_end.offset_ln()
        front_end.set(test_sigma=0, lp_level=0, test_offset=flip + LN_TIMING_INPUT)
        front_end.decide(1)
        decision_ln = front_end.delays[0]
        upper, lower = firing_edge(front_end, 1), firing_edge(front_end, -1)
        print(f"model: low-power edges {upper * 1e3:+.1f} mV upward, {lower * 1e3:+.1f} mV downward", flush=True)
        timing_input = upper + LP_TIMING_MARGIN if math.isfinite(upper) else lower - LP_TIMING_MARGIN
        decision_lp = math.nan
        if math.isfinite(timing_input):
            front_end.set(test_sigma=0, lp_level=1, test_offset=timing_input)
            decision_lp = front_end.delays[0] if front_end.decide(1)[0][1] else math.nan
        if not math.isfinite(decision_lp):
            decision_lp = decision_ln
            print("model: no self-triggered decision to time, so low-power decisions take the low-noise time", flush=True)
    finally:
        front_end.close()

    offset_lp, trigger_high, trigger_low = low_power_mode(upper, lower)
    return dict(offset_ln=-flip, offset_lp=offset_lp, trigger_high=trigger_high, trigger_low=trigger_low,
                noise_ln=noise_ln, noise_lp=noise_lp, decision_ln=decision_ln, decision_lp=decision_lp)


def report(parameters, units):
    array = sum(count * unit for entries in units.values() for count, unit, _ in entries)
    parasitic = float(np.interp(adc.COMMON, parameters.parasitic_levels, parameters.parasitic))
    sigma = max(sigma for entries in units.values() for _, _, sigma in entries)
    resistance = np.array(parameters.switch_resistance)
    print(f"unit_sigma_pct = {sigma * 100:.4f}")
    print(f"parasitic_pct = {parasitic / array * 100:.2f}")
    print(f"switch_ohm_min = {resistance.min():.1f}")
    print(f"switch_ohm_max = {resistance.max():.1f}")
    print(f"offset_ln_mv = {parameters.offset_ln * 1e3:.3f}")
    print(f"offset_lp_mv = {parameters.offset_lp * 1e3:.3f}")
    for name in ("trigger_high", "trigger_low"):
        value = getattr(parameters, name)
        if math.isfinite(value):
            print(f"{name}_mv = {value * 1e3:.2f}")
        else:
            print(f"model: {name} none, the latch never fires that way by itself within +/-{EDGE_SPAN * 1e3:.0f} mV")
    print(f"noise_ln_mv = {parameters.noise_ln * 1e3:.4f}")
    print(f"noise_lp_mv = {parameters.noise_lp * 1e3:.4f}")
    print(f"decision_ln_ns = {parameters.decision_ln * 1e9:.3f}")
    print(f"decision_lp_ns = {parameters.decision_lp * 1e9:.3f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VREF", "1.2"))
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Read the array and its parasitic
    _, levels, parasitic = agree.array_parasitic(folder, header, cells, vdd, vref, "model")
    units = netlist.array_units(Path(cells).read_text(), corner_cap=os.environ.get("SIGNOFF_CAP", "nom"))

    # Measure the sampling switch and the comparator
    resistance = switch_resistance(folder, header, cells, vdd)
    measured = comparator_parameters(folder, header, cells, vdd, vref, temp)
    parameters = corner.Parameters.from_mapping(dict(
        vref=vref, temp=temp, parasitic_levels=levels, parasitic=parasitic, source_resistance=SOURCE_RESISTANCE,
        switch_levels=list(SWITCH_LEVELS), switch_resistance=[float(value) for value in resistance], **measured))
    (folder / "parameters.json").write_text(json.dumps(parameters.as_mapping(), indent=1) + "\n")
    report(parameters, units)

    # Convert the sine over the low-power offsets
    offsets = sorted({*SWEEP, parameters.offset_lp})
    results, records = {}, {}
    for offset in offsets:
        record = corner.sine_record(parameters, units, SAMPLES, CYCLES, AMPLITUDE, RATE, SEED, offset_lp=offset)
        _, results[offset] = measure.enob(record.codes, CYCLES)
        records[offset] = record
        print(f"model: low-power offset {offset * 1e3:+6.2f} mV gives {results[offset]:.2f} dB, "
              f"{record.low_noise.mean():.2f} low-noise decisions a conversion", flush=True)
    at, lowest = worst(results)
    measured_record = records[parameters.offset_lp]
    print(f"sndr_measured_offset_db = {results[parameters.offset_lp]:.3f}")
    print(f"low_noise_decisions_mean = {measured_record.low_noise.mean():.3f}")
    print(f"comparator_ns_worst = {measured_record.comparator_time(parameters).max() * 1e9:.1f}")
    print(f"model: sndr_db is the worst of {len(offsets)} low-power offsets from {offsets[0] * 1e3:+.1f} to "
          f"{offsets[-1] * 1e3:+.1f} mV, found at {at * 1e3:+.2f} mV")
    print(f"sndr_db = {lowest:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError, corner.ParameterError, subprocess.SubprocessError, KeyError) as error:
        sys.exit(f"model: {error}")
