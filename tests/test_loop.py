"""Tests of the loop breaks in the extracted core."""

from pathlib import Path

import pytest

from ingaro import loop
from ingaro.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def devices(text):
    """Device lines of the broken core by name."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XC":
            found[fields[0]] = fields
    return found


def broken(name="loop_core.spice"):
    return loop.broken_core((CASES / name).read_text())


def test_ports_follow_the_core_ports():
    header = broken().splitlines()[0].split()
    assert header[:2] == [".subckt", "mdac_core_loop"]
    assert header[2:9] == ["vdd", "vss", "outp", "outn", "vrefp", "vrefn", "vcm"]
    assert header[9:] == ["xota_ctl", "top_p", "top_n", "xota_vref", "gate_p", "gate_n", "gate_cm"]


def test_every_finger_of_the_pair_moves():
    found = devices(broken())
    assert found["X1"][2] == "gate_p"
    assert found["X2"][2] == "gate_p"
    assert found["X3"][2] == "gate_n"


def test_continued_device_keeps_its_size():
    assert "w=4e-06" in devices(broken())["X2"]


def test_cmfb_device_moves_in_either_channel_order():
    assert devices(broken())["X5"][1:5] == ["vss", "gate_cm", "xota_vpl", "vss"]


def test_other_devices_keep_their_gates():
    found = devices(broken())
    assert found["X4"][2] == "top_p"
    assert found["X6"][2] == "xota_ctl"
    assert found["X8"][1:3] == ["outp", "xota_ctl"]
    assert found["Cw1"][1] == "xota_ctl"


def test_other_subcircuits_are_left_out():
    text = broken()
    assert ".subckt other" not in text
    assert text.count(".subckt") == 1
    assert text.rstrip().endswith(".ends")


def test_missing_cmfb_device_fails():
    with pytest.raises(MeasureError, match="gate_cm"):
        broken("loop_core_no_cmfb.spice")


def test_schematic_core_fails():
    with pytest.raises(MeasureError, match="flat extracted core"):
        broken("loop_core_schematic.spice")


def test_missing_core_fails():
    with pytest.raises(MeasureError):
        loop.broken_core(".subckt other a b\n.ends\n")


def test_run_outside_signoff_fails(monkeypatch):
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_IDLE"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(MeasureError):
        loop.main()
