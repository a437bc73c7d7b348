# Conversion model

from dataclasses import dataclass, field

import numpy as np

# Half of each split move in units, moves after decisions 1 to 9
HALF_UNITS = (120, 64, 32, 16, 8, 8, 4, 2, 1)
OUTPUT_WEIGHTS = (480, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1)
DECISIONS = len(OUTPUT_WEIGHTS)
SELF_TRIGGERED = 5


@dataclass
class Side:
    """One array: capacitance of each A half, each B half, the LSB unit, and all that loads the top plate."""

    a_halves: tuple
    b_halves: tuple
    lsb: float
    total: float

    def step(self, capacitance, vref):
        return capacitance * vref / self.total


def ideal_side(unit=4.5e-15, parasitic=0.0):
    halves = tuple(count * unit for count in HALF_UNITS)
    return Side(halves, halves, unit, 512 * unit + parasitic)


@dataclass
class Comparator:
    """Input-referred offset and noise in volts, for low-power (self-triggered) and low-noise decisions."""

    offset_ln: float = 0.0
    offset_lp: float = 0.0
    noise_ln: float = 0.0
    noise_lp: float = 0.0
    rng: np.random.Generator = field(default_factory=lambda: np.random.default_rng(1))

    def decide(self, difference, decision):
        low_power = decision < SELF_TRIGGERED
        offset = self.offset_lp if low_power else self.offset_ln
        sigma = self.noise_lp if low_power else self.noise_ln
        noise = self.rng.normal(0.0, sigma) if sigma > 0 else 0.0
        return difference + offset + noise > 0


def convert(difference, positive, negative, vref=1.2, comparator=None):
    """Code of one conversion of a differential input held on the top plates."""
    comparator = comparator or Comparator()
    top_p, top_n = difference / 2, -difference / 2
    code = 0
    for decision in range(DECISIONS):
        higher = comparator.decide(top_p - top_n, decision)
        code += OUTPUT_WEIGHTS[decision] * higher
        if decision < len(HALF_UNITS):
            if higher:
                top_p -= positive.step(positive.a_halves[decision], vref)
                top_n += negative.step(negative.b_halves[decision], vref)
            else:
                top_n -= negative.step(negative.a_halves[decision], vref)
                top_p += positive.step(positive.b_halves[decision], vref)
        elif decision == len(HALF_UNITS):
            if higher:
                top_p -= positive.step(positive.lsb, vref)
            else:
                top_n -= negative.step(negative.lsb, vref)
    return code


def convert_all(differences, positive, negative, vref=1.2, comparator=None):
    comparator = comparator or Comparator()
    return np.array([convert(value, positive, negative, vref, comparator) for value in differences])
