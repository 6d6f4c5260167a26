"""Tests of the finger merge of extracted netlists."""

from pathlib import Path

import pytest

from ingaro import merge_fingers
from ingaro.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def devices(name):
    text, before, after = merge_fingers.rewrite((CASES / name).read_text())
    found = [merge_fingers.parse_mos(line, ("sg13_lv_nmos",)) for line in text.splitlines()]
    return [d for d in found if d], before, after


def by_length(found, length):
    return [d for d in found if d["params"]["l"] == length]


def test_fingers_of_one_device_become_one():
    found, before, after = devices("merge_fingers.spice")
    assert (before, after) == (5, 3)
    merged = [d for d in by_length(found, "0.3u") if d["g"] == "g"]
    assert len(merged) == 1
    params = merged[0]["params"]
    assert params["ng"] == "3"
    assert merge_fingers.spice_number(params["w"]) == pytest.approx(12e-6)


def test_areas_follow_the_drain_of_each_finger():
    found, _, _ = devices("merge_fingers.spice")
    merged = [d for d in by_length(found, "0.3u") if d["g"] == "g"][0]
    assert merged["d"] == "a"
    params = merged["params"]
    assert merge_fingers.spice_number(params["ad"]) == pytest.approx((1 + 4 + 5) * 1e-12)
    assert merge_fingers.spice_number(params["as"]) == pytest.approx((2 + 3 + 6) * 1e-12)
    assert merge_fingers.spice_number(params["pd"]) == pytest.approx((4 + 10 + 12) * 1e-6)
    assert merge_fingers.spice_number(params["ps"]) == pytest.approx((6 + 8 + 14) * 1e-6)


def test_other_gate_and_length_stay_apart():
    found, _, _ = devices("merge_fingers.spice")
    assert len(by_length(found, "0.5u")) == 1
    assert [d["g"] for d in by_length(found, "0.3u")].count("b") == 1


def test_other_elements_are_kept():
    text, _, _ = merge_fingers.rewrite((CASES / "merge_fingers.spice").read_text())
    assert "C0 a vss 1f" in text


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        merge_fingers.rewrite((CASES / "merge_fingers_garbled.spice").read_text())


def test_open_subcircuit_fails():
    with pytest.raises(MeasureError):
        merge_fingers.rewrite((CASES / "merge_fingers_open.spice").read_text())


def test_multiplied_device_fails():
    with pytest.raises(MeasureError):
        merge_fingers.rewrite((CASES / "merge_fingers_multiplied.spice").read_text())


def test_netlist_without_devices_fails():
    with pytest.raises(MeasureError):
        merge_fingers.rewrite(".subckt empty a\nC0 a 0 1f\n.ends\n")
