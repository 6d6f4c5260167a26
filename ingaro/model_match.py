"""Model residue against the extracted core over the 64-step ramp."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, model
from .measure import MeasureError

MATCH = model.ROOT / "build" / "model" / "match" / "match_top"
STEPS = 64


def model_residues(folder, stage_path, vin, config):
    """The stage model's code and residue at each input and configuration, its noise draw off."""
    if not MATCH.exists():
        raise MeasureError(f"no compiled stage model at {MATCH}; run make model")
    inputs = folder / "match_inputs.txt"
    inputs.write_text("".join(f"{level:.9e} {int(k)}\n" for level, k in zip(vin, config)))
    output = folder / "match_model.txt"
    run = subprocess.run([str(MATCH), f"+inputs={inputs}", f"+out={output}"] +
                         [f"+stage_params={stage_path}"], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not output.exists():
        raise MeasureError(f"the stage model failed: {(run.stdout + run.stderr).strip()[-300:]}")
    rows = np.loadtxt(output, ndmin=2)
    if rows.shape != (len(vin), 4):
        raise MeasureError(f"the stage model gave {rows.shape[0]} conversions for {len(vin)} inputs")
    return rows[:, 2], rows[:, 3]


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

    # stage parameters of the OTA and the array, offsets from the same transient as the ramp
    ota = model.ota_parameters(folder, header, netlist)
    units = model.unit_capacitances(folder, header, netlist)
    record = model.core_record(folder, header, netlist, "core_ramp", 0, 1, model.WARM_UP_CONVERSIONS)
    offsets = model.zero_input_offsets(record)
    stage = {"gain": 10 ** (ota["dc_gain_db"] / 20), "cin": ota["cin_ff"] * 1e-15, "settle": ota["settle"],
             "vos": offsets, "thresholds": model.THRESHOLDS, "noise_rms": 0.0}
    stage_path = folder / "match.stage"
    model.stage_file(stage_path, {net: value for net, (value, _, _) in units.items()}, stage, False, 1)

    # ramp conversions of the extracted core, code forced from the nominal thresholds
    ramp = np.nonzero(np.abs(record["vin"]) > 1e-6)[0]
    if ramp.size != STEPS:
        raise MeasureError(f"the core run holds {ramp.size} ramp conversions, not {STEPS}")
    vin, config = record["vin"][ramp], record["config"][ramp]
    code, residue = model_residues(folder, stage_path, vin, config)
    if np.any(code != record["code"][ramp]):
        raise MeasureError("the model's stage code differs from the forced code")

    print(f"ota_gain_db = {ota['dc_gain_db']:.3f}")
    for k, value in enumerate(offsets):
        print(f"vos{k}_mv = {value * 1e3:.4f}")

    # Offsets at 5 MS/s, so the held trim's error after a change of idle is known. Only this
    # typical-corner bench runs the quarter-bias core, which keeps the model bench short.
    idle = model.zero_input_offsets(model.core_record(folder, header, netlist, "core_idle", 1, 0,
                                                      model.WARM_UP_CONVERSIONS))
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
