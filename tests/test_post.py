"""Tests of the reset and common-mode figures of the residue benches."""

import numpy as np
import pytest

from ingaro import measure, post

PERIOD = 50e-9


def test_reset_fraction_of_known_values():
    start = [0.0049, -0.002, 0.01]
    previous = [0.49, -0.4, -0.2]
    assert measure.reset_fraction(start, previous) == pytest.approx(0.05)


def test_reset_fraction_catches_a_factor_of_two():
    assert measure.reset_fraction([0.02], [0.2]) == pytest.approx(0.1)
    assert measure.reset_fraction([0.04], [0.2]) == pytest.approx(0.2)


def test_reset_fraction_takes_the_size_of_either_sign():
    assert measure.reset_fraction([-0.03], [0.3]) == pytest.approx(0.1)
    assert measure.reset_fraction([0.03], [-0.3]) == pytest.approx(0.1)


def test_reset_fraction_takes_the_worst_in_either_order():
    assert measure.reset_fraction([0.01, 0.06], [0.4, 0.4]) == pytest.approx(0.15)
    assert measure.reset_fraction([0.06, 0.01], [0.4, 0.4]) == pytest.approx(0.15)


def test_reset_fraction_skips_small_previous_residues():
    assert measure.reset_fraction([0.05, 0.01], [0.099, 0.2]) == pytest.approx(0.05)
    assert measure.reset_fraction([0.05, 0.01], [0.1, 0.2]) == pytest.approx(0.5)


def test_reset_fraction_needs_a_large_previous_residue():
    with pytest.raises(measure.MeasureError):
        measure.reset_fraction([0.01, 0.02], [0.05, -0.05])


def test_reset_fraction_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.reset_fraction([0.01], [0.4, 0.4])
    with pytest.raises(measure.MeasureError):
        measure.reset_fraction([np.nan], [0.4])


def test_output_cm_of_known_values():
    assert measure.output_cm_mv([0.8, 0.61], [0.42, 0.61]) == pytest.approx(10)


def test_output_cm_catches_a_factor_of_two_and_the_sign():
    assert measure.output_cm_mv([0.62], [0.6]) == pytest.approx(10)
    assert measure.output_cm_mv([0.58], [0.6]) == pytest.approx(10)
    assert measure.output_cm_mv([0.64], [0.6]) == pytest.approx(20)


def test_output_cm_takes_the_worst_in_either_order():
    assert measure.output_cm_mv([0.63, 0.58], [0.63, 0.58]) == pytest.approx(30)
    assert measure.output_cm_mv([0.58, 0.63], [0.58, 0.63]) == pytest.approx(30)


def test_output_cm_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.output_cm_mv([], [])
    with pytest.raises(measure.MeasureError):
        measure.output_cm_mv([0.6, 0.6], [0.6])
    with pytest.raises(measure.MeasureError):
        measure.output_cm_mv([np.inf], [0.6])


def residue_wave(path, vin, code, start, output, common):
    """Whole conversions of 50 ns: ph2 high in the second half, the output at its start value through ph1
    and at its end value through ph2, with the given output common mode through ph2."""
    count = len(vin)
    time = np.arange(0, (count + 1) * PERIOD, 0.1e-9)
    index = np.clip((time // PERIOD).astype(int), 0, count - 1)
    amplify = np.mod(time, PERIOD) > PERIOD / 2
    ph2 = np.where(amplify, 1.2, 0.0)
    differential = np.where(amplify, np.asarray(output)[index], np.asarray(start)[index])
    middle = np.where(amplify, np.asarray(common)[index], 0.6)
    columns = {"time": time, "v(ph2)": ph2, "v(vin_d)": np.asarray(vin, dtype=float)[index]}
    columns["v(outp)"] = middle + differential / 2
    columns["v(outn)"] = middle - differential / 2
    held = np.asarray(output)[np.maximum(index - 1, 0)]
    columns["v(next_p)"] = held / 2
    columns["v(next_n)"] = -held / 2
    shown = np.asarray(code)[np.maximum(((time - 0.5e-9) // PERIOD).astype(int) - 1, 0)]
    for bit in (2, 1, 0):
        columns[f"v(code{bit})"] = np.where((shown >> bit) & 1, 1.2, 0.0)
    for bit in range(4):
        columns[f"v(cfg{bit})"] = np.where(np.arange(count)[index] % 4 == bit, 1.2, 0.0)
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]))


def residue_case(path, start_errors=(), cm_errors=(), gain=0.0, slope=0.0):
    """Eight zero-input conversions, then levels of +/-0.49 V residue that alternate in sign, with the
    stage code stepping from -3 to 3."""
    steps = np.array([-3, -2, -1, 0, 1, 2, 3, -3, -2, -1, 0, 1])
    sign = np.where(np.arange(steps.size) % 2 == 0, 1.0, -1.0)
    vin = np.concatenate([np.zeros(8), (0.5 * steps + 0.49 * sign) / 4])
    code = np.concatenate([np.full(8, 3), steps + 3])
    output = 4 * vin - (code - 3) * 0.5
    output = output * (1 + gain) + slope * (code - 3) * (vin != 0)
    start = np.zeros(vin.size)
    common = np.full(vin.size, 0.6)
    for position, value in start_errors:
        start[position] = value
    for position, value in cm_errors:
        common[position] = 0.6 + value
    residue_wave(path, vin, code, start, output, common)


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line)


def test_residue_reads_the_start_against_the_residue_before(tmp_path, capsys):
    residue_case(tmp_path / "wave.txt", start_errors=[(10, -0.049)], cm_errors=[(12, 0.0123)])
    assert post.main(["residue", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["reset_fraction"] == "0.1000"
    assert found["output_cm_mv"] == "12.3000"
    assert found["error_mv"] == "0.0000"


def test_residue_skips_a_start_after_a_zero_input(tmp_path, capsys):
    residue_case(tmp_path / "wave.txt", start_errors=[(8, 0.2), (11, 0.0098)])
    assert post.main(["residue", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["reset_fraction"] == "0.0200"


def test_residue_takes_the_worst_in_either_order(tmp_path, capsys):
    for errors in ([(10, 0.0098), (14, -0.0245)], [(10, -0.0245), (14, 0.0098)]):
        residue_case(tmp_path / "wave.txt", start_errors=errors, cm_errors=[(errors[0][0], -0.02), (errors[1][0], 0.005)])
        assert post.main(["residue", "--dir", str(tmp_path)]) == 0
        found = figures(capsys)
        assert found["reset_fraction"] == "0.0500"
        assert found["output_cm_mv"] == "20.0000"


def test_residue_fails_without_the_outputs(tmp_path, capsys):
    residue_case(tmp_path / "wave.txt")
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(outn)"]
    rows = [" ".join(line.split()[index] for index in keep) for line in lines]
    (tmp_path / "wave.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["residue", "--dir", str(tmp_path)]) == 1
    assert "v(outn)" in capsys.readouterr().out


def test_residue_fails_on_a_garbled_line(tmp_path, capsys):
    residue_case(tmp_path / "wave.txt")
    with open(tmp_path / "wave.txt", "a") as stream:
        stream.write("1e-6 garbage\n")
    assert post.main(["residue", "--dir", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def test_residue_prints_the_level_slope_and_the_gain_error(tmp_path, capsys):
    residue_case(tmp_path / "wave.txt", gain=-0.0012, slope=-0.0001)
    assert post.main(["residue", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["dac_slope_mv"] == "-0.1000"
    assert found["gain_error_pct"] == "-0.1200"
    assert found["error_mv"] == "0.8880"


def test_residue_level_slope_keeps_its_sign(tmp_path, capsys):
    residue_case(tmp_path / "wave.txt", gain=0.0005, slope=0.0002)
    assert post.main(["residue", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["dac_slope_mv"] == "0.2000"
    assert found["gain_error_pct"] == "0.0500"


def test_residue_fails_with_a_single_code(tmp_path, capsys):
    vin = np.array([0.0] * 8 + [0.1225, -0.1225] * 6)
    code = np.full(vin.size, 3)
    residue_wave(tmp_path / "wave.txt", vin, code, np.zeros(vin.size), 4 * vin, np.full(vin.size, 0.6))
    assert post.main(["residue", "--dir", str(tmp_path)]) == 1
    assert "can't separate" in capsys.readouterr().out
