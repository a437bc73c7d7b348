# Conversion model tests

import numpy as np
import pytest

from model import adc, netlist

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
