"""Tests of the logic bench runner."""

import sys
from pathlib import Path

import pytest

from ingaro import logic
from ingaro.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_known_bench_output():
    found = logic.figures((CASES / "logic_sim.txt").read_text(), ["checks", "failures"])
    assert found == {"checks": 327663, "failures": 2}


def test_known_reset_output():
    found = logic.figures((CASES / "logic_reset.txt").read_text(), ["checkpoints", "unknown_outputs"])
    assert found == {"checkpoints": 2, "unknown_outputs": 1}


def test_garbled_count_fails():
    with pytest.raises(MeasureError, match="not a count"):
        logic.figures((CASES / "logic_sim_garbled.txt").read_text(), ["checks", "failures"])


def test_cut_output_fails():
    with pytest.raises(MeasureError, match="no failures"):
        logic.figures((CASES / "logic_sim_cut.txt").read_text(), ["checks", "failures"])


def test_figure_printed_twice_fails():
    text = (CASES / "logic_sim.txt").read_text() + "failures = 0\n"
    with pytest.raises(MeasureError, match="twice"):
        logic.figures(text, ["checks", "failures"])


def test_no_check_fails():
    text = "checks = 0\nfailures = 0\n"
    with pytest.raises(MeasureError, match="no check"):
        logic.figures(text, ["checks", "failures"])


def test_failed_simulation_fails():
    with pytest.raises(MeasureError, match="exited with 3"):
        logic.run([sys.executable, "-c", "print('checks = 5'); print('failures = 0'); raise SystemExit(3)"])


def test_missing_simulator_fails():
    with pytest.raises(MeasureError, match="cannot run"):
        logic.run(["tests/cases/no_such_bench"])


def test_missing_build_exits_non_zero(monkeypatch, capsys):
    monkeypatch.setitem(logic.BENCHES, "sim", {"command": ["tests/cases/no_such_bench"],
                                               "figures": ["checks", "failures"]})
    assert logic.main(["sim"]) == 1
    assert "Error" in capsys.readouterr().out
