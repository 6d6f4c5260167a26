"""Known answers of the compiled stage model (make model builds it)."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from ingaro import model

MATCH = Path(__file__).resolve().parent.parent / "build" / "model" / "match" / "match_top"
IDEAL = {"gain": 1e12, "cin": 0.0}


def residues(tmp_path, parameters, conversions):
    assert MATCH.exists(), "build the model first: make model"
    stage = tmp_path / "test.stage"
    stage.write_text("".join(f"{name} {value!r}\n" for name, value in parameters.items()))
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("".join(f"{vin!r} {k}\n" for vin, k in conversions))
    output = tmp_path / "out.txt"
    subprocess.run([str(MATCH), f"+stage_params={stage}", f"+inputs={inputs}", f"+out={output}"],
                   check=True, capture_output=True)
    rows = [line.split() for line in output.read_text().splitlines()]
    return [(int(row[2]), float(row[3])) for row in rows]


def test_ideal_stage(tmp_path):
    conversions = [(0.1, 0), (-0.3, 1), (0.45, 2), (-0.02, 3), (-0.49, 0)]
    found = residues(tmp_path, IDEAL, conversions)
    for (vin, _), (d1, residue) in zip(conversions, found):
        assert residue == pytest.approx(4 * vin - (d1 - 3) * 0.5, abs=1e-9)
    assert [d1 for d1, _ in found] == [4, 1, 6, 3, 0]


def test_finite_gain_and_input_capacitance(tmp_path):
    parameters = {"gain": 1000.0, "cin": 100e-15}
    (_, residue), = residues(tmp_path, parameters, [(0.1, 0)])
    # beta = 1/5 with the 100 fF input capacitance, so the loss is 5/1000
    assert residue == pytest.approx(-0.1 / (1 + 5 / 1000), rel=1e-9)


def test_unit_mismatch_follows_its_role(tmp_path):
    # unit 1 is role a in configuration 0 and feedback in configuration 1
    parameters = dict(IDEAL, cap_p1=110e-15, cap_n1=110e-15)
    found = residues(tmp_path, parameters, [(0.1, 0), (0.1, 1)])
    assert found[0][1] == pytest.approx(4.1 * 0.1 - 1.1 * 0.5, abs=1e-9)
    assert found[1][1] == pytest.approx((4.1 * 0.1 - 0.5) / 1.1, abs=1e-9)


def test_offset_of_one_configuration_and_settling(tmp_path):
    parameters = dict(IDEAL, vos2=1e-3, settle=0.999)
    found = residues(tmp_path, parameters, [(0.0, 1), (0.0, 2)])
    assert found[0][1] == pytest.approx(0.0, abs=1e-12)
    assert found[1][1] == pytest.approx(0.999e-3, abs=1e-12)


def test_moved_threshold_changes_the_code(tmp_path):
    found = residues(tmp_path, dict(IDEAL, threshold3=0.1), [(0.08, 0), (0.12, 0)])
    assert [d1 for d1, _ in found] == [3, 4]
    assert found[0][1] == pytest.approx(0.32, abs=1e-9)


def test_unknown_parameter_stops_the_run(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        residues(tmp_path, {"gain_db": 80.0}, [(0.1, 0)])


MODEL = Path(__file__).resolve().parent.parent / "build" / "model" / "obj" / "model_top"


def converter_run(tmp_path, mode, parameters):
    assert MODEL.exists(), "build the model first: make model"
    stage = tmp_path / "mode.stage"
    stage.write_text("".join(f"{name} {value!r}\n" for name, value in parameters.items()))
    output = tmp_path / f"{mode}.txt"
    subprocess.run([str(MODEL), f"+stage_params={stage}", f"+out={output}", f"+mode={mode}"],
                   check=True, capture_output=True)
    return model.read_log(output)


def test_held_swap_keeps_the_mismatch_that_the_rotation_spreads(tmp_path):
    # unit 1 of each side 2% large: role a in configuration 0, so a held swap puts its whole error
    # on the steps at +/-62.5 mV
    parameters = dict(IDEAL, cap_p1=102e-15, cap_n1=102e-15)
    held = converter_run(tmp_path, "held", parameters)
    swapped = converter_run(tmp_path, "untrimmed", parameters)
    after = held["phase"] >= model.RAMP
    assert set(held["config"][after]) == {0}
    assert set(swapped["config"][after]) == {0, 1, 2, 3}
    dnl_held = model.converter_figures(held)[0]
    dnl_swapped = model.converter_figures(swapped)[0]
    assert dnl_held > 2 * dnl_swapped
    assert dnl_held > 0.5


def test_unknown_mode_stops_the_run(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        converter_run(tmp_path, "swapped", IDEAL)


def test_trim_taken_out_of_the_words_is_the_untrimmed_run(tmp_path):
    # configuration offsets of +2.25, -1.5, +0.75 and -1.5 LSB at the residue, so the trim has work
    lsb = 0.5 / 64
    parameters = dict(IDEAL, vos0=2.25 * lsb, vos1=-1.5 * lsb, vos2=0.75 * lsb, vos3=-1.5 * lsb)
    trimmed = converter_run(tmp_path, "trimmed", parameters)
    untrimmed = converter_run(tmp_path, "untrimmed", parameters)
    assert model.corrections(trimmed) == [9, -6, 3, -6]
    assert model.mode_corrections(untrimmed, "untrimmed") == [0, 0, 0, 0]
    after = trimmed["phase"] >= model.RAMP
    assert np.array_equal(model.without_trim(trimmed)["word"][after], untrimmed["word"][after])
    assert not np.array_equal(trimmed["word"][after], untrimmed["word"][after])
