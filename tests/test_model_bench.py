# Model bench measurement tests

import importlib.util
import math
from pathlib import Path

import pytest

from measure import MeasureError

spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


class FakeFrontEnd:
    """Fires upward above one input and downward below another, and otherwise runs to low-noise mode."""

    def __init__(self, upper, lower):
        self.upper, self.lower, self.level = upper, lower, 0.0

    def set(self, **values):
        self.level = values.get("test_offset", self.level)

    def decide(self, requests):
        if self.level > self.upper:
            return [(True, True)]
        if self.level < self.lower:
            return [(False, True)]
        return [(self.level > 0, False)]


# Firing edges

@pytest.mark.parametrize("upper, lower", [(40e-3, -20e-3), (-15e-3, -90e-3), (75e-3, 30e-3)])
def test_firing_edges_are_found_on_either_side_of_zero(upper, lower):
    front_end = FakeFrontEnd(upper, lower)
    assert bench.firing_edge(front_end, 1) == pytest.approx(upper, abs=0.6e-3)
    assert bench.firing_edge(front_end, -1) == pytest.approx(lower, abs=0.6e-3)


def test_firing_edge_is_infinite_where_the_latch_never_fires():
    front_end = FakeFrontEnd(math.inf, -76e-3)
    assert bench.firing_edge(front_end, 1) == math.inf
    assert bench.firing_edge(front_end, -1) == pytest.approx(-76e-3, abs=0.6e-3)


def test_firing_edge_fails_when_the_latch_fires_one_way_everywhere():
    with pytest.raises(MeasureError):
        bench.firing_edge(FakeFrontEnd(-1.0, -2.0), 1)


@pytest.mark.parametrize("edges, expected", [
    ((40e-3, -20e-3), (-10e-3, 30e-3, 30e-3)),
    ((20e-3, -40e-3), (10e-3, 30e-3, 30e-3)),
    ((math.inf, -76e-3), (0.0, math.inf, 76e-3)),
    ((math.inf, 10e-3), (-10e-3, math.inf, 0.0)),
    ((50e-3, -math.inf), (0.0, 50e-3, math.inf)),
    ((-5e-3, -math.inf), (5e-3, 0.0, math.inf)),
    ((math.inf, -math.inf), (0.0, math.inf, math.inf))])
def test_low_power_mode_from_the_edges(edges, expected):
    assert bench.low_power_mode(*edges) == pytest.approx(expected)


def test_low_power_mode_rejects_crossed_edges():
    with pytest.raises(MeasureError):
        bench.low_power_mode(-10e-3, 10e-3)


# Switch resistance

def test_on_resistance_from_probe_currents():
    resistance = [300.0, 310.0, 320.0, 330.0, 340.0, 350.0, 700.0]
    currents = [-1e-3 / value for value in resistance]
    assert bench.on_resistance(currents) == pytest.approx(resistance)


@pytest.mark.parametrize("currents", [[-3e-6] * 6 + [3e-6], [-3e-6] * 6, [-3e-6] * 6 + [math.nan]])
def test_on_resistance_rejects_wrong_currents(currents):
    with pytest.raises(MeasureError):
        bench.on_resistance(currents)


# Worst of the sweep

def test_worst_takes_the_lowest_sndr_in_either_order():
    assert bench.worst({-37.5e-3: 60.1, 0.0: 59.2, 37.5e-3: 60.9}) == (0.0, 59.2)
    assert bench.worst({37.5e-3: 59.0, 0.0: 60.2, -37.5e-3: 60.9}) == (37.5e-3, 59.0)


@pytest.mark.parametrize("values", [{}, {0.0: math.nan}, {0.0: 60.0, 12.5e-3: math.nan}, {0.0: 60.0, 12.5e-3: -math.inf}])
def test_worst_fails_without_a_finite_sndr(values):
    with pytest.raises(MeasureError):
        bench.worst(values)
