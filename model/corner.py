# Model at one corner

import math
from dataclasses import dataclass, fields

import numpy as np

from . import adc, netlist

TRIGGERS = ("trigger_high", "trigger_low")
TABLES = ("parasitic_levels", "parasitic", "switch_levels", "switch_resistance")


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block-run figures of one corner in SI units; the array's units come from the netlist beside them."""

    vref: float
    temp: float
    parasitic_levels: tuple
    parasitic: tuple
    source_resistance: float
    switch_levels: tuple
    switch_resistance: tuple
    offset_ln: float
    offset_lp: float
    trigger_high: float
    trigger_low: float
    noise_ln: float
    noise_lp: float
    decision_ln: float
    decision_lp: float

    @classmethod
    def from_mapping(cls, mapping):
        """Parameters from a mapping of names to numbers; a missing, extra or garbled entry raises ParameterError."""
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in mapping]
        extra = [name for name in mapping if name not in names]
        if missing or extra:
            raise ParameterError(f"parameters missing: {', '.join(missing) or 'none'}; unknown: {', '.join(extra) or 'none'}")
        values = {}
        for name in names:
            if name in TABLES:
                table = mapping[name]
                if not isinstance(table, (list, tuple)) or len(table) < 2:
                    raise ParameterError(f"{name} must be a list of at least two numbers, not {table!r}")
                values[name] = tuple(_number(f"{name}[{index}]", value) for index, value in enumerate(table))
            else:
                values[name] = _number(name, mapping[name], infinite=name in TRIGGERS)
        parameters = cls(**values)
        parameters._check()
        return parameters

    def _check(self):
        rules = [
            (self.vref > 0, "vref must be positive"),
            (self.temp >= -273.15, "temp lies below absolute zero"),
            (len(self.parasitic_levels) == len(self.parasitic), "parasitic_levels and parasitic differ in length"),
            (all(np.diff(self.parasitic_levels) > 0), "parasitic_levels must rise"),
            (min(self.parasitic) >= 0, "parasitic must not be negative"),
            (self.source_resistance >= 0, "source_resistance must not be negative"),
            (len(self.switch_levels) == len(self.switch_resistance), "switch_levels and switch_resistance differ in length"),
            (all(np.diff(self.switch_levels) > 0), "switch_levels must rise"),
            (min(self.switch_resistance) >= 0, "switch_resistance must not be negative"),
            (abs(self.offset_ln) < 0.5 and abs(self.offset_lp) < 0.5, "an offset beyond 0.5 V is no offset"),
            (self.trigger_high >= 0 and self.trigger_low >= 0, "trigger levels must not be negative"),
            (self.noise_ln >= 0 and self.noise_lp >= 0, "noise must not be negative"),
            (0 < self.decision_ln < 1e-6 and 0 < self.decision_lp < 1e-6, "decision times must lie between 0 and 1 us"),
        ]
        for holds, message in rules:
            if not holds:
                raise ParameterError(message)

    def as_mapping(self):
        return {item.name: list(getattr(self, item.name)) if item.name in TABLES else getattr(self, item.name) for item in fields(self)}


def _number(name, value, infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} is {value!r}, not a number")
    if math.isnan(value) or (math.isinf(value) and not infinite):
        raise ParameterError(f"{name} is {value}, not a finite number")
    return float(value)


@dataclass
class Record:
    codes: np.ndarray
    low_noise: np.ndarray
    positive: adc.Side
    negative: adc.Side

    def comparator_time(self, parameters):
        """Time in the comparator of each conversion, from the decisions that ran in each mode."""
        return self.low_noise * parameters.decision_ln + (adc.DECISIONS - self.low_noise) * parameters.decision_lp


def drawn_side(units, parasitic, rng, levels=None):
    """One array with every unit drawn on its own from the kit's matching figure, and the top plate's parasitic (at levels, if given)."""
    groups = {key: sum(float(np.sum(unit * (1 + sigma * rng.standard_normal(count)))) for count, unit, sigma in entries)
              for key, entries in units.items()}
    return netlist.side_from_groups(groups, parasitic, levels)


def sine_record(parameters, units, count, cycles, amplitude, rate, seed=1, offset_lp=None):
    """Codes of a coherent sine: both arrays drawn, inputs tracked and sampled with kT/C, then converted.

    Every part draws from its own fixed-seed generator, so a sweep of one parameter sees the same arrays and noise.
    """
    mismatch, thermal, decisions = (np.random.default_rng([seed, part]) for part in range(3))
    positive, negative = (drawn_side(units, parameters.parasitic, mismatch, parameters.parasitic_levels) for _ in range(2))
    switch = adc.Switch(parameters.switch_levels, parameters.switch_resistance, parameters.source_resistance)

    # Sample both inputs on their top plates
    level_p, level_n, slope_p, slope_n = adc.sine(count, cycles, amplitude, rate)
    held_p = switch.held(level_p, slope_p, positive.total) + adc.thermal_noise(count, positive.total, parameters.temp, thermal)
    held_n = switch.held(level_n, slope_n, negative.total) + adc.thermal_noise(count, negative.total, parameters.temp, thermal)

    # Convert, counting the low-noise decisions
    comparator = adc.Comparator(offset_ln=parameters.offset_ln, noise_ln=parameters.noise_ln, noise_lp=parameters.noise_lp,
                                offset_lp=parameters.offset_lp if offset_lp is None else offset_lp, rng=decisions,
                                trigger_high=parameters.trigger_high, trigger_low=parameters.trigger_low)
    codes, low_noise = [], []
    for difference in held_p - held_n:
        before = comparator.low_noise
        codes.append(adc.convert(difference, positive, negative, parameters.vref, comparator))
        low_noise.append(comparator.low_noise - before)
    return Record(np.array(codes), np.array(low_noise), positive, negative)
