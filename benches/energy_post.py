#!/usr/bin/env python3
# Energy bench figures

import os
import sys

import measure

# Request windows, inputs and the name each is reported under
DECISIONS = [
    (10e-9, 30e-9, 0.1, "100mv"),
    (30e-9, 100e-9, 0.0005, "0p5mv"),
    (100e-9, 170e-9, 0.025, "25mv"),
    (170e-9, 240e-9, -0.025, "minus25mv"),
    (240e-9, 310e-9, 0.06, "60mv"),
    (310e-9, 380e-9, -0.06, "minus60mv"),
]
TRIGGER_MARGIN = 1e-9


def first_rise(time, signal, level, begin, end):
    """Crossing time within a window, or infinity where the signal stays low there."""
    try:
        found = measure.crossing(time, signal, level, begin)
    except measure.MeasureError:
        return float("inf")
    return found if found < end else float("inf")


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(start)", "v(valid)", "v(outp)", "v(outn)", "v(ln_en)", "v(trig)", "v(xcomparator.fire)", "i(vfia)"]
    time, (start, valid, outp, outn, ln_en, trig, fire, fia) = measure.read_wrdata(os.path.join(folder, "energy.txt"), names)
    half = vdd / 2

    energies, fired, margins, right = {}, {}, {}, 0
    for begin, end, volts, name in DECISIONS:
        rise = measure.crossing(time, start, half, begin)
        decided = measure.crossing(time, valid, half, rise)
        mode_switch = first_rise(time, ln_en, half, rise, end)
        # The latch fires on detection and opens the reservoirs at once, so a decision stays in low-power
        # mode when fire comes before ln_en, whenever valid follows.
        # A latch that never fires in the window decided nothing by itself: no self-fire, and no margin
        latched = first_rise(time, fire, half, rise, end)
        # Read the sign as valid rises, because start drops and the comparator resets soon after
        at = time.searchsorted(decided)
        correct = (outp[at] > outn[at]) == (volts > 0)
        energies[name] = measure.energy(time, fia, vdd, begin, end)
        fired[name] = latched < mode_switch
        margins[name] = mode_switch - latched if latched < end else float("-inf")
        print(f"decision_ns_{name} = {(decided - rise) * 1e9:.3f}")
        print(f"latch_fired_{name} = {int(latched < end)}")
        if latched < end:
            print(f"fire_ns_{name} = {(latched - rise) * 1e9:.3f}")
        print(f"self_fired_{name} = {int(fired[name])}")
        print(f"correct_{name} = {int(correct)}")
        right += int(correct)
        print(f"energy_fj_{name} = {energies[name] * 1e15:.2f}")

    # The self-trigger window holds when both 60 mV inputs fire at least 1 ns before ln_en and neither
    # 25 mV input fires before it
    margin = min(margins["60mv"], margins["minus60mv"])
    quiet = not (fired["25mv"] or fired["minus25mv"])
    print(f"trigger_margin_ns = {min(max(margin * 1e9, -99.0), 99.0):.3f}")
    print(f"trigger_in_window = {int(quiet and margin >= TRIGGER_MARGIN)}")
    print(f"decisions_right = {right}")
    print(f"ratio = {measure.energy_ratio(energies['100mv'], energies['0p5mv']):.4f}")
    rise = measure.crossing(time, start, half, DECISIONS[1][0])
    print(f"decision_ns = {(measure.crossing(time, valid, half, rise) - rise) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[-1]))
    except measure.MeasureError as error:
        sys.exit(f"energy: {error}")
