# Bench measurements

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, values, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name}: need at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not a finite number")
    return array


# Sine fit

def sine_fit(samples, cycles):
    """Three-parameter least-squares fit at a known tone of `cycles` periods in the record."""
    data = _finite("sine_fit samples", samples, least=4)
    if cycles <= 0 or cycles >= data.size / 2:
        raise MeasureError(f"sine_fit: {cycles} cycles in {data.size} samples is no tone below Nyquist")
    phase = 2 * math.pi * cycles * np.arange(data.size) / data.size
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(data.size)])
    (cos_part, sin_part, offset), *_ = np.linalg.lstsq(basis, data, rcond=None)
    residual = data - basis @ np.array([cos_part, sin_part, offset])
    return {
        "amplitude": float(math.hypot(cos_part, sin_part)),
        "phase": float(math.atan2(-sin_part, cos_part)),
        "offset": float(offset),
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }


def enob(samples, cycles):
    """ENOB and SINAD in dB of a coherent tone, from the sine fit's residual."""
    fit = sine_fit(samples, cycles)
    if fit["residual_rms"] <= 1e-9 * fit["amplitude"]:
        raise MeasureError("enob: the residual is nil, so the record is no quantised signal")
    sinad = 20 * math.log10(fit["amplitude"] / math.sqrt(2) / fit["residual_rms"])
    return (sinad - 1.76) / 6.02, sinad


# Supply power

def mean_power(time, currents, volts, start, stop):
    """Mean power delivered by sources whose SPICE currents flow into their + node (negative when they deliver)."""
    time = _finite("mean_power time", time, least=2)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"mean_power: window {start:g} to {stop:g} lies outside the record {time[0]:g} to {time[-1]:g}")
    if len(currents) != len(volts) or not currents:
        raise MeasureError("mean_power: give one voltage for each current")
    inside = (time >= start) & (time <= stop)
    total = 0.0
    for current, level in zip(currents, volts):
        current = _finite("mean_power current", current, least=2)
        if current.size != time.size:
            raise MeasureError("mean_power: a current has another length than the time axis")
        total += -level * np.trapezoid(current[inside], time[inside])
    return total / (time[inside][-1] - time[inside][0])


# Wake-up error

def wake_error(codes):
    """Distance of the first code after power-down release from the settled code (median of the later ones)."""
    codes = _finite("wake_error codes", codes, least=3)
    if np.any(codes != np.round(codes)) or np.any(codes < 0):
        raise MeasureError("wake_error: codes must be whole non-negative numbers")
    settled = float(np.median(codes[1:]))
    return abs(codes[0] - settled), settled


# Comparator energy and timing

def crossing(time, signal, level, after, rising=True):
    """First time after `after` at which the signal crosses the level in the given direction, interpolated."""
    time = _finite("crossing time", time, least=2)
    signal = _finite("crossing signal", signal, least=2)
    if signal.size != time.size:
        raise MeasureError("crossing: signal and time differ in length")
    above = signal >= level if rising else signal <= level
    for index in range(max(1, int(np.searchsorted(time, after))), time.size):
        if above[index] and not above[index - 1]:
            fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise MeasureError(f"crossing: the signal never crosses {level:g} {'up' if rising else 'down'} after {after:g}")


def energy(time, current, volts, start, stop):
    """Energy drawn from a supply between two times; current into the source's + node, as SPICE gives it."""
    return mean_power(time, [current], [volts], start, stop) * (stop - start)


def energy_ratio(large, small):
    if not (large > 0 and small > 0):
        raise MeasureError(f"energy_ratio: energies must be positive, got {large:g} and {small:g}")
    return large / small


# Comparator noise

def integrated_noise(frequency, density, integration_time):
    """RMS input noise of an integrate-and-dump preamplifier: the density weighted by sinc^2(pi f T).

    The density is one-sided in V/sqrt(Hz), as ngspice's inoise_spectrum gives it.
    """
    frequency = _finite("integrated_noise frequency", frequency, least=3)
    density = _finite("integrated_noise density", density, least=3)
    if frequency.size != density.size:
        raise MeasureError("integrated_noise: frequency and density differ in length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("integrated_noise: frequencies must be positive and rising")
    if not integration_time > 0:
        raise MeasureError("integrated_noise: the integration time must be positive")
    if frequency[-1] < 3 / integration_time:
        raise MeasureError("integrated_noise: the sweep stops before the integrator's response has fallen")
    weight = np.sinc(frequency * integration_time) ** 2
    return float(np.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


# Trim choice

def pick_trim(shares):
    """Code nearest one half of ones among the two codes on either side of the crossing.

    With little dither the shares are 0 or 1 and both neighbours lie one half away; the one at or
    above one half is taken then.
    """
    if not shares:
        raise MeasureError("pick_trim: no trial codes")
    codes = sorted(shares)
    values = _finite("pick_trim shares", [shares[code] for code in codes])
    if np.any((values < 0) | (values > 1)):
        raise MeasureError("pick_trim: a share of ones lies outside 0 to 1")
    for index in range(len(codes) - 1):
        low, high = values[index] - 0.5, values[index + 1] - 0.5
        if low == 0 or low * high < 0:
            pair = [(abs(low), -values[index], codes[index]), (abs(high), -values[index + 1], codes[index + 1])]
            return min(pair)[2]
    if values[-1] == 0.5:
        return codes[-1]
    raise MeasureError(f"pick_trim: no code crosses one half (shares {values.min():.3f} to {values.max():.3f})")


# Flip points

def bisect(predicate, false_side, true_side, steps):
    """Middle of the last interval after halving it steps times; predicate is true on true_side's side."""
    if not isinstance(steps, int) or steps < 1:
        raise MeasureError(f"bisect needs a whole number of steps, not {steps!r}")
    for _ in range(steps):
        middle = (false_side + true_side) / 2
        if predicate(middle):
            true_side = middle
        else:
            false_side = middle
    return (false_side + true_side) / 2


# Waveform files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"read_wrdata: {error}") from None
    header = lines[0].split() if lines else []
    if not header or header[0] not in ("time", "frequency"):
        raise MeasureError(f"read_wrdata: {path} has no header line starting with time or frequency")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise MeasureError(f"read_wrdata: {path} holds a line that is not numbers") from None
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"read_wrdata: {path} has too few rows or a row of another width")
    table = np.array(rows)
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"read_wrdata: {path} lacks {', '.join(missing)}")
    return table[:, 0], [columns[name.lower()] for name in names]


def codes_at(time, bits, instants, threshold):
    """Codes read from bit waveforms, most significant first, at the given instants."""
    codes = []
    for instant in instants:
        if not time[0] <= instant <= time[-1]:
            raise MeasureError(f"codes_at: {instant:g} s lies outside the record")
        levels = [float(np.interp(instant, time, bit)) for bit in bits]
        unsure = [level for level in levels if abs(level - threshold) < 0.25 * threshold]
        if unsure:
            raise MeasureError(f"codes_at: a bit sits at {unsure[0]:.3f} V at {instant:g} s, neither 0 nor 1")
        codes.append(sum(1 << (len(bits) - 1 - index) for index, level in enumerate(levels) if level > threshold))
    return codes
