"""Converter linearity from the model's output: DNL, INL and SNDR."""

import numpy as np

from .measure import MeasureError

CODES = 512
WORD_STEPS = 4


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError(f"no {name}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"the {name} hold a value that is not finite")
    return values


def code_of_word(words):
    """9-bit code of each 11-bit output word in quarter LSB: (word + 2) >> 2, held within 0 to 511."""
    words = _finite(words, "output words")
    if np.any(words != np.round(words)) or np.any((words < 0) | (words >= CODES * WORD_STEPS)):
        raise MeasureError("an output word is not an integer from 0 to 2047")
    return np.minimum((words.astype(int) + 2) >> 2, CODES - 1)


def dnl(codes, minimum_hits=16):
    """DNL of each inner code (1 to 510) from a code-density record of a linear ramp, in LSB.

    The end codes take the overrange of the ramp and are left out. A missing code gives -1."""
    codes = _finite(codes, "codes")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError("a code is not an integer from 0 to 511")
    hits = np.bincount(codes.astype(int), minlength=CODES)[1:CODES - 1]
    if hits.mean() < minimum_hits:
        raise MeasureError(f"{hits.mean():.1f} hits a code on average, fewer than {minimum_hits}")
    return hits / hits.mean() - 1


def inl(vin, words, full_scale=1.0):
    """INL of the output word, in LSB, from a slow ramp, as inl_profile takes it."""
    return inl_profile(vin, words, full_scale)[1]


def inl_profile(vin, words, full_scale=1.0):
    """Code of each input bin and the INL of the output word there, in LSB, from a slow ramp.

    The input range is cut into bins one code wide. In each bin the mean word (in LSB) is taken, which
    averages the quantization over exactly one code, and its distance from the best-fit line through
    all bins is the INL. Bins whose words reach either end of the word range are left out."""
    vin = _finite(vin, "inputs")
    words = _finite(words, "output words")
    if vin.shape != words.shape:
        raise MeasureError(f"{vin.size} inputs against {words.size} words")
    lsb = full_scale / CODES
    index = np.floor((vin + full_scale / 2) / lsb).astype(int)
    centres, means = [], []
    for code in range(CODES):
        inside = index == code
        if inside.sum() < 2:
            continue
        chosen = words[inside]
        if chosen.min() <= 0 or chosen.max() >= CODES * WORD_STEPS - 1:
            continue
        centres.append(code)
        means.append(chosen.mean() / WORD_STEPS)
    if len(centres) < CODES // 2:
        raise MeasureError(f"only {len(centres)} input bins hold two or more unclipped words")
    centres, means = np.array(centres, dtype=float), np.array(means)
    slope, offset = np.polyfit(centres, means, 1)
    return centres, means - (slope * centres + offset)


def sndr_db(values, cycles):
    """SNDR of a coherent record with a known number of cycles, no window, in dB.

    Everything outside the DC bin and the carrier bin counts as noise and distortion."""
    values = _finite(values, "samples")
    count = values.size
    if count < 8 or not 0 < cycles < count / 2 or cycles != int(cycles):
        raise MeasureError(f"{count} samples can't carry {cycles} cycles")
    power = np.abs(np.fft.rfft(values)) ** 2
    power[0] = 0
    signal = power[int(cycles)]
    noise = power.sum() - signal
    if signal == 0:
        raise MeasureError("the record carries no signal")
    if noise == 0:
        raise MeasureError("the record carries no noise, so its SNDR is unbounded")
    return float(10 * np.log10(signal / noise))


def worst(figures, largest=True):
    """The worst of a set of figures: the largest, or with largest=False the smallest."""
    figures = _finite(figures, "figures")
    return float(figures.max() if largest else figures.min())
