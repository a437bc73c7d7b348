# Conversion model

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import constants

# Half of each split move in units, moves after decisions 1 to 9
HALF_UNITS = (120, 64, 32, 16, 8, 8, 4, 2, 1)
OUTPUT_WEIGHTS = (480, 256, 128, 64, 32, 32, 16, 8, 4, 2, 1)
DECISIONS = len(OUTPUT_WEIGHTS)
SELF_TRIGGERED = 5


# Common level of both top plates
COMMON = 0.9


@dataclass
class Side:
    """One array: capacitance of each A half, each B half, the LSB unit, and all that loads the top plate at COMMON.

    levels and parasitic, when given, hold the top plate's parasitic capacitance measured at rising top-plate levels;
    without them the parasitic is the constant total minus the array.
    """

    a_halves: tuple
    b_halves: tuple
    lsb: float
    total: float
    levels: tuple = ()
    parasitic: tuple = ()

    def __post_init__(self):
        if len(self.levels) != len(self.parasitic) or len(self.levels) == 1:
            raise ValueError("a parasitic curve needs at least two levels, each with its capacitance")
        if self.levels:
            # Charge of the top node, F(v) = C_array*v + integral of C_p from COMMON to v, on a 1 mV grid
            self._grid = np.arange(COMMON - 2.0, COMMON + 2.0, 1e-3)
            parasitic = np.interp(self._grid, self.levels, self.parasitic)
            array = self.total - float(np.interp(COMMON, self.levels, self.parasitic))
            charge = np.concatenate(([0.0], np.cumsum((parasitic[1:] + parasitic[:-1]) / 2 * np.diff(self._grid))))
            self._charge = array * self._grid + charge - np.interp(COMMON, self._grid, charge)

    def step(self, capacitance, vref):
        return capacitance * vref / self.total

    def moved(self, level, capacitance, vref):
        """Top-plate level after a group of `capacitance` takes capacitance*vref of charge off the top node.

        The top node's charge, C_array*v plus the integral of C_p, is what the move conserves less that charge,
        so a parasitic that rises with v shortens the moves at that level.
        """
        if not self.levels:
            return level - self.step(capacitance, vref)
        held = np.interp(level, self._grid, self._charge)
        return float(np.interp(held - capacitance * vref, self._charge, self._grid))


def ideal_side(unit=4.5e-15, parasitic=0.0):
    halves = tuple(count * unit for count in HALF_UNITS)
    return Side(halves, halves, unit, 512 * unit + parasitic)


@dataclass
class Comparator:
    """Input-referred offset and noise in volts, for low-power (self-triggered) and low-noise decisions.

    In decisions 1 to 5 the latch fires by itself once the residue plus the low-power offset lies more than
    trigger_high above zero or more than trigger_low below it. Every other decision runs to the forced trigger
    in low-noise mode. Levels of zero let every early decision fire by itself, and math.inf turns one side off.
    """

    offset_ln: float = 0.0
    offset_lp: float = 0.0
    noise_ln: float = 0.0
    noise_lp: float = 0.0
    rng: np.random.Generator = field(default_factory=lambda: np.random.default_rng(1))
    trigger_high: float = 0.0
    trigger_low: float = 0.0
    low_noise: int = 0

    def _noise(self, sigma):
        return self.rng.normal(0.0, sigma) if sigma > 0 else 0.0

    def decide(self, difference, decision):
        if decision < SELF_TRIGGERED:
            seen = difference + self.offset_lp + self._noise(self.noise_lp)
            if seen > self.trigger_high or seen < -self.trigger_low:
                return seen > 0
        self.low_noise += 1
        return difference + self.offset_ln + self._noise(self.noise_ln) > 0


def convert(difference, positive, negative, vref=1.2, comparator=None):
    """Code of one conversion of a differential input held on the top plates around COMMON."""
    comparator = comparator or Comparator()
    top_p, top_n = COMMON + difference / 2, COMMON - difference / 2
    code = 0
    for decision in range(DECISIONS):
        higher = comparator.decide(top_p - top_n, decision)
        code += OUTPUT_WEIGHTS[decision] * higher
        if decision < len(HALF_UNITS):
            if higher:
                top_p = positive.moved(top_p, positive.a_halves[decision], vref)
                top_n = negative.moved(top_n, -negative.b_halves[decision], vref)
            else:
                top_n = negative.moved(top_n, negative.a_halves[decision], vref)
                top_p = positive.moved(top_p, -positive.b_halves[decision], vref)
        elif decision == len(HALF_UNITS):
            if higher:
                top_p = positive.moved(top_p, positive.lsb, vref)
            else:
                top_n = negative.moved(top_n, negative.lsb, vref)
    return code


def convert_all(differences, positive, negative, vref=1.2, comparator=None):
    comparator = comparator or Comparator()
    return np.array([convert(value, positive, negative, vref, comparator) for value in differences])


# Sampling

BOLTZMANN = constants.Boltzmann


def sine(count, cycles, amplitude, rate, common=0.9):
    """Both inputs of a coherent differential sine of `amplitude` volts peak, with their slopes in V/s, at each sampling instant."""
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), int(count)) != 1 or cycles != int(cycles):
        raise ValueError(f"{cycles} cycles in {count} samples is no coherent tone that reaches every phase")
    phase = 2 * math.pi * cycles * np.arange(count) / count
    swing = amplitude / 2 * np.sin(phase)
    slope = amplitude / 2 * 2 * math.pi * cycles * rate / count * np.cos(phase)
    return common + swing, common - swing, slope, -slope


@dataclass
class Switch:
    """Sampling switch: on-resistance at each input level, in series with the source resistance."""

    levels: tuple
    resistance: tuple
    source: float = 0.0

    def held(self, level, slope, capacitance):
        """Voltage held on a top plate that tracks the input through the switch, one time constant behind it."""
        tau = (self.source + np.interp(level, self.levels, self.resistance)) * capacitance
        return level - tau * slope


def thermal_noise(count, capacitance, temp, rng):
    """kT/C noise of a top plate sampled on its whole capacitance, one draw per sample."""
    sigma = math.sqrt(BOLTZMANN * (temp + 273.15) / capacitance)
    return rng.normal(0.0, sigma, count) if sigma > 0 else np.zeros(count)
