"""Tests of the model bench's parsing, mismatch draw, corrections and match."""

from pathlib import Path

import numpy as np
import pytest

from ingaro import model, model_match
from ingaro.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_log_columns():
    log = model.read_log(CASES / "model_log.txt")
    assert list(log["config"]) == [0, 1, 2, 3, 0, 1, 2, 3]
    assert log["word"][3] == 909
    assert log["vin"][0] == pytest.approx(-0.2)


def test_log_with_a_bad_configuration_fails():
    with pytest.raises(MeasureError, match="one-hot"):
        model.read_log(CASES / "model_log_bad_cfg.txt")


def test_garbled_log_fails():
    with pytest.raises(MeasureError):
        model.read_log(CASES / "model_log_garbled.txt")
    with pytest.raises(OSError):
        model.read_log(CASES / "no_such_log.txt")


def test_corrections_read_back_with_their_signs():
    # words of the case file carry c = +3, -4, +2, -1 quarter LSB in configurations 0 to 3
    assert model.corrections(model.read_log(CASES / "model_log.txt")) == [3, -4, 2, -1]


def test_two_corrections_in_one_configuration_fail():
    log = model.read_log(CASES / "model_log.txt")
    log["word"][4] += 1
    with pytest.raises(MeasureError, match="configuration 0"):
        model.corrections(log)


def test_figures_need_every_name():
    text = "dc_gain_db = 81.5\ncin_ff = 48\nsettle = \n"
    assert model.figures(text, ["dc_gain_db", "cin_ff"]) == {"dc_gain_db": 81.5, "cin_ff": 48.0}
    with pytest.raises(MeasureError, match="settle"):
        model.figures(text, ["dc_gain_db", "settle"])
    with pytest.raises(MeasureError):
        model.figures("dc_gain_db = nan\n", ["dc_gain_db"])


def test_mismatch_draw_has_the_kit_sigma():
    units = {f"bot_p{k}": (100e-15, 0.0, 67.24) for k in range(4)}
    draws = np.array([list(model.drawn_units(units, seed).values()) for seed in range(1, 2001)]).ravel()
    sigma = np.std(draws / 100e-15 - 1)
    assert sigma == pytest.approx(0.01 / np.sqrt(67.24), rel=0.05)


def test_mismatch_draw_is_fixed_and_leaves_the_wiring():
    units = {"bot_p0": (100e-15, 2e-15, 67.24), "bot_n0": (100e-15, 2e-15, 67.24)}
    first, again = model.drawn_units(units, 5), model.drawn_units(units, 5)
    assert first == again
    assert first != model.drawn_units(units, 6)
    # only the 98 fF of cap_cmim carries the mismatch
    step = (first["bot_p0"] - 100e-15) / 98e-15
    assert abs(step) < 0.01


def test_largest_difference_in_both_orders():
    assert model_match.largest_difference([0.1, 0.2], [0.1005, 0.2]) == pytest.approx(0.5)
    assert model_match.largest_difference([0.2, 0.1], [0.2, 0.1005]) == pytest.approx(0.5)
    assert model_match.largest_difference([0.1], [0.102]) == pytest.approx(2.0)
    assert model_match.largest_difference([0.102], [0.1]) == pytest.approx(2.0)


def test_largest_difference_rejects_garbled_input():
    with pytest.raises(MeasureError):
        model_match.largest_difference([], [])
    with pytest.raises(MeasureError):
        model_match.largest_difference([0.1, 0.2], [0.1])
    with pytest.raises(MeasureError):
        model_match.largest_difference([0.1, float("nan")], [0.1, 0.2])


def test_sampled_noise_at_the_residue():
    # 2 kT/C of 0.4 pF at 300 K is 0.144 mV rms at the input, four times that at the residue
    assert model.sampled_noise(26.85, 0.4e-12) == pytest.approx(4 * 1.4387e-4, rel=1e-3)
    assert model.sampled_noise(26.85, 0.1e-12) == pytest.approx(2 * model.sampled_noise(26.85, 0.4e-12))
    with pytest.raises(MeasureError):
        model.sampled_noise(27, 0.0)


def test_trim_shift_is_the_largest_change_less_the_mean():
    fast = [0.0, 0.0, 0.0, 0.0]
    idle = [1e-3, 0.0, 0.0, 0.0]
    # idle less its mean is +0.75, -0.25, -0.25, -0.25 mV
    assert model.trim_shift_mv(fast, idle) == pytest.approx(0.75)
    assert model.trim_shift_mv(idle, fast) == pytest.approx(0.75)


def test_trim_shift_ignores_a_common_step():
    fast = [0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3]
    idle = [value + 5e-3 for value in fast]
    assert model.trim_shift_mv(fast, idle) == pytest.approx(0.0, abs=1e-9)


def test_trim_shift_needs_four_offsets_a_mode():
    with pytest.raises(MeasureError):
        model.trim_shift_mv([0.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        model.trim_shift_mv([0.0, 0.0, float("nan"), 0.0], [0.0, 0.0, 0.0, 0.0])
