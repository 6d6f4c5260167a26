"""Figures of the stage benches from the files that their decks write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure

RECORD = 64
RECOVERY = 20
SINE_CYCLES = 31


def conversions(wave):
    """Code, configuration, input and held residue of each whole conversion in the waveform."""
    time = measure.column(wave, "time")
    ph2 = measure.column(wave, "v(ph2)")
    threshold = 0.5 * ph2.max()
    ends = measure.crossings(time, ph2, threshold, -1)
    ends = ends[(ends - 2e-9 > time[0]) & (ends + 15e-9 < time[-1])]
    if ends.size == 0:
        raise measure.MeasureError("the waveform holds no whole conversion")

    # read the held residue after ph2 falls, the code once ph1 has latched it
    residue = measure.sample(time, measure.column(wave, "v(next_p)") - measure.column(wave, "v(next_n)"), ends + 5e-9)
    bits = [measure.sample(time, measure.column(wave, f"v(code{bit})"), ends + 10e-9) > threshold for bit in (2, 1, 0)]
    code = 4 * bits[0] + 2 * bits[1] + bits[2]
    words = np.column_stack([measure.sample(time, measure.column(wave, f"v(cfg{bit})"), ends - 2e-9) > threshold for bit in range(4)])
    vin = measure.sample(time, measure.column(wave, "v(vin_d)"), ends - 1e-9)
    record = {"end": ends, "residue": residue, "code": code, "config": measure.one_hot(words), "vin": vin}

    if "v(idle)" in wave:
        record["idle"] = measure.sample(time, measure.column(wave, "v(idle)"), ends - 1e-9) > threshold

    # the amplifier output just before the next stage opens, where the deck saved it
    if "v(outp)" in wave:
        outp = measure.column(wave, "v(outp)")
        outn = measure.column(wave, "v(outn)")
        record["output"] = measure.sample(time, outp - outn, ends - 0.2e-9)
        record["outp"] = measure.sample(time, outp, ends - 0.2e-9)
        record["outn"] = measure.sample(time, outn, ends - 0.2e-9)

        # the output that amplify starts from, 0.2 ns before its own ph2 rises
        rises = measure.crossings(time, ph2, threshold, 1)
        before = np.searchsorted(rises, ends) - 1
        start = np.full(ends.size, np.nan)
        known = before >= 0
        starts = rises[before[known]] - 0.2e-9
        inside = starts >= time[0]
        start[np.nonzero(known)[0][inside]] = measure.sample(time, outp - outn, starts[inside])
        record["start"] = start
    return record


def config_edges_in_amplify(wave):
    """Edges of the configuration pins while ph2 is high."""
    time = measure.column(wave, "time")
    ph2 = measure.column(wave, "v(ph2)")
    threshold = 0.5 * ph2.max()
    count = 0
    for bit in range(4):
        word = measure.column(wave, f"v(cfg{bit})")
        edges = np.concatenate([measure.crossings(time, word, threshold, direction) for direction in (1, -1)])
        count += int(np.sum(measure.sample(time, ph2, edges) > threshold)) if edges.size else 0
    return count


def last(record, count):
    if record["end"].size < count:
        raise measure.MeasureError(f"the waveform holds {record['end'].size} whole conversions, not {count}")
    return {name: values[-count:] for name, values in record.items()}


def record_error(folder, error_lsb):
    """Print the reconstruction error of the last 64 conversions, as error_lsb judges it, and the cfg check."""
    wave = measure.read_wave(folder / "wave.txt")
    record = last(conversions(wave), RECORD)
    estimate = measure.reconstruct(record["code"], record["residue"])
    print(f"conversions = {record['end'].size}")
    print(f"error_lsb = {error_lsb(record, estimate):.4f}")
    print(f"cfg_edges_in_ph2 = {config_edges_in_amplify(wave)}")


def ramp(folder):
    record_error(folder, lambda record, estimate: measure.ramp_error_lsb(record["vin"], estimate))


def sine(folder):
    record_error(folder, lambda record, estimate: measure.sine_error_lsb(estimate, SINE_CYCLES))


def residue(folder):
    wave = measure.read_wave(folder / "wave.txt")
    record = conversions(wave)
    moving = np.nonzero(np.abs(record["vin"]) > 1e-6)[0]
    if moving.size == 0:
        raise measure.MeasureError("no conversion away from zero input")

    # two zero-input conversions of one configuration before the levels must agree
    before = np.arange(moving[0])
    repeats = [index for index in before if any(record["config"][other] == record["config"][index] for other in before[before < index])]
    if not repeats:
        raise measure.MeasureError("the warm-up window holds no repeated configuration at zero input")
    index = repeats[-1]
    earlier = max(other for other in before[before < index] if record["config"][other] == record["config"][index])
    print(f"warm_delta_mv = {abs(record['residue'][index] - record['residue'][earlier]) * 1e3:.4f}")

    window = slice(moving[0] - 4, None)
    if "output" not in record:
        raise measure.MeasureError("the residue waveform needs v(outp) and v(outn), the amplifier output")
    print(f"conversions = {record['end'][window].size}")
    parts = [record[name][window] for name in ("vin", "code", "config")]

    # judge the amplifier at the end of amplify; the replica's held value adds the next stage's own switch
    print(f"error_mv = {measure.residue_error_mv(*parts, record['output'][window]):.4f}")
    print(f"next_stage_error_mv = {measure.residue_error_mv(*parts, record['residue'][window]):.4f}")

    # split the error into the residue's gain and the DAC's level for each step of D
    _, gain, slope, left = measure.level_fit(*parts, record["output"][window])
    print(f"dac_slope_mv = {slope * 1e3:.4f}")
    print(f"gain_error_pct = {gain * 100:.4f}")
    print(f"fit_rms_mv = {left * 1e3:.4f}")

    # what the reset leaves of the residue before, and the common mode at the end of amplify
    judged = np.arange(record["end"].size)[window]
    if judged[0] < 1:
        raise measure.MeasureError("the first measured conversion has no conversion before it")
    print(f"reset_fraction = {measure.reset_fraction(record['start'][judged], record['output'][judged - 1]):.4f}")
    print(f"output_cm_mv = {measure.output_cm_mv(record['outp'][window], record['outn'][window]):.4f}")


def amplifier_error_mv(record, references, judged):
    """Residue error at the amplifier output of the judged conversions against the references' zero input."""
    if "output" not in record:
        raise measure.MeasureError("the waveform needs v(outp) and v(outn), the amplifier output")
    index = np.concatenate([references, judged])
    parts = [record[name][index] for name in ("vin", "code", "config", "output")]
    return measure.residue_error_mv(*parts)


def overrange(folder):
    record = conversions(measure.read_wave(folder / "wave.txt"))
    over = np.nonzero(np.abs(record["vin"]) > 0.5)[0]
    if over.size == 0:
        raise measure.MeasureError("no conversion beyond full scale")
    moving = np.nonzero(np.abs(record["vin"]) > 1e-6)[0]
    references = np.arange(moving[0])
    after = np.arange(over[-1] + 1, record["end"].size)
    if after.size < 4:
        raise measure.MeasureError(f"only {after.size} conversions after the overrange")

    # the first conversion after the overrange is shown, the rest are judged from the second on
    print(f"first_error_mv = {amplifier_error_mv(record, references, after[:1]):.4f}")
    print(f"error_mv = {amplifier_error_mv(record, references, after[1:]):.4f}")


def mode_change(folder, settle=RECOVERY):
    record = conversions(measure.read_wave(folder / "wave.txt"))
    if "idle" not in record:
        raise measure.MeasureError("the mode-change waveform needs v(idle)")
    changes = np.nonzero(record["idle"][1:] != record["idle"][:-1])[0] + 1
    if changes.size != 2:
        raise measure.MeasureError(f"{changes.size} mode changes in the record, not 2")
    bounds = list(changes) + [record["end"].size]
    worst = 0.0
    for start, stop in zip(bounds[:-1], bounds[1:]):
        segment = np.arange(start, stop)
        if segment.size < settle + 8:
            raise measure.MeasureError(f"a mode holds {segment.size} conversions, fewer than {settle + 8}")

        # zero input of the settled last eight against every level from the settle count on
        zero = np.abs(record["vin"][segment]) < 1e-6
        references = segment[-8:][zero[-8:]]
        judged = segment[settle:][~zero[settle:]]
        error = amplifier_error_mv(record, references, judged)
        mode = "idle" if record["idle"][start] else "active"
        print(f"error_{mode}_mv = {error:.4f}")
        worst = max(worst, error)
    print(f"error_mv = {worst:.4f}")


# Amplify drives every bottom plate, so the MDAC transfers only the differential top-plate charge fixed
# when ph1e opens the top plates. The bottom plates track the input until ph1 falls, and the top plates
# follow them through the units once open, so the voltage across the units drifts by the top plates'
# parasitic share of that motion, which the OTA's input devices make nonlinear. The sampled value is
# therefore read 0.1 ns after ph1e falls, when ph1e is within 0.13 V of ground at every corner, so both
# devices of each top-plate switch are off, and ph1 is still within 4% of VDD. The floating reading is
# the voltage across unit 0 about 0.5 ns after ph1 falls, when both plates float and the charge of the
# opening switch has split between the unit and its bottom-plate wiring. It is taken at the point of
# the 0.1 ns grid where the bench read it before, because it moves by up to 2.4 dB within that step.
UNITS = 4
SAMPLED_DELAY = 0.1e-9
FLOATING_DELAY = 0.5e-9


def plate_voltages(wave, unit):
    """Differential voltage across one unit capacitor of each side."""
    top = measure.column(wave, "v(xcore.top_p)") - measure.column(wave, "v(xcore.top_n)")
    return measure.column(wave, f"v(bot_p{unit})") - measure.column(wave, f"v(bot_n{unit})") - top


def falls(wave, name):
    time = measure.column(wave, "time")
    phase = measure.column(wave, name)
    return measure.crossings(time, phase, 0.5 * phase.max(), -1)


def opening(wave, ends):
    """The last fall of ph1e before each of the given times, within a period."""
    opens = falls(wave, "v(ph1e)")
    before = np.searchsorted(opens, ends) - 1
    if np.any(before < 0):
        raise measure.MeasureError("a sample has no fall of ph1e before it")
    spacing = np.min(np.diff(ends)) if ends.size > 1 else np.inf
    if np.any(ends - opens[before] > spacing):
        raise measure.MeasureError("a sample has no fall of ph1e in its own period")
    return opens[before]


def sampled_values(wave, opens):
    """Mean differential voltage across the four units just after ph1e opens the top plates."""
    summed = sum(plate_voltages(wave, unit) for unit in range(UNITS)) / UNITS
    return measure.sample(measure.column(wave, "time"), summed, opens + SAMPLED_DELAY)


def floating_values(wave, ph1_falls):
    """Differential voltage across unit 0 once both plates float, 0.5 ns after the last point of the
    deck's evenly stepped waveform before each fall of ph1."""
    time = measure.column(wave, "time")
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-3, atol=0):
        raise measure.MeasureError("the floating reading needs an evenly stepped waveform")
    points = time[0] + np.floor((ph1_falls - time[0]) / step + 1e-6) * step
    return measure.sample(time, plate_voltages(wave, 0), points + FLOATING_DELAY)


def sfdr(folder):
    wave = measure.read_wave(folder / "sfdr_wave.txt")
    time = measure.column(wave, "time")
    over = measure.crossings(time, measure.column(wave, "v(over)"), 0.5, 1)
    if over.size != 1:
        raise measure.MeasureError(f"the input goes over range {over.size} times, not once")

    # the record is the 64 samples before the input goes over range
    ends = falls(wave, "v(ph1)")
    ends = ends[ends < over[0]]
    if ends.size < RECORD:
        raise measure.MeasureError(f"the waveform holds {ends.size} samples before the overrange, not {RECORD}")
    ends = ends[-RECORD:]
    opens = opening(wave, ends)
    if np.any(opens + SAMPLED_DELAY >= ends):
        raise measure.MeasureError("ph1 falls within 0.1 ns of ph1e, before the sampled value can be read")
    sampled = sampled_values(wave, opens)
    print(f"samples = {sampled.size}")
    print(f"sfdr_dbc = {measure.sfdr_dbc(sampled):.3f}")
    print(f"sfdr_floating_dbc = {measure.sfdr_dbc(floating_values(wave, ends)):.3f}")


def sfdr_residue(folder):
    wave = measure.read_wave(folder / "wave.txt")
    record = conversions(wave)
    if record["end"].size != RECORD:
        raise measure.MeasureError(f"the waveform holds {record['end'].size} whole conversions, not {RECORD}")
    if "output" not in record:
        raise measure.MeasureError("the waveform needs v(outp) and v(outn), the amplifier output")

    # the input that the residue gives back, as the back end would take it
    estimate = measure.reconstruct(record["code"], record["output"])
    print(f"conversions = {estimate.size}")
    print(f"residue_sfdr_dbc = {measure.sfdr_dbc(estimate):.3f}")

    # the same conversions read on the plates as the sfdr bench reads them
    sampled = sampled_values(wave, opening(wave, record["end"]))
    print(f"sampled_sfdr_dbc = {measure.sfdr_dbc(sampled):.3f}")

    # what the two records hold beside the sine must agree if the residue follows the plates
    print(f"distortion_difference_mv = {measure.distortion_difference_rms(estimate, sampled, SINE_CYCLES) * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingaro.post")
    parser.add_argument("figure", choices=["ramp", "sine", "residue", "overrange", "mode_change", "sfdr", "sfdr_residue"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    print(f"reading the {args.figure} run in {args.dir}", file=sys.stderr)
    try:
        globals()[args.figure](Path(args.dir))
    except measure.MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
