"""Tests of the converter linearity measurements."""

import numpy as np
import pytest

from ingaro import linearity
from ingaro.measure import MeasureError

HITS = 64


def ramp_codes(widths):
    """Codes of a ramp through a converter whose codes have the given widths in LSB."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    edges = edges * len(widths) / edges[-1]
    vin = (np.arange(len(widths) * HITS) + 0.5) / HITS
    return np.searchsorted(edges, vin, side="right") - 1


def test_ideal_ramp_has_no_dnl():
    codes = ramp_codes(np.ones(512))
    assert np.max(np.abs(linearity.dnl(codes))) < 1e-12


def test_wide_code_and_missing_code():
    widths = np.ones(512)
    widths[100] = 2.0
    widths[101] = 0.0
    result = linearity.dnl(ramp_codes(widths))
    assert result[99] == pytest.approx(1.0, abs=0.01)
    assert result[100] == pytest.approx(-1.0, abs=0.01)


def test_dnl_sign_and_size():
    widths = np.ones(512)
    widths[200] = 1.5
    widths[300] = 0.5
    result = linearity.dnl(ramp_codes(widths))
    assert result[199] == pytest.approx(0.5, abs=0.02)
    assert result[299] == pytest.approx(-0.5, abs=0.02)


def test_dnl_rejects_garbled_codes():
    with pytest.raises(MeasureError):
        linearity.dnl([])
    with pytest.raises(MeasureError):
        linearity.dnl([1, 2, 512])
    with pytest.raises(MeasureError):
        linearity.dnl([1.5] * 10000)
    with pytest.raises(MeasureError):
        linearity.dnl(np.arange(512))


def test_code_of_word_rounds_and_holds():
    assert list(linearity.code_of_word([0, 1, 2, 5, 6, 2045, 2046, 2047])) == [0, 0, 1, 1, 2, 511, 511, 511]
    with pytest.raises(MeasureError):
        linearity.code_of_word([2048])
    with pytest.raises(MeasureError):
        linearity.code_of_word([float("nan")])


def ramp_words(bow_lsb=0.0):
    vin = -0.5 + (np.arange(512 * HITS) + 0.5) / (512 * HITS)
    ideal = (vin + 0.5) * 512
    bend = bow_lsb * (1 - (2 * vin) ** 2)
    words = np.floor(4 * (ideal + bend))
    return vin, np.clip(words, 0, 2047)


def test_ideal_word_has_no_inl():
    vin, words = ramp_words()
    assert np.max(np.abs(linearity.inl(vin, words))) < 0.01


def test_bowed_word_inl():
    vin, words = ramp_words(0.6)
    result = linearity.inl(vin, words)
    # a parabola of 0.6 LSB against its best-fit line peaks at 2/3 of its height in the middle
    assert np.max(np.abs(result)) == pytest.approx(0.4, abs=0.03)
    assert result[len(result) // 2] > 0
    vin, words = ramp_words(-0.6)
    assert linearity.inl(vin, words)[len(result) // 2] < 0


def test_inl_profile_places_a_step_at_its_code():
    vin, words = ramp_words()
    # every word from code 300 on one LSB high: the step sits between bins 299 and 300
    words = np.where(words >= 4 * 300, words + 4, words)
    codes, result = linearity.inl_profile(vin, words)
    step = int(np.argmax(np.diff(result)))
    assert codes[step] == 299 and codes[step + 1] == 300
    assert result[step + 1] - result[step] == pytest.approx(1.0, abs=0.02)


def test_inl_rejects_garbled_input():
    vin, words = ramp_words()
    with pytest.raises(MeasureError):
        linearity.inl(vin[:-1], words)
    with pytest.raises(MeasureError):
        linearity.inl(vin[:100], words[:100])
    words = words.astype(float)
    words[5] = np.nan
    with pytest.raises(MeasureError):
        linearity.inl(vin, words)


def sine_words(amplitude, noise=0.0, count=4096, cycles=1983):
    rng = np.random.default_rng(3)
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.7
    return amplitude * np.sin(phase) + noise * rng.standard_normal(count)


def test_sndr_of_known_noise():
    values = sine_words(1.0, noise=0.01)
    # signal power 0.5 against 1e-4 of noise
    assert linearity.sndr_db(values, 1983) == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=0.3)


def test_sndr_scales_with_amplitude():
    small = linearity.sndr_db(sine_words(0.5, noise=0.01), 1983)
    large = linearity.sndr_db(sine_words(1.0, noise=0.01), 1983)
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_ideal_nine_bit_sndr():
    amplitude = 256 * 10 ** (-1 / 20)
    codes = np.floor(256 + sine_words(amplitude))
    assert linearity.sndr_db(codes, 1983) == pytest.approx(6.02 * 9 + 1.76 - 1, abs=0.5)


def test_sndr_rejects_garbled_input():
    with pytest.raises(MeasureError):
        linearity.sndr_db([], 3)
    with pytest.raises(MeasureError):
        linearity.sndr_db(sine_words(1.0), 2048)
    with pytest.raises(MeasureError):
        linearity.sndr_db(np.zeros(4096), 1983)
    with pytest.raises(MeasureError):
        linearity.sndr_db(sine_words(1.0), 1983.5)


def test_worst_in_both_orders():
    assert linearity.worst([0.2, 0.4]) == 0.4
    assert linearity.worst([0.4, 0.2]) == 0.4
    assert linearity.worst([55.0, 53.5], largest=False) == 53.5
    assert linearity.worst([53.5, 55.0], largest=False) == 53.5
    with pytest.raises(MeasureError):
        linearity.worst([])
    with pytest.raises(MeasureError):
        linearity.worst([0.1, float("nan")])
