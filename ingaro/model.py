"""Pipeline model at one corner, with its stage parameters from block runs."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import linearity, measure, post, unit_caps
from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "obj" / "model_top"
SEEDS = range(1, 21)
BOLTZMANN = 1.380649e-23
# cap_cmim mismatch of the kit: sigma(dC/C) = 1% / sqrt(area in um2)
CAP_SIGMA_UM = 0.01
THRESHOLD_NAMES = ["n5", "n3", "n1", "p1", "p3", "p5"]
THRESHOLDS = [-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125]
UNIT = 100e-15
SINE_CYCLES = 1983
SINE_SAMPLES = 4096
# Keep the residue rows' warm-up. With six, the harness's configuration words stayed low all run.
WARM_UP_CONVERSIONS = 10

# phases of the model testbench's log
WARM_UP, TRIM, GAP, RAMP, SINE, FLUSH = range(6)


def figures(text, names):
    """Values printed as 'name = number', every one of names required."""
    found = {}
    for match in re.finditer(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"the run printed no value for {' '.join(missing)}")
    return {name: found[name] for name in names}


def spice_init(folder, header):
    """A .spiceinit beside the decks with the kit's compiled models, found from the header's libraries."""
    libraries = re.findall(r"^\.lib\s+(\S+)", Path(header).read_text(), re.MULTILINE)
    if not libraries:
        raise MeasureError(f"{header} names no model library")
    osdi = sorted((Path(libraries[0]).parent.parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasureError(f"no compiled device models beside {libraries[0]}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, name, title, body):
    """Run one deck in the folder and return its output; a failed run stops the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title}\n{body}\n.end\n")
    print(f"simulating {title}", flush=True)
    before = child_seconds()
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    print(f"  {child_seconds() - before:.1f} s of CPU", flush=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode} on {deck.name}")
    for line in log.splitlines():
        if re.search(r"timestep too small|simulation\(s\) aborted|^error", line, re.IGNORECASE):
            raise MeasureError(f"{deck.name}: {line.strip()}")
    return log


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def includes(header, netlist, *files):
    return "\n".join([f".include {header}", f".include {netlist}"] + [f".include {path}" for path in files])


def ota_parameters(folder, header, netlist):
    """DC gain, input capacitance, settling factor and amplify noise of the OTA schematic."""
    log = simulate(folder, "ota", "OTA in amplify for the model",
                   includes(header, netlist, ROOT / "benches" / "model_ota.sp"))
    found = figures(log, ["cm_offset_mv", "dc_gain_db", "cin_ff", "amplify_noise_uv", "settle", "step_out_v"])
    if abs(found["cm_offset_mv"]) > 200:
        raise MeasureError(f"the OTA's operating point is off by {found['cm_offset_mv']:.0f} mV of common mode")
    if found["step_out_v"] < 0.3:
        raise MeasureError(f"the settling run reached only {found['step_out_v']:.3f} V")
    return found


def thresholds(folder, header, netlist):
    """The six thresholds of the sub-ADC, in V."""
    log = simulate(folder, "subadc", "sub-ADC thresholds for the model",
                   includes(header, netlist, ROOT / "benches" / "model_subadc.sp"))
    if "error:" in log:
        raise MeasureError("a threshold lies outside its search range")
    found = figures(log, [f"err_{name}_mv" for name in THRESHOLD_NAMES])
    return [nominal + found[f"err_{name}_mv"] * 1e-3 for nominal, name in zip(THRESHOLDS, THRESHOLD_NAMES)]


def core_record(folder, header, netlist, name, idle, ramp, warmup):
    """Conversions of the extracted core: zero input in the four configurations, then the ramp if asked."""
    run = folder / name
    run.mkdir(exist_ok=True)
    spice_init(run, header)
    mode = "5 MS/s" if idle else "20 MS/s"
    body = includes(header, netlist) + f"\n.param idle={idle}\n.param ramp={ramp}\n.param warmup={warmup}\n"
    body += f".include {ROOT / 'benches' / 'model_core.sp'}"
    simulate(run, "core", f"extracted core at {mode}" + (" over the ramp" if ramp else " at zero input"), body)
    return post.conversions(measure.read_wave(run / "wave.txt"))


def zero_input_offsets(record):
    """Residue of the last zero-input conversion of each configuration, in V."""
    zero = np.abs(record["vin"]) < 1e-6
    offsets = []
    for k in range(4):
        chosen = np.nonzero(zero & (record["config"] == k))[0]
        if chosen.size == 0:
            raise MeasureError(f"configuration {k} has no zero-input conversion")
        offsets.append(float(record["output"][chosen[-1]]))
    return offsets


def trim_shift_mv(fast, idle):
    """Largest change of a configuration's offset less the mean of the four from 20 to 5 MS/s, in mV."""
    fast, idle = np.asarray(fast, dtype=float), np.asarray(idle, dtype=float)
    if fast.shape != (4,) or idle.shape != (4,) or not (np.all(np.isfinite(fast)) and np.all(np.isfinite(idle))):
        raise MeasureError("the offsets of both modes need four finite values each")
    return float(np.max(np.abs((fast - fast.mean()) - (idle - idle.mean()))) * 1e3)


def unit_capacitances(folder, header, netlist):
    """Each extracted unit's capacitance at this corner and its cap_cmim plate area in um2."""
    sizes = unit_caps.units(Path(netlist).read_text())
    (folder / "units.sp").write_text(unit_caps.deck(header, sizes))
    print("simulating the eight unit capacitors", flush=True)
    run = subprocess.run(["ngspice", "-b", "units.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "units.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"ngspice exited with {run.returncode} on units.sp")
    values = unit_caps.simulated(run.stdout, len(sizes))
    return {net: (value, wiring, w * l * 1e12) for (net, (w, l, wiring)), value in zip(sizes.items(), values)}


def drawn_units(units, seed):
    """Unit capacitors with the kit's mismatch drawn on each cap_cmim, the wiring left as extracted."""
    rng = np.random.default_rng(seed)
    drawn = {}
    for net, (value, wiring, area) in units.items():
        drawn[net] = wiring + (value - wiring) * (1 + CAP_SIGMA_UM / math.sqrt(area) * rng.standard_normal())
    return drawn


def stage_file(path, caps, stage, noise_on, seed):
    lines = [f"cap_{net[4:]} {value:.9e}" for net, value in caps.items()]
    lines += [f"gain {stage['gain']:.9e}", f"cin {stage['cin']:.9e}", f"settle {stage['settle']:.9e}", "vref 0.5"]
    lines += [f"vos{k} {value:.9e}" for k, value in enumerate(stage["vos"])]
    lines += [f"threshold{j} {value:.9e}" for j, value in enumerate(stage["thresholds"])]
    lines += [f"noise_rms {stage['noise_rms']:.9e}", f"noise_on {int(noise_on)}", f"noise_seed {seed}"]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, name, stage_path, options=()):
    """One run of the compiled model testbench; returns its log as columns."""
    if not MODEL.exists():
        raise MeasureError(f"no compiled model at {MODEL}; run make model")
    log_path = folder / f"{name}.txt"
    run = subprocess.run([str(MODEL), f"+stage_params={stage_path}", f"+out={log_path}", *options],
                         cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not log_path.exists():
        raise MeasureError(f"the model run {name} failed: {(run.stdout + run.stderr).strip()[-300:]}")
    return read_log(log_path)


def read_log(path):
    """Columns of the model testbench's log, checked for a configuration that was not one-hot."""
    text = Path(path).read_text()
    match = re.match(r"# bad_cfg (\d+)\n", text)
    if not match:
        raise MeasureError(f"{path} does not begin with its configuration count")
    if int(match.group(1)) != 0:
        raise MeasureError(f"the stage saw {match.group(1)} configurations that were not one-hot")
    try:
        rows = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if rows.size == 0 or rows.shape[1] != 7:
        raise MeasureError(f"{path} does not hold seven columns")
    names = ["conversion", "phase", "vin", "d1", "config", "b", "word"]
    return {name: rows[:, index] for index, name in enumerate(names)}


def corrections(log):
    """The correction c_k of each configuration, in quarter LSB, read back from the words after trim."""
    after = (log["phase"] == RAMP) | (log["phase"] == SINE)
    word = log["word"][after]
    unclipped = (word > 0) & (word < 2047)
    found = 4 * (64 * log["d1"][after] + log["b"][after]) - word
    result = []
    for k in range(4):
        values = np.unique(found[unclipped & (log["config"][after] == k)])
        if values.size != 1:
            raise MeasureError(f"configuration {k} shows {values.size} corrections after trim")
        result.append(int(values[0]))
    return result


def converter_figures(log):
    """DNL on the 9-bit code and INL on the word over the ramp, SNDR on the word over the sine."""
    ramp = log["phase"] == RAMP
    sine = log["phase"] == SINE
    if sine.sum() != SINE_SAMPLES:
        raise MeasureError(f"the sine holds {sine.sum()} samples, not {SINE_SAMPLES}")
    dnl = linearity.dnl(linearity.code_of_word(log["word"][ramp]))
    inl = linearity.inl(log["vin"][ramp], log["word"][ramp])
    sndr = linearity.sndr_db(log["word"][sine] / 4, SINE_CYCLES)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), sndr


def sampled_noise(temperature, sampled):
    """kT/C of the four units of a side, both sides, amplified by four to the residue, in V rms."""
    if sampled <= 0 or temperature <= -273.15:
        raise MeasureError(f"no kT/C for {sampled:g} F at {temperature:g} C")
    return 4 * math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / sampled)


def block_parameters(folder, header, netlist, temperature):
    """Every stage parameter of the model at this corner."""
    ota = ota_parameters(folder, header, netlist)
    levels = thresholds(folder, header, netlist)
    units = unit_capacitances(folder, header, netlist)
    fast = zero_input_offsets(core_record(folder, header, netlist, "core_fast", 0, 0, WARM_UP_CONVERSIONS))

    sampled = sum(value for net, (value, _, _) in units.items() if net.startswith("bot_p"))
    ktc = sampled_noise(temperature, sampled)
    noise = math.hypot(ota["amplify_noise_uv"] * 1e-6, ktc)
    stage = {"gain": 10 ** (ota["dc_gain_db"] / 20), "cin": ota["cin_ff"] * 1e-15, "settle": ota["settle"],
             "vos": fast, "thresholds": levels, "noise_rms": noise}
    return stage, units, ota, ktc


def print_parameters(stage, units, ota, ktc):
    print(f"ota_gain_db = {ota['dc_gain_db']:.3f}")
    print(f"ota_cin_ff = {ota['cin_ff']:.3f}")
    print(f"settle_error_ppm = {(1 - ota['settle']) * 1e6:.1f}")
    for net, (value, _, _) in units.items():
        print(f"unit_{net[4:]}_ff = {value * 1e15:.4f}")
    for k in range(4):
        print(f"vos{k}_mv = {stage['vos'][k] * 1e3:.4f}")
    spread = (max(stage["vos"]) - min(stage["vos"])) * 1e3
    print(f"vos_spread_mv = {spread:.4f}")
    for name, value in zip(THRESHOLD_NAMES, stage["thresholds"]):
        print(f"threshold_{name}_mv = {value * 1e3:.2f}")
    # ngspice has no periodic noise analysis, so both terms are estimates
    print("noise at the residue, an estimate: .noise of the OTA in amplify (1 kHz to 10 GHz) and kT/C of the sampling")
    print(f"noise_amplify_uv = {ota['amplify_noise_uv']:.1f}")
    print(f"noise_ktc_uv = {ktc * 1e6:.1f}")
    print(f"noise_residue_uv = {stage['noise_rms'] * 1e6:.1f}")


def seed_runs(folder, stage, units, seeds, noise_on, options=()):
    """Model runs over the seeds: DNL, INL, SNDR and the corrections of each."""
    results = []
    for seed in seeds:
        name = f"seed{seed:02d}" + ("" if noise_on else "_quiet")
        stage_path = folder / f"{name}.stage"
        stage_file(stage_path, drawn_units(units, seed), stage, noise_on, seed)
        log = run_model(folder, name, stage_path, options)
        dnl, inl, sndr = converter_figures(log)
        trims = corrections(log)
        print(f"seed {seed:2d}{'' if noise_on else ' quiet'}: DNL {dnl:.3f} LSB, INL {inl:.3f} LSB, "
              f"SNDR {sndr:.2f} dB, corrections {trims} quarter LSB", flush=True)
        results.append((dnl, inl, sndr))
    return np.array(results)


def tone_trial(folder):
    """Trim runs with the calibration sine and with a tone at fs/4, on nominal stage parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    units = {net: (UNIT, 0.0, 8.2 * 8.2) for net in unit_caps.UNITS}
    caps = "".join(f"cap_{net[4:]} {value:.9e}\n" for net, value in drawn_units(units, 1).items())

    # offsets of a quarter LSB apart, so that a right trim shows in the corrections
    offsets_lsb = [0.75, -0.5, 0.25, -1.0]
    offsets = "".join(f"vos{k} {value * 0.5 / 64:.9e}\n" for k, value in enumerate(offsets_lsb))
    print(f"configuration offsets {offsets_lsb} LSB at the residue, nominal stage otherwise", flush=True)
    cases = [("calibration sine, 1001 cycles in 16384, no offsets", 1001, ""),
             ("calibration sine, 1001 cycles in 16384", 1001, offsets),
             ("tone at fs/4, 4096 cycles in 16384", 4096, offsets)]
    for index, (title, cycles, extra) in enumerate(cases):
        stage_path = folder / f"tone{index}.stage"
        stage_path.write_text(caps + extra)
        log = run_model(folder, f"tone{index}", stage_path, [f"+cal_cycles={cycles}"])
        sndr = converter_figures(log)[2]
        print(f"{title}: corrections {corrections(log)} quarter LSB, SNDR {sndr:.2f} dB", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone", action="store_true",
                        help="compare a trim run on a tone at fs/4 with one on the calibration sine")
    options = parser.parse_args(argv)
    if options.tone:
        return tone_trial(ROOT / "build" / "model" / "tone")

    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise MeasureError(f"{key} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    spice_init(folder, header)
    stage, units, ota, ktc = block_parameters(folder, header, netlist, float(os.environ["SIGNOFF_TEMP"]))
    print_parameters(stage, units, ota, ktc)

    before = child_seconds()
    noisy = seed_runs(folder, stage, units, SEEDS, True)
    quiet = seed_runs(folder, stage, units, SEEDS, False)
    print(f"model runs: {child_seconds() - before:.1f} s of CPU", flush=True)
    print(f"dnl_lsb = {linearity.worst(noisy[:, 0]):.4f}")
    print(f"inl_lsb = {linearity.worst(noisy[:, 1]):.4f}")
    print(f"sndr_db = {linearity.worst(noisy[:, 2], largest=False):.3f}")
    print(f"dnl_quiet_lsb = {linearity.worst(quiet[:, 0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(measure.run_command(main))
