# Conversion model tests

import math

import numpy as np
import pytest

import measure
from model import adc, corner, netlist

LSB = 2.4 / 1024


def test_ideal_transfer_is_mid_rise():
    side = adc.ideal_side()
    assert adc.convert(0.3 * LSB, side, side) == 512
    assert adc.convert(-0.3 * LSB, side, side) == 511
    assert adc.convert(100.5 * LSB, side, side) == 612
    assert adc.convert(-100.5 * LSB, side, side) == 411
    assert adc.convert(600 * LSB, side, side) == 1023
    assert adc.convert(-600 * LSB, side, side) == 0


def test_ideal_transfer_over_the_range():
    side = adc.ideal_side()
    inputs = np.arange(-511.5, 511.5, 0.37)
    codes = adc.convert_all(inputs * LSB, side, side)
    assert np.array_equal(codes, np.floor(inputs) + 512)


def test_redundancy_covers_low_power_offset_up_to_its_range():
    side = adc.ideal_side()
    inputs = np.arange(-500.25, 500.25, 0.5)
    ideal = np.floor(inputs) + 512
    inside = adc.convert_all(inputs * LSB, side, side, comparator=adc.Comparator(offset_lp=30e-3))
    outside = adc.convert_all(inputs * LSB, side, side, comparator=adc.Comparator(offset_lp=45e-3))
    assert np.array_equal(inside, ideal)
    assert np.count_nonzero(outside != ideal) > 100


def test_offset_adds_to_the_input():
    side = adc.ideal_side()
    inputs = np.arange(-400.5, 400.5, 7.0)
    shifted = adc.convert_all(inputs * LSB, side, side, comparator=adc.Comparator(offset_ln=-3 * LSB, offset_lp=-3 * LSB))
    assert np.array_equal(shifted, np.floor(inputs) + 512 - 3)


def test_parasitic_scales_the_gain():
    side = adc.ideal_side(parasitic=512 * 4.5e-15 * 0.05)
    assert adc.convert(400.5 / 1.05 * LSB, side, side) == 912


def test_flat_parasitic_curve_is_a_constant_parasitic():
    constant = adc.ideal_side(parasitic=60e-15)
    ideal = adc.ideal_side()
    curve = adc.Side(ideal.a_halves, ideal.b_halves, ideal.lsb, constant.total, (0.3, 0.9, 1.5), (60e-15, 60e-15, 60e-15))
    inputs = np.arange(-511.5, 511.5, 3.37) * LSB
    assert np.array_equal(adc.convert_all(inputs, curve, curve), adc.convert_all(inputs, constant, constant))


def test_rising_parasitic_moves_high_codes_outward():
    # 26 fF more at 1.5 V than at the common level: the plate held at 1.5 V carries about 5.7 fC more, 1 LSB of charge
    ideal = adc.ideal_side()
    flat = adc.ideal_side(parasitic=58e-15)
    rising = adc.Side(ideal.a_halves, ideal.b_halves, ideal.lsb, flat.total, (0.3, 0.9, 1.2, 1.5), (60e-15, 58e-15, 64e-15, 84e-15))
    inputs = np.arange(-500.25, 500.25, 0.5) * LSB / (flat.total / (512 * 4.5e-15))
    change = adc.convert_all(inputs, rising, rising) - adc.convert_all(inputs, flat, flat)
    assert np.all(change[inputs > 0] >= 0) and np.all(change[inputs < 0] <= 0)
    assert np.count_nonzero(change[inputs > 1.0]) > 50
    assert not np.any(change[np.abs(inputs) < 0.3])



def test_positive_offset_raises_the_codes_in_either_mode():
    side = adc.ideal_side()
    inputs = np.arange(-400.5, 400.5, 7.0)
    low_noise = adc.Comparator(offset_ln=4 * LSB, offset_lp=-20 * LSB, trigger_high=math.inf, trigger_low=math.inf)
    low_power = adc.Comparator(offset_ln=4 * LSB, offset_lp=4 * LSB)
    assert np.array_equal(adc.convert_all(inputs * LSB, side, side, comparator=low_noise), np.floor(inputs) + 512 + 4)
    assert np.array_equal(adc.convert_all(inputs * LSB, side, side, comparator=low_power), np.floor(inputs) + 512 + 4)


class WrongFirst(adc.Comparator):
    """Comparator whose first decision always goes the wrong way."""

    def decide(self, difference, decision):
        right = super().decide(difference, decision)
        return not right if decision == 0 else right


@pytest.mark.parametrize("inputs, corrected", [((20.5, -20.5, 31.5, -31.5), True), ((40.5, -40.5, 60.5), False)])
def test_wrong_first_decision_is_corrected_within_the_redundancy(inputs, corrected):
    side = adc.ideal_side()
    for value in inputs:
        code = adc.convert(value * LSB, side, side, comparator=WrongFirst())
        assert (code == math.floor(value) + 512) == corrected, value


def test_wrong_self_triggered_decision_is_corrected():
    side = adc.ideal_side()
    # The low-power offset puts the upward edge at -10 mV, so -5 mV fires upward in decision 1
    comparator = adc.Comparator(offset_lp=20e-3, trigger_high=10e-3, trigger_low=10e-3)
    assert adc.convert(-5e-3, side, side, comparator=comparator) == math.floor(-5e-3 / LSB) + 512
    # Decision 1 has 32 LSB (75 mV) of redundancy, so a wrong upward decision at -80 mV stays wrong
    beyond = adc.Comparator(offset_lp=100e-3, trigger_high=10e-3, trigger_low=10e-3)
    assert adc.convert(-80e-3, side, side, comparator=beyond) != math.floor(-80e-3 / LSB) + 512


def test_self_trigger_level_sets_the_mode():
    side = adc.ideal_side()
    always = adc.Comparator()
    never = adc.Comparator(trigger_high=math.inf, trigger_low=math.inf)
    level = adc.Comparator(trigger_high=50e-3, trigger_low=50e-3)
    upward_only = adc.Comparator(trigger_high=50e-3, trigger_low=math.inf)
    for comparator in (always, never, level, upward_only):
        adc.convert(300.3 * LSB, side, side, comparator=comparator)
    # Decisions 1 to 5 see 300.3, 60.3, -67.7, -3.7 and 28.3 LSB, and 50 mV is 21.3 LSB
    assert (always.low_noise, never.low_noise, level.low_noise, upward_only.low_noise) == (6, 11, 7, 8)


def test_low_noise_noise_spreads_the_codes_of_one_input():
    side = adc.ideal_side()
    noisy = adc.Comparator(noise_ln=LSB, trigger_high=math.inf, trigger_low=math.inf, rng=np.random.default_rng(3))
    codes = adc.convert_all(np.full(2000, 0.5 * LSB), side, side, comparator=noisy)
    assert np.std(codes) == pytest.approx(1.0, rel=0.15)


# Sampling

def test_sine_levels_and_slopes():
    positive, negative, slope_p, slope_n = adc.sine(4096, 1279, 1.0, 1e6)
    assert np.max(positive) == pytest.approx(1.4, abs=1e-4) and np.min(negative) == pytest.approx(0.4, abs=1e-4)
    assert np.allclose(positive + negative, 1.8)
    # 1279 cycles in 4096 us is 312.26 kHz, so 0.5 V peak a side slopes by at most 0.981 V/us
    assert np.max(slope_p) == pytest.approx(0.5 * 2 * math.pi * 1279 / 4096e-6, rel=1e-4)
    assert slope_p[0] > 0 and np.allclose(slope_n, -slope_p)
    assert np.max(np.abs(slope_p[np.abs(positive - 0.9) > 0.4999])) < 0.03 * np.max(slope_p)


@pytest.mark.parametrize("cycles", [1024, 0, 2048, 12.5])
def test_sine_rejects_incoherent_tones(cycles):
    with pytest.raises(ValueError):
        adc.sine(4096, cycles, 1.0, 1e6)


def test_switch_lags_by_its_time_constant():
    switch = adc.Switch((0.3, 1.5), (800.0, 1600.0), source=200.0)
    # 1 kOhm at 0.3 V and 1.8 kOhm at 1.5 V on 1 pF, at 1 V/us
    assert switch.held(np.array([0.3, 1.5]), 1e6, 1e-12) == pytest.approx([0.3 - 1e-3, 1.5 - 1.8e-3], abs=1e-9)
    assert switch.held(0.9, -1e6, 1e-12) == pytest.approx(0.9 + 1.4e-3, abs=1e-9)


def test_thermal_noise_is_kt_over_c():
    noise = adc.thermal_noise(200000, 2.3e-12, 27, np.random.default_rng(5))
    assert np.std(noise) == pytest.approx(42.4e-6, rel=0.02)
    assert not np.any(adc.thermal_noise(10, 2.3e-12, -273.15, np.random.default_rng(5)))


# Corner parameters

PARAMETERS = dict(vref=1.2, temp=27.0, parasitic_levels=[0.3, 0.9, 1.5], parasitic=[41e-15, 40e-15, 52e-15], source_resistance=200.0, switch_levels=[0.3, 0.9, 1.5],
                  switch_resistance=[320.0, 325.0, 330.0], offset_ln=0.2e-3, offset_lp=-18e-3, trigger_high=80e-3,
                  trigger_low=80e-3, noise_ln=0.11e-3, noise_lp=0.13e-3, decision_ln=16e-9, decision_lp=5.7e-9)


def test_parameters_round_trip():
    parameters = corner.Parameters.from_mapping(PARAMETERS)
    assert parameters.as_mapping() == PARAMETERS
    assert corner.Parameters.from_mapping(dict(PARAMETERS, trigger_high=math.inf)).trigger_high == math.inf


@pytest.mark.parametrize("change", [
    {"noise_ln": None}, {"offset_lp": "-18 mV"}, {"parasitic": [41e-15, math.nan, 52e-15]}, {"parasitic": 40e-15},
    {"parasitic": [41e-15, 40e-15]}, {"parasitic_levels": [0.3, 1.5, 0.9]}, {"parasitic": [41e-15, -1e-15, 52e-15]}, {"decision_ln": math.inf}, {"vref": True},
    {"switch_resistance": [320.0, 325.0]}, {"switch_levels": [0.3, 1.5, 0.9]}, {"switch_levels": 0.9}, {"noise_lp": -1e-4},
    {"trigger_low": -5e-3}, {"offset_ln": 0.8}, {"decision_lp": 2e-6}, {"stray": 1.0}])
def test_missing_or_garbled_parameter_fails(change):
    broken = dict(PARAMETERS)
    for name, value in change.items():
        if value is None:
            del broken[name]
        else:
            broken[name] = value
    with pytest.raises(corner.ParameterError):
        corner.Parameters.from_mapping(broken)


def ideal_units(sigma=0.0):
    return {**{f"sw_{half}{index + 1}": [(count, 4.5e-15, sigma)] for half in "ab" for index, count in enumerate(adc.HALF_UNITS)},
            "sw_l": [(1, 4.5e-15, sigma)], "fixed": [(1, 4.5e-15, sigma)]}


def ideal_parameters(**changes):
    values = dict(PARAMETERS, temp=-273.15, parasitic=[0.0, 0.0, 0.0], source_resistance=0.0, switch_resistance=[0.0, 0.0, 0.0],
                  offset_ln=0.0, offset_lp=0.0, noise_ln=0.0, noise_lp=0.0)
    return corner.Parameters.from_mapping({**values, **changes})


def test_ideal_converter_gives_the_ideal_sndr():
    amplitude = 1.2 * 10 ** (-1 / 20)
    record = corner.sine_record(ideal_parameters(), ideal_units(), 4096, 1279, amplitude, 1e6)
    assert measure.enob(record.codes, 1279)[1] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.15)
    quieter = corner.sine_record(ideal_parameters(), ideal_units(), 4096, 1279, amplitude / 2, 1e6)
    assert measure.enob(quieter.codes, 1279)[1] == pytest.approx(6.02 * 10 + 1.76 - 7.02, abs=0.3)


def test_comparator_noise_lowers_the_sndr_as_expected():
    amplitude = 1.2 * 10 ** (-1 / 20)
    # 0.68 mV of quantisation and 1 mV of comparator noise: 60.96 dB less 10*log10(1 + (1/0.676)^2)
    record = corner.sine_record(ideal_parameters(noise_ln=1e-3, trigger_high=math.inf, trigger_low=math.inf),
                                ideal_units(), 4096, 1279, amplitude, 1e6)
    assert measure.enob(record.codes, 1279)[1] == pytest.approx(60.96 - 10 * math.log10(1 + (1 / 0.6766) ** 2), abs=0.5)


def test_mismatch_draws_every_unit():
    sides = [corner.drawn_side(ideal_units(0.01), 0.0, np.random.default_rng(seed)) for seed in range(400)]
    first = np.array([side.a_halves[0] for side in sides])
    assert np.std(first) / 540e-15 == pytest.approx(0.01 / math.sqrt(120), rel=0.12)
    assert corner.drawn_side(ideal_units(), 0.0, np.random.default_rng(1)).a_halves[0] == pytest.approx(540e-15, rel=1e-12)


def test_record_counts_low_noise_decisions_and_time():
    parameters = ideal_parameters(trigger_high=math.inf, trigger_low=math.inf)
    record = corner.sine_record(parameters, ideal_units(), 64, 5, 1.0, 1e6)
    assert np.all(record.low_noise == 11)
    assert record.comparator_time(parameters) == pytest.approx(np.full(64, 11 * 16e-9))


ARRAY = """* test array
.subckt cdac top vref vss sw_a1 sw_b1
XC1 top bottom_a sky130_fd_pr__cap_mim_m3_1 W=1.35 L=1.35 mult=3 m=3
XC2 top bottom_b sky130_fd_pr__cap_mim_m3_1 W=1.35 L=1.35 mult=2 m=2
XC3 top vss sky130_fd_pr__cap_mim_m3_1 W=1.35 L=1.35 mult=1 m=1
XM1 bottom_a sw_a1 vref vref sky130_fd_pr__pfet_01v8 L=0.15 W=1
XM2 bottom_a sw_a1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM3 bottom_b inner vref vref sky130_fd_pr__pfet_01v8 L=0.15 W=1
XM4 bottom_b inner vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM5 inner sw_b1 vref vref sky130_fd_pr__pfet_01v8 L=0.15 W=1
XM6 inner sw_b1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
Cwire top vss 25f
.ends
"""


def test_array_groups_follow_drivers_to_their_ports():
    groups, wire = netlist.array_groups(ARRAY)
    unit = 2e-15 * 1.5 * 1.5
    assert groups["sw_a1"] == pytest.approx(3 * unit)
    assert groups["sw_b1"] == pytest.approx(2 * unit)
    assert groups["fixed"] == pytest.approx(unit)
    assert wire == pytest.approx(25e-15)


def test_array_groups_take_the_corner():
    high, _ = netlist.array_groups(ARRAY, corner_cap="high")
    low, _ = netlist.array_groups(ARRAY, corner_cap="low")
    assert high["sw_a1"] / low["sw_a1"] == pytest.approx(2.23 * 1.595 ** 2 / (1.78 * 1.405 ** 2), rel=1e-6)


@pytest.mark.parametrize("broken", [ARRAY.replace(".subckt cdac", ".subckt other"), ARRAY.replace("XM2 bottom_a sw_a1", "XM2 bottom_a stray"),
                                    ARRAY.replace("XC1 top", "XC1 elsewhere"), ARRAY.replace("W=1.35 L=1.35 mult=3", "W=wide L=1.35 mult=3")])
def test_array_groups_reject_broken_netlists(broken):
    with pytest.raises(netlist.NetlistError):
        netlist.array_groups(broken)


def test_array_units_give_counts_and_the_kit_sigma():
    units = netlist.array_units(ARRAY)
    unit = 2e-15 * 1.5 * 1.5
    assert units["sw_a1"] == [(3, pytest.approx(unit), pytest.approx(4.7e-3 / 1.5))]
    assert units["sw_b1"][0][0] == 2 and units["fixed"][0][0] == 1
    with pytest.raises(netlist.NetlistError):
        netlist.array_units(ARRAY.replace("mult=3 m=3", "mult=2.5 m=2.5"))


def test_kit_mismatch_reads_the_matching_figure():
    assert netlist.kit_mismatch() == pytest.approx(4.7e-3)


def test_kit_mismatch_fails_on_a_missing_or_changed_kit(tmp_path):
    with pytest.raises(OSError):
        netlist.kit_mismatch(tmp_path / "nokit")
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    (folder / "models_global.spice").write_text(".param\n+ sw_mm_cmim = 4.700e-03 ; MIM\n")
    (folder / "models_capacitors.spice").write_text(".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1\n"
                                                    "+ carea = {sw_cap_mim_ca*wc*lc*(1+sw_mm_cmim/(wc*lc))}\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.kit_mismatch(tmp_path)
