"""Tests of the datasheet tables and curves."""

from pathlib import Path

import numpy as np
import pytest

from ingaro import curves, linearity
from ingaro.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 50e-9


def test_values_are_read_with_corner_and_mode():
    values = curves.read_values(CASES / "values.csv")
    assert len(values) == 10
    assert values[1]["corner"] == "ss_cold" and values[1]["condition"] == "idle=0"
    assert values[1]["value"] == pytest.approx(1.13)
    assert values[7]["row"] == "threshold_p5" and values[7]["value"] == pytest.approx(-9.39)
    assert values[7]["corner"] == "tt" and values[7]["condition"] == ""
    assert values[7]["statistic"] == "3sigma of 30 samples"


@pytest.mark.parametrize("reader, case, message", [
    (curves.read_values, "values_garbled.csv", "no number"),
    (curves.read_values, "values_header.csv", "header"),
    (curves.read_values, "values_missing.csv", "no values file"),
    (curves.power_parts, "stage_power_wrong_sum.log", "add up"),
    (curves.power_parts, "stage_power_no_parts.log", "no value for"),
    (curves.power_parts, "stage_power_missing.log", "no log"),
])
def test_garbled_or_missing_input_fails(reader, case, message):
    with pytest.raises(MeasureError, match=message):
        reader(CASES / case)


def entry(corner, value):
    return {"corner": corner, "condition": "", "statistic": "", "value": value}


def test_worst_of_a_max_row_in_either_order():
    row = {"max": 2.0}
    assert curves.worst(row, [entry("tt", 0.9), entry("ss_cold", 1.13)])["corner"] == "ss_cold"
    assert curves.worst(row, [entry("ss_cold", 1.13), entry("tt", 0.9)])["corner"] == "ss_cold"


def test_worst_of_a_min_row_in_either_order():
    row = {"min": 55}
    assert curves.worst(row, [entry("tt", 70.2), entry("ff_hot", 63.6)])["corner"] == "ff_hot"
    assert curves.worst(row, [entry("ff_hot", 63.6), entry("tt", 70.2)])["corner"] == "ff_hot"


def test_worst_of_a_two_sided_row_takes_the_larger_magnitude():
    row = {"min": -40, "max": 40}
    assert curves.worst(row, [entry("tt", -10.1), entry("ss_hot", 8.0)])["value"] == -10.1
    assert curves.worst(row, [entry("ss_hot", 8.0), entry("tt", -10.1)])["value"] == -10.1


def test_table_line_has_typical_worst_and_source():
    values = curves.read_values(CASES / "values.csv")
    row = {"name": "phase_margin", "figure": "ota_loop.pm_deg", "min": 55, "unit": "deg"}
    line = curves.table_lines([row], values)[0]
    assert line[1] == "at least 55 deg"
    assert line[2] == "69.2"
    assert line[3] == "63.6" and line[4] == "ff_hot, 5 MS/s"
    assert line[5] == "extracted core"


def test_table_places_a_mismatch_row_and_a_logic_row():
    values = curves.read_values(CASES / "values.csv")
    row = {"name": "threshold_p5", "figure": "subadc_mc.err_p5_mv", "min": -40, "max": 40, "unit": "mV"}
    line = curves.table_lines([row], values)[0]
    assert line[2] == "10.1" and line[3] == "10.1"
    assert line[4] == "tt, 3sigma of 30 samples"
    row = {"name": "logic_hold_slack", "figure": "logic_flow.hold_slack_ns", "min": 0, "unit": "ns"}
    line = curves.table_lines([row], values)[0]
    assert line[2] == "" and line[3] == "0.0854" and line[4] == "no process corner"
    assert line[5] == "routed logic"


def test_markdown_table_keeps_every_cell():
    values = curves.read_values(CASES / "values.csv")
    row = {"name": "phase_margin", "figure": "ota_loop.pm_deg", "min": 55, "unit": "deg"}
    text = curves.markdown_table(curves.table_lines([row], values))
    assert text.splitlines()[2] == "| `phase_margin` | at least 55 deg | 69.2 | 63.6 | ff_hot, 5 MS/s | extracted core | `ota_loop` |"


def test_table_refuses_an_unknown_bench():
    values = curves.read_values(CASES / "values.csv")
    with pytest.raises(MeasureError, match="no source is known"):
        curves.table_lines([{"name": "phase_margin", "figure": "mystery.pm_deg", "min": 55}], values)


def test_table_refuses_a_row_without_figures():
    values = curves.read_values(CASES / "values.csv")
    with pytest.raises(MeasureError, match="no figure of the row sfdr"):
        curves.table_lines([{"name": "sfdr", "figure": "sfdr.sfdr_dbc", "min": 62}], values)


def test_full_scale_sine_reads_zero_dbfs():
    count, cycles = 4096, 1983
    phase = 2 * np.pi * cycles * np.arange(count) / count
    frequency, level = curves.spectrum_dbfs(256 + 256 * np.sin(phase))
    assert level[cycles] == pytest.approx(0.0, abs=0.01)
    assert frequency[cycles] == pytest.approx(cycles / count)
    frequency, level = curves.spectrum_dbfs(256 + 128 * np.sin(phase))
    assert level[cycles] == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(MeasureError):
        curves.spectrum_dbfs([1.0, np.nan] * 8)


def test_worst_seed_in_either_order():
    quiet = {"seed": 1, "dnl": np.array([0.1, -0.2])}
    loud = {"seed": 2, "dnl": np.array([-0.3, 0.1])}
    assert curves.worst_seed([quiet, loud], "dnl")["seed"] == 2
    assert curves.worst_seed([loud, quiet], "dnl")["seed"] == 2


def model_log(path, shift_code=None):
    """A model log of an ideal converter: a ramp of 68 words a code and a full-scale sine."""
    vin = -0.508 + 1.016 * (np.arange(34816) + 0.5) / 34816
    words = np.clip(np.floor((vin + 0.5) * 2048), 0, 2047)
    if shift_code is not None:
        # every word that rounds to shift_code or above one code higher, so shift_code goes missing
        words = np.where(words >= 4 * shift_code - 2, np.minimum(words + 4, 2047), words)
    phase = 2 * np.pi * 1983 * np.arange(4096) / 4096
    sine = np.clip(np.round(1024 + 900 * np.sin(phase)), 0, 2047)
    rows = [[n, 3, v, 0, n % 4, 0, w] for n, (v, w) in enumerate(zip(vin, words))]
    rows += [[n, 4, 0, 0, n % 4, 0, w] for n, w in enumerate(sine)]
    np.savetxt(path, np.array(rows), fmt="%.9g", header="bad_cfg 0", comments="# ")


def test_model_seeds_read_the_logs(tmp_path):
    model_log(tmp_path / "seed01.txt")
    model_log(tmp_path / "seed02.txt", shift_code=200)
    seeds = curves.model_seeds(tmp_path)
    assert [seed["seed"] for seed in seeds] == [1, 2]
    assert np.max(np.abs(seeds[0]["dnl"])) < 0.05
    assert seeds[1]["dnl"][200 - 1] == -1.0
    assert np.max(np.abs(np.delete(seeds[1]["dnl"], 200 - 1))) < 0.05
    assert curves.worst_seed(seeds, "dnl")["seed"] == 2
    assert seeds[0]["sine"].size == 4096


def test_model_seeds_need_logs(tmp_path):
    with pytest.raises(MeasureError, match="no seed logs"):
        curves.model_seeds(tmp_path)


def stage_wave(levels, codes):
    """A residue-bench waveform: conversions of 50 ns, ph2 from 25 to 49 ns, residue settling in ph2."""
    time = np.arange(0, (len(levels) + 1) * PERIOD, 0.1e-9)
    slot = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    inside = time - slot * PERIOD
    ph2 = np.where((inside > 25e-9) & (inside < 49e-9), 1.2, 0.0)
    vin = np.array(levels)[slot]
    code = np.array(codes)[slot]
    ideal = 4 * vin - (code - 3) * 0.5
    output = np.where(ph2 > 0, ideal * (1 - np.exp(-(inside - 25e-9) / 2e-9)), 0.0)
    wave = {"time": time, "v(ph2)": ph2, "v(vin_d)": vin, "v(next_p)": 0.6 + output / 2, "v(next_n)": 0.6 - output / 2,
            "v(outp)": 0.6 + output / 2, "v(outn)": 0.6 - output / 2}
    # the code bits stay valid into the next conversion, where the reader takes them
    for bit, name in ((4, "v(code2)"), (2, "v(code1)"), (1, "v(code0)")):
        wave[name] = np.where(np.array(codes)[np.maximum(slot - (inside < 10e-9), 0)] & bit, 1.2, 0.0)
    for k in range(4):
        wave[f"v(cfg{k})"] = np.where(slot % 4 == k, 1.2, 0.0)
    return wave


def test_largest_conversion_in_either_order():
    # 0.2 V with code 4 leaves 0.3 V, so a misread code would pick it over 0.12 V with code 3
    for levels, codes in (([0.0, 0.2, 0.12, 0.01], [3, 4, 3, 3]), ([0.12, 0.2, 0.0, 0.01], [3, 4, 3, 3])):
        case = curves.largest_conversion(stage_wave(levels, codes))
        assert case["ideal"] == pytest.approx(0.48)
        assert case["amplify"] == pytest.approx(24e-9, abs=0.2e-9)
        assert case["final"] == pytest.approx(case["ideal"], abs=1e-3)
        assert case["time"][0] == pytest.approx(-2e-9, abs=0.11e-9)


def test_largest_conversion_needs_the_output():
    wave = stage_wave([0.0, 0.2, 0.12, 0.01], [3, 4, 3, 3])
    del wave["v(outp)"], wave["v(outn)"]
    with pytest.raises(MeasureError, match="amplifier output"):
        curves.largest_conversion(wave)


def test_power_parts_add_up():
    parts = curves.power_parts(CASES / "stage_power.log")
    assert parts["supply_mw"] == pytest.approx(1.224)
    assert parts["common_mw"] == pytest.approx(-0.004)
    assert parts["power_mw"] == pytest.approx(1.432)


def test_limit_words():
    assert curves.limit({"max": 2.0, "unit": "mV"}) == "at most 2 mV"
    assert curves.limit({"min": 55, "unit": "deg"}) == "at least 55 deg"
    assert curves.limit({"min": -40, "max": 40, "unit": "mV"}) == "-40 to 40 mV"
    assert linearity.CODES == 512
