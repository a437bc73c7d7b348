# Spectrum bench tests

import math

import numpy as np
import pytest

import convert
import measure
import spectrum
from measure import MeasureError


def tone(count, cycles, amplitude, offset=512.0):
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(count) / count + 0.3) + offset


# SNDR and levels

def test_ideal_ten_bit_quantiser():
    codes = np.round(tone(4096, 1021, 511.5 * 10 ** (-1 / 20), 511.5))
    result = spectrum.analyse(codes, 1021)
    assert result["sndr_db"] == pytest.approx(60.96, abs=0.3)
    assert result["enob_bits"] == pytest.approx(10.0 - 1 / 6.02, abs=0.05)
    assert result["tone_dbfs"] == pytest.approx(20 * math.log10(511.5 / 512) - 1, abs=0.01)


def test_half_scale_tone_level():
    codes = tone(64, 29, 256.0) + np.tile([0.01, -0.01], 32)
    assert spectrum.analyse(codes, 29)["tone_dbfs"] == pytest.approx(-20 * math.log10(2), abs=1e-6)


def test_noise_at_nyquist():
    alternating = np.tile([1.0, -1.0], 32)
    once = spectrum.analyse(tone(64, 29, 100.0) + alternating, 29)["sndr_db"]
    twice = spectrum.analyse(tone(64, 29, 100.0) + 2 * alternating, 29)["sndr_db"]
    assert once == pytest.approx(20 * math.log10(100 / math.sqrt(2)), abs=1e-9)
    assert once - twice == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_spur_inside_the_band():
    codes = tone(64, 29, 100.0) + 10 * np.cos(2 * math.pi * 3 * np.arange(64) / 64)
    result = spectrum.analyse(codes, 29)
    assert result["sndr_db"] == pytest.approx(20.0, abs=1e-9)
    assert result["dbfs"][3] == pytest.approx(20 * math.log10(10 / 512), abs=1e-9)


def test_dc_is_left_out():
    spur = 10 * np.cos(2 * math.pi * 3 * np.arange(64) / 64)
    low = spectrum.analyse(tone(64, 29, 100.0, 300.0) + spur, 29)["sndr_db"]
    high = spectrum.analyse(tone(64, 29, 100.0, 700.0) + spur, 29)["sndr_db"]
    assert low == pytest.approx(high, abs=1e-9)


def test_agrees_with_sine_fit():
    rng = np.random.default_rng(7)
    codes = np.round(tone(64, 29, 480.0, 511.5) + rng.normal(0, 0.7, 64))
    _, sinad = measure.enob(codes, 29)
    assert spectrum.analyse(codes, 29)["sndr_db"] == pytest.approx(sinad, abs=1e-6)


@pytest.mark.parametrize("codes, cycles", [
    ([], 1), ("garbled", 1), (["a"] * 16, 1), ([1.0, 2.0, float("nan")] + [3.0] * 13, 3),
    ([-1.0] + [3.0] * 15, 3), ([1024.0] + [3.0] * 15, 3), (np.arange(16.0), 0), (np.arange(16.0), 8), (np.arange(16.0), 2.5),
])
def test_rejects_bad_input(codes, cycles):
    with pytest.raises(MeasureError):
        spectrum.analyse(codes, cycles)


def test_rejects_a_record_without_noise():
    with pytest.raises(MeasureError):
        spectrum.analyse(tone(64, 29, 100.0), 29)


# Records and decks

def test_signoff_record_is_unchanged():
    assert convert.SIGNOFF == convert.Record(16, 2, 5)
    first, second = (convert.deck(part, "header.spice", "cells.spice") for part in range(2))
    assert first.startswith("westfold-sar convert: samples 1 to 8 of a 16-sample -1 dBFS coherent sine at 1 MS/s\n")
    assert "tone=312500\n" in first and " 0 0 17.2000)" in first and " 0 0 197.2000)" in second
    assert "wrdata convert_1.txt " in second and "tran 0.5n 8.3500e-06 0 5n" in second


def test_long_record_parts_continue_the_sine():
    record = convert.Record(spectrum.CONVERSIONS, spectrum.PARTS, spectrum.CYCLES)
    assert record.per_part == 8 and record.tone == pytest.approx(453125.0, rel=1e-12)
    for part in range(record.parts):
        text = convert.deck(part, "header.spice", "cells.spice", record, "spectrum")
        phase = (17.2 + 360 * 29 * 8 * part / 64) % 360
        assert f" 0 0 {phase:.4f})" in text
        assert f"samples {8 * part + 1} to {8 * part + 8} of a 64-sample" in text
        assert f"wrdata spectrum_{part}.txt " in text


@pytest.mark.parametrize("conversions, parts, cycles", [(64, 7, 29), (64, 8, 32), (64, 8, 30), (64, 8, 0), (0, 1, 1), (64, 8, 2.0)])
def test_record_refuses_bad_splits_and_tones(conversions, parts, cycles):
    with pytest.raises(MeasureError):
        convert.Record(conversions, parts, cycles)


def test_run_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        convert.run(convert.Record(16, 4, 5), "spectrum")
