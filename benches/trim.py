#!/usr/bin/env python3
# Trim search and offsets

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import noise_post
from session import Session

DECISIONS = 32
COARSE_DECISIONS = 4
REQUEST_PERIOD = 40e-9
SAMPLE_END = 50e-9
TRIM_TEMP = 27
SEARCH_SPAN = 0.04
BISECTIONS = 8
TRIGGER_SPAN = 0.3
TRIGGER_BISECTIONS = 9

FRONT_END = """* trim front end: shorted inputs, both arrays at their reset levels
.include "{header}"
.include "{cells}"
.param test_offset=0 test_sigma=0 lp_level=0
.param trim_bit4=1 trim_bit3=0 trim_bit2=0 trim_bit1=0 trim_bit0=0
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vref}
rreference vref_source vref 20
vinput input 0 0.9
rinput_p input vin_p 200
rinput_n input vin_n 200
vtrack track 0 pwl(0 {vdd} {sample_end} {vdd} {sample_end_edge} 0)
vtrack_b track_b 0 pwl(0 0 {sample_end} 0 {sample_end_edge} {vdd})
vlow low 0 0
vhigh high 0 {vdd}
xtgate_p vin_p top_p track track_b vdd vss tgate
xtgate_n vin_n top_n track track_b vdd vss tgate
xdac_p top_p vref vss low low low low low low low low low high high high high high high high high high low cdac
xdac_n top_n vref vss low low low low low low low low low high high high high high high high high high low cdac

* test input in series with the comparator: a DC offset plus a seeded dither, one value per decision,
* changing 5 ns before each request
vtest cmp_p top_p dc 0 trrandom(2 {period} {dither_delay} {{test_sigma}} {{test_offset}})

* decision requests through a logic gate; the comparator holds its decision until start falls
vrequest request 0 pulse(0 {vdd} {first_request} 1n 1n {request_high} {period})
xstart request vss vss vdd vdd start sky130_fd_sc_hd__buf_2
vlp lp_en 0 {{lp_level * vdd}}
vpowerdown pd 0 0
vtrim4 trim4 0 {{trim_bit4 * vdd}}
vtrim3 trim3 0 {{trim_bit3 * vdd}}
vtrim2 trim2 0 {{trim_bit2 * vdd}}
vtrim1 trim1 0 {{trim_bit1 * vdd}}
vtrim0 trim0 0 {{trim_bit0 * vdd}}
xcomparator cmp_p top_n start lp_en ln_en trig trim4 trim3 trim2 trim1 trim0 outp outn valid vmid vdd vdd vss comparator
xdelay start pd ln_en trig vmid vdd vss delay_gen
coutp outp 0 35f
coutn outn 0 35f
cvalid valid 0 10f
.option klu bypass=1

* pace the time step while the latch regenerates
* The latch resolves within a fraction of a nanosecond of trig, and coarse steps can shift a forced
* decision by millivolts. This source loads only its own capacitor, and its tone is on only from trig to valid,
* so the error control keeps the step near 0.05 ns there and picks longer steps elsewhere.
bpace pace 0 v = sin(2e10*time) * (v(trig)/{vdd}) * (1 - v(valid)/{vdd})
cpace pace 0 1p
.end
"""


class FrontEnd:
    def __init__(self, folder, header, cells, vdd, vref, period=REQUEST_PERIOD):
        self.folder, self.vdd, self.temp, self.period = Path(folder), vdd, None, period
        deck = self.folder / "front_end.sp"
        deck.write_text(FRONT_END.format(header=header, cells=cells, vdd=vdd, vref=vref, sample_end=SAMPLE_END,
                                         sample_end_edge=SAMPLE_END + 1e-9, period=period,
                                         first_request=SAMPLE_END + 10e-9, dither_delay=(SAMPLE_END + 5e-9) % period,
                                         request_high=period * 0.75))
        self.session = Session(deck.name, self.folder, "front_end.log")
        self.session.command("set wr_singlescale\nset wr_vecnames")

    def set(self, **values):
        # reset restores the header's temperature, so the one in use is set again after it
        self.session.command("\n".join(f"alterparam {name}={value}" for name, value in values.items()) + "\nreset"
                             + (f"\noption temp={self.temp:g}" if self.temp is not None else ""))

    def set_temp(self, temp):
        self.temp = temp
        self.session.command(f"option temp={temp:g}")

    def set_code(self, code):
        self.set(**{f"trim_bit{bit}": (code >> bit) & 1 for bit in range(5)})

    def decide(self, requests):
        """Run that many decisions (the run stops as the next request would begin) and return, for each, (outp high, fired before ln_en)."""
        stop = SAMPLE_END + 10e-9 + requests * self.period
        names = ["v(outp)", "v(outn)", "v(valid)", "v(ln_en)", "v(xcomparator.fire)"]
        self.session.command(f"tran 0.5n {stop:.4e}\nwrdata decisions.txt {' '.join(names)}")
        time, (outp, outn, valid, ln_en, fire) = measure.read_wrdata(self.folder / "decisions.txt", names)
        half, found, self.delays = self.vdd / 2, [], []
        for index in range(requests):
            begin = SAMPLE_END + 10e-9 + index * self.period
            decided = measure.crossing(time, valid, half, begin)
            if decided > begin + self.period:
                raise measure.MeasureError(f"decision {index + 1} took longer than its request")
            try:
                switched = measure.crossing(time, ln_en, half, begin)
            except measure.MeasureError:
                switched = np.inf
            # The latch opens the reservoirs as it fires, so a decision whose fire precedes ln_en stays in
            # low-power mode, whenever valid follows
            latched = measure.crossing(time, fire, half, begin)
            # Read the sign as valid rises
            higher = np.interp(decided, time, outp) > np.interp(decided, time, outn)
            found.append((bool(higher), latched < min(switched, begin + self.period)))
            self.delays.append(decided - begin)
        return found

    def share(self, code, sigma, decisions=DECISIONS):
        self.set_code(code)
        self.set(test_sigma=sigma, test_offset=0, lp_level=0)
        ones = sum(high for high, _ in self.decide(decisions))
        print(f"trim: code {code:2d} gives {ones:2d} ones in {decisions}", flush=True)
        return ones / decisions

    def offset_ln(self):
        """Input at which a forced low-noise decision flips, noiseless."""
        self.set(test_sigma=0, lp_level=0)
        return measure.bisect(lambda value: self.decides_at(value, 0), -SEARCH_SPAN, SEARCH_SPAN, BISECTIONS)

    def decides_at(self, value, column):
        self.set(test_offset=value)
        return self.decide(1)[0][column]

    def trigger_level(self, sign):
        """Smallest input of one sign that fires the latch by itself in low-power mode."""
        self.set(test_sigma=0, lp_level=1)
        if not self.decides_at(sign * TRIGGER_SPAN, 1):
            raise measure.MeasureError(f"the latch does not fire by itself at {sign * TRIGGER_SPAN * 1e3:+.0f} mV")
        level = measure.bisect(lambda value: self.decides_at(sign * value, 1), 0.0, TRIGGER_SPAN, TRIGGER_BISECTIONS)
        return sign * level

    def offset_lp(self):
        positive, negative = self.trigger_level(1), self.trigger_level(-1)
        print(f"trim: self-trigger levels {positive * 1e3:+.2f} mV and {negative * 1e3:+.2f} mV", flush=True)
        return (positive + negative) / 2

    def close(self):
        self.session.close()


def search(front_end, sigma):
    """Code nearest one half of ones: a coarse bisection, then the full count on either side of the crossing.

    The full count starts at the two codes that the coarse bisection left; where a full count falls on the
    other side of one half than its coarse one, the count moves on one code in that direction.
    """
    coarse = {code: front_end.share(code, sigma, COARSE_DECISIONS) for code in (0, 31)}
    if (coarse[0] - 0.5) * (coarse[31] - 0.5) > 0:
        raise measure.MeasureError(f"no code crosses one half: {coarse[0]:.2f} at code 0, {coarse[31]:.2f} at code 31")
    rising = coarse[31] > coarse[0]
    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        coarse[middle] = front_end.share(middle, sigma, COARSE_DECISIONS)
        if (coarse[middle] > 0.5) == rising:
            high = middle
        else:
            low = middle

    # Count the full number of decisions at the crossing, widening it while a count contradicts its coarse side
    shares = {code: front_end.share(code, sigma) for code in (low, high)}
    sign = 1 if rising else -1
    while True:
        below, above = min(shares), max(shares)
        if below > 0 and sign * (shares[below] - 0.5) > 0:
            shares[below - 1] = front_end.share(below - 1, sigma)
        elif above < 31 and sign * (shares[above] - 0.5) < 0:
            shares[above + 1] = front_end.share(above + 1, sigma)
        else:
            break
    return measure.pick_trim(shares), shares


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VREF", "1.2"))
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Size the dither from .noise at the trim temperature
    sigma = noise_post.estimate(folder, header, cells, TRIM_TEMP)
    print(f"trim: dither {sigma * 1e3:.3f} mV rms from .noise at {TRIM_TEMP} C", flush=True)

    front_end = FrontEnd(folder, header, cells, vdd, vref)
    try:
        # Search the code at 27 C as a tester would
        front_end.set_temp(TRIM_TEMP)
        code, shares = search(front_end, sigma)
        print(f"trim_code = {code}")

        # Measure both modes at the corner's temperature, untrimmed and trimmed
        front_end.set_temp(temp)
        front_end.set_code(16)
        before_ln = front_end.offset_ln()

        # Measure the low-power offset once
        # The trim units join the outputs only at ln_en, after every self-triggered decision,
        # so the code cannot move the low-power offset.
        offset_lp = front_end.offset_lp()
        front_end.set_code(code)
        after_ln = front_end.offset_ln()
    finally:
        front_end.close()

    print(f"ln_before_mv = {abs(before_ln) * 1e3:.3f}")
    print(f"lp_before_mv = {abs(offset_lp) * 1e3:.3f}")
    print(f"ln_after_mv = {abs(after_ln) * 1e3:.3f}")
    print(f"lp_after_mv = {abs(offset_lp) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, subprocess.SubprocessError) as error:
        sys.exit(f"trim: {error}")
