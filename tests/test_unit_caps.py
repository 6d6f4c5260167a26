"""Tests of the unit capacitor match of the extracted core."""

import math
from pathlib import Path

import pytest

from ingaro import unit_caps
from ingaro.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_sizes_and_wiring_of_each_unit():
    found = unit_caps.units(read("unit_caps_core.spice"))
    assert found["bot_p3"][:2] == pytest.approx((8.2e-6, 7.38e-6))
    assert found["bot_p1"][2] == pytest.approx(0.26e-15)
    assert found["bot_n2"][2] == pytest.approx(0.3e-15)
    assert found["bot_p0"] == pytest.approx((8.2e-6, 8.2e-6, 0.0))


def test_other_subcircuits_are_ignored():
    assert len(unit_caps.units(read("unit_caps_core.spice"))) == 8


def test_spread_in_both_orders():
    assert unit_caps.spread({"bot_p0": 1.0, "bot_p1": 3.0, "bot_n0": 2.0}) == pytest.approx(2.0)
    assert unit_caps.spread({"bot_p0": 3.0, "bot_p1": 1.0, "bot_n0": 2.0}) == pytest.approx(2.0)


def test_capacitance_from_the_printed_current():
    current = 2 * math.pi * unit_caps.FREQUENCY * 100e-15
    log = f"imag(i(vt1)) = {current:.6e}\nimag(i(vt0)) = {-current / 2:.6e}\n"
    assert unit_caps.simulated(log, 2) == pytest.approx([50e-15, 100e-15])


def test_missing_printed_value_fails():
    with pytest.raises(MeasureError):
        unit_caps.simulated("imag(i(vt0)) = 1e-9\n", 2)


def test_unit_on_the_wrong_top_plate_fails():
    with pytest.raises(MeasureError):
        unit_caps.units(read("unit_caps_crossed.spice"))


def test_missing_unit_fails():
    with pytest.raises(MeasureError):
        unit_caps.units(read("unit_caps_missing.spice"))


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        unit_caps.units(read("unit_caps_garbled.spice"))


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        unit_caps.units(read("unit_caps_core.spice"), cell="nocell")


def test_one_unit_is_no_spread():
    with pytest.raises(MeasureError):
        unit_caps.spread({"bot_p0": 1.0})
