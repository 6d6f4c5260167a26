"""Model residue against the extracted core over the 64-step ramp."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .measure import MeasureError

STEPS = 64


def largest_difference(model_residue, extracted_residue):
    """Largest |model - extracted| residue, in mV."""
    model_residue = np.asarray(model_residue, dtype=float)
    extracted_residue = np.asarray(extracted_residue, dtype=float)
    if model_residue.size == 0 or model_residue.shape != extracted_residue.shape:
        raise MeasureError(f"{model_residue.size} model residues against {extracted_residue.size} extracted ones")
    if not (np.all(np.isfinite(model_residue)) and np.all(np.isfinite(extracted_residue))):
        raise MeasureError("a residue is not finite")
    return float(np.max(np.abs(model_residue - extracted_residue)) * 1e3)


def main():
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            raise MeasureError(f"{key} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    model.spice_init(folder, header)

    # Take the stage parameters as the model bench does, the offsets and the settling factor from the
    # conversions ahead of the ramp in the same transient.
    ota = model.ota_parameters(folder, header, netlist)
    units = model.unit_capacitances(folder, header, netlist)
    record = model.core_record(folder, header, netlist, "core_ramp", 0, 1, model.WARM_UP_CONVERSIONS)
    offsets = model.zero_input_offsets(record)
    settle, ratio, memory = model.settling(folder, record, offsets, units, ota)
    stage = {"gain": 10 ** (ota["dc_gain_db"] / 20), "cin": ota["cin_ff"] * 1e-15, "settle": settle,
             "settle_ratio": ratio, "memory": memory, "vos": offsets, "thresholds": model.THRESHOLDS, "noise_rms": 0.0}
    stage_path = folder / "match.stage"
    model.stage_file(stage_path, {net: value for net, (value, _, _) in units.items()}, stage, False, 1)

    # ramp conversions of the extracted core, code forced from the nominal thresholds
    ramp = np.setdiff1d(np.nonzero(np.abs(record["vin"]) > 1e-6)[0], model.full_residues(record))
    if ramp.size != STEPS:
        raise MeasureError(f"the core run holds {ramp.size} ramp conversions, not {STEPS}")
    vin, config = record["vin"][ramp], record["config"][ramp]
    code, residue = model.model_residues(folder, "match", stage_path, vin, config)
    if np.any(code != record["code"][ramp]):
        raise MeasureError("the model's stage code differs from the forced code")

    print(f"ota_gain_db = {ota['dc_gain_db']:.3f}")
    model.print_settling(stage)
    for k, value in enumerate(offsets):
        print(f"vos{k}_mv = {value * 1e3:.4f}")

    # Offsets at 5 MS/s, so the held trim's error after a change of idle is known. Only this
    # typical-corner bench runs the quarter-bias core, which keeps the model bench short.
    idle = model.zero_input_offsets(model.core_record(folder, header, netlist, "core_idle", 1, 0,
                                                      model.WARM_UP_CONVERSIONS, full=0))
    for k, value in enumerate(idle):
        print(f"vos{k}_idle_mv = {value * 1e3:.4f}")
    print(f"idle_trim_shift_mv = {model.trim_shift_mv(offsets, idle):.4f}")
    difference = (residue - record["output"][ramp]) * 1e3
    for level, k, value in zip(vin, config, difference):
        print(f"  vin {level * 1e3:8.2f} mV  configuration {int(k)}  model - extracted {value:+.4f} mV")
    print(f"residue_diff_mv = {largest_difference(residue, record['output'][ramp]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(measure.run_command(main))
