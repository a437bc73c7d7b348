# Bench measurement tests

import math

import numpy as np
import pytest

import measure
from measure import MeasureError


# Sine fit and ENOB

def test_sine_fit_recovers_tone():
    count, cycles = 16, 5
    phase = 2 * math.pi * cycles * np.arange(count) / count
    samples = 300.0 * np.cos(phase + 0.4) + 512.0
    fit = measure.sine_fit(samples, cycles)
    assert fit["amplitude"] == pytest.approx(300.0, rel=1e-9)
    assert fit["offset"] == pytest.approx(512.0, rel=1e-9)
    assert fit["phase"] == pytest.approx(0.4, abs=1e-9)
    assert fit["residual_rms"] < 1e-9


def test_enob_of_ideal_ten_bit_quantiser():
    count, cycles = 4096, 1021
    phase = 2 * math.pi * cycles * np.arange(count) / count
    codes = np.floor(511.5 * 10 ** (-1 / 20) * np.sin(phase) + 512)
    bits, sinad = measure.enob(codes, cycles)
    assert bits == pytest.approx(10.0 - 1 / 6.02, abs=0.05)
    assert sinad == pytest.approx(6.02 * bits + 1.76, abs=1e-9)


def test_enob_halves_with_known_noise():
    count, cycles = 4096, 1021
    phase = 2 * math.pi * cycles * np.arange(count) / count
    noise = np.tile([1.0, -1.0], count // 2)
    bits, sinad = measure.enob(100 * np.sin(phase) + noise, cycles)
    assert sinad == pytest.approx(20 * math.log10(100 / math.sqrt(2)), abs=0.01)
    bits_double, _ = measure.enob(100 * np.sin(phase) + 2 * noise, cycles)
    assert bits - bits_double == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("samples, cycles", [([], 5), ([1, 2, float("nan"), 4, 5], 1), ([1, 2, 3, 4, 5, 6], 3), ("garbled", 1)])
def test_sine_fit_rejects_bad_input(samples, cycles):
    with pytest.raises((MeasureError, ValueError)):
        measure.sine_fit(samples, cycles)


def test_enob_rejects_exact_fit():
    phase = 2 * math.pi * 5 * np.arange(16) / 16
    with pytest.raises(MeasureError):
        measure.enob(np.sin(phase), 5)


# Supply power

def test_mean_power_sign_and_scale():
    time = np.linspace(0, 1e-6, 101)
    supply = np.full(time.size, -10e-6)
    reference = np.full(time.size, -2e-6)
    power = measure.mean_power(time, [supply, reference], [1.8, 1.2], 0, 1e-6)
    assert power == pytest.approx(10e-6 * 1.8 + 2e-6 * 1.2, rel=1e-9)


def test_mean_power_window_picks_its_part():
    time = np.linspace(0, 2e-6, 201)
    current = np.where(time < 1e-6, -1e-6, -3e-6)
    assert measure.mean_power(time, [current], [1.0], 1.1e-6, 2e-6) == pytest.approx(3e-6, rel=1e-9)
    assert measure.mean_power(time, [current], [1.0], 0, 0.9e-6) == pytest.approx(1e-6, rel=1e-9)


@pytest.mark.parametrize("window", [(0, 3e-6), (1e-6, 0.5e-6), (-1e-9, 1e-6)])
def test_mean_power_rejects_window_outside_record(window):
    time = np.linspace(0, 2e-6, 21)
    with pytest.raises(MeasureError):
        measure.mean_power(time, [np.zeros(21)], [1.8], *window)


def test_mean_power_rejects_missing_current():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(time, [], [], 0, 1e-6)
    with pytest.raises(MeasureError):
        measure.mean_power(time, [np.zeros(5)], [1.8], 0, 1e-6)


# Wake-up error

@pytest.mark.parametrize("codes, error", [([600, 603, 603, 603], 3), ([606, 603, 603, 603], 3), ([603, 603, 604, 603], 0)])
def test_wake_error_both_directions(codes, error):
    assert measure.wake_error(codes)[0] == error


@pytest.mark.parametrize("codes", [[600, 601], [600, float("nan"), 601], [600.5, 600, 600], [-1, 3, 3]])
def test_wake_error_rejects_bad_codes(codes):
    with pytest.raises(MeasureError):
        measure.wake_error(codes)


# Crossings, energy and its ratio

def test_crossing_finds_rising_and_falling_edges():
    time = np.linspace(0, 10e-9, 1001)
    pulse = np.where((time > 2e-9) & (time < 6e-9), 1.8, 0.0)
    assert measure.crossing(time, pulse, 0.9, 0) == pytest.approx(2e-9, abs=2e-11)
    assert measure.crossing(time, pulse, 0.9, 0, rising=False) == pytest.approx(6e-9, abs=2e-11)
    with pytest.raises(MeasureError):
        measure.crossing(time, pulse, 0.9, 7e-9)


def test_energy_and_ratio_order():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -10e-6, -40e-6)
    first = measure.energy(time, current, 1.8, 0, 50e-9)
    second = measure.energy(time, current, 1.8, 50e-9, 100e-9)
    assert first == pytest.approx(1.8 * 10e-6 * 50e-9, rel=0.01)
    assert measure.energy_ratio(first, second) == pytest.approx(0.25, rel=0.01)
    assert measure.energy_ratio(second, first) == pytest.approx(4.0, rel=0.01)
    with pytest.raises(MeasureError):
        measure.energy_ratio(first, 0.0)


# Noise integration

def test_white_noise_over_integration_time():
    frequency = np.logspace(3, 11, 4000)
    density = np.full(frequency.size, 20e-9)
    # White noise through an integrate-and-dump of length T has a noise bandwidth of 1/(2T).
    sigma = measure.integrated_noise(frequency, density, 10e-9)
    assert sigma == pytest.approx(20e-9 * math.sqrt(1 / (2 * 10e-9)), rel=0.02)
    longer = measure.integrated_noise(frequency, density, 40e-9)
    assert sigma / longer == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("frequency, density, span", [
    ([1e3, 1e6], [1e-9, 1e-9], 1e-8),
    ([1e6, 1e3, 1e9], [1e-9] * 3, 1e-8),
    ([1e3, 1e6, 1e7], [1e-9] * 3, 1e-8),
    ([1e3, 1e6, 1e10], [1e-9, float("nan"), 1e-9], 1e-8),
    ([1e3, 1e6, 1e10], [1e-9] * 3, 0),
])
def test_noise_rejects_bad_sweep(frequency, density, span):
    with pytest.raises(MeasureError):
        measure.integrated_noise(frequency, density, span)


# Trim choice

def test_pick_trim_nearest_half_both_sides():
    assert measure.pick_trim({14: 0.2, 15: 0.44, 16: 0.59, 17: 0.9}) == 15
    assert measure.pick_trim({14: 0.2, 15: 0.41, 16: 0.53, 17: 0.9}) == 16


def test_pick_trim_sharp_crossing_takes_the_neighbours():
    assert measure.pick_trim({0: 0.0, 31: 1.0, 15: 0.0, 23: 0.0, 27: 0.0, 29: 1.0, 28: 0.0, 30: 1.0}) == 29
    assert measure.pick_trim({0: 1.0, 31: 0.0, 15: 1.0, 23: 1.0, 27: 1.0, 29: 0.0, 28: 1.0, 30: 0.0}) == 28
    assert measure.pick_trim({0: 0.0, 8: 0.1, 9: 0.5, 31: 1.0}) == 9


def test_pick_trim_fails_without_crossing():
    with pytest.raises(MeasureError):
        measure.pick_trim({0: 0.0, 16: 0.1, 31: 0.3})
    with pytest.raises(MeasureError):
        measure.pick_trim({})
    with pytest.raises(MeasureError):
        measure.pick_trim({3: 1.4, 4: 0.2})


# Waveform files and code reading

def test_read_wrdata_columns_by_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) i(vs)\n 0 0.1 -1e-6\n 1e-9 0.2 -2e-6\n")
    time, (current, voltage) = measure.read_wrdata(path, ["i(vs)", "v(a)"])
    assert list(time) == [0, 1e-9]
    assert list(voltage) == [0.1, 0.2]
    assert list(current) == [-1e-6, -2e-6]


@pytest.mark.parametrize("text", ["", "v(a) time\n0 1\n1 2\n", " time v(a)\n0 1\n1 x\n", " time v(a)\n0 1\n", " time v(a)\n0 1\n1 2 3\n"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_rejects_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n0 1\n1 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(b)"])


def test_codes_at_reads_bits_most_significant_first():
    time = np.array([0.0, 1.0, 2.0])
    high, low = np.full(3, 1.8), np.zeros(3)
    assert measure.codes_at(time, [high, low, high], [0.5, 1.5], 0.9) == [5, 5]
    assert measure.codes_at(time, [low, high, high], [1.0], 0.9) == [3]


def test_codes_at_rejects_undecided_bit_and_outside_instant():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.codes_at(time, [np.array([0.9, 0.9])], [0.5], 0.9)
    with pytest.raises(MeasureError):
        measure.codes_at(time, [np.zeros(2)], [2.0], 0.9)


# Bisection

def test_bisect_finds_a_known_threshold():
    assert measure.bisect(lambda value: value > 0.3, 0.0, 1.0, 20) == pytest.approx(0.3, abs=1e-6)


def test_bisect_works_with_the_true_side_below():
    assert measure.bisect(lambda value: value < -0.2, 1.0, -1.0, 20) == pytest.approx(-0.2, abs=1e-5)


def test_bisect_asks_once_a_step():
    asked = []
    measure.bisect(lambda value: asked.append(value) or False, 0.0, 1.0, 7)
    assert len(asked) == 7


@pytest.mark.parametrize("steps", [0, -3, 2.5, "8"])
def test_bisect_refuses_a_garbled_step_count(steps):
    with pytest.raises(MeasureError):
        measure.bisect(lambda value: True, 0.0, 1.0, steps)
