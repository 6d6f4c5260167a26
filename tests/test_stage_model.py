"""Known answers of the compiled stage model (make model builds it)."""

import subprocess
from pathlib import Path

import pytest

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
