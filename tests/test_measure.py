"""Tests of the stage measurements."""

import numpy as np
import pytest

from ingaro import measure, post

LSB = measure.LSB


def test_reconstruct_known_codes():
    estimate = measure.reconstruct([3, 4, 2, 6, 0], [0.0, 0.2, -0.1, 0.7, -0.7])
    assert estimate == pytest.approx([0.0, 0.175, -0.15, 0.5, -0.5])


def test_reconstruct_rejects_a_code_out_of_range():
    with pytest.raises(measure.MeasureError):
        measure.reconstruct([7], [0.0])


def test_ramp_error_ignores_a_mean_error():
    vin = np.linspace(-0.49, 0.49, 64)
    assert measure.ramp_error_lsb(vin, vin + 0.01) == pytest.approx(0, abs=1e-9)


def test_ramp_error_of_one_step():
    vin = np.linspace(-0.49, 0.49, 64)
    estimate = vin.copy()
    estimate[10] += 2 * LSB
    assert measure.ramp_error_lsb(vin, estimate) == pytest.approx(2 - 2 / 64)
    estimate[10] -= 4 * LSB
    assert measure.ramp_error_lsb(vin, estimate) == pytest.approx(2 - 2 / 64)


def test_sine_error_of_a_clean_sine_is_zero():
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    values = 0.44 * np.sin(phase + 0.3) + 0.01
    assert measure.sine_error_lsb(values, 31) == pytest.approx(0, abs=1e-6)


def test_sine_error_finds_a_spike():
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    values = 0.44 * np.sin(phase + 0.3)
    values[20] += 3 * LSB
    assert measure.sine_error_lsb(values, 31) == pytest.approx(3, rel=0.06)


def test_sine_fit_rejects_too_many_cycles():
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(np.zeros(64), 40)


def spectrum_record(spurs):
    count = np.arange(64)
    values = np.sin(2 * np.pi * 31 * count / 64)
    for bin_number, amplitude in spurs:
        values = values + amplitude * np.sin(2 * np.pi * bin_number * count / 64 + 0.7)
    return values


def test_sfdr_of_one_spur():
    assert measure.sfdr_dbc(spectrum_record([(5, 1e-3)])) == pytest.approx(60, abs=0.01)
    assert measure.sfdr_dbc(spectrum_record([(5, 2e-3)])) == pytest.approx(53.98, abs=0.01)


def test_sfdr_takes_the_largest_spur_in_either_order():
    assert measure.sfdr_dbc(spectrum_record([(5, 1e-3), (20, 3e-3)])) == pytest.approx(50.46, abs=0.01)
    assert measure.sfdr_dbc(spectrum_record([(5, 3e-3), (20, 1e-3)])) == pytest.approx(50.46, abs=0.01)


def test_sfdr_rejects_an_empty_record():
    with pytest.raises(measure.MeasureError):
        measure.sfdr_dbc(np.zeros(64))


def residue_case(errors):
    vin = np.array([0, 0, 0, 0, 0.18, 0.18, -0.305, -0.305])
    code = np.array([3, 3, 3, 3, 4, 4, 1, 1])
    config = np.array([0, 1, 2, 3, 0, 1, 2, 3])
    offsets = np.array([0.002, -0.001, 0.0005, 0.003])
    residue = offsets[config] + 4 * vin - (code - 3) * 0.5 + np.concatenate([np.zeros(4), errors])
    return vin, code, config, residue


def test_residue_error_removes_each_configuration_offset():
    assert measure.residue_error_mv(*residue_case([0, 0, 0, 0])) == pytest.approx(0, abs=1e-9)


def test_residue_error_takes_the_worst_in_either_order():
    assert measure.residue_error_mv(*residue_case([0.001, -0.0015, 0, 0])) == pytest.approx(1.5)
    assert measure.residue_error_mv(*residue_case([-0.0015, 0.001, 0, 0])) == pytest.approx(1.5)


def test_residue_error_sign_of_the_reference():
    vin, code, config, residue = residue_case([0, 0, 0, 0])
    residue[4] = residue[4] + 1.0  # as if D Vref had been added, not subtracted
    assert measure.residue_error_mv(vin, code, config, residue) == pytest.approx(1000)


def test_residue_error_needs_a_zero_input_conversion():
    vin, code, config, residue = residue_case([0, 0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.residue_error_mv(vin[3:], code[3:], config[3:], residue[3:])


def level_case(gain, slope, offset=0.0, codes=range(-3, 4)):
    """Four zero-input conversions, then four of each code at +/-0.49 V of ideal residue, alternating."""
    steps = np.repeat(np.asarray(list(codes)), 4)
    sign = np.where(np.arange(steps.size) % 2 == 0, 1.0, -1.0)
    vin = np.concatenate([np.zeros(4), (0.5 * steps + 0.49 * sign) / 4])
    code = np.concatenate([np.full(4, 3), steps + 3])
    config = np.arange(vin.size) % 4
    offsets = np.array([0.002, -0.001, 0.0005, 0.003])
    ideal = 4 * vin - (code - 3) * 0.5
    residue = offsets[config] + np.where(vin == 0, 0.0, ideal * (1 + gain) + slope * (code - 3) + offset)
    return vin, code, config, residue


def test_level_fit_recovers_a_known_slope_and_gain():
    offset, gain, slope, left = measure.level_fit(*level_case(-0.0015, -1e-4, 2e-4))
    assert gain == pytest.approx(-0.0015, abs=1e-9)
    assert slope == pytest.approx(-1e-4, abs=1e-10)
    assert offset == pytest.approx(2e-4, abs=1e-10)
    assert left == pytest.approx(0, abs=1e-10)


def test_level_fit_keeps_the_signs_and_a_factor_of_two():
    _, gain, slope, _ = measure.level_fit(*level_case(0.003, 2e-4))
    assert gain == pytest.approx(0.003, abs=1e-9)
    assert slope == pytest.approx(2e-4, abs=1e-10)


def test_level_fit_tells_the_gain_from_the_levels():
    _, gain, slope, _ = measure.level_fit(*level_case(0.002, 0.0))
    assert slope == pytest.approx(0, abs=1e-10)
    _, gain, slope, _ = measure.level_fit(*level_case(0.0, 1e-4))
    assert gain == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(1e-4, abs=1e-10)


def test_level_fit_leaves_what_no_line_explains():
    vin, code, config, residue = level_case(0.0, 0.0)
    residue[10] += 1e-3
    _, _, _, left = measure.level_fit(vin, code, config, residue)
    assert 1e-4 < left < 1e-3


def test_level_fit_needs_more_than_one_code():
    with pytest.raises(measure.MeasureError):
        measure.level_fit(*level_case(0.001, 1e-4, codes=[2]))


def test_level_fit_fails_on_a_short_or_garbled_record():
    vin, code, config, residue = level_case(0.001, 1e-4)
    with pytest.raises(measure.MeasureError):
        measure.level_fit(vin[:7], code[:7], config[:7], residue[:7])
    with pytest.raises(measure.MeasureError):
        measure.level_fit(vin, code, config, residue[:-1])
    residue[12] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.level_fit(vin, code, config, residue)


def test_distortion_difference_ignores_the_sine():
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    spur = 1e-3 * np.sin(2 * np.pi * 5 * np.arange(64) / 64)
    values = 0.44 * np.sin(phase) + spur
    reference = 0.43 * np.sin(phase + 0.05) + 0.01 + spur
    assert measure.distortion_difference_rms(values, reference, 31) == pytest.approx(0, abs=1e-12)


def test_distortion_difference_of_a_spur_in_either_record():
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    spur = 2e-3 * np.sin(2 * np.pi * 5 * np.arange(64) / 64)
    assert measure.distortion_difference_rms(np.sin(phase) + spur, np.sin(phase), 31) == pytest.approx(2e-3 / np.sqrt(2))
    assert measure.distortion_difference_rms(np.sin(phase), np.sin(phase) + spur, 31) == pytest.approx(2e-3 / np.sqrt(2))


def test_distortion_difference_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.distortion_difference_rms(np.zeros(64), np.zeros(63), 31)
    with pytest.raises(measure.MeasureError):
        measure.distortion_difference_rms(np.full(64, np.inf), np.zeros(64), 31)


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert measure.crossings(time, signal, 0.5, 1) == pytest.approx([2.005], abs=0.01)
    assert measure.crossings(time, signal, 0.5, -1) == pytest.approx([6.005], abs=0.01)


def test_one_hot_rejects_two_bits():
    with pytest.raises(measure.MeasureError):
        measure.one_hot([[1, 1, 0, 0]])


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows)


def synthetic_stage(path, residue_after, residue_before):
    """Three conversions of 50 ns; ph2 falls at 50, 100 and 150 ns, the residue changes at each fall."""
    time = np.arange(0, 200e-9, 0.1e-9)
    phase = np.mod(time, 50e-9)
    ph2 = np.where(phase > 25e-9, 1.2, 0.0)
    ends = [50e-9, 100e-9, 150e-9]
    next_p = np.full_like(time, residue_before / 2)
    for end in ends:
        next_p = np.where(time > end, residue_after / 2, next_p)
    code = np.where(time > 51e-9, 5, 3)
    columns = {"time": time, "v(ph2)": ph2, "v(vin_d)": np.full_like(time, 0.2), "v(next_p)": next_p, "v(next_n)": -next_p}
    for bit in (2, 1, 0):
        columns[f"v(code{bit})"] = np.where((code >> bit) & 1, 1.2, 0.0)
    for bit in range(4):
        columns[f"v(cfg{bit})"] = np.full_like(time, 1.2 if bit == 1 else 0.0)
    write_wave(path, columns)


def test_conversions_read_the_held_residue_after_ph2_falls(tmp_path):
    synthetic_stage(tmp_path / "wave.txt", residue_after=0.1, residue_before=-0.3)
    record = post.conversions(measure.read_wave(tmp_path / "wave.txt"))
    assert record["residue"] == pytest.approx([0.1, 0.1, 0.1])
    assert list(record["code"]) == [5, 5, 5]
    assert list(record["config"]) == [1, 1, 1]
    assert record["vin"] == pytest.approx([0.2, 0.2, 0.2])


def test_read_wave_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wave(tmp_path / "wave.txt")


def test_read_wave_fails_on_a_garbled_line(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(ph2)\n0 1\n1e-9 garbage\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(tmp_path / "wave.txt")


def test_read_wave_fails_on_a_short_row(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(ph2) v(outp)\n0 1\n1e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wave(tmp_path / "wave.txt")


def sfdr_wave(path, sampled, late, floating, top, count=70, over_after=66, period=50e-9):
    """Conversions of 50 ns whose ph1e falls 23.5 ns and ph1 24 ns into each. The four units of each side
    hold sampled[n] with unit offsets that cancel in their mean and the top plates move by top[n]. From
    0.3 ns after ph1e falls every unit moves on by late[n], and from 0.2 ns after ph1 falls unit 0 alone
    moves on by floating[n]. The input goes over range after over_after conversions."""
    time = np.arange(0, (count + 1) * period, 0.05e-9)
    index = np.clip((time // period).astype(int), 0, count - 1)
    phase = np.mod(time, period)
    columns = {"time": time, "v(ph1)": np.where(phase < 24e-9, 1.2, 0.0), "v(ph1e)": np.where(phase < 23.5e-9, 1.2, 0.0)}
    columns["v(over)"] = np.where(time > (over_after + 0.1) * period, 1.0, 0.0)
    differential = np.asarray(top, dtype=float)[index]
    columns["v(xcore.top_p)"] = 0.6 + differential / 2
    columns["v(xcore.top_n)"] = 0.6 - differential / 2
    for unit, spread in enumerate([0.003, -0.001, -0.004, 0.002]):
        across = np.asarray(sampled, dtype=float)[index] + spread
        across = across + np.where(phase > 23.8e-9, np.asarray(late, dtype=float)[index], 0.0)
        if unit == 0:
            across = across + np.where(phase > 24.2e-9, np.asarray(floating, dtype=float)[index], 0.0)
        columns[f"v(bot_p{unit})"] = 0.6 + (differential + across) / 2
        columns[f"v(bot_n{unit})"] = 0.6 - (differential + across) / 2
    write_wave(path, columns)


def spectrum_conversions(spurs, count=70, record_start=2):
    """A spectrum record placed at conversions record_start to record_start + 63, noise elsewhere."""
    values = np.random.default_rng(3).normal(0, 0.05, count)
    values[record_start:record_start + 64] = spectrum_record(spurs)
    return values


def spurs_only(spurs):
    return spectrum_conversions(spurs) - spectrum_conversions([])


def test_post_sfdr_reads_the_plates_after_ph1e_falls(tmp_path, capsys):
    sampled = spectrum_conversions([(9, 1e-3)])
    sfdr_wave(tmp_path / "sfdr_wave.txt", sampled, spurs_only([(20, 2e-3)]), spurs_only([(5, 4e-3)]), spurs_only([(13, 2e-3)]))
    assert post.main(["sfdr", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sfdr_dbc = 60.000" in out
    assert "sfdr_floating_dbc = 47.959" in out


def test_post_sfdr_keeps_the_two_readings_apart(tmp_path, capsys):
    sampled = spectrum_conversions([(9, 3e-3)])
    sfdr_wave(tmp_path / "sfdr_wave.txt", sampled, spurs_only([(9, -3e-3)]), spurs_only([(5, 1e-3)]), np.zeros(70))
    assert post.main(["sfdr", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sfdr_dbc = 50.458" in out
    assert "sfdr_floating_dbc = 60.000" in out


def test_post_sfdr_fails_on_a_short_record(tmp_path, capsys):
    values = spectrum_conversions([(9, 1e-3)])
    sfdr_wave(tmp_path / "sfdr_wave.txt", values, np.zeros(70), np.zeros(70), np.zeros(70), over_after=60)
    assert post.main(["sfdr", "--dir", str(tmp_path)]) == 1
    assert "not 64" in capsys.readouterr().out


def test_post_sfdr_needs_the_overrange(tmp_path, capsys):
    values = spectrum_conversions([(9, 1e-3)])
    sfdr_wave(tmp_path / "sfdr_wave.txt", values, np.zeros(70), np.zeros(70), np.zeros(70), over_after=80)
    assert post.main(["sfdr", "--dir", str(tmp_path)]) == 1
    assert "over range 0 times" in capsys.readouterr().out


def test_post_sfdr_fails_without_a_plate(tmp_path, capsys):
    values = spectrum_conversions([(9, 1e-3)])
    sfdr_wave(tmp_path / "sfdr_wave.txt", values, np.zeros(70), np.zeros(70), np.zeros(70))
    lines = (tmp_path / "sfdr_wave.txt").read_text().splitlines()
    keep = [index for index, name in enumerate(lines[0].split()) if name != "v(bot_n2)"]
    (tmp_path / "sfdr_wave.txt").write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    assert post.main(["sfdr", "--dir", str(tmp_path)]) == 1
    assert "v(bot_n2)" in capsys.readouterr().out


def test_post_sfdr_fails_on_a_missing_wave(tmp_path, capsys):
    assert post.main(["sfdr", "--dir", str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().out


def test_conversions_read_the_amplifier_before_ph2_falls(tmp_path):
    synthetic_stage(tmp_path / "wave.txt", residue_after=0.1, residue_before=-0.3)
    wave = measure.read_wave(tmp_path / "wave.txt")
    phase = np.mod(wave["time"], 50e-9)
    wave["v(outp)"] = np.where(phase > 25e-9, 0.65, 0.6)
    wave["v(outn)"] = np.where(phase > 25e-9, 0.55, 0.6)
    record = post.conversions(wave)
    assert record["output"] == pytest.approx([0.1, 0.1, 0.1])


def conversion_wave(path, vin, code, config, output, idle=None, period=50e-9):
    """A waveform of whole conversions: ph2 high in the second half, every value changing 2 ns into ph1."""
    count = len(vin)
    time = np.arange(0, (count + 1) * period, 0.5e-9)
    index = np.clip(((time - 2e-9) // period).astype(int), 0, count - 1)
    phase = np.mod(time, period)
    ph2 = np.where(phase > period / 2, 1.2, 0.0)
    columns = {"time": time, "v(ph2)": ph2, "v(vin_d)": np.asarray(vin, dtype=float)[index]}
    residue = np.asarray(output, dtype=float)[index]
    columns["v(outp)"] = 0.6 + residue / 2
    columns["v(outn)"] = 0.6 - residue / 2
    columns["v(next_p)"] = residue / 2
    columns["v(next_n)"] = -residue / 2
    shown = np.asarray(code)[np.maximum(((time - 0.5e-9) // period).astype(int) - 1, 0)]
    for bit in (2, 1, 0):
        columns[f"v(code{bit})"] = np.where((shown >> bit) & 1, 1.2, 0.0)
    for bit in range(4):
        columns[f"v(cfg{bit})"] = np.where(np.asarray(config)[index] == bit, 1.2, 0.0)
    if idle is not None:
        columns["v(idle)"] = np.asarray(idle, dtype=float)[index] * 1.2
    write_wave(path, columns)


def ideal_output(vin, code, config, offsets):
    return np.asarray(offsets)[config] + 4 * np.asarray(vin) - (np.asarray(code) - 3) * 0.5


def overrange_case(path, late_errors):
    vin = np.array([0, 0, 0, 0, 0.1225, -0.1225, 0.1225, -0.1225, 0.55, 0.55, 0.55, 0.55] + [0.1225, -0.1225] * 4 + [0])
    code = np.array([3] * 8 + [6] * 4 + [3] * 9)
    config = np.arange(vin.size) % 4
    output = ideal_output(vin, code, config, [0.001, -0.002, 0.0, 0.003])
    output[8:12] = 0.35
    output[12:20] += late_errors
    conversion_wave(path, vin, code, config, output)


def test_overrange_judges_from_the_second_conversion_after(tmp_path, capsys):
    late = np.zeros(8)
    late[0] = 0.050
    late[3] = -0.0012
    overrange_case(tmp_path / "wave.txt", late)
    assert post.main(["overrange", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "first_error_mv = 50.0000" in out
    assert "error_mv = 1.2000" in out.splitlines()[-1]


def test_overrange_takes_the_worst_in_either_order(tmp_path, capsys):
    for late in ([0, 0.0008, 0, -0.0015, 0, 0, 0, 0], [0, -0.0015, 0, 0.0008, 0, 0, 0, 0]):
        overrange_case(tmp_path / "wave.txt", np.array(late))
        assert post.main(["overrange", "--dir", str(tmp_path)]) == 0
        assert capsys.readouterr().out.splitlines()[-1] == "error_mv = 1.5000"


def test_overrange_needs_an_overrange(tmp_path, capsys):
    vin = np.array([0, 0, 0, 0] + [0.1225, -0.1225] * 8)
    code = np.full(vin.size, 3)
    config = np.arange(vin.size) % 4
    conversion_wave(tmp_path / "wave.txt", vin, code, config, ideal_output(vin, code, config, [0, 0, 0, 0]))
    assert post.main(["overrange", "--dir", str(tmp_path)]) == 1
    assert "beyond full scale" in capsys.readouterr().out


def mode_case(path, errors_by_segment, settle=20):
    pattern = np.array([0, 0, 0, 0, 0.1225, -0.1225, 0.1225, -0.1225])
    segments = [np.tile(pattern, 2), np.tile(pattern, 4), np.tile(pattern, 4)]
    idle = np.concatenate([np.ones(16), np.zeros(32), np.ones(32)])
    vin = np.concatenate(segments)
    code = np.full(vin.size, 3)
    config = np.arange(vin.size) % 4
    offsets = np.where(idle > 0.5, 0.002, -0.001)
    output = offsets + 4 * vin
    for segment, (position, error) in zip((1, 2), errors_by_segment):
        output[16 + 32 * (segment - 1) + position] += error
    conversion_wave(path, vin, code, config, output, idle)


def test_mode_change_ignores_the_first_conversions_after_a_change(tmp_path, capsys):
    mode_case(tmp_path / "wave.txt", [(5, 0.1), (13, -0.2)])
    assert post.main(["mode_change", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "error_mv = 0.0000"


def test_mode_change_judges_each_mode_in_either_order(tmp_path, capsys):
    mode_case(tmp_path / "wave.txt", [(21, 0.0013), (22, -0.0017)])
    assert post.main(["mode_change", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-3:] == ["error_active_mv = 1.3000", "error_idle_mv = 1.7000", "error_mv = 1.7000"]
    mode_case(tmp_path / "wave.txt", [(21, -0.0017), (22, 0.0013)])
    assert post.main(["mode_change", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-3:] == ["error_active_mv = 1.7000", "error_idle_mv = 1.3000", "error_mv = 1.7000"]


def test_mode_change_needs_the_idle_pin(tmp_path, capsys):
    vin = np.zeros(16)
    conversion_wave(tmp_path / "wave.txt", vin, np.full(16, 3), np.arange(16) % 4, np.zeros(16))
    assert post.main(["mode_change", "--dir", str(tmp_path)]) == 1
    assert "v(idle)" in capsys.readouterr().out


def sfdr_residue_case(path, residue_error, plate_error, count=64):
    """A sine of 64 coherent samples through the stage, its code from the nominal thresholds, with
    errors added to the amplified residue and to the voltage across the units."""
    vin = 0.445 * spectrum_record([])
    code = np.searchsorted([-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125], vin)
    output = 4 * vin - (code - 3) * 0.5 + residue_error
    conversion_wave(path, np.zeros(count), code, np.arange(count) % 4, output)
    wave = measure.read_wave(path)
    time = wave["time"]
    index = np.clip(((time - 2e-9) // 50e-9).astype(int), 0, count - 1)
    wave["v(ph1e)"] = np.where(np.mod(time, 50e-9) < 23.5e-9, 1.2, 0.0)
    wave["v(xcore.top_p)"] = np.full(time.size, 0.6)
    wave["v(xcore.top_n)"] = np.full(time.size, 0.6)
    across = (vin + plate_error)[index]
    for unit in range(4):
        wave[f"v(bot_p{unit})"] = 0.6 + across / 2
        wave[f"v(bot_n{unit})"] = 0.6 - across / 2
    write_wave(path, wave)


def test_sfdr_residue_reconstructs_the_input(tmp_path, capsys):
    count = np.arange(64)
    residue_error = 4 * 0.445 * 1e-3 * np.sin(2 * np.pi * 9 * count / 64 + 0.7)
    plate_error = 0.445 * 3e-3 * np.sin(2 * np.pi * 5 * count / 64 + 0.7)
    sfdr_residue_case(tmp_path / "wave.txt", residue_error, plate_error)
    assert post.main(["sfdr_residue", "--dir", str(tmp_path)]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(found["residue_sfdr_dbc"]) == pytest.approx(60.0, abs=0.01)
    assert float(found["sampled_sfdr_dbc"]) == pytest.approx(50.46, abs=0.01)
    expected = np.sqrt((0.445e-3) ** 2 / 2 + (0.445 * 3e-3) ** 2 / 2) * 1e3
    assert float(found["distortion_difference_mv"]) == pytest.approx(expected, rel=1e-3)


def test_sfdr_residue_needs_the_whole_record(tmp_path, capsys):
    sfdr_residue_case(tmp_path / "wave.txt", np.zeros(64), np.zeros(64))
    wave = measure.read_wave(tmp_path / "wave.txt")
    keep = wave["time"] < 60 * 50e-9
    write_wave(tmp_path / "wave.txt", {name: values[keep] for name, values in wave.items()})
    assert post.main(["sfdr_residue", "--dir", str(tmp_path)]) == 1
    assert "not 64" in capsys.readouterr().out


def test_sfdr_residue_needs_ph1e(tmp_path, capsys):
    sfdr_residue_case(tmp_path / "wave.txt", np.zeros(64), np.zeros(64))
    wave = measure.read_wave(tmp_path / "wave.txt")
    del wave["v(ph1e)"]
    write_wave(tmp_path / "wave.txt", wave)
    assert post.main(["sfdr_residue", "--dir", str(tmp_path)]) == 1
    assert "v(ph1e)" in capsys.readouterr().out


def test_post_sfdr_needs_an_evenly_stepped_wave(tmp_path, capsys):
    values = spectrum_conversions([(9, 1e-3)])
    sfdr_wave(tmp_path / "sfdr_wave.txt", values, np.zeros(70), np.zeros(70), np.zeros(70))
    lines = (tmp_path / "sfdr_wave.txt").read_text().splitlines()
    del lines[1000]
    (tmp_path / "sfdr_wave.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["sfdr", "--dir", str(tmp_path)]) == 1
    assert "evenly stepped" in capsys.readouterr().out


def test_post_sfdr_needs_ph1e_ahead_of_ph1(tmp_path, capsys):
    values = spectrum_conversions([(9, 1e-3)])
    sfdr_wave(tmp_path / "sfdr_wave.txt", values, np.zeros(70), np.zeros(70), np.zeros(70))
    wave = measure.read_wave(tmp_path / "sfdr_wave.txt")
    wave["v(ph1e)"] = np.where(np.mod(wave["time"], 50e-9) < 23.95e-9, 1.2, 0.0)
    write_wave(tmp_path / "sfdr_wave.txt", wave)
    assert post.main(["sfdr", "--dir", str(tmp_path)]) == 1
    assert "within 0.1 ns" in capsys.readouterr().out
