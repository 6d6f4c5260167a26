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


def test_held_run_shows_configuration_zero_alone():
    log = model.read_log(CASES / "model_log_held.txt")
    assert model.mode_corrections(log, "held") == [0]
    with pytest.raises(MeasureError, match="held its configuration"):
        model.mode_corrections(log, "untrimmed")


def test_modes_refuse_what_they_should_not_show():
    log = model.read_log(CASES / "model_log.txt")
    assert model.mode_corrections(log, "trimmed") == [3, -4, 2, -1]
    with pytest.raises(MeasureError, match="applied corrections"):
        model.mode_corrections(log, "untrimmed")
    with pytest.raises(MeasureError, match="rotated"):
        model.mode_corrections(log, "held")
    with pytest.raises(MeasureError, match="no model mode"):
        model.mode_corrections(log, "swapped")


SIGNS = np.array([1, 1, -1, -1, -1, -1, 1, 1])


def full_case(ratio, memory, offset, signs=SIGNS):
    """Model residues of the core deck's sign pattern, the core's residues and those before them."""
    finite = 0.49 * signs + 0.002 * np.arange(signs.size)
    measured, previous = np.zeros(signs.size), np.zeros(signs.size)
    # the conversion before each is the one measured just before it, offsets and all
    before = 0.5e-3
    for j in range(signs.size):
        previous[j] = before
        measured[j] = ratio * finite[j] + memory * before + offset
        before = measured[j]
    return measured, finite, previous


def test_settling_fit_of_a_known_loss():
    ratio, memory, offset = model.settling_fit(*full_case(0.9995, 0.0, 0.0))
    assert ratio == pytest.approx(0.9995, abs=1e-12)
    assert memory == pytest.approx(0.0, abs=1e-12)
    assert model.settling_fit(*full_case(1.01, 0.0, 0.0))[0] == pytest.approx(1.01, abs=1e-12)
    # a halved core residue reads 0.5, and a model residue 1.6 times too large 1 / 1.6
    assert model.settling_fit(*full_case(0.5 + 1e-9, 0.0, 0.0))[0] == pytest.approx(0.5, abs=1e-8)
    measured, finite, previous = full_case(1.0, 0.0, 0.0)
    assert model.settling_fit(measured, 1.6 * finite, previous)[0] == pytest.approx(1 / 1.6)


def test_settling_fit_takes_out_memory_and_offset_of_either_sign():
    for memory, offset in ((-4e-4, -0.16e-3), (4e-4, 0.16e-3)):
        found = model.settling_fit(*full_case(0.9993, memory, offset))
        assert found == pytest.approx((0.9993, memory, offset), abs=1e-12)
    # the same conversions in the reverse order
    measured, finite, previous = full_case(0.9993, -4e-4, 0.0)
    assert model.settling_fit(measured[::-1], finite[::-1], previous[::-1])[0] == pytest.approx(0.9993)


def test_settling_fit_rejects_garbled_residues():
    measured, finite, previous = full_case(0.999, 0.0, 0.0)
    with pytest.raises(MeasureError):
        model.settling_fit([], [], [])
    with pytest.raises(MeasureError):
        model.settling_fit(measured[:-1], finite, previous)
    with pytest.raises(MeasureError):
        model.settling_fit(measured, finite, previous[:-1])
    with pytest.raises(MeasureError):
        model.settling_fit(np.where(np.arange(8) == 3, np.nan, measured), finite, previous)
    with pytest.raises(MeasureError, match="both signs"):
        model.settling_fit(np.abs(measured), np.abs(finite), previous)
    # a residue of the wrong sign is no settling loss
    with pytest.raises(MeasureError, match="times the model"):
        model.settling_fit(-measured, finite, -previous)


def test_settling_fit_refuses_residues_that_follow_their_own_sign():
    # each residue the same as the one before: memory and settling can't be told apart
    finite = 0.49 * SIGNS
    with pytest.raises(MeasureError, match="can't tell"):
        model.settling_fit(finite, finite, finite)


def full_record(sign_of=None, drop=None):
    """A core record with four zero-input conversions and the eight full residues of the core deck."""
    vin, code, config = [0.0] * 4, [3] * 4, [0, 1, 2, 3]
    for j in range(8):
        sign = int(SIGNS[j])
        if sign_of is not None:
            sign = sign_of(j, sign)
        vin.append(sign * model.FULL_INPUT)
        code.append(3 + 3 * sign)
        config.append(j % 4)
    record = {"vin": np.array(vin), "code": np.array(code), "config": np.array(config)}
    if drop is not None:
        record = {name: np.delete(values, drop) for name, values in record.items()}
    return record


def test_full_residues_are_found_in_every_configuration():
    chosen = model.full_residues(full_record())
    assert list(chosen) == list(range(4, 12))


def test_full_residues_missing_or_one_sided_fail():
    with pytest.raises(MeasureError, match="7 full-residue"):
        model.full_residues(full_record(drop=6))
    # configuration 1 with D = +3 twice
    with pytest.raises(MeasureError, match="configuration 1"):
        model.full_residues(full_record(sign_of=lambda j, sign: 1 if j % 4 == 1 else sign))
    record = full_record()
    record["code"][5] = 5
    with pytest.raises(MeasureError, match="D = \\+3"):
        model.full_residues(record)


def finite_gain_residue(vin, gain, cin, unit=100e-15):
    # four equal units, D = +/-3: (4 Vin - D Vref) / (1 + (4 C + Cin) / (A C))
    d = 3 * np.sign(vin)
    return (4 * vin - d * 0.5) / (1 + (4 * unit + cin) / (gain * unit))


@pytest.mark.parametrize("loss, factor", [(0.9995, 0.9995), (1.002, 1.0)])
def test_settling_factor_is_held_at_most_one(tmp_path, loss, factor):
    if not model.MATCH.exists():
        pytest.fail("build the model first: make model")
    record = full_record()
    offsets = [0.5e-3, -0.25e-3, 0.1e-3, 0.0]
    ota = {"dc_gain_db": 60.0, "cin_ff": 50.0}
    units = {net: (100e-15, 0.0, 67.24) for net in ("bot_p0", "bot_p1", "bot_p2", "bot_p3",
                                                  "bot_n0", "bot_n1", "bot_n2", "bot_n3")}
    finite = finite_gain_residue(record["vin"], 1000.0, 50e-15)
    record["output"] = np.where(np.abs(record["vin"]) > 0, loss * finite, 0) + np.array(offsets)[record["config"]]
    settle, ratio, memory = model.settling(tmp_path, record, offsets, units, ota)
    assert ratio == pytest.approx(loss, abs=1e-9)
    assert settle == pytest.approx(factor, abs=1e-9)
    assert memory == pytest.approx(0.0, abs=1e-9)


def write_sample(folder, seed, text):
    run = folder / f"tt_sample_{seed}"
    run.mkdir()
    (run / "command.log").write_text(text)


def offsets_text(values, common):
    lines = [f"vos{k}_less_mean_mv = {value}" for k, value in enumerate(values)]
    return "\n".join(lines + [f"vos_common_mv = {common}", ""])


def test_offset_table_in_seed_order(tmp_path, capsys):
    write_sample(tmp_path, 10, offsets_text([0.01, -0.02, 0.0, 0.01], 26.0))
    write_sample(tmp_path, 2, offsets_text([-0.03, 0.01, 0.01, 0.01], -13.0))
    rows = model.offset_table(tmp_path)
    assert list(rows[:, 0]) == [2, 10]
    assert list(rows[:, 5]) == [-13.0, 26.0]
    model.print_offset_table(rows)
    text = capsys.readouterr().out
    assert "0.0300 mV, seed 2" in text
    assert "-13.000 to +26.000 mV over 2 seeds" in text


def test_offset_table_needs_every_figure(tmp_path):
    with pytest.raises(MeasureError, match="no sample runs"):
        model.offset_table(tmp_path)
    write_sample(tmp_path, 1, offsets_text([0.01, -0.02, 0.0, 0.01], 26.0))
    write_sample(tmp_path, 2, "vos0_less_mean_mv = 0.01\nvos_common_mv = 3\n")
    with pytest.raises(MeasureError, match="vos1_less_mean_mv"):
        model.offset_table(tmp_path)


def test_offsets_print_less_their_mean(capsys):
    model.print_offsets([1e-3, 2e-3, 3e-3, 6e-3])
    found = model.figures(capsys.readouterr().out, model.OFFSET_NAMES + ["vos_spread_mv"])
    assert [found[f"vos{k}_less_mean_mv"] for k in range(4)] == pytest.approx([-2.0, -1.0, 0.0, 3.0])
    assert found["vos_common_mv"] == pytest.approx(3.0)
    assert found["vos_spread_mv"] == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        model.print_offsets([1e-3, 2e-3, float("nan"), 0.0])
