"""Tests of the device area of a cell."""

from pathlib import Path

import pytest

from ingaro import area
from ingaro.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_cell_sizes_from_lef():
    sizes = area.cell_sizes(CASES / "area_cells.lef")
    assert sizes == pytest.approx({"sg13g2_inv_1": 1.44 * 3.78, "sg13g2_inv_2": 1.92 * 3.78})


def test_known_cell_area():
    sizes = area.cell_sizes(CASES / "area_cells.lef")
    expected = 2 * 0.5 + 10 * 10 + 1 * 20 + 2 * 1.44 * 3.78
    assert area.device_area(CASES / "area_cell.spice", sizes) == pytest.approx(expected)


def test_copies_count_once_each():
    sizes = area.cell_sizes(CASES / "area_cells.lef")
    one = area.device_area(CASES / "area_cell.spice", {"sg13g2_inv_1": 0.0})
    assert area.device_area(CASES / "area_cell.spice", sizes) - one == pytest.approx(2 * sizes["sg13g2_inv_1"])


def test_unknown_kit_cell_fails():
    with pytest.raises(MeasureError):
        area.device_area(CASES / "area_cell.spice", {})


def test_device_without_length_fails():
    with pytest.raises(MeasureError):
        area.device_area(CASES / "area_garbled.spice", {})


def test_missing_files_fail():
    with pytest.raises(MeasureError):
        area.device_area(CASES / "no_such.spice", {})
    with pytest.raises(MeasureError):
        area.cell_sizes(CASES / "no_such.lef")
