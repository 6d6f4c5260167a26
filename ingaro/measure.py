"""Stage measurements: reconstruction, residue error, sine fit and spectrum."""

import re

import numpy as np

VREF = 0.5
LSB = 1.0 / 512


class MeasureError(ValueError):
    """An input that no figure can be taken from."""


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([munpfa]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def run_command(main):
    """Exit status of a command's main, with a measurement error printed as one line."""
    try:
        return main()
    except MeasureError as error:
        return f"error: {error}"


def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = np.loadtxt(stream, ndmin=2)
    except FileNotFoundError:
        raise MeasureError(f"no waveform file {path}") from None
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if not header or rows.size == 0:
        raise MeasureError(f"{path} holds no data")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path} has {rows.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: rows[:, index] for index, name in enumerate(header)}


def column(wave, name):
    if name not in wave:
        raise MeasureError(f"the waveform has no column {name}; it has {', '.join(wave)}")
    return wave[name]


def crossings(time, signal, threshold, direction):
    """Times at which signal crosses threshold going up (direction +1) or down (-1), interpolated."""
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == (direction > 0)]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, at):
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sampling time lies outside the waveform")
    return np.interp(at, time, signal)


def reconstruct(code, residue, vref=VREF):
    """Stage input from the stage code (0 to 6) and the residue, clipped to the back-end range."""
    code = np.asarray(code)
    if np.any((code < 0) | (code > 6)):
        raise MeasureError("a stage code lies outside 0 to 6")
    return ((code - 3) * vref + np.clip(residue, -vref, vref)) / 4


def ramp_error_lsb(vin, estimate):
    """Largest |estimate - input| after removing the mean error, in 9-bit LSB."""
    error = np.asarray(estimate, dtype=float) - np.asarray(vin, dtype=float)
    if error.size == 0:
        raise MeasureError("no conversions to judge")
    return float(np.max(np.abs(error - error.mean())) / LSB)


def sine_fit(values, cycles):
    """Least-squares sine of a known number of cycles over the record, with offset."""
    values = np.asarray(values, dtype=float)
    count = values.size
    if count < 4 or not 0 < cycles < count / 2:
        raise MeasureError(f"{count} samples can't carry {cycles} cycles")
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(count)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return basis @ weights


def sine_error_lsb(values, cycles):
    """Largest |value - best-fit sine|, in 9-bit LSB."""
    return float(np.max(np.abs(np.asarray(values) - sine_fit(values, cycles))) / LSB)


def sfdr_dbc(values):
    """Spurious-free dynamic range of a coherent record, no window: carrier bin against the largest other bin."""
    values = np.asarray(values, dtype=float)
    if values.size < 8:
        raise MeasureError("too few samples for a spectrum")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[0] = 0
    carrier = int(np.argmax(power))
    spurs = np.delete(power, [0, carrier])
    if power[carrier] == 0:
        raise MeasureError("the record carries no signal")
    return float(10 * np.log10(power[carrier] / max(spurs.max(), power[carrier] * 1e-30)))


def distortion_difference_rms(values, reference, cycles):
    """Rms difference of what two coherent records hold beside their own best-fit sines."""
    values, reference = (np.asarray(part, dtype=float) for part in (values, reference))
    if values.shape != reference.shape or values.ndim != 1:
        raise MeasureError(f"{values.size} values against {reference.size} reference values")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(reference))):
        raise MeasureError("a value or reference value is not finite")
    left = (values - sine_fit(values, cycles)) - (reference - sine_fit(reference, cycles))
    return float(np.sqrt(np.mean(left ** 2)))


def residue_errors(vin, code, config, residue, vref=VREF):
    """Error, ideal residue and stage code D of each conversion away from zero input, after removing
    the mean zero-input residue of its configuration."""
    vin, code, config, residue = (np.asarray(part, dtype=float) for part in (vin, code, config, residue))
    if not vin.shape == code.shape == config.shape == residue.shape or vin.ndim != 1:
        raise MeasureError(f"{vin.size} inputs, {code.size} codes, {config.size} configurations and {residue.size} residues")
    if not all(np.all(np.isfinite(part)) for part in (vin, code, config, residue)):
        raise MeasureError("an input, code, configuration or residue is not finite")
    zero = np.abs(vin) < 1e-6
    moving = np.nonzero(~zero)[0]
    if moving.size == 0:
        raise MeasureError("no conversion away from zero input")
    errors = np.empty(moving.size)
    for position, index in enumerate(moving):
        same = zero & (config == config[index])
        if not same.any():
            raise MeasureError(f"configuration {config[index]:g} has no zero-input conversion")
        errors[position] = residue[index] - residue[same].mean() - (4 * vin[index] - (code[index] - 3) * vref)
    ideal = 4 * vin[moving] - (code[moving] - 3) * vref
    return errors, ideal, code[moving] - 3


def residue_error_mv(vin, code, config, residue, vref=VREF):
    """Largest |residue - zero-input residue of its configuration - (4 Vin - D Vref)|, in mV."""
    errors, _, _ = residue_errors(vin, code, config, residue, vref)
    return float(np.max(np.abs(errors)) * 1e3)


def level_fit(vin, code, config, residue, vref=VREF):
    """Least-squares fit of the residue error to a + g * ideal residue + s * D.

    Returns a, g and s (V, relative, V per step of D) and the rms left over, in V. s is the level error
    of the DAC and g the gain error of the residue."""
    errors, ideal, steps = residue_errors(vin, code, config, residue, vref)
    basis = np.column_stack([np.ones(errors.size), ideal, steps])
    if errors.size < 4 or np.linalg.matrix_rank(basis) < 3:
        raise MeasureError(f"{errors.size} conversions with {np.unique(steps).size} codes can't separate the gain from the levels")
    weights, *_ = np.linalg.lstsq(basis, errors, rcond=None)
    left = errors - basis @ weights
    return float(weights[0]), float(weights[1]), float(weights[2]), float(np.sqrt(np.mean(left ** 2)))


def one_hot(bits):
    """Index of the single high bit in each row, from the bits as 0/1."""
    bits = np.asarray(bits)
    if np.any(bits.sum(axis=1) != 1):
        raise MeasureError("a configuration word is not one-hot")
    return np.argmax(bits, axis=1)


# Smallest previous residue that a reset fraction is taken against. Below it the ratio shows the
# amplifier's offset and noise rather than what the reset left.
RESET_FLOOR = 0.1


def reset_fraction(start, previous, floor=RESET_FLOOR):
    """Largest |output at the start of amplify| over |residue of the conversion before|."""
    start, previous = (np.asarray(part, dtype=float) for part in (start, previous))
    if start.shape != previous.shape or start.ndim != 1:
        raise MeasureError(f"{start.size} start values against {previous.size} previous residues")
    if not (np.all(np.isfinite(start)) and np.all(np.isfinite(previous))):
        raise MeasureError("a start value or previous residue is not finite")
    judged = np.abs(previous) >= floor
    if not judged.any():
        raise MeasureError(f"no previous residue of {floor} V or more to divide by")
    return float(np.max(np.abs(start[judged]) / np.abs(previous[judged])))


def output_cm_mv(outp, outn, vcm=0.6):
    """Largest |(outp + outn) / 2 - vcm|, in mV."""
    outp, outn = (np.asarray(part, dtype=float) for part in (outp, outn))
    if outp.shape != outn.shape or outp.size == 0:
        raise MeasureError(f"{outp.size} positive against {outn.size} negative outputs")
    if not (np.all(np.isfinite(outp)) and np.all(np.isfinite(outn))):
        raise MeasureError("an output value is not finite")
    return float(np.max(np.abs(0.5 * (outp + outn) - vcm)) * 1e3)
